# Wake-up sequencer constraints

# Clock
create_clock -name refclk -period 25 [get_ports refclk]
set_clock_uncertainty -setup 0.25 [get_clocks refclk]
set_clock_uncertainty -hold 0.05 [get_clocks refclk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks refclk]
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival refclk]

# Comparator decision
# det is timed from the falling edge of refclk, because the comparator decides while refclk is low.
# It changes about 1.5 ns after that edge and then passes two receiver gates.
set_input_delay {*}$outside -clock_fall -max 3.0 [get_ports det]
set_input_delay {*}$outside -clock_fall -min 1.0 [get_ports det]

# Outputs to the driver gates
set_output_delay {*}$outside -max 2.0 [get_ports {bias_en fast_charge det_clk_en ready}]
set_output_delay {*}$outside -min 0.0 [get_ports {bias_en fast_charge det_clk_en ready}]

# det_clk_en gates the comparator clock while refclk is low, so it must also settle before the falling edge
set_output_delay {*}$outside -clock_fall -max 2.0 -add_delay [get_ports det_clk_en]

# Asynchronous inputs
# bias_ok and en are given refclk only so that every path from them is checked. The exceptions below replace those checks.
set_input_delay 0.0 -clock refclk [get_ports {bias_ok en}]

# Asynchronous clear
# en and bias_ok have no timing relation to refclk. Together they clear every flop and gate the outputs, so their
# recovery, removal and output paths are not timed against the clock and only their delay is bounded. The release
# is safe because only ok_meta, the first synchroniser stage, sees a changing input there, and every other flop
# keeps its reset value until ok_sync rises.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {bias_ok en}]
set_false_path -hold -from [get_ports {bias_ok en}]
