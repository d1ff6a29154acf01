# iref_sar constraints

current_design iref_sar

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 1000 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]
set_max_fanout 16 [current_design]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# The reset comes from the power-on circuit, and the outputs drive the trim
# switches and the ramp, which settle over microseconds.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 200 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# Asynchronous comparator
# CMP changes at any time and feeds only the first synchroniser stage, so its
# hold check is dropped and its setup is bounded to a short wire from the port.
set_input_delay {*}$outside 0 [get_ports cmp]
set_max_delay 5 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]
