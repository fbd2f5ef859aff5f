current_design sequencer

set clk_period 38.462
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set outputs [get_ports {en_bias en_tia en_lnta en_lo ready}]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# pd is asynchronous. Its release passes a two-flop synchroniser, and every
# other register holds zero until the synchroniser has passed it on, so the
# release needs only to reach every register within a cycle, and no hold check.
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
