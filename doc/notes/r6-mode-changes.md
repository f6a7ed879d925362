# Review finding R6: mode changes on the gate-level macro (run outside CI)

benches/modes.sp: EN drops mid-amplify (1.30 us) and the host stops the clock 5 ns later (case A); the clock
restarts at 3.0 us, EN rises at 3.26 us and RSTN is pulled low for 200 ns at 3.8 us, mid auto-zero (case B).
benches/ramp.sp: VDDA and VDDD ramp 0 to the corner's supply over 0.1 to 10.1 us with EN tied to VDDD through
1 kOhm, RSTN held low until 11 us as the datasheet requires, the clock from a kit buffer on the ramping VDDD; then
the first conversion of 90 mV at 0.8 V.

## On the redesigned OTA, the routed sequencer, tt, fs_cold and sf_hot

Run: `signoff sim signoff/rotaz.toml ramp modes --corner tt,fs_cold,sf_hot -j 2` on commit e2432eb (branch
crossings), 2026-12-26: the macro with the sequencer as the flow's routed block of kit cells at transistor level
(build/flow of this tree's `make all`, each net's wire capacitance, `.options trtol=1`), the OTA (S1 redesigned,
commit 9d2d72d) and the bias **extracted** by signoff from build/layout, the switches, phase generator and trim
bank schematic. 43 min 37 s for the six runs, 2 at a time; CPU per run below.

| case | figure | tt | fs_cold | sf_hot |
|---|---|---|---|---|
| A: VALID and PH while EN is low, no clock edge (1.35 to 3.3 us; PH to 3.0 us) | valid_max_off_v, ph_max_off_v (V) | 1.6e-4, 3.7e-7 | 1.3e-4, 7.6e-6 | 1.1e-4, 2.3e-6 |
| A: supply current, EN low, clock stopped (2.0 to 2.9 us) | VDDA, VDDD (nA) | 7.6, 2.1 | 5.8, 1.3 | 8.9, 6.1 |
| B: restart from OFF with a whole auto-zero after the RSTN pulse | VALID at (us), OUT then (V, 90 mV in) | 5.5513, 1.1202 | 5.5516, 1.1206 | 5.5514, 1.1203 |
| ramp: peaks while RSTN is low (0 to 11 us) | BIAS_EN, PH, VALID (V) | 0.180, 0.054, 0.036 | 0.197, 0.064, 0.048 | 0.141, 0.030, 0.018 |
| ramp: supply current, EN high, RSTN low (10.5 to 10.95 us) | VDDA, VDDD (uA) | 0.0064, 6.86 | 0.0004, 5.98 | 0.0141, 6.17 |
| ramp: first conversion after the release | VALID at (us), OUT then (V) | 12.551, 1.1202 | 12.552, 1.1206 | 12.551, 1.1203 |
| CPU time | modes, ramp (s) | 506, 1103 | 533, 1086 | 472, 1094 |

Every case behaves as designed at the three corners: with EN low and no clock edge, BIAS_EN, PH and VALID stay
low (VALID at most 0.16 mV) and the macro draws 7 to 15 nA in all; after the RSTN pulse the conversion restarts
from OFF with a whole auto-zero and VALID rises at the same clock edge (5.551 us) with OUT within 0.6 mV of the
ideal 1.12 V; during the ramp nothing rises above 0.2 V while RSTN is low, and the first conversion after the
release is valid at 12.551 us at every corner. VDDD with RSTN low is the clock gate passing the clock to the tree
until the synchroniser is released, by design (doc/notes/flow-sequencer.md). At tt the routed run on the OTA
before S1's redesign (doc/notes/flow-sequencer.md) gave the same VALID times (5.5513 and 12.551 us) with OUT
0.1 mV lower (1.1201 V); the small figures moved a little (PH's peak with EN low 0.25 against 0.37 uV, VDDA
in the ramp 0.007 against 0.0064 uA, BIAS_EN's peak 0.183 against 0.180 V).

Not run: ss_cold and ff_hot, and the ramp with RSTN released before the supplies are up (outside the datasheet's
use).

## The first circuit's record (synthesised sequencer, schematic)

Run: `signoff sim signoff/rotaz.toml modes --corner tt -j 1` (the macro with the sequencer as the synthesised
netlist of kit cells, schematic), 2026-12-25, 4 min 15 s of CPU. EN was raised at 310 ns and 3.31 us, 60 ns after
a clock edge (the deck now raises it 10 ns after an edge).

| case | what was checked | figure |
|---|---|---|
| A | EN drops mid-amplify (1.30 us) and the clock stops 5 ns later: VALID and PH stay low with no clock edge | valid_max_off_v = 2.4e-5 V, ph_max_off_v = 1.5e-6 V (1.35 to 3.3 us) |
| A | supply current with EN low and the clock stopped | VDDA 5.2 nA, VDDD 2.0 nA (2.0 to 2.9 us) |
| B | clock back at 3.0 us, EN at 3.31 us, RSTN low 3.8 to 4.0 us (mid auto-zero): the conversion restarts from OFF, with a whole auto-zero | VALID at 5.551 us, OUT then 1.1202 V (90 mV in, ideal 1.12 V) |

Supply ramp: `signoff sim signoff/rotaz.toml ramp --corner tt -j 1`, 2026-12-25, on commit 089144e's sources:

| what | figure |
|---|---|
| peaks while RSTN is low (0 to 11 us) | BIAS_EN 0.147 V, PH 0.058 V, VALID 0.043 V: all stay low |
| supply current with EN high and RSTN low (10.5 to 10.95 us) | VDDA 0.005 uA, VDDD 3.70 uA |
| first conversion after the release | VALID at 12.551 us, OUT then 1.1202 V (90 mV in) |
