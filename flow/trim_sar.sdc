# Timing constraints of trim_sar, with the 10 MHz tester clock
set clk_period 100.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port electrical environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports count from the mean clock arrival at the registers once the tree is built.
# Every input changes after a clk edge, since the tester drives test, rst_n, scan_in
# and load and cmp comes from the comparator's sampling flip-flop. rst_n is therefore
# timed for recovery and removal like a data input.
source /opt/signoff/sdc.tcl
set inputs [all_inputs -no_clocks]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $io_delay $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $io_delay [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
