current_design lesam_ctrl

# 2 MHz bench clock
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on cells and nets, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 100 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# dac and reading segment switch gates plus wiring
set_load 0.05 [all_outputs]
