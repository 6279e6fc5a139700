# trim_search constraints

# clock
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# port budgets against clk
set hits [get_ports {hit[*]}]
set inputs [get_ports {reset_n start}]
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# HIT comes at any time and sets each pixel's flag directly, and the flag is
# read through a two-stage synchroniser. Bound every path from HIT to one clk
# period with no clock latency, and drop its hold and removal checks, which no
# phase relation to clk supports. The zero input delay only gives the ports a
# reference clock, since the bound replaces their check against clk.
set_input_delay -clock clk 0.0 $hits
set_max_delay -ignore_clock_latency 25.0 -from $hits
set_false_path -hold -from $hits
