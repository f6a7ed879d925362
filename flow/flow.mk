# ROTAZ sequencer flow

# Included by the project Makefile; it defines no default goal, so it keeps the one of the includer.
_FLOW_SAVED_GOAL := $(.DEFAULT_GOAL)

FLOW_HOME ?= /opt/orfs/flow
# Two threads everywhere, CI included: the routed block then does not depend on the machine's core count,
# and a run takes about 90 s.
FLOW_CORES := 2
FLOW_WORK  := build/flow
FLOW_RES   := $(FLOW_WORK)/results/sky130hd/rotaz_seq/base
FLOW_SRC   := rtl/rotaz_seq.sv flow/config.mk flow/constraint.sdc flow/keep_clk_bare.tcl flow/place_clock_gate.tcl
FLOW_KIT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

# flow: the routed block's netlist as kit-cell SPICE (spice/rotaz_gates.spice, for the power benches);
# flow-route: the stock flow alone (the reports that the flow bench reads).
.PHONY: flow flow-route
flow: $(FLOW_WORK)/rotaz_seq_routed.spice
flow-route: $(FLOW_RES)/6_final.odb

# A fresh run whenever a source changes: the stock flow's own make does not see a changed setting. MAKEFLAGS
# is cleared so that none of this Makefile's variables reach the stock flow's.
$(FLOW_RES)/6_final.odb: $(FLOW_SRC)
	rm -rf $(FLOW_WORK)/results $(FLOW_WORK)/logs $(FLOW_WORK)/reports $(FLOW_WORK)/objects
	@mkdir -p $(FLOW_WORK)
	@start=$$(date +%s); \
	env MAKEFLAGS= MAKELEVEL= make -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	    DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES) \
	    finish >$(FLOW_WORK)/flow.log 2>&1 || { tail -40 $(FLOW_WORK)/flow.log; echo "flow: failed, see $(FLOW_WORK)/flow.log"; exit 1; }; \
	echo "flow: routed in $$(( $$(date +%s) - start )) s on $(FLOW_CORES) threads (log $(FLOW_WORK)/flow.log)"
	@test -s $(FLOW_RES)/6_final.v && test -s $(FLOW_RES)/6_final.spef || { echo "flow: no 6_final.v or 6_final.spef"; exit 1; }

# The final database with every cell (the flow's 6_final.v leaves out tap and fill cells), then Yosys's JSON
# of it with the kit's cells as blackboxes (their pin directions).
$(FLOW_WORK)/rotaz_seq_routed.v: $(FLOW_RES)/6_final.odb flow/write_netlist.tcl
	ROTAZ_ODB=$< ROTAZ_V=$@ openroad -no_init -exit flow/write_netlist.tcl >$(FLOW_WORK)/write_netlist.log 2>&1 \
	    || { cat $(FLOW_WORK)/write_netlist.log; exit 1; }
	@test -s $@ || { echo "flow: openroad wrote no $@"; exit 1; }

$(FLOW_WORK)/rotaz_seq_routed.json: $(FLOW_WORK)/rotaz_seq_routed.v
	yosys -q -l $(FLOW_WORK)/routed_json.log -p "read_verilog -lib $(FLOW_KIT)/verilog/sky130_fd_sc_hd__blackbox.v; \
	    read_verilog $<; hierarchy -check -top rotaz_seq; splitnets -ports; check -assert; write_json $@"

$(FLOW_WORK)/rotaz_seq_routed.spice: $(FLOW_WORK)/rotaz_seq_routed.json $(FLOW_RES)/6_final.odb scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py $< $@ --subckt rotaz_seq_routed --spef $(FLOW_RES)/6_final.spef \
	    --kit-spice $(FLOW_KIT)/spice/sky130_fd_sc_hd.spice

.DEFAULT_GOAL := $(_FLOW_SAVED_GOAL)
