yosys -import

set liberty $::env(MAP_LIBERTY)
set design $::env(MAP_DESIGN)
set top $::env(MAP_TOP)
set netlist $::env(MAP_NETLIST)
set adder_map $::env(MAP_ADDER)
set buffer $::env(MAP_BUFFER)

# ABC's conversion of the library is made afresh on every run, because the shared
# cache under the temp directory could hand a racing or stale entry to the check.
libcache -scl -disable

# SYNTHESIS
read_liberty -lib $liberty
read_verilog $design
hierarchy -check -top $top
synth -top $top -flatten -run :fine
techmap
opt -fast

# FULL ADDERS
# ABC never maps onto a cell with two outputs, so full adders are extracted and
# placed on the library's own full adder before ABC sees the rest.
if {$adder_map ne ""} {
    extract_fa -fa
    techmap -map $adder_map
    opt -fast
}

# LIBRARY CELLS
abc -liberty $liberty
opt_clean

# PORT BUFFERS
# Only output ports are selected, so that an internal alias of a port (carry[0]
# for carry_in) gets no buffer of its own.
if {$buffer ne ""} {
    insbuf -buf {*}$buffer o:*
}

check -assert
select -assert-none $top/t:\$*
write_verilog -noattr $netlist
