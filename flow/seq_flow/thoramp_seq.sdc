current_design thoramp_seq

# CLOCK
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# DESIGN RULES
set_max_fanout 8 [current_design]

# PORTS
set chip_inputs [get_ports {rst_n start sh_delay[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay -max 10.0 -clock clk $chip_inputs
set_input_delay -min 0.0 -clock clk $chip_inputs
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# comp comes from the column comparator, asynchronous to clk, and reaches only the
# falling-edge register comp_q. Its wire there is bounded and has no hold check.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports comp]
set_false_path -hold -from [get_ports comp]
