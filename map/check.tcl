yosys -import

set liberty $::env(MAP_LIBERTY)
set design $::env(MAP_DESIGN)
set top $::env(MAP_TOP)
set netlist $::env(MAP_NETLIST)
set statistics $::env(MAP_STATISTICS)

# LIBRARY CELLS ONLY
# The cells are blackboxes here, so that an instance of any other cell or an
# unknown port stops hierarchy, and any logic written as an expression is left
# as a generic cell for select to find.
read_liberty -lib $liberty
read_verilog $netlist
hierarchy -check -top $top
check -assert
select -assert-none $top/t:\$*
tee -q -o $statistics stat -json -liberty $liberty -top $top

# EQUIVALENCE
design -reset
read_verilog $design
hierarchy -check -top $top
procs
flatten
opt_clean
renames $top gold
design -stash gold

read_liberty $liberty
read_verilog $netlist
hierarchy -check -top $top
flatten
renames $top gate
design -copy-from gold -as gold gold

miter -equiv -flatten gold gate miter
hierarchy -top miter
sat -verify -prove trigger 0 -show-inputs miter
