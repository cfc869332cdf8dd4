# jalcmx control logic constraints

# define the 10 MHz clock
create_clock -name clk -period 100 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# set drivers, loads and fanout
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN is asynchronous to CLK and enters through the two-stage synchroniser, so its path to the
# registers keeps only a bound and no hold check.
set_input_delay 0 -clock clk [get_ports EN]
set_max_delay 5 -ignore_clock_latency -from [get_ports EN]
set_false_path -hold -from [get_ports EN]

# G is asynchronous to CLK as well and enters through its own sampling flip-flop, so it is bound
# the same way.
set_input_delay 0 -clock clk [get_ports {G[*]}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {G[*]}]
set_false_path -hold -from [get_ports {G[*]}]

# budget the outputs
# RUN, READY and the gain selects change after the falling edge and must settle before the next
# rising edge, while the clock generator and the gain-bank drivers hold their phases.
set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
