current_design fm_ctrl

set period 50.0
set io_budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on cells and nets, as sign-off times it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets count from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set sync_inputs [get_ports {rst_n start scan q[*]}]
set_input_delay {*}$outside -max $io_budget $sync_inputs
set_input_delay {*}$outside -min 0.0 $sync_inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# settled is asynchronous into the two-flop synchroniser: its wire is bounded to a tenth of a period, with no hold check.
set_max_delay [expr {0.1 * $period}] -ignore_clock_latency -from [get_ports settled]
set_false_path -hold -from [get_ports settled]
