# Model against transistors: the attempts

The row `model` holds |model - transistors| of OUT for a 50 mV input within 0.8 mV (aim 0.3 mV), the model's
parameters coming from the corner's block runs alone (rotaz/model_bench.py; doc/model.md). Each attempt below
names its run. All runs 2026-12-26, OTA and bias extracted, trim code 16, 50 mV at 0.8 V common mode.

## 1. The plan's equations miss the gain by 0.3 % (found before the bench was whole)

**Seen.** The first equations, G = (Cs / Cf) / (1 + 1 / (A0 beta)) from the MIM units (Cs 100 units, Cf 12 units
and the bank's bridge) and A0 from the OTA's open loop, give 7.998 at tt; the func bench reads 8.0213 at code 16
(tt, README). At 50 mV that is 1 mV at OUT. A scratch AC run of the amplify connection (the noise bench's, tt)
read 8.0211 on its plateau at 100 kHz, so the cause is linear. The same run with 1 F from the OTA's VBNF node to
ground read 7.9972: the gain comes from the held bias node.

**Cause.** VBNF, the OTA's held copy of the bias, reaches the bias only through the two L=20 PMOS (7 to 98 MOhm).
OUT drags it through M7's gate-drain capacitance and 9.1 fF of extracted wiring from OUT to VBNF: VBNF takes
2.9 % of OUT's movement at tt (AC above its corner), the tail current follows, the tail node moves by 1.2 % of
OUT, and the input pair's gate capacitance on X takes charge from it. A scratch transient of the amplify
connection (tt, INN stepped 50 mV) read a closed-loop gain of 8.0119 with VBNF free and 7.9894 with it frozen.
X sees, through the OTA, a capacitance of -1.16 fF to OUT (tt).

**Fix (model).** C_XO, measured as the current into the OTA's inverting input, pinned at X's auto-zero level,
per volt of a forced OUT at 500 kHz (`model_parts`), enters Cf_e = Cf(code) + C_XO (the gain) and
vos_held = C_XO (OUT_az - VREF) / Cs (the offset, as the INN-to-OUT wiring did in doc/notes/ota-layout-inn-out.md).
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

## 4. The three corners (current)

`signoff sim signoff/rotaz.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/simrun/model3`:

| corner | transistors (V) | model (V) | err_signed (mV) | gain | vos (mV) | C_XO (fF) | tau_hold (us) | noise (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.799318 | 0.799153 | -0.165 | 8.0198 | -0.229 | -1.156 | 10.9 | 99.7 |
| ss_cold | 0.799427 | 0.799222 | -0.205 | 8.0218 | -0.233 | -1.413 | 394 | 66.4 |
| ff_hot | 0.799378 | 0.799106 | -0.272 | 8.0156 | -0.209 | -0.892 | 4.3 | 118.5 |

Every corner is within the 0.8 mV row and the 0.3 mV aim. The same parameters, each term switched off (the
model's equations evaluated on these runs' Params, not a new run):

| corner | the plan's terms only (mV) | + held bias C_XO (mV) | + the OTA input's kick (all, mV) |
|---|---|---|---|
| tt | +0.188 (G 7.9992) | -0.070 | -0.165 |
| ss_cold | +0.243 (G 7.9992) | -0.040 | -0.205 |
| ff_hot | +0.037 (G 7.9982) | -0.182 | -0.272 |

At 50 mV OUT sits 0.1 V from its auto-zero level, so the held coupling's gain and offset parts nearly cancel in
this one figure: the plan's terms alone would also meet the row, with the gain 0.26 % low and the offset 0.16 mV
high. The gain that C_XO gives (8.020 / 8.022 / 8.016) is the func bench's (8.021 at tt).

What is still open: at 0 V the model lies 68 / 131 / 167 uV (tt / ss_cold / ff_hot) below the charge transient's
own OUT, from the same parameters; the kick term moves the 50 mV comparison away from the transistors by 0.09 to
0.17 mV. The charges measured into X do not quite balance the model's X movement (A0 gives 12 uV at tt, the
transient 16 uV).
