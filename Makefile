# ROTAZ build
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS   := rotaz_bias rotaz_ota rotaz_tg rotaz_tgx rotaz_phase rotaz_trim
NETLISTS := $(patsubst %,build/netlists/%.spice,$(CELLS))
# Drawn blocks: each has a Magic script layout/NAME.tcl that writes build/layout/NAME.gds, and its extracted
# netlist (capacitance only) in build/extracted/NAME.spice, which the benches of its neighbours include.
DRAWN   := rotaz_bias rotaz_ota
LAYOUTS := $(patsubst %,build/layout/%.gds,$(DRAWN))
EXTRACTED := $(patsubst %,build/extracted/%.spice,$(DRAWN))
PYTHON  ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists seq layout layout-png sim test datasheet-plots clean model-linearity model-source model-trim model-uses
# flow: the sequencer routed by the stock OpenROAD flow, whose netlist the power benches simulate.
all: netlists seq layout flow

# The main job: one conversion of 50 mV at typical through the wake bench; prints OUT as VALID rises
# (vout_valid, ideally 0.4 V + 8 x 50 mV = 0.8 V) and the wake-up time from EN (wake_us), then the deck's second
# wake-up, in gain 4 at 180 mV (wake4_us, vout4_valid, ideally 1.12 V).
sim: netlists seq layout
	signoff sim signoff/rotaz.toml wake --corner tt --at vid=0.05 --out build/sim

# pytest, then the whole sign-off of each configuration in signoff/, then the open items of signoff/pending. Only
# SIGNOFF PASS as a configuration's last line signs it off; SIGNOFF OPEN means that all that failed is on
# signoff/pending.
test: netlists seq layout flow
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@echo "== open items (signoff/pending): figures not met and parts not built, each with its reason"
	@grep -v '^#' signoff/pending | grep -v '^$$' || echo "(none)"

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

# The datasheet's plots, doc/plot_NAME.png: the wake bench at the five corners and the loop bench at tt run into
# build/plots/ (each folder's run.txt names the commit and the day, for the plot's title), then
# scripts/datasheet_plots.py draws them and the model's from build/model/*.csv. PLOTS picks some of
# wake wake4 loop trim source; the benches run only for the first three (wake and wake4 are the wake bench's two
# wake-ups, gain 8 and gain 4). Any missing or garbled input fails the target.
PLOTS ?= wake wake4 loop trim source
RUN_NAME = commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with local changes'), $$(date -u +%F)
datasheet-plots: netlists seq layout
	@if [ -n "$(filter wake wake4,$(PLOTS))" ]; then \
	    rm -rf build/plots/wake && \
	    signoff sim signoff/rotaz.toml wake --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 3 --out build/plots/wake && \
	    echo "$(RUN_NAME)" >build/plots/wake/run.txt || exit 1; fi
	@if [ -n "$(filter loop,$(PLOTS))" ]; then \
	    rm -rf build/plots/loop && \
	    signoff sim signoff/rotaz.toml loop --corner tt --out build/plots/loop && \
	    echo "$(RUN_NAME)" >build/plots/loop/run.txt || exit 1; fi
	$(PYTHON) scripts/datasheet_plots.py --runs build/plots --model build/model --out doc $(PLOTS)

# Uses of the model (outside CI; each makes the model bench's block runs at the corners it needs, under
# build/model/runs/, and writes its CSV under build/model/ for the datasheet): OUT over 0..100 mV at 0.2, 0.8 and
# 1.4 V common mode at each of the five corners, and the gain at each trim code; the gain against the input source
# impedance at ss_cold, with a check on the transistors; the trim procedure over many dice with the model's noise.
# At most three ngspice processes run at once (rotaz.model_uses.JOBS), one thread each.
model-linearity: netlists seq layout
	$(PYTHON) -m rotaz.model_uses linearity
model-source: netlists seq layout
	$(PYTHON) -m rotaz.model_uses source
model-trim: netlists seq layout
	$(PYTHON) -m rotaz.model_uses trim
model-uses: model-linearity model-source model-trim

include rtl/seq.mk
include flow/flow.mk

clean:
	rm -rf build spec
