# ROTAZ sequencer builds (included by the project Makefile: `include rtl/seq.mk`).
#   build/seq/rotaz_seq.vvp        Icarus build of the RTL for d_cosim (spice/rotaz_seq_cosim.spice)
#   build/seq/rotaz_seq_syn.spice  synthesised kit-cell netlist (spice/rotaz_seq_gates.spice)
# The bench itself is rtl/tb/run_seq_bench.sh, run by signoff as bench `seq`.
# This file defines no default goal: it keeps the one of the including Makefile.
_SEQ_SAVED_GOAL := $(.DEFAULT_GOAL)

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
SEQ_KIT  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_KIT_V := $(SEQ_KIT)/verilog/primitives.v $(SEQ_KIT)/verilog/sky130_fd_sc_hd.v
SEQ_LIB_NAME := sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_OUT  := build/seq

.PHONY: seq seq-bench seq-gatesim
seq: $(SEQ_OUT)/rotaz_seq.vvp $(SEQ_OUT)/rotaz_seq_syn.spice

# The RTL with the kit's functional model of the clock-gate cell; top rotaz_seq for d_cosim.
# SEQ_PARAMS may override the RTL's parameters for a variant build in a copy of the tree (scripts/r4_naz.sh),
# e.g. SEQ_PARAMS=-Protaz_seq.N_AZ=6; empty for the product.
SEQ_PARAMS ?=
$(SEQ_OUT)/rotaz_seq.vvp: rtl/rotaz_seq.sv $(SEQ_KIT_V)
	@mkdir -p $(SEQ_OUT)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 $(SEQ_PARAMS) -s rotaz_seq -o $@ rtl/rotaz_seq.sv $(SEQ_KIT_V)

# Yosys reads the Liberty through a fixed path (a .ys script expands no variables).
$(SEQ_OUT)/$(SEQ_LIB_NAME): $(SEQ_KIT)/lib/$(SEQ_LIB_NAME)
	@mkdir -p $(SEQ_OUT)
	ln -sf $< $@

# abc hangs where TMPDIR is long and TERM is unset: give it /tmp.
$(SEQ_OUT)/rotaz_seq_syn.json: rtl/rotaz_seq.sv scripts/synth_seq.ys $(SEQ_OUT)/$(SEQ_LIB_NAME)
	TMPDIR=/tmp TERM=$${TERM:-xterm} yosys -q -l $(SEQ_OUT)/synth.log scripts/synth_seq.ys \
	    || { tail -30 $(SEQ_OUT)/synth.log; exit 1; }

$(SEQ_OUT)/rotaz_seq_syn.spice: $(SEQ_OUT)/rotaz_seq_syn.json scripts/seq_netlist.py $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice
	$(PYTHON) scripts/seq_netlist.py $< $@ --kit-spice $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice

seq-bench:
	bash rtl/tb/run_seq_bench.sh

# The same bench on the synthesised netlist (kit functional models), without the cases that force
# registers. A design check, not a signoff row: prints its own failures and unknown_outputs.
seq-gatesim: $(SEQ_OUT)/rotaz_seq_syn.json rtl/tb/rotaz_seq_tb.sv rtl/tb/rotaz_seq_model.sv
	iverilog -g2012 -DGATES -DFUNCTIONAL -DUNIT_DELAY= -s rotaz_seq_tb -o $(SEQ_OUT)/rotaz_seq_gatesim.vvp \
	    $(SEQ_OUT)/rotaz_seq_syn.v rtl/tb/rotaz_seq_model.sv rtl/tb/rotaz_seq_tb.sv $(SEQ_KIT_V)
	vvp -n $(SEQ_OUT)/rotaz_seq_gatesim.vvp | grep -v '^\$$finish\|finish called'

.DEFAULT_GOAL := $(_SEQ_SAVED_GOAL)
