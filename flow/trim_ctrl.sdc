# Trim decoder constraints

current_design crest_trim_ctrl

# Virtual clock
# The block has no clock. Its pins are static while the buffer runs, so a 10 ns clock with 30 %
# of the period on each side stands for the register bank that drives them.
create_clock -name vclk -period 10.0

# Port budgets
set_input_delay 3.0 -clock vclk [all_inputs]
set_output_delay 3.0 -clock vclk [all_outputs]

# Drives and loads
# Each output carries a 4 um MIM plate and a steering gate of the trim DAC. The 100 kOhm input
# filters of the transistor netlist are not part of the routed block, so they are not timed here.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
