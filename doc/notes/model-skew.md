# Model at the skewed corners: the held-bias coupling read with the OTA holding OUT

The lock added the skewed corners fs_cold (fs, 1.62 V, -40 C, res and cap low) and sf_hot (sf, 1.62 V, 85 C, res
and cap low). The model row (`model`: |model - transistors| at OUT for 50 mV, within 0.8 mV, aim 0.3 mV) read 0.08
to 0.11 mV at tt, ss_cold and ff_hot but 0.38 at sf_hot and 0.41 at fs_cold (the fs_cold figure is the lead's; it
was not rerun here on the old model). Each attempt below names its run. All runs 2026-12-26 on branch model-skew,
OTA and bias extracted, trim code 16, 0.8 V common mode. Scratch decks are copies of the model bench's own decks of
the run named, under build/scratch/ (not committed); "the macro" is benches/model_macro.sp, "the core transient"
benches/model_charge.sp.

## 1. sf_hot: the gain is 0.095 % low, and the offset at 0 V 0.15 mV high

**Seen.** `signoff sim signoff/rotaz.toml model --corner sf_hot --out build/sim/model_sf0` (commit de68729):
err_signed_mv -0.381, model gain 8.0203, vos -0.262 mV, C_XO -1.307 fF (500 kHz), tau_hold 17.6 us, a0_db 80.3.
`signoff sim signoff/rotaz.toml loop --corner sf_hot --out build/sim/loop_sf0`: pm_deg 56.5, a0_db 72.2 (the loop
bench's A0 at a 1.2 V output, 75.8 dB at 0.4 V).

The split, with the macro run again at 0 and 100 mV (scratch copies of that run's model_macro.sp, the same
tolerances):

| input | transistors (V) | model (V) | model - transistors (mV) |
|---|---|---|---|
| 0 mV | 0.3978036 | 0.3979499 | +0.146 |
| 50 mV | 0.7992946 | 0.7989133 | -0.381 |
| 100 mV | 1.2004400 | 1.1998225 | -0.618 |

Slope over 0 to 100 mV: transistors 8.02636, model 8.01873 (-0.095 %). The func bench
(`signoff sim signoff/rotaz.toml func --corner sf_hot -j 1 --out build/sim/func_sf0`, its default tolerances)
read 8.0267 at 0.8 V common mode (8.0264 at 0.2 V, 8.0267 at 1.4 V), and the offset bench with no mismatch
(`signoff sim signoff/rotaz.toml offset --corner sf_hot --samples 0 --out build/sim/offset_sf0`) -0.2748 mV,
against the model's -0.262 mV. Most of the 50 mV miss is gain. The 0.09 % that the gain lacked is also the size of
the model's finite-gain term 1 / (A0 beta) at sf_hot (0.02 % at tt), which made A0 the first suspect; sections 2
and 3 show that A0 was right at 50 mV and that C_XO and Cs were not.

## 2. The cause of the gain: C_XO read with OUT forced, not with the OTA holding it

**Seen (core transients).** The core transient at 50 and 100 mV (scratch copies of that run's model_charge.sp,
INP and INN at +-vid/2): the charge that the OTA's input gave X over the window, from X's charge balance, was
0.770 / 0.149 / -0.459 fC at 0 / 50 / 100 mV, as OUT stepped by -0.502 / -0.101 / +0.300 V from its auto-zero
level. That is a straight line of slope -1.531 fF (the integral of the OTA input's current: -1.521 fF), where the
model used C_XO = -1.270 fF (-1.307 fF at 500 kHz times exp(-0.494 us / 17.6 us)). The model took the difference as
an edge kick fixed at its 0 V value, so at 50 mV it put 0.11 fC too much on X: 0.30 mV low at OUT.

**Seen (the OTA alone, OUT forced; scratch decks on the sf_hot run's cells).**

| reading of C_XO at sf_hot | fF |
|---|---|
| AC, input pinned at X_az, OUT driven by a source (the model's; cxo_f.sp) | +0.135 at 100 Hz, -0.657 at 10 kHz, -1.444 at 80 kHz (peak), -1.307 at 500 kHz, -1.279 at 1 MHz |
| the same, in time: OUT stepped 0.9 to 0.4 V in 5 ns (cxo_tran.sp) | -1.238 after 95 ns, -1.395 after 490 ns |
| the same with N1 held by 1 F (cxo_tran_n1.sp) | -1.445 after 490 ns |
| amplify connection, the OTA holding OUT, INN stepped +62.7 mV (amp_step.sp) | -1.521 after 490 ns |
| the same with VBNF held by 1 F (amp_vbnf_t.sp) | +0.136 after 490 ns (the INN-OUT wiring) |

With OUT forced by a source the first stage is free: N1 ran off by -89 mV and D1 by -53 mV for OUT's -0.5 V, where
in the amplify connection the loop moved N1 by +26 mV; the pair's currents differ and the tail moved by 5.41 mV
instead of 5.78 mV, and X's gate charge follows the tail. VBNF itself moved alike in both (-14.7 and -14.8 mV).
Holding VBNF removes C_XO altogether, so the coupling is the held bias's, as the first model had it; only its
reading was off. At tt the amplify step reads -1.163 fF against the model's -1.105 fF (build/scratch/tt/amp_step.sp), 0.05 mV
at OUT for 50 mV: the old corners' residue.

**Seen (Cs).** In the same balance the AC Cs (2.926123 pF, C_X over |v(X)/v(B)| at 100 kHz) made the balance and
the integral disagree (-1.622 against -1.520 fF); Cs = 100 units x Cu = 2.926860 pF made them agree (-1.531 against
-1.521 fF). A scratch run of the sampling-instant connection (cs_c.sp) showed why: X has an in-phase admittance of
-44 nS at 100 kHz (the open-loop OTA answering through C_XO), and the magnitude |v(X)/v(B)| takes it in; the
complex ratio gives 2.92669 pF. The AC Cs was 0.025 % low at sf_hot (0.1 mV at OUT for 50 mV), 0.008 % at tt.

**Fix (model and bench).** benches/model_charge.sp runs, in the same transient as the conversion, the amplify
connection (rotaz_core_s held in amplify) with its INN stepped up by 62.5 mV on the conversion's P2 edge, read at
the conversion's instant; C_XO = dq_ota / dOUT from X's charge balance there (then rotaz.model.step_cxo_f; since
section 5 step_cxo_terms). It replaces
the pinned AC reading and the hold's exp(-t / tau) in every equation; the bench still prints those two
(cxo_ac_ff, tau_hold_us). Cs = its counted units x Cu, the AC reading kept as a check within 0.1 %
(rotaz.model.sampling_capacitance_f).

## 3. The offset at 0 and 100 mV: the OTA's input offset in the conversion is not its static one

**Seen.** With the fix of 2 (one step; run `signoff sim signoff/rotaz.toml model --corner sf_hot --out
build/sim/model_sf1`, uncommitted state): err_mv 0.0024 at sf_hot, 0.0097 at tt (`... --corner tt --out
build/sim/model_tt1`), 0.0091 at ss_cold (`... --out build/sim/model_ss1`), but still +0.147 / +0.138 mV at 0 /
100 mV at sf_hot. The core transients of 1 show X at the end of the window 13.1 uV lower at 0 mV and 7.9 uV lower
at 100 mV than the OTA's static input offsets (its open loop at eight output levels, the model's A0) put it; at
50 mV within 0.1 uV. In the amplify step X moved 42.0 uV for OUT's -0.503 V against 53.9 uV from the static
offsets; with VBNF held by 1 F 53.4 uV (amp_vbnf_t.sp), with VC held 44.7 uV, with PB held 45.5 uV.

**Cause.** In the conversion OUT drags VBNF (2.9 % of its step), the tail's and the sink's currents follow and the
OTA's offset with them; at its operating points the bias holds VBNF. At sf_hot that adds an offset that grows with
the square of OUT's distance from its auto-zero level: +13 uV at 0.4 V, +8 uV at 1.2 V (within 1.2 uV at tt and
ss_cold, from the steps below).

**Fix (model and bench).** A second amplify connection in the same transient, its INN stepped down by 37.5 mV
(OUT to ~1.2 V). X's level in the two steps, less the static offsets, gives delta(OUT) = f1 d + f2 d^2 with
d = OUT - OUT_az (rotaz.model.fast_offset_terms); the OTA's offset as the conversion reads it is the static one
plus delta (Params.conv_levels), which A0's secant uses. At sf_hot the steps give delta +12.1 uV at 0.40 V and
+9.0 uV at 1.20 V (`model_sf2` below), and -0.3 uV at 0.80 V, where the core transient at 50 mV showed -0.1 uV.

**Result** (`signoff sim signoff/rotaz.toml model --corner sf_hot --out build/sim/model_sf2`, the code of commit
ba3564f): err_mv 0.0002; against the macro at 0 / 50 / 100 mV (runs of 1): +0.032 / +0.000 / +0.053 mV; slope
8.02658 against 8.02636 (+0.003 %); the bow at 50 mV (OUT less the line through 0 and 100 mV) +0.131 mV against
the transistors' +0.173 mV (the first model: +0.027 mV). tt 0.0078, ss_cold 0.0083, ff_hot 0.0175 mV (`...
--corner C --out build/sim/model_C2`).

## 4. fs_cold: the auto-zero loop rings, and the model read X 2 ns too early

**Seen.** `signoff sim signoff/rotaz.toml model --corner fs_cold --out build/sim/model_fs2` (commit ba3564f):
err_signed_mv -0.323, vos_az +0.488 mV, X 415 uV from its settled level 5 ns before P1E, drifting at -6.5 mV/us;
noise_uv 194.8, over the noise row's 150 uV. A probe of the core transient (chg_probe.sp, X every 2 ns over the
60 ns before P1E): X rings at 17.9 MHz, 190 uV peak around -340 uV, after 800 ns of auto-zero. B, Z and Y ring
with it: at the charge window's start (P1E - 3 ns) B was 56.7 uV above INP, Z 9.7 uV and Y 8.6 uV above VREF.

**Cause.** vos_az took X 5 ns before P1E, 31 uV from X at the window's start (where the switch charge dq is counted
from), and took B, Z and Y as settled. With a settled loop neither matters (0.1 uV at sf_hot); with a ringing one
the model at 0 V lay 0.17 mV from its own core transient.

**Fix (model).** vos_az = [C_X (X_az - X_0) + Cs dB_0 + Cf dZ_0 + Cb dY_0] / Cs, all read at the window's start
(rotaz.model.az_residual_v). The model at 0 V then meets its core transient's own OUT to 1.7 uV at fs_cold
(9 uV at sf_hot).

**Result** (`signoff sim signoff/rotaz.toml model --corner fs_cold --out build/sim/model_fs3`, the code of
ba3564f with this fix, before section 5's): err_mv 0.149 (0.139 on the code of section 5).
What is left is the ring itself: a probe of the macro (mac_probe.sp) read X 15 to 20 uV lower than the core
transient over the 4 ns before P1E, at the same phase of the ring (its minimum 16 ns before P1E in the macro, 18 ns
in the core transient); C_X / Cs x G of 17 uV is 0.16 mV at OUT. A loop with 2 deg of phase margin samples a state
that timing and start-up move; the lead is mending the loop in the OTA, and the model should be run again at
fs_cold on that OTA.

## 5. C_XO changes with OUT's step

**Seen.** In the runs of 3 the up step read less C_XO per volt than the down step: 2.5 % at sf_hot, 7 % at tt and
fs_cold, 8 % at ss_cold, 10 % at ff_hot (-1.486 against -1.523 fF at sf_hot, -1.083 against -1.169 fF at tt). The model took the down
step's for every input, which leaves the top of the range out: against the macro at 0 / 50 / 100 mV (scratch
copies of the macro deck of `model_tt0` at 0 and 100 mV: 0.3982115 and 1.2003310 V; at 50 mV the bench's
0.7993175 V) the model of `signoff sim signoff/rotaz.toml model --corner tt --out build/sim/model_tt3` missed by
+0.033 / +0.008 / +0.083 mV, its bow at 50 mV -0.004 mV against the transistors' +0.046 mV.

**Fix (model).** The OTA input's charge as a quadratic in OUT's step from the same two steps, q(d) = C_XO d +
C_XO2 d^2 (rotaz.model.step_cxo_terms), and C_XO(OUT) = q(d) / d in the gain, vos_held and the kick.

**Result** (`signoff sim signoff/rotaz.toml model --corner C --out build/sim/model_C4`):

| | tt | sf_hot |
|---|---|---|
| model - transistors at 0 / 50 / 100 mV (mV) | +0.033 / +0.018 / +0.023 | +0.032 / +0.007 / +0.024 |
| slope 0 to 100 mV, model against transistors | -0.0013 % | -0.0010 % |
| bow at 50 mV, model / transistors (mV) | +0.036 / +0.046 | +0.151 / +0.173 |
| vos from OUT at 0 mV, model / transistors (mV) | -0.219 / -0.224 | -0.271 / -0.275 |

What is left is nearly the same at every input: the core transient, on which the model stands, lies 24 to 29 uV
above the macro at sf_hot (section 7). The row at 50 mV moved from 0.0075 to 0.018 mV at tt, within that.

The model row on this model (the same `model_C4` runs; model.err_mv, then model.noise_uv):

| | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| first model (mV) | 0.084 (CI of 954394b) | 0.101 (CI) | 0.112 (CI) | 0.41 (the lead's) | 0.381 (`model_sf0`) |
| this model (mV) | 0.018 | 0.014 | 0.030 | 0.139 | 0.007 |
| model.noise_uv (uV) | 99.7 | 66.3 | 118.5 | **194.8** (over 150) | 113.0 |

## 6. Suspects that the runs ruled out at sf_hot

- **A0 72 dB** (the loop bench): the model's A0 comes from the OTA's open loop at eight output levels (80 dB as a
  secant from 0.9 to 0.4 V); at 50 mV X met those static offsets within 0.1 uV in the core transient. The loop
  bench's figure is at another load and level.
- **Junction leakage at X at 85 C**: the switches on X delivered -1.5 aC (step down) and -0.5 aC (step up) over the
  window in the amplify steps (`model_sf2`), 1 aC apart with OUT at 0.4 or 1.2 V. The core transient at 100 mV read
  19 aC more switch charge than at 0 and 50 mV (0.214 against 0.195 fC); the steps say it is not leakage, and it
  was not traced further (52 uV at OUT).
- **The X switch's charge split** (slow NMOS, fast PMOS): measured on real edges in the core transient; the model
  at 0 V meets that transient to 9 uV.
- **Settling at VALID**: settle_mv -3e-9 mV; in the amplify step (amp_step_t.sp) C_XO is within 2 % of its
  490 ns value 195 ns after the step.

## 7. What still misses

- The core transient and the macro differ by 24 to 29 uV at OUT at sf_hot (0, 50 and 100 mV; the core transient
  at 50 and 100 mV of section 2 against the macro runs of section 1), and the model follows the core: +0.02 to
  +0.03 mV at every input at tt and sf_hot (section 5). Not traced; the core transient drives PH and BIAS_EN from
  kit buffers where the macro has its sequencer.
- The split of the switches' charge between vos_charge and vos_kick carries the integral's error: dq at sf_hot
  read 0.195 fC with the conversion alone in the transient and 0.212 fC with the two amplify connections beside
  it. Their sum comes from X's balance and did not move.
- fs_cold: the ring (section 4).
- The figures of `make model-uses` in doc/model.md are of the first model (commit 028fcd7) and were not rerun:
  that target runs four ngspice processes at once and nine model runs. The datasheet's linearity row (0.019 mV
  from the best line, the first model, run MODEL-02a1c2c) is below what the transistors show here: OUT at 50 mV
  lies 0.046 mV (tt) and 0.173 mV (sf_hot) above the line through OUT at 0 and 100 mV (the macro runs of
  sections 1 and 5). The datasheet was not changed here.
  Since run again on this model and the redesigned OTA at the five corners: run MODEL-65ae1a0 in doc/model.md
  (branch model-uses; the datasheet's linearity row now 0.119 mV at sf_hot).
- fs_cold's noise (194.8 uV) misses the noise row; its auto-zero term (189.7 uV) is the ringing loop's peaking.

## 8. What the model reads of the OTA by name

For the redesign of how Cc_AZ joins the OTA (the switch S1 between NS and NA): rotaz.model_bench.ota_devices finds,
in the OTA's netlist (schematic or extracted, whose nets keep the schematic's names), the inverting pair (nfet,
gate INN), the mirror's diode (pfet, drain = gate = NM), the tail (nfet, drain TAIL, gate VBNF), Cc (MIM between
NC and OUT) and Cc_AZ (MIM between NA and OUT). Cc gives the slew (tail current / Cc) of the settling term, and
Cc + Cc_AZ only the printed textbook noise estimate (az_noise_formula_uv). If Cc_AZ no longer has its plates on NA
and OUT, the bench stops with "the OTA's ccaz devices were not found in the netlist" (the noise and model rows then
go unmeasured); it does not read S1, NS or AZE. benches/model_parts.sp and benches/model_charge.sp (through the
core) instantiate rotaz_ota by position with the ports VDDA VSSA INP INN OUT VBN EN AZ. The scratch probes of this
note read the internal nodes vbnf, n1, vc, pb, tail, d1, d2 and nm; nothing committed does.
