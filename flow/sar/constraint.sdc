current_design sar

# CLOCK
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR
# The latch fires on the falling clock edge in the compare cycle, and cmp is
# sampled at the next rising edge.
set_input_delay -clock clk -clock_fall -max 100 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# ASYNCHRONOUS INPUTS
# pok enters through a two-stage synchroniser and rst_n resets every register
# directly. Neither has a clock relation, so each keeps a delay bound and no
# hold check.
set async_inputs [get_ports {pok rst_n}]
set_input_delay -clock clk 0 $async_inputs
set_max_delay 20 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ANALOG CONTROLS
set controls [get_ports {code[*] hold short preset latch_en done}]
set_output_delay -clock clk -max 100 $controls
set_output_delay -clock clk -min 0 $controls
