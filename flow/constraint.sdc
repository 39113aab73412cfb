current_design katri_seq

# CLOCK
create_clock -name clk -period 62.5 [get_ports CLK]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# INPUTS
# PD, UPD and D are launched by CLK. RST_N only clears the reset synchroniser.
set inputs [get_ports {PD UPD D[*]}]
set_input_delay -max 12.5 -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_false_path -from [get_ports RST_N]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# OUTPUTS
# The switch drivers in katri_core
set_output_delay -max 12.5 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
