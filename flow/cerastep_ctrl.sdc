# Cerastep control logic constraints

current_design cerastep_ctrl

# Clock the latches with load at the word rate
set word_period 100.0
create_clock -name load -period $word_period -waveform [list 0 [expr {$word_period / 2}]] [get_ports load]
set_clock_uncertainty 0.5 [get_clocks load]
set_clock_transition 1.0 [get_clocks load]

# Launch the mode pins from a virtual clock
# pd and settle act without a clock and may change at any time. A virtual clock at the word rate
# gives them the words' own input and output delays, so every path from a mode pin to an output is
# held to the same 30 ns that a word has. Its group is asynchronous to load, so no path is timed
# between a mode pin and a latch or between the two clocks.
create_clock -name mode -period $word_period
set_clock_groups -asynchronous -group [get_clocks load] -group [get_clocks mode]

# Set port drive and load
set word_inputs [get_ports {gain[*] step[*] rst_n}]
set mode_inputs [get_ports {pd settle}]
set word_outputs [get_ports {en[*] en_n[*] sel[*] sel_n[*]}]
set mode_outputs [get_ports {en[*] en_n[*] pd_out pd_out_n settle_out settle_out_n}]
set_input_transition 1.0 [all_inputs]
# An enable drives up to eight cell tail switches and two muxes, about 1 pF of gates, and a select
# drives one switch of the step DAC. Both loads add wiring to that estimate.
set_load 1.5 [get_ports {en[*] en_n[*]}]
set_load 0.1 [get_ports {sel[*] sel_n[*]}]
# settle_out_n reaches the six coupling switches along the chain, and pd_out and pd_out_n the
# power-down switches of the bias and the step DAC. Wiring dominates both.
set_load 0.2 [get_ports {pd_out pd_out_n settle_out settle_out_n}]

# Time the words against load
# The words and rst_n change between 5 ns and 40 ns after load falls, so they settle 10 ns before
# load rises and the latches never borrow time (a borrowing latch always reports zero slack).
set_input_delay -clock load -clock_fall -max 40.0 $word_inputs
set_input_delay -clock load -clock_fall -min 5.0 $word_inputs

# Settle the enables and selects 30 ns before the next load pulse
set_output_delay -clock load -max 30.0 $word_outputs
set_output_delay -clock load -min 0.0 $word_outputs

# Time the mode pins with the words' budget against the virtual clock
set_input_delay -clock mode -max 40.0 $mode_inputs
set_input_delay -clock mode -min 5.0 $mode_inputs
set_output_delay -clock mode -max 30.0 -add_delay $mode_outputs
set_output_delay -clock mode -min 0.0 -add_delay $mode_outputs

# Derate 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
