current_design stimcal_ctrl

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
set host_inputs [get_ports {recal bypass trim_in[*] en sign mag[*] prog csn sck sdi}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk -max 200 $host_inputs
set_input_delay -clock clk -min 0 $host_inputs

# cmp moves only after the comparator strobe on the falling edge of clk, at 500 ns, and is given
# 100 ns beyond it.
set_input_delay -clock clk -max 600 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# RESET
# rst_n only clears the synchroniser, so its release is bounded but has no hold check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# LIMITS
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
