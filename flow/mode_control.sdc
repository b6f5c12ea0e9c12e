current_design mode_control

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the SAR logic drives fast_req and samples ready on the same clock
set_input_delay [expr {0.3 * $clk_period}] -clock clk [get_ports fast_req]
set_output_delay [expr {0.3 * $clk_period}] -clock clk [get_ports {fast ready}]

# good and rst_n are asynchronous; each enters through two flip-flops
set_false_path -from [get_ports {good rst_n}]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
