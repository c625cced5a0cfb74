current_design rioma_ctrl

# CLOCKS
# ref and fb at the top of the reference range, 102.5 MHz, and ck_sd at DCO/8 from the top of
# the output range, 3.28 GHz.
set period 9.756
set sd_period 2.439
create_clock -name ref -period $period [get_ports clk]
create_clock -name fb -period $period [get_ports fb]
create_clock -name ck_sd -period $sd_period [get_ports ck_sd]
set_clock_uncertainty 0.1 [all_clocks]

# fb clocks only the Gray-coded edge counters, which ref samples through two-flop synchronisers,
# and the counters' reset is released from ref at any phase of fb.
set_clock_groups -asynchronous -group {ref} -group {fb}

# REF TO CK_SD
# Each entry is written with the toggle of latest on ref's falling edge, and the ck_sd stage
# turns to it a falling and a rising edge of ck_sd after the toggle arrives, 1.5 periods or
# 3.66 ns, and the newest entry's register takes it a rising edge after that. The entries' paths
# through the decoders are held to 3.5 ns from their flip-flops, which leaves the rest of those
# 1.5 periods for the skew between the trees, and the toggle itself to
# 2.0 ns, which bounds the crossing's share of the loop delay; its flip-flop's clock to output
# and the first stage's setup alone take about 1.2 ns at the slow view. OpenSTA has no
# -datapath_only, and -ignore_clock_latency leaves out both clock paths in the same way.
set_max_delay -ignore_clock_latency 3.5 -from [get_clocks ref] -to [get_clocks ck_sd]
set_max_delay -ignore_clock_latency 2.0 -from [get_cells {sigma_delta.latest*}] -to [get_clocks ck_sd]

# An entry is rewritten a reference period after the stage has left it, so the crossing has no
# hold check.
set_false_path -hold -from [get_clocks ref] -to [get_clocks ck_sd]

# The ref domain's reset clears the ck_sd stage's reset synchroniser at once, and its release is
# taken by the synchroniser's two flip-flops.
set_false_path -from [get_clocks ref] -to [get_pins {dither.reset_stages*/RESET_B}]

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
# The bank pins feed the DCO's unclocked driver inverters, which take the code as it stands, so a
# code that settles later in its cycle only moves its switching instant. Every bit must settle
# before ck_sd's next edge, less 0.1 ns for those drivers and the wire to the DCO.
set bank_outputs [get_ports {fine_t[*] fine_b[*]}]
set_output_delay -clock ck_sd -max 0.1 $bank_outputs
set_output_delay -clock ck_sd -min 0.0 $bank_outputs

# The pins show the start point, decoded from the ref domain's preset registers, until the ck_sd
# stage's valid rises once after the reset release. Neither the start point, which holds still
# while it is shown, nor that single change of the multiplexer is timed against ck_sd.
set_false_path -from [get_clocks ref] -to $bank_outputs
set_false_path -from [get_cells {dither.valid*}] -to $bank_outputs

set ref_outputs [get_ports {reg_rdata[*] band[*] lock cal_fail}]
set_output_delay -clock ref -max 2.0 $ref_outputs
set_output_delay -clock ref -min 0.0 $ref_outputs
set_load 0.02 [all_outputs]
