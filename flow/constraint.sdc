current_design sequencer

# CLOCK
set clock_period 50.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The clock comes from the always-on clock gate. PD, vpp_ok and RST_N are asynchronous to it. PD and
# vpp_ok enter through the two-flop synchronisers, and raw PD also reaches the clock gate's enable
# through clock_stop, which the gate latches.
set_driving_cell -lib_cell sg13g2_lgcp_1 -pin GCLK [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n pd vpp_ok}]
set_false_path -from [get_ports {rst_n pd vpp_ok}]

# OUTPUTS
# Each output drives one gate on the always-on rail: a NOR2 of the isolation, or for idle and
# clock_stop an a21oi. clock_stop must pass its a21oi and meet the clock gate's setup before CLK
# rises there, well inside the output delay below.
set_load 0.005 [all_outputs]
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
