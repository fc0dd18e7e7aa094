# booquad trim register timing report

set results $::env(RESULTS_DIR)
set flow_dir [file dirname [file normalize [info script]]]

# Load the routed design with its extracted parasitics
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $flow_dir/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# List unconstrained endpoints, unclocked registers and loops
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

# Report the worst slack per corner
foreach corner {slow fast} {
    puts "corner $corner"
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
    puts [format "slack %s setup %.3f" $corner [sta::worst_slack -corner $corner -max]]
    puts [format "slack %s hold %.3f" $corner [sta::worst_slack -corner $corner -min]]
}

# Check the antenna rule on the routed nets
check_antennas

# Count the cells, less taps and fill
set logic_cells 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {![$master isFiller] && ![string match *tapvpwrvgnd* [$master getName]]} {
        incr logic_cells
    }
}
puts "logic cells: $logic_cells"
set die [[ord::get_db_block] getDieArea]
puts "die: [ord::dbu_to_microns [$die dx]] x [ord::dbu_to_microns [$die dy]] um"
report_design_area
