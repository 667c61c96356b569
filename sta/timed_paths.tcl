# Worst paths of a mapped netlist, with each stage's delay and slew.
# Environment: PATHS_LIBERTY, PATHS_NETLIST, PATHS_TOP, PATHS_CONSTRAINTS.

read_liberty $::env(PATHS_LIBERTY)
read_verilog $::env(PATHS_NETLIST)
link_design $::env(PATHS_TOP)

# CONSTRAINTS
# A virtual clock times every input to every output, each launched at time zero.
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
source $::env(PATHS_CONSTRAINTS)

# Each pair of launch and capture edges is reported apart, because -unique_paths_to_endpoint keeps one path
# through each set of pins, whatever its edges.
proc report_section {name args} {
    puts "=== paths: $name"
    foreach from {-rise_from -fall_from} {
        foreach to {-rise_to -fall_to} {
            report_checks -path_delay max -fields {slew cap input_pins} -digits 5 $from [all_inputs] \
                $to [all_outputs] -unique_paths_to_endpoint {*}$args
        }
    }
    puts "=== end: $name"
}

# REPORTS
# Several paths to each endpoint, worst first, so that a false worst path gives way to the next.
report_section worst -group_path_count 1000 -endpoint_path_count 50
foreach {name cell pin} {
    carry sky130_fd_sc_hd__fa_1 COUT
    non_unate sky130_fd_sc_hd__xor3_1 X
    buffer sky130_fd_sc_hd__clkbuf_8 X
} {
    set instances [get_cells -quiet -filter "ref_name == $cell" *]
    if {[llength $instances] == 0} {
        puts "=== paths: $name"
        puts "no instance of $cell"
        puts "=== end: $name"
        continue
    }
    report_section $name -through [get_pins -of_objects $instances -filter "name == $pin"] \
        -group_path_count 50 -endpoint_path_count 50
}
puts "=== done"
