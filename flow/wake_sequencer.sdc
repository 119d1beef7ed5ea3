# wake_sequencer timing constraints
source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period [expr {1.0e9 / 32768}] [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# The chip asserts RST_N at any time but releases it in step with CLK, so the
# release is timed as recovery and removal at the registers.
set_input_delay {*}$outside -max 20.0 [get_ports RST_N]
set_input_delay {*}$outside -min 0.0 [get_ports RST_N]

# EN is asynchronous and enters the two-flop synchroniser only. Its input
# delay only names a clock for it, the max delay bounds its wire to the first
# flop, and it has no hold check.
set_input_delay {*}$outside 0.0 [get_ports EN]
set_max_delay -ignore_clock_latency -from [get_ports EN] 10.0
set_false_path -hold -from [get_ports EN]

# The level shifters and buffers on the analog side get 5 ns of the period.
set controls [get_ports {BIAS_ON RELEASE BOOST READY}]
set_output_delay {*}$outside -max 5.0 $controls
set_output_delay {*}$outside -min 0.0 $controls
