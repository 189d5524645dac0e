current_design doorza_sinc3

# CLOCK
create_clock -name clk -period 488.28125 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set inputs [list [get_ports rst_n] [get_ports bit_in]]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.010 $outputs

# PORT BUDGETS
# Delays count from the mean clock arrival at the registers, so they follow
# the built tree. bit_in is the modulator's dout, which changes about Td
# after the falling edge, half a period after the rising edge at which its
# bit was decided: 244.65 to 254.99 ns after the rising edge in the
# project's whole-loop runs (the loop and loop_duty benches at three
# corners, and the crossing runs). Its maximum input delay is half the
# period (244.14 ns) plus Td and a margin, 275 ns. rst_n
# keeps a budget of 10 ns. A minimum of 0 is conservative for hold.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 275.0 [get_ports bit_in]
set_input_delay {*}$outside -max 10.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 100.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
