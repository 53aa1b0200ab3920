# Tuning-search logic, 20 MHz

# Before the tree, at_mean_arrival gives plain '-clock clk'. Once ::clock_tree_built is set, it
# adds a -reference_pin on the register nearest the mean clock arrival, so port budgets follow the tree.
source /opt/signoff/sdc.tcl

set clk_period 50.0
set port_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [get_ports {start det_word[*] det_valid det_fresh}]
set outputs [all_outputs]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat [get_ports clk] [get_ports rst_n] $inputs]
set_load 0.01 $outputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$clk_period * $port_fraction}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $port_fraction}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# rst_n clears the registers at once and is released through the two-stage synchroniser inside,
# so no timing check from the port means anything. Recovery and removal from the synchroniser
# to the other registers stay checked.
set_false_path -from [get_ports rst_n]
