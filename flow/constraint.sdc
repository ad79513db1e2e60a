# Liltrim trim logic constraints

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port budgets
# Each side of the macro edge gets a fifth of the 50 ns period (10 ns), counted
# from the mean clock arrival at the registers.
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 10 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# test_mode resets asynchronously and trim_start is sampled by a synchroniser, so
# neither keeps a hold or removal check; the input budget still bounds setup and recovery.
set_false_path -hold -from [get_ports {test_mode trim_start}]
