# ROTAZ sequencer constraints
current_design rotaz_seq

# 10 MHz, ungated, on port clk.
create_clock -name clk -period 100.0 [get_ports clk]

# The kit's slow and fast Liberty with a 5% derate on every delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN, TRIM_IN and GAIN come from the host's logic on the same clock: at most 30 ns after the edge, and held
# to the edge itself (min 0), which makes the hold check on EN and TRIM_IN real (GAIN: below).
set en_trim [get_ports {en trim_in[*] gain}]
set_input_delay -max 30.0 -clock clk $en_trim
set_input_delay -min 0.0 -clock clk $en_trim

# GAIN reaches only the latch u_g4 (sky130_fd_sc_hd__dlxtn_1), transparent while its GATE_N, the bias_en
# flop's output, is low; the latch drives port g4. That enable is a register's output, not a clock, so OpenSTA
# times nothing at the latch: check_setup lists u_g4/GATE_N as an unclocked latch pin and u_g4/D and port g4 as
# unconstrained endpoints, and GAIN's input delays above bound no path (they say how the host drives it). What
# STA does time is the bias_en flop itself (its D, and port bias_en), as for every flop. What it cannot time:
# the latch closes as bias_en rises, about 0.5 ns (ff_100C_1v95) to 1.5 ns (ss_n40C_1v60) after CLK at the
# conversion's first edge, while GAIN reaches D 0.05 to 0.18 ns after its pin (OpenSTA on routed blocks of this
# SDC, 2026-12-26); a GAIN change within about 1.6 ns after that edge may still be taken, and no hold buffer is
# put on GAIN as on EN and TRIM_IN. The
# function (GAIN with EN low, with EN rising, mid-conversion) is the seq bench's; the hold at the first edge is
# a condition on the host (doc/notes/seq-gain-select.md).

# RSTN asserts asynchronously and is released through the two-flop synchroniser: no path from it is timed.
set_false_path -from [get_ports rst_n]

# The outputs drive the macro's buffers to the analog core (a buf_2 input and about 20 fF of wire); the core
# switches on them at once, so a quarter period is ample.
set_output_delay -max 25.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.025 [all_outputs]
