current_design correlator

# 16 kHz correlator clock from the SoC's always-on domain
set period 62500.0
create_clock -name clk -period $period [get_ports clk]
# Jitter between successive edges binds setup alone, and a hold check sees
# one edge, so hold keeps only a small margin for the tree.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RST_N and WAKE meet flops of the SoC on the same clock, and the SoC's
# wiring takes up to a fifth of the period each way. DATA is the slicer
# output, asynchronous to CLK, so its budget only keeps the wire into the
# synchroniser short.
set io_delay [expr {0.2 * $period}]
set inputs [get_ports {rst_n data}]
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max $io_delay -clock clk [get_ports wake]
set_output_delay -min 0.0 -clock clk [get_ports wake]

# SoC flops drive the inputs, WAKE runs to the power controller
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrtp_1 -pin Q $inputs
set_load 0.02 [get_ports wake]
