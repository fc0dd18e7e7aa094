# booquad trim register constraints

current_design booquad_trim

# Clock sclk at 10 MHz, the fastest that the tester or the host drives
set sclk_period 100.0
create_clock -name sclk -period $sclk_period [get_ports sclk]
set_clock_uncertainty 0.25 [get_clocks sclk]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the pins like the neighbouring logic
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Let host inputs change between 2 ns and 60 ns after the rising edge of sclk
# rst_n is released with sclk idle, but is held to the same window so that recovery and removal are checked.
set host_inputs [get_ports {sdi sload rst_n}]
set_input_delay -clock sclk -max 60.0 $host_inputs
set_input_delay -clock sclk -min 2.0 $host_inputs

# Give the host 20 ns of setup on sdo at the next rising edge
set_output_delay -clock sclk -max 20.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0 [get_ports sdo]

# Settle the codes and observe within one period
# The filter's switches take them without a clock, so they only need to settle before the next edge.
set code_ports [get_ports {cap_code[*] q_code[*] observe}]
set_output_delay -clock sclk -max 0.0 $code_ports
set_output_delay -clock sclk -min 0.0 $code_ports
