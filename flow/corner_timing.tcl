# Sign-off timing at one corner

# Load the routed block with this corner's Liberty alone
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_spef $::env(TIMING_SPEF)

# Constrain as after the clock tree, then read the parasitics again for the loads
set ::clock_tree_built 1
source $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
report_parasitic_annotation -report_unannotated

# Check the constraints
if {[llength [all_registers]] == 0} {
    error "no registers in the routed block"
}
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the figures
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach {name value} [list setup $setup hold $hold] {
    if {abs($value) > 1e20} {
        error "no $name path was timed"
    }
    puts [format "corner_%s_slack_ns = %.4f" $name [sta::time_sta_ui $value]]
}
