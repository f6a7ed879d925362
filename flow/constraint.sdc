# ROTAZ sequencer constraints
current_design rotaz_seq

# 10 MHz, ungated, on port clk.
create_clock -name clk -period 100.0 [get_ports clk]

# The kit's slow and fast Liberty with a 5% derate on every delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN and TRIM_IN come from the host's logic on the same clock: at most 30 ns after the edge, and held to
# the edge itself (min 0), which makes the hold check on them real.
set en_trim [get_ports {en trim_in[*]}]
set_input_delay -max 30.0 -clock clk $en_trim
set_input_delay -min 0.0 -clock clk $en_trim
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# RSTN asserts asynchronously and is released through the two-flop synchroniser: no path from it is timed.
set_false_path -from [get_ports rst_n]

# The outputs drive the macro's buffers to the analog core (a buf_2 input and about 20 fF of wire); the core
# switches on them at once, so a quarter period is ample.
set_output_delay -max 25.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.025 [all_outputs]
