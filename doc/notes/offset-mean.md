# Offset mean: the held bias VBNF couples X to OUT (aim not reached)

**Aim.** The residual offset meets its row (|mean| + 3 sigma <= 0.6 mV) at every corner, but its mean is about
-0.2 mV at every corner, the same sign for every die. The aim is a mean within 0.1 mV at every corner (gain 4
refers the same charge over half of Cs, so its mean doubles).

**Seen.** Offset bench with no mismatch, commit 9d2d72d (OTA redesigned, OTA and bias extracted):
`signoff sim signoff/rotaz.toml offset --corner tt,ff_hot --samples 0 -j 2`: vos_mv -0.222 at tt, -0.191 at
ff_hot. Six samples at each of the five corners (`--samples 6`): means -0.185 (tt), -0.179 (ss_cold), -0.147
(ff_hot), -0.132 (fs_cold), -0.234 mV (sf_hot), the midpoints of that run's mean -+ 3 sigma.

**Cause** (the model bench's C_XO, doc/notes/model-agreement.md): the OTA's held bias VBNF reaches the bias only
through 7 to 98 MOhm, so when OUT moves from its auto-zero level (0.9 V) to the output (0.4 V + 8 vin), the
sink M7's gate-drain capacitance and 9.05 fF of extracted wiring from OUT to VBNF (Cw65 of the extraction:
VBNF's lines and gates lie under the Cc_AZ array, whose bottom plates are OUT) drag VBNF by about 3 % of OUT's
step; the tail current follows, and the input pair's gates take charge from X. X sees about -1.2 fF to OUT,
and with OUT 0.5 V off VREF at the end of auto-zero that is -1.2 fF x 0.5 V / 3.44 pF = -0.17 mV at the input.

**Attempts** (scratch copies of the signoff run folders with lines added to the extracted OTA, build/exp/, not
committed; offset with no mismatch; bias start from the bias bench, whose row is 0.5 us):

| attempt | offset at tt (mV) | offset at ff_hot (mV) | bias start, ss_cold (us) | bias start, ss_cold at 1.98 V (us) | verdict |
|---|---|---|---|---|---|
| as built | -0.222 | -0.191 | 0.130 | 0.380 | |
| 1. 2.1 pF MOS capacitor (nine nfet W=L=5) from VBNF to VSSA | -0.085 | -0.073 | 2.70 (the supply-ramp start) | 0.397 | bias start missed |
| 2. 1.4 pF (six units) | -0.101 | -0.093 | 0.502 | | bias start missed |
| 3. 0.85 pF (four units) | -0.119 | | 0.242 | 0.387 | half-way; the aim still missed at tt |
| 4. the 9.05 fF of wiring from OUT to VBNF removed from the extraction (what a shield or a new route would give) | -0.111 | | | | not drawn |

The capacitor lowers VBNF's share of OUT's step, but during start-up VBNF is tied to VBN (while the timer ST is
high), so the bias has to charge it: above about 1.3 pF the bias misses its 0.5 us start at ss_cold. The wiring
is the larger part of the coupling; a route of VBNF clear of the OUT plate, or a grounded shield under it, needs
the tail and sink row and the timer's lines redrawn (the lines under the array are met1 and met2, the plate met3,
with OUT itself on met2 in that row). A third way, not tried: the sink M7 on a held node of its own, apart from the
tail's, so that OUT's step drags only the sink (an earlier trial with the tail on the unfiltered VBN gave more
noise, doc/notes/ota-vbnf-sink-coupling.md).

**Decision.** The circuit stays as built: the row is met at every corner with margin (|mean| + 3 sigma at most
0.33 mV over six samples at each of the five corners), and no attempt reached the aim at every corner without
giving back the bias's start. The aim stays listed in signoff/pending (offset_mean), with the two ways not drawn.
