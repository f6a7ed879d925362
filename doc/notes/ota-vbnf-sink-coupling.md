# OTA: VBNF still settling when auto-zero ends (offset missed at ff with high resistors)

**Seen.** At the crossing ff_hot_rchigh (ff, 1.98 V, 85 C, resistors and capacitors high) the offset row missed:
|mean| + 3 sigma 0.617 mV against 0.6 mV over 5 samples, mean 0.472 mV (`signoff sim
signoff/crossings/crossings.toml offset --corner ss_cold_hiv,ff_hot_lowv,ss_cold_rclow,ff_hot_rchigh,ss_hot
--samples 5 -j 4`, 2026-12-25, main at 4c00c77, OTA and bias extracted). The func bench there read OUT 3.7 mV
above VREF at 0 V in with no mismatch at all; every other corner and crossing had |mean| + 3 sigma of 0.37 mV or
less. The schematic OTA gave 0.473 mV at the same crossing.

**Cause, from probes of X, OUT, N1, VBN, VBNF and ST** (a scratch copy of the offset deck that records them, 1.8 us,
schematic OTA, `signoff sim` at the crossing; not committed):

- At ff_hot_rchigh X was 0.3 to 0.48 mV below its DC level (0.900011 V from a .op of the OTA in unity gain) through
  the last 250 ns of auto-zero and still creeping, by 25 uV every 50 ns. N1 crept with it (2.2 mV in 250 ns) and
  VBNF too (1.7 mV in 250 ns, 5 mV short of VBN).
- The DC sensitivity is small: a .op sweep of M7's gate apart from VBNF moves X by 3.6 uV per mV. The error is
  dynamic. As VBNF drifts, the sink's current drifts, M6's gate N1 must follow it, and the first stage has to
  drive N1's ramp through Cc and Cc_AZ (11.5 pF in auto-zero): 2.2 mV in 250 ns asks ~0.1 uA, which is a few
  hundred uV at the input pair. P1E freezes X with that error; in amplify Cc_AZ is out and the error shrinks, so
  X moves by it and OUT by ten times as much.
- Why VBNF drifted: when the start-up timer ST fell (0.26 us after EN at ff), VBN was 3.8 mV from its final value,
  MHT's channel charge took 1 mV, and OUT was still coming back from its start-up excursion (1.2 V to 0.9 V): M7's
  gate-drain capacitance (W=24 L=2, drain on OUT) brings about 1 % of OUT's movement into the held node. The
  first cut's MOS resistor (four NMOS lvt W=0.42 L=20, gates at VDDA, 1.4 to 3.1 MOhm) then settled it with a time
  constant of about 1 us, which spanned the end of auto-zero.
- The same coupling acts at the phase transition (OUT steps to the result); with a time constant of about 1 us
  VBNF then settled in the read window, which is the part of the droop that is not leakage
  (doc/notes/droop-gmin.md; -0.30 mV at ss_cold, where nothing leaks).

**Attempts (trial netlists of the OTA, schematic; figures from the probe and from the benches named).**

| trial | X drift in the last 50 ns of auto-zero at ff_hot_rchigh | input offset there, no mismatch (mV) | noise total_uv at ff_hot (uV) | verdict |
|---|---|---|---|---|
| first cut: four NMOS, gates VDDA (1.4 to 3.1 MOhm) | +25 uV | +0.328 | 174.7 | misses the crossing |
| tail and MBN on VBN, M7 alone on VBNF | | +0.34 (func) | 203.4 | no help, and more noise |
| M7 on VBN, the rest on VBNF | -6 uV | -0.057 | 349.0 | mended, but the bias's noise reaches OUT through the sink (R11) |
| M7 on its own RC from VBN (50 kOhm, 2 pF, ideal elements) | | not read: the bias did not start (VBN 0.27 V) | 184.1 | the 2 pF stops the start-up |
| four PMOS lvt W=0.42 L=20, gates VSSA (15 to 196 MOhm) | -52 uV | -0.590 | 173.7 | worse: the chain's own channel capacitance (4 x 70 fF) still charges after ST falls and drags VBNF down by 9 mV |
| the same with switches that tie the chain's inner nodes to VBN while ST is high | -2 uV | -0.103 | | works, three more switches |
| **two PMOS lvt W=0.42 L=20 in series, gates VSSA (7 to 98 MOhm): committed** | -1 uV | **-0.042** | see below | works without switches |

**Fix** (cells/rotaz_ota.sch, layout/rotaz_ota.tcl). The VBNF resistor is two PMOS lvt W=0.42 L=20 in series with
their gates at VSSA, in an n-well at VDDA: 7 MOhm at ff, 85 C, 98 MOhm at ss, -40 C, so that with the ~0.6 pF on
VBNF its time constant is 4 to 60 us instead of 1 us. What ST's fall and OUT's excursion leave on VBNF then stays
nearly still through the end of auto-zero and the read window: its drift asks almost no current of the first
stage. The resistor still defines VBNF at DC (gmin and the junctions' leakage on VBNF move it by well under 1 mV)
and filters the bias's noise from ~3 to 40 kHz up. The probe gives input offsets of -0.04 to -0.14 mV at tt,
ss_cold, ff_hot, ss_hot and ff_hot_rchigh with no mismatch (the X switch's charge, which the creeping X used to
offset at some corners), and X still to 1 to 16 uV over the last 50 ns of auto-zero.

**Then the droop.** With the slow hold drawn and extracted, every offset and every other row was met at the three
corners and five crossings, but the droop at ff_hot_rchigh read 0.793 mV against 0.72 mV (`signoff sim
signoff/crossings/crossings.toml droop --corner NAME`, 2026-12-25, branch v7 at 18ebce1). What ST's fall leaves on
VBNF (6 mV there: VBN still rising, OUT still coming back) now settles over 4 to 10 us at the hot corners, inside
the read window, and moves OUT through the small DC sensitivity above. Fix: the start-up timer gets a second MOS
capacitor (MCD2, pfet W=L=4.9 beside MCD's 6.5), so that ST falls 0.34 to 0.61 us after EN instead of 0.26 to
0.53 us: after the bias has settled and OUT is back, and still 0.28 us before auto-zero ends. With the probe, VBNF
is then 1 to 2.5 mV from VBN at P1E instead of 1 to 6 mV, and X still to 6 uV at ss_hot, whose ST falls last. A
single capacitor of twice MCD's area (ST to ~0.75 us at ss_hot) left X moving by 23 uV in the last 50 ns there.

**What it costs.** The input offset now has a mean of -0.17 to -0.21 mV at the three corners (10 samples; it was
-0.05 to +0.05): the X switch's net charge, which the drift of VBNF used to offset at some corners. The droop's
part that is not leakage is now negative at the cold and typical corners (-0.48 mV at tt) and adds to the leakage
at none. The bias's start at 1.98 V is slower, since the OTA's VBNF is held later: bias_start_hiv 0.381 us at
ss_cold against the row's 0.5 us (was 0.258 us). Noise is 1 to 3 uV lower, from the slower filter.

The figures with the committed OTA drawn and extracted at the three corners and the five crossings are in
doc/notes/layout-ota.md and doc/notes/crossings.md.
