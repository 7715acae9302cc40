# Calibration logic constraints
# The block sits among logic of the same 100 MHz clock, which launches its
# inputs and captures its outputs. Port delays count from the mean clock
# arrival at the block's registers once the tree is built.

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load the ports like neighbouring cells
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Budget a fifth of the period to the logic on each side
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Derate cells and nets by 5 % either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05
