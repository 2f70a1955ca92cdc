# Calibration controller constraints
current_design thedra_ctrl

# the flow reads clk_period for synthesis
set clk_period 1000.0

# 1 MHz clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 5.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# drivers and loads at the boundary
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CODE comes from registers on CLK, COMP from the comparator strobed by CMPCLK
set synchronous_inputs [get_ports {code[*] comp}]
set_input_delay -max [expr {0.3 * $clk_period}] -clock clk $synchronous_inputs
set_input_delay -min 0.0 -clock clk $synchronous_inputs

# level shifters and switches
set_output_delay -max [expr {0.3 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# RST_N is asynchronous to CLK, so its recovery is held to a bound of half a period and its removal is
# not checked. On the first edge after its release only timer[0] leaves its reset value, so a flop that
# sees the release one edge late costs one cycle of the wait.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay -ignore_clock_latency [expr {0.5 * $clk_period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
