# Review finding R6: mode changes on the gate-level macro (run outside CI)

Run: `signoff sim signoff/rotaz.toml modes --corner tt -j 1` (benches/modes.sp; the macro with the sequencer as
the kit's cells at transistor level, schematic), 2026-12-25, 4 min 15 s of CPU. Its figures:

| case | what was checked | figure |
|---|---|---|
| A | EN drops mid-amplify (1.30 us) and the clock stops 5 ns later: VALID and PH stay low with no clock edge | valid_max_off_v = 2.4e-5 V, ph_max_off_v = 1.5e-6 V (1.35 to 3.3 us) |
| A | supply current with EN low and the clock stopped | VDDA 5.2 nA, VDDD 2.0 nA (2.0 to 2.9 us) |
| B | clock back at 3.0 us, EN at 3.31 us, RSTN low 3.8 to 4.0 us (mid auto-zero): the conversion restarts from OFF, with a whole auto-zero | VALID at 5.551 us, OUT then 1.1202 V (90 mV in, ideal 1.12 V) |

Not run yet: the supply ramp with EN high on the gate-level macro (listed in signoff/pending), and these cases at
ss_cold and ff_hot.

This run raised EN at 310 ns and 3.31 us, 60 ns after a clock edge. The deck now raises it 10 ns after an edge
(260 ns and 3.26 us), as a host register would; it has not been rerun since that change.

## Supply ramp with EN high

Run: `signoff sim signoff/rotaz.toml ramp --corner tt -j 1` (benches/ramp.sp, the gate-level macro; VDDA and VDDD
ramp 0 to 1.8 V over 10 us with EN tied to VDDD through 1 kOhm, RSTN held low until 11 us as the datasheet will
require, the clock from a kit buffer on the ramping VDDD), 2026-12-25, on commit 089144e's sources.

| what | figure |
|---|---|
| peaks while RSTN is low (0 to 11 us) | BIAS_EN 0.147 V, PH 0.058 V, VALID 0.043 V: all stay low |
| supply current with EN high and RSTN low (10.5 to 10.95 us) | VDDA 0.005 uA, VDDD 3.70 uA (the clock gate passes the clock until the reset synchroniser is released, by design) |
| first conversion after the release | VALID at 12.551 us, OUT then 1.1202 V (90 mV in) |

Not run: the ramp with RSTN released before the supplies are up (outside the datasheet's use), and other corners.
