current_design rioma_ctrl

# CLOCKS
# Both clocks at the top of the reference range, 102.5 MHz.
set period 9.756
create_clock -name ref -period $period [get_ports clk]
create_clock -name fb -period $period [get_ports fb]
set_clock_uncertainty 0.1 [all_clocks]

# fb clocks only the Gray-coded edge counters, which ref samples through two-flop synchronisers,
# and the counters' reset is released from ref at any phase of fb.
set_clock_groups -asynchronous -group {ref} -group {fb}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# early leaves the detector 0.53 to 1.2 ns after ref rises and is sampled on the falling edge.
set_input_delay -clock ref -max 1.5 [get_ports early]
set_input_delay -clock ref -min 0.4 [get_ports early]

set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref -max 2.0 $register_inputs
set_input_delay -clock ref -min 0.5 $register_inputs

# Both resets assert without a clock; their release is timed against ref.
set reset_inputs [get_ports {en reg_reset_n}]
set_input_delay -clock ref -max 2.0 $reset_inputs
set_input_delay -clock ref -min 0.5 $reset_inputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {early reg_we reg_addr[*] reg_wdata[*] en reg_reset_n}]

# OUTPUTS
set_output_delay -clock ref -max 2.0 [all_outputs]
set_output_delay -clock ref -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
