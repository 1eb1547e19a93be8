# CLOCK
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ROW CONTROL AND OUTPUTS
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set row_inputs [get_ports {rst_n start sleep shutter}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 $row_inputs
set_input_delay {*}$outside -min 0.5 $row_inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# COMPARATOR
# comp follows the ramp and has no clock, and both edges sample it. Its wire to the two
# sampling registers is bounded to a tenth of the period and has no hold check.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports comp]
set_false_path -hold -from [get_ports comp]
