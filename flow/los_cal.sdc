current_design los_cal

# 20 MHz
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# en and sig are asynchronous to clk. en clears every register at once and its release
# reaches the state through a two-flop synchroniser, so recovery and removal are not timed.
# sig is sampled by its own two flops and reaches los through one gate with no clock.
# The input delay only keeps check_setup clean; the false path overrides it.
set_input_delay -clock clk 0.0 [get_ports {en sig}]
set_false_path -from [get_ports {en sig}]
