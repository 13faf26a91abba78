# lna_wake timing, 26 MHz reference

set period 38.4615
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Asynchronous inputs
# en and rst_n have no launch edge and act through the clears, so we bound them to 10 ns to land every clear in one clk cycle, and drop hold.
set async_inputs [get_ports {en rst_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# rdy is sampled by the modem on the same reference, so it gets half the
# period. bias_en and pre drive analog switches that no clock samples, so they
# get the same 10 ns bound as the clears and no hold. Their zero output delay
# only gives the bound a reference edge.
set analog_outputs [get_ports {bias_en pre}]
set_output_delay [expr {$period / 2}] -max -clock clk [get_ports rdy]
set_output_delay 0 -min -clock clk [get_ports rdy]
set_output_delay 0 -clock clk $analog_outputs
set_max_delay 10 -ignore_clock_latency -to $analog_outputs
set_false_path -hold -to $analog_outputs
