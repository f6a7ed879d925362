# ROTAZ build. `make sim` runs one conversion at typical; `make test` runs pytest and then
# signoff on each configuration in signoff/.
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS   := rotaz_bias rotaz_ota rotaz_tg rotaz_phase rotaz_trim
NETLISTS := $(patsubst %,build/netlists/%.spice,$(CELLS))
# Drawn blocks: each has a Magic script layout/NAME.tcl that writes build/layout/NAME.gds, and its extracted
# netlist (capacitance only) in build/extracted/NAME.spice, which the benches of its neighbours include.
DRAWN   := rotaz_bias rotaz_ota
LAYOUTS := $(patsubst %,build/layout/%.gds,$(DRAWN))
EXTRACTED := $(patsubst %,build/extracted/%.spice,$(DRAWN))
PYTHON  ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists seq layout layout-png sim test clean
# flow: the sequencer routed by the stock OpenROAD flow, whose netlist the power benches simulate.
all: netlists seq layout flow

# The main job: one conversion of 50 mV at typical through the wake bench; prints OUT as VALID rises
# (vout_valid, ideally 0.4 V + 8 x 50 mV = 0.8 V) and the wake-up time from EN (wake_us).
sim: netlists seq layout
	signoff sim signoff/rotaz.toml wake --corner tt --at vid=0.05 --out build/sim

# pytest, then the whole sign-off of each configuration in signoff/. Only a last line SIGNOFF PASS signs off;
# SIGNOFF OPEN means that all that failed is on signoff/pending.
test: netlists seq layout flow
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# Each leaf cell is an xschem schematic; its SPICE netlist (a .subckt of the cell) is built here.
netlists: $(NETLISTS)
build/netlists/%.spice: cells/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/netlists $< >build/netlists/$*.log 2>&1 || { cat build/netlists/$*.log; exit 1; }
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* into $@"; exit 1; }

# Each drawn block's GDS from its Magic script (Magic's sky130 device generators, explicit wiring). Magic
# goes on after a Tcl error and exits 0, so the rule judges by the script's last line and a fresh GDS.
layout: $(LAYOUTS) $(EXTRACTED)
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@grep -q '^$*: wrote $@' build/layout/$*.log && test -s $@ || { cat build/layout/$*.log; echo "Magic did not finish $@"; exit 1; }

# Each drawn block's extracted netlist: signoff's extraction after its LVS match (it writes nothing and exits 1
# on a mismatch).
build/extracted/%.spice: build/layout/%.gds build/netlists/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*
	@test -s $@ || { echo "signoff wrote no $@"; exit 1; }

# The committed picture of each drawn block (doc/layout_NAME.png), drawn by KLayout from the GDS.
layout-png: $(LAYOUTS)
	klayout -zz -r layout/plot_rotaz_bias.py
	klayout -zz -r layout/plot_rotaz_ota.py

include rtl/seq.mk
include flow/flow.mk

clean:
	rm -rf build spec
