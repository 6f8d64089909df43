current_design sequencer
source /opt/signoff/sdc.tcl

# 100 kHz refresh clock
set period 10000.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [get_ports {RST_N TEST_EN}]
set outputs [all_outputs]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK RST_N TEST_EN}]
set_load 0.01 $outputs
set_max_fanout 8 [current_design]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
