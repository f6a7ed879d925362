# Model against transistors: the attempts

The row `model` holds |model - transistors| of OUT for a 50 mV input within 0.8 mV (aim 0.3 mV), the model's
parameters coming from the corner's block runs alone (rotaz/model_bench.py; "The ROTAZ model"). Each attempt below
names its run. All runs 2026-12-26, OTA and bias extracted, trim code 16, 50 mV at 0.8 V common mode.

## 1. The first equations miss the gain by 0.3 % (found before the bench was whole)

**Seen.** The first equations (the ROTAZ architecture, section 5, "Model"), G = (Cs / Cf) / (1 + 1 / (A0 beta))
from the MIM units (Cs 100 units, Cf 12 units and the bank's bridge) and A0 from the OTA's open loop, give 7.998 at
tt; the func bench reads 8.0213 at code 16 (tt, README). At 50 mV that is 1 mV at OUT. A scratch AC run of the
amplify connection (the noise bench's, tt) read 8.0211 on its plateau at 100 kHz, so the cause is linear. The same
run with 1 F from the OTA's VBNF node to ground read 7.9972: the gain comes from the held bias node.

**Cause.** VBNF, the OTA's held copy of the bias, reaches the bias only through the two L=20 PMOS (7 to 98 MOhm).
OUT drags it through M7's gate-drain capacitance and 9.1 fF of extracted wiring from OUT to VBNF: VBNF takes
2.9 % of OUT's movement at tt (AC above its corner), the tail current follows, the tail node moves by 1.2 % of
OUT, and the input pair's gate capacitance on X takes charge from it. A scratch transient of the amplify
connection (tt, INN stepped 50 mV) read a closed-loop gain of 8.0119 with VBNF free and 7.9894 with it frozen.
X sees, through the OTA, a capacitance of -1.16 fF to OUT (tt).

**Fix (model).** C_XO, measured as the current into the OTA's inverting input, pinned at X's auto-zero level,
per volt of a forced OUT at 500 kHz (`model_parts`), enters Cf_e = Cf(code) + C_XO (the gain) and
vos_held = C_XO (OUT_az - VREF) / Cs (the offset, as the INN-to-OUT wiring did in the note "OTA layout: INN under
the OUT plate moved the offset by 0.6 mV").
It relaxes with the hold's time constant, from C_XO at 10 Hz, 10 kHz and 500 kHz.

## 2. Charges integrated at the default tolerances

**Seen.** `python3 -m rotaz.model_bench` with signoff's tt header (scratch folder): the X switch's net charge
came out 8.8 aC in one run and 627 aC in the next, after a 0 V source was put in series with the OTA's input; the
model then missed by 0.47 and 2.19 mV. The sum of the charges into X did not match the charge that X's
capacitors gained (1.70 fC against 0.66 fC).

**Cause.** ngspice's default chgtol (1e-14 C) and reltol (1e-3): the currents through the switches are spikes of
a few ns, and their integral was off by hundreds of aC; OUT itself came out 0.2 mV high in the charge transient.

**Fix (bench).** The charge transient and the macro run use reltol = 1e-4, chgtol = 1e-18, abstol = 1e-14,
vntol = 1e-8. The charge then balances to 8 uV at OUT, and a run at reltol = 1e-5 moves the switch's charge by
0.5 aC. The macro's OUT moved by 6 uV.

## 3. ss_cold: no visible relaxation of the held node at 30 kHz

**Seen.** `signoff sim signoff/rotaz.toml model --corner tt,ss_cold,ff_hot -j 3`: tt 0.175 mV, ff_hot 0.304 mV,
ss_cold failed: C_XO at 30 kHz was 1.006 of its value at 500 kHz.

**Cause.** At ss_cold the hold's PMOS give ~100 MOhm: its corner lies near 3 kHz, far below 30 kHz; and C_XO
holds a part that never relaxes (the wiring from INN to OUT).

**Fix (model).** C_XO at 10 Hz (what does not relax), 10 kHz and 500 kHz; the ratio of the relaxing parts gives
the time constant, and a ratio at or above 0.999 takes the long bound (under 0.2 % of relaxation in a conversion).

## 4. The three corners, and a comparison that hides the held coupling

`signoff sim signoff/rotaz.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/simrun/model3`: met at every
corner, err_signed -0.165 / -0.205 / -0.272 mV (tt / ss_cold / ff_hot). The same Params with terms switched off
(the model's equations on that run's parameters, not a new run):

| corner | the first terms only (mV) | + held bias C_XO (mV) | + the OTA input's kick (mV) |
|---|---|---|---|
| tt | +0.188 (G 7.9992) | -0.070 | -0.165 |
| ss_cold | +0.243 (G 7.9992) | -0.040 | -0.205 |
| ff_hot | +0.037 (G 7.9982) | -0.182 | -0.272 |

At 50 mV OUT sits only 0.1 V from its auto-zero level, so the held coupling's gain part (+0.27 %) and offset part
(-0.16 mV at the input) nearly cancel in this one figure: the first terms alone meet the row too, with the gain
0.26 % low against the func bench (8.021 at tt) and the offset 0.16 mV off. The row alone does not prove the
model; the gain and the offset terms do, each against its own bench.

**Seen then.** From the same parameters, the model at 0 V lay 68 / 131 / 167 uV below the charge transient's own
OUT at 0 V (tt / ss_cold / ff_hot). A probe of the tt transient (scratch copy of model_charge with X, Y, Z, B,
VREF and VCM read at both ends of the window) showed two things missing:

- the bank's node Y is reset to VREF until P1E and then floats: its reset switch left -0.33 fC on it (Y 1.17 mV
  lower at the end of the window where its capacitors alone would give 0.88 mV), which moves X's balance through
  the bridge by +24 uV at OUT;
- X was 5 uV short of its settled auto-zero level when P1E opened (its operating point in the auto-zero
  connection: 0.9000030 V; in the transient 0.8999978 V, still drifting at -32 V/s, the slow bias nodes after the
  wake-up), where the first cut's tau_az x dX/dt gave +0.4 uV: 37 uV at OUT.

**Fix (model).** vos_y = -(Cb / C_Y) dq_y / Cs with dq_y = C_Y dY - Cb dX - 16 Cu dZ from the transient; vos_az =
C_X (X_az - X_P1E) / Cs, X_az from the auto-zero connection's operating point and X_P1E from the transient. The
model at 0 V then matches the transient's own OUT to 7 uV at tt. The levels are read as deviations from 0.9 V
and from VREF (meas keeps 7 digits), and the OTA input's charge is taken from X's charge balance (the integral
of its current moved by 20 to 40 aC when the run's time steps changed; the balance does not).

## 5. The three corners (current)

`signoff sim signoff/rotaz.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/simrun/model5`, commit
028fcd7:

| corner | transistors (V) | model (V) | err_signed (mV) | gain | vos (mV) | C_XO (fF) | tau_hold (us) | noise (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.7993175 | 0.7992337 | -0.084 | 8.0198 | -0.219 | -1.156 | 10.9 | 99.7 |
| ss_cold | 0.7994267 | 0.7993258 | -0.101 | 8.0218 | -0.220 | -1.413 | 395 | 66.3 |
| ff_hot | 0.7993781 | 0.7992662 | -0.112 | 8.0156 | -0.189 | -0.892 | 4.3 | 118.5 |

Within the 0.8 mV row and the 0.3 mV aim at every corner. What remains, the model 0.08 to 0.11 mV low at every
corner, is not traced. The model's gain against the amplify connection's closed-loop AC at 100 kHz (8.0211 /
8.0203 / 8.0163, printed as model.g_ac) differs by -0.016 / +0.019 / -0.009 %, so the gain is not the whole of
it. The model's offset (-0.219 / -0.220 / -0.189 mV) lies 10 to 25 uV beyond the offset bench's means over 10
mismatch samples (-0.207 / -0.208 / -0.165 mV; the OTA layout note, "Figures with the OTA and the bias
extracted").

## 6. The source-impedance term: missed on the transistors (open)

`make model-source` and the same check at 3 and 10 kOhm (rotaz.model_uses.check_source), ss_cold, the macro at 10
and 90 mV with the source's resistance in series with each input (the harness's 1 kOhm included), 2026-12-26:

| source R | 1 kOhm | 3 kOhm | 10 kOhm | 30 kOhm |
|---|---|---|---|---|
| slope change against 1 kOhm, transistors (extracted) | | -0.014 % | -0.361 % | -5.98 % |
| the same, model | | -0.0006 % | -0.026 % | -3.58 % |

**A probe** (a scratch copy of the 30 kOhm, 90 mV macro deck of the check, recording B, X, INN, OUT; ss_cold,
extracted): as P2 closes, Z steps from VREF to OUT (0.5 V) and, through Cf, kicks X up by 0.18 V within 5 ns,
because Cs's bottom plate B sits behind the 30 kOhm and does not hold Cs; B and the INN pin are pushed up with X
by 0.16 V. The loop answers by driving OUT down, to 0.65 V at 50 ns (its final value is 1.10 V), and everything
then recovers only as fast as the source lets B back down: B is still 2.1 mV from INN at 490 ns. With the
harness's 1 kOhm the same kick is held at B. So the source's effect is not the input step alone settling through
(R + R_on) C_B, as the model has it, but X's kick at P2, whose recovery runs through the source.

The model's term is B, the bottom plate of Cs, settling through (R + R_on) C_B with R_on 1.8 kOhm (six input
switches at 0.8 V, DC) and C_B = Cs + B's wiring (4.09 pF), in cascade with the amplify loop (3.55 MHz), plus B
going from INN to INP within the auto-zero. The transistors' three points fit exp(-t / ((R + R0) C)) with R0
about 10 kOhm and C about 4.4 pF at t = 495 ns. The next step is to write the kick as an equation (Z's step through Cf onto X
with B floating behind R, then the recovery of X, B and OUT through the source and the loop) and to check it
against these four runs. Until then the datasheet takes the source limits from the transistor runs.

## 7. The skewed corners (2026-12-26)

At sf_hot the model missed by 0.38 mV: C_XO read with the OTA's input pinned and OUT forced, and Cs read from an
AC magnitude, both off. The model now reads C_XO in the amplify connection with the OTA holding OUT, counts Cs in
units, adds the OTA's offset at the conversion's time scale, and takes the auto-zero residual of every plate on X;
0.007 to 0.030 mV at tt, ss_cold, ff_hot and sf_hot, 0.139 mV at fs_cold, where the loop rings. The attempts and
their runs: the note "Model at the skewed corners" (doc/notes/model-skew.md).
