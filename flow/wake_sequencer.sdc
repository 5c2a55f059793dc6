current_design wake_sequencer

# CLOCK
create_clock -name clk -period 4.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# pd is asynchronous to clk and its release is taken by the two-stage synchroniser, so its
# paths keep only a one-period bound on the reset net and no hold check.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
