# The ROTAZ model

The model is the conversion written as its equations (rotaz/model.py), with parameters that come from short
simulations of ROTAZ's blocks at the corner you ask for (rotaz/model_bench.py). It gives you, in milliseconds,
what a transistor-level transient gives in minutes: OUT for any input, trim code and source impedance, the gain
at each code, the offset term by term, and the noise per conversion, which no transient shows (ngspice's devices
are silent in transient). It is what the datasheet's linearity, source-impedance and trim curves are drawn from.

Every figure here says where it comes from: **model** (the equations on block-run parameters), **extracted**
(transistors, with the OTA and bias extracted from their layouts), or **schematic**.

## The equations

Auto-zero leaves a charge on the summing node X; from the moment P1E opens the X switch, X gains or loses charge
only through its switches. Amplify moves Cs's bottom plate from INP to INN and Cf's from VREF to OUT. Charge
conservation at X gives

    OUT = VREF + G (vin + vos)
    G   = (Cs / Cf_e) / (1 + 1 / (A0 beta)),     Cf_e = Cf(code) + C_XO(OUT),   beta = Cf_e / C_X

| term | equation | what it is |
|---|---|---|
| vos_charge | -dq / Cs | net charge that the X switch, its dummy and the power-down hold switch leave on X between P1E and VALID |
| vos_kick | -(dq_ota - C_XO(OUT_chg) (OUT_chg - OUT_az)) / Cs | charge that the OTA's input gives X over the phase change beyond C_XO's part: its held nodes kicked by the edges |
| vos_y | -(Cb / C_Y) dq_y / Cs | charge that the bank's reset switch leaves on the bridge node Y |
| vos_level | (OUT_az - VREF) C_X / (A0 Cs) | the OTA's input moves 1/A0 of OUT's step from its auto-zero level |
| vos_held | (OUT_az - VREF) C_XO(OUT) / Cs | the charge that C_XO takes as OUT steps from its auto-zero level |
| vos_az | [C_X (X_az - X_0) + Cs dB_0 + Cf dZ_0 + Cb dY_0] / Cs | what auto-zero had still to settle when P1E opened: X short of its settled level, and B, Z, Y off INP, VREF, VREF (the plates of X's capacitors), read at the start of the charge window |

- **C_XO**, the held-bias coupling: the OTA keeps its own copy of the bias, VBNF, on a node that reaches the bias
  only through tens of MOhm. OUT drags VBNF through their capacitance (about 3 % of OUT's movement), the tail
  follows, and the input pair's gates on X take charge from the tail: X sees -0.8 to -1.5 fF to OUT through the
  OTA. It raises the gain by 0.23 to 0.41 % and moves the offset by -0.14 to -0.26 mV. C_XO is read as the
  conversion reads it: in the amplify connection, with the OTA holding OUT itself, INN stepped so that OUT falls
  from X's level to about VREF, and again so that it rises to about 1.2 V, X's charge balance t_amp after each step
  gives the OTA input's charge q(d) = C_XO d + C_XO2 d^2, d = OUT - OUT_az, and C_XO(OUT) = q(d) / d (it reads
  2.5 to 10 % less per volt upwards than downwards). Read with the
  OTA's input pinned and OUT forced by a source (the first model's reading, still printed as cxo_ac_ff with the
  hold's time constant tau_hold_us) it is off by -14 % (sf_hot) to +7 % (fs_cold): with OUT forced the first
  stage runs off and the tail answers differently (doc/notes/model-skew.md).
- **Cs** is its counted MIM units times the unit (X and B meet only through them); the sampling instant's AC
  reading, C_X over |v(X) / v(B)|, is a check within 0.1 % (it reads up to 0.025 % low: the OTA's in-phase answer).
- **A0** is the OTA's gain between its auto-zero level and OUT as the conversion reads it: a secant through its
  input offset at eight output levels (its open loop at each, the static offset) plus delta(OUT) = f1 d + f2 d^2,
  d = OUT - OUT_az. In the conversion OUT drags VBNF, the tail's and sink's currents follow and the offset with
  them, which the operating points cannot show; two amplify steps (OUT down to ~VREF and up to ~1.2 V) read X's
  level and give f1 and f2. delta is +12 uV at 0.4 V at sf_hot, within 1.2 uV at the other locked corners. The
  model is solved by iteration and its non-linearity is the OTA's.
- **Settling at VALID** (t_amp = 500 ns less the PH-to-P2 delay): slewing at the tail current into Cc, then a
  single pole at the amplify connection's -3 dB frequency. With a source impedance R, Cs's bottom plate B adds
  the pole (R + R_on) C_B in each phase: in amplify in cascade with the loop, and in auto-zero B starts at INN
  (back-to-back conversions) and has N_AZ cycles to reach INP.
- **Noise per sample** (an estimate: each phase frozen in its own connection, .noise integrated from 300 kHz to
  2 GHz). A conversion samples twice: P1E freezes the charge on X, and the ADC reads OUT. The model's noise is

      noise = sqrt(az_q_in^2 + amp_in^2 + ktc_y_in^2)

  az_q_in: the charge noise at X when P1E opens (the X switch's current over j 2 pi f, integrated) over Cs.
  amp_in: the amplify connection's noise at OUT over G. ktc_y_in: sqrt(kT / C_Y) Cb / Cs, the bridge node's kT/C.
  Each noise source is counted once. The noise bench's total_uv (the noise voltage at X times C_X / Cs, amp_in, and
  kT/Cs of the INP and the INN connections) counts two connections twice: the INP source and its switches move X and B
  together through Cs and leave no charge on X, yet are in the voltage at X and again in kT/Cs of INP; the INN
  connection is in amp_in and again in kT/Cs of INN. The bench prints that sum too (model.noise_plan_total_uv).

## Gain 4 (GAIN high)

Cs is drawn as two halves of 50 units, Cs_a on the bottom node B and Cs_b on BB (spice/rotaz_core.spice). In gain 8
(GAIN low) B and BB switch together and Cs is all 100 units: the equations above. In gain 4 (GAIN high) BB sits on
VREF through one NMOS unit for the whole conversion and its INP and INN switches stay open; only B takes INP in
auto-zero and INN in amplify. The model takes the mode as a parameter of its functions (rotaz.model: `convert(p,
vin, code, mode=4)`, `noise(p, gain, mode=4)`, `gain_at(..., mode=4)`; mode 8 is the default), and the mode gives
the gain and the active Cs (`Params.cs_active_f(mode)`: Cs in gain 8, Cs_a in gain 4):

- **Charge at X.** Cs_b's charge is Cs_b (X - VREF) in both phases, so it changes only with X and joins C_X's
  term. Charge conservation gives the equations above with Cs replaced by Cs_a wherever Cs takes the input:

      OUT = VREF + G4 (vin + vos4),   G4 = (Cs_a / Cf_e) / (1 + 1 / (A0 beta)),   beta = Cf_e / C_X

  C_X, beta, C_XO, A0 and the settling of the loops are gain 8's (the X side of the circuit is the same), so the
  gain-4 slope is half of gain 8's at every code up to the ratio Cs_a : Cs. Every offset term is a charge on X over
  Cs_a: the same charge is twice the input voltage (vos4 = -0.353 mV at tt against -0.176 mV; the same 1.4 mV at
  OUT). The charges (dq, dq_ota, dq_y, the auto-zero residual) are gain 4's own, from a second copy of the core
  in the charge transient with G4 high (`Params.for_mode(4)`): the X switch's charge as P1E opens depends on what
  its X side sees, and BB on VREF through the NMOS unit is not BB on INP through three switch units (at tt the
  switches leave 0.144 fC on X in gain 4 against 0.122 fC in gain 8; taken from gain 8 the model put OUT 67 uV
  above the transistors at tt and 66 uV at ff_hot, doc/notes/model-gain4.md). X's charge balance in gain 4 counts
  Cs_a to B and Cs_b to BB, each with its own movement; in vos_az B's residual counts through Cs_a and BB's, off
  VREF, through Cs_b.
- **Noise.** az_q_in4 = az_q4 / Cs_a, amp_in4 = amp_out4 / G4, ktc_y_in4 = sqrt(kT / C_Y) Cb / Cs_a. az_q4 and
  amp_out4 are read in the gain-4 connections of the block deck (G4 = 1, P1B = P2B = 0: BB on VREF through its
  NMOS unit and the harness's 1 kOhm of VREF, B's three units alone on INP or INN), not scaled from gain 8's: the kT/C
  of the INP and INN connections is then that of Cs_a's half, and the INN connection is in amp_out4 once.
- **BB's own noise.** BB is on VREF through the NMOS unit in both phases, so it is sampled twice. At the sampling
  instant (P1E) its noise v_BB leaves Cs_b v_BB on X: while the loop holds X that charge comes through the X switch
  and is part of az_q4 (above the loop's bandwidth X follows BB through Cs_b / C_X and less charge passes, which
  the .noise integral holds too). When the ADC reads, its noise moves OUT by (Cs_b / Cf) v_BB: part of amp_out4.
  Each is v_BB Cs_b / Cs_a = v_BB at the input, and the two samples are independent (BB's pole, the NMOS unit and
  VREF's 1 kOhm source with C_BB, is at tens of MHz; the samples are 500 ns apart). **The model counts BB's noise exactly there, once in
  each sample, and adds no separate term for it.** The passive estimate of one sample, sqrt(kT / C_BB) Cs_b / Cs_a
  with C_BB = Cs_b + BB's wiring (X held), is printed beside as model.noise4_ktc_bb_uv (48.6 uV at tt); it is not
  in noise4_uv. In gain 8 BB is half of B and its noise is in az_q and amp_out as B's is.
- **Source impedance.** In gain 4 the source charges B alone (Cs_a and B's wiring) through B's three switch units:
  tau_B4 = (R + 2 R_on) (Cs_a + C_wire,B), against (R + R_on) (Cs + C_wire,B + C_wire,BB) in gain 8 (R_on: the six
  INP units of gain 8 in parallel, from model_parts).

The bench prints, beside each gain-8 figure, **model.noise4_uv** (row noise4, at most 300 uV; aim 200 uV) with its
terms noise4_az_q_uv, noise4_amp_uv, noise4_ktc_y_uv, and noise4_ktc_bb_uv and noise4_ktc_inp_uv (kT/Cs_a,
printed only), and **model.err4_mv**, |model - transistors| at OUT for a gain-4 conversion of 100 mV at code 16
(with err4_signed_mv, out4_v, tran_out4_v, gain4 and vos4_mv). The transistors' gain-4 conversion is a transient
of its own (benches/model_macro.sp with GAIN high from the start, model_macro4), with the gain-8 comparison's
timing: as a second conversion in the gain-8 transient, after a 300 ns power-down, it cost 50 s at tt against 33 s
from t = 0 (doc/notes/ci-time.md, "Gain 4"); err4_mv then read 0.0673 mV at tt, now 0.0752 mV.

## Where the parameters come from

`signoff sim signoff/rotaz.toml model --corner C` runs four ngspice decks at corner C, each through signoff's
header and cells (nothing is shared with another bench or cached):

| deck | circuit | gives |
|---|---|---|
| model_blocks | the core of spice/rotaz_core.spice as it stands, its phase lines held at each phase's levels: auto-zero, amplify and the sampling instant, in gain 8 (P1B = P1, P2B = P2, G4 = 0); then the auto-zero and amplify connections moved to gain 4 (G4 = 1, P1B = P2B = 0) | C_X (and Cs's AC reading, a check); OUT_az, X_az; the loops' -3 dB frequencies; .noise at X and of X's charge in auto-zero, at OUT in amplify; the same charge and OUT noise in gain 4; gm of the pair and mirror, tail current |
| model_parts | the OTA alone (input pinned, output moved; open loop at eight output levels), the trim bank, six input switches, MIM units | the OTA's static input offset at each output level; the bank at codes 1, 16, 31; R_on; Cu, Cc, Cc_AZ; C_XO pinned at 10 Hz, 10 kHz and 500 kHz (printed only) |
| model_charge | the core on real P1E and P2 edges from its phase generator, woken from power-down with the macro's timing, 0 V in, gain 8; beside it, in the same transient, the amplify connection twice, its INN stepped with the conversion's P2 so that OUT falls to ~VREF or rises to ~1.2 V | dq (switches on X), dq_ota (the OTA's input), X, B, Z and Y at P1E, Y's charge, the PH-to-P2 delay (gain 4 takes gain 8's charges: doc/notes/model-gain4.md); from the steps C_XO and the fast offset terms f1, f2 |
| model_macro, model_macro4 | the macro (harness, sequencer co-simulated), 50 mV at 0.8 V common mode, code 16, gain 8; and in a transient of its own 100 mV in gain 4 (GAIN high from the start) | the transistors' OUT as VALID rises: the comparisons, never an input |

The bench runs three chains at once, each ngspice single-threaded: model_blocks then model_parts; model_charge;
model_macro then model_macro4.

Cs and Cf's own units are counted in spice/rotaz_core.spice and multiplied by the MIM unit's capacitance: Cs
all the rotaz_cs10 blocks on X, Cs_a those on B. The derivation fails when a Cs block on X is on neither B nor BB,
when the input switches are not INP and INN to B on P1, P2 and to BB on P1B, P2B, when BB's NMOS hold on VREF
(gate G4) is not there once, or when the core's ports are not in the order that the decks connect.

The charge transient and the macro run at reltol 1e-4 and chgtol 1e-18 C: at ngspice's defaults the switches'
charge comes out wrong by hundreds of aC and OUT 0.2 mV high, a quarter of the row's window. The bench derives
the block connections from spice/rotaz_core.spice each time, so a change of the core reaches the
model, and it fails if a device on X is not sensed. It prints model.err_mv (|model - transistors|),
model.err_signed_mv, model.out_v, model.tran_out_v, model.gain, model.vos_mv and each vos term, model.noise_uv and
each noise term, model.az_noise_uv beside model.az_noise_formula_uv, and the parameters.

## Results at the five corners

`signoff sim signoff/rotaz.toml model --corner C --out build/sim/model_C4` for each corner C, one at a time (two
at once), 2026-12-26, branch model-skew, OTA and bias extracted, the code of this page's commit. The transistors'
OUT is **extracted**; everything else in these tables is **model** (the noise is an estimate from .noise and kT/C).
Not a CI run: the CI run of commit 954394b printed the first model's figures (0.084 / 0.101 / 0.112 mV at tt /
ss_cold / ff_hot; the note "Model against transistors: the attempts").

| figure | tt | ss_cold | ff_hot | fs_cold | sf_hot | row |
|---|---|---|---|---|---|---|
| OUT, transistors (V) | 0.7993175 | 0.7994267 | 0.7993781 | 0.8035443 | 0.7992946 | |
| OUT, model (V) | 0.7993351 | 0.7994408 | 0.7994077 | 0.8034052 | 0.7993014 | |
| model.err_mv, \|model - transistors\| | **0.018** | **0.014** | **0.030** | **0.139** | **0.007** | <= 0.8 (aim 0.3) |
| model.noise_uv | **99.7** | **66.3** | **118.5** | **194.8** | **113.0** | <= 150 (aim 100) |
| gain G (at 50 mV) | 8.0210 | 8.0226 | 8.0172 | 8.0224 | 8.0273 | |
| vos (mV, input) | -0.214 | -0.211 | -0.181 | +0.285 | -0.257 | |

At fs_cold the auto-zero loop rings (2 deg of phase margin; 17.9 MHz, 190 uV at X when P1E opens): the model
meets its own core transient at 0 V to 2 uV there, but the macro's ring is 15 to 20 uV lower at X as P1E opens,
and the noise misses its row. Both wait for the OTA's loop to be mended (doc/notes/model-skew.md, section 4).

**On the redesigned OTA** (Cc_AZ's switch of commit 9d2d72d, whose loop holds at fs_cold). The tables of this
section are of the OTA before it and were not run again. The model bench's runs that `make model-uses` made at
0.8 V common mode (run MODEL-65ae1a0, below, 2026-12-26: the model and block decks of this section, the macro
deck with the 20 ns step cap of d7f15bb) gave:

| figure | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| OUT, transistors (V) | 0.7993318 | 0.7994590 | 0.7993734 | 0.7997607 | 0.7992875 |
| OUT, model (V) | 0.7993485 | 0.7994721 | 0.7994021 | 0.7997727 | 0.7992960 |
| model.err_mv | 0.017 | 0.013 | 0.029 | 0.012 | 0.008 |
| model.noise_uv (az_q_in, amp_in) | 96.8 (84.1, 47.8) | 66.2 (55.3, 36.5) | 119.0 (103.7, 58.4) | 91.0 (79.5, 44.2) | 111.5 (95.5, 57.6) |
| gain G (at 50 mV); vos (mV) | 8.0210; -0.212 | 8.0226; -0.207 | 8.0172; -0.182 | 8.0224; -0.168 | 8.0273; -0.258 |
| vos_az (mV); auto-zero loop -3 dB (MHz) | +0.009; 8.74 | +0.015; 4.39 | +0.019; 12.1 | +0.017; 13.0 | +0.006; 10.8 |

At fs_cold the ring is gone: vos_az +0.017 mV (+0.509 mV before), the auto-zero term of the noise 79.5 uV (189.7 uV
before), err_mv 0.012 mV (0.139 mV before). The bench's CPU time was 154 to 177 s a corner, three runs at once.

Against the macro at 0 and 100 mV too (scratch copies of the bench's macro deck, same tolerances):

| | tt | sf_hot |
|---|---|---|
| model - transistors at 0 / 50 / 100 mV (mV) | +0.033 / +0.018 / +0.023 | +0.032 / +0.007 / +0.024 |
| slope 0 to 100 mV, transistors; model against them | 8.02120; -0.0013 % | 8.02636; -0.0010 % |
| OUT at 50 mV less the line through 0 and 100 mV, model / transistors (mV) | +0.036 / +0.046 | +0.151 / +0.173 |

The offset term by term (mV at the input):

| term | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| vos_charge (switches on X; dq 0.247 / 0.229 / 0.247 / 0.211 / 0.212 fC) | -0.072 | -0.057 | -0.085 | -0.072 | -0.072 |
| vos_kick (the OTA's held nodes kicked by the edges) | +0.001 | -0.002 | +0.000 | +0.006 | +0.004 |
| vos_y (the bank's reset switch) | +0.003 | +0.002 | +0.004 | +0.003 | +0.003 |
| vos_level (A0 93.9 / 92.4 / 88.5 / 93.0 / 80.1 dB) | +0.012 | +0.014 | +0.022 | +0.013 | +0.059 |
| vos_held (C_XO at OUT 0.8 V) | -0.164 | -0.180 | -0.142 | -0.173 | -0.257 |
| vos_az (X 5 / 9 / 16 / 385 / 5 uV short of its settled level as P1E opens) | +0.006 | +0.012 | +0.019 | +0.509 | +0.006 |

The split between vos_charge and vos_kick carries the integral of the switches' current, which moves by some
10 aC with the transient's time steps (0.195 fC at sf_hot with the conversion alone in the transient, 0.212 fC
with the two amplify connections beside it); their sum comes from X's charge balance and does not.

The noise term by term (uV rms at the input):

| term | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| az_q_in: charge at X when P1E opens, over Cs | 87.5 | 55.4 | 103.1 | 189.7 | 97.3 |
| amp_in: OUT in amplify, over G | 47.8 | 36.5 | 58.4 | 44.2 | 57.5 |
| ktc_y_in: the bridge node's kT/C through Cb | 0.6 | 0.5 | 0.7 | 0.6 | 0.7 |
| **noise_uv** (the three, root-sum-square) | **99.7** | **66.3** | **118.5** | **194.8** | **113.0** |
| the noise bench's total_uv, for comparison (az_in, amp_in, kT/Cs of INP and INN) | 148.6 | 121.1 | 165.9 | 236.1 | 169.8 |
| az_x: the noise voltage at X in auto-zero (.noise, integrated) | 112.1 | 93.7 | 122.1 | 193.5 | 125.7 |
| 2 gamma (1 + gm3/gm1) kT / (Cc + Cc_AZ), at X (gm3/gm1 0.38 / 0.44 / 0.34 / 0.35 / 0.38) | 25.7 | 21.8 | 29.5 | 23.9 | 29.9 |

The textbook estimate of the auto-zero term is four times short of the integrated .noise: it leaves out the X
switch, the loop's peaking near the X pole, the second stage's own noise at OUT and the input sources. At fs_cold
the peaking of the ringing loop doubles the auto-zero term.

The parameters (all from the block runs of the corner):

| parameter | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| MIM unit Cu (fF) | 34.45 | 40.18 | 29.27 | 29.27 | 29.27 |
| Cs = 100 Cu; its AC reading, a check (pF) | 3.4445; 3.4442 | 4.0185; 4.0183 | 2.9269; 2.9266 | 2.9269; 2.9267 | 2.9269; 2.9261 |
| C_X at the sampling instant (pF) | 4.054 | 4.645 | 3.453 | 3.434 | 3.463 |
| Cf(16) (pF) | 0.4305 | 0.5022 | 0.3658 | 0.3658 | 0.3658 |
| C_XO; C_XO2 (fF; fF/V) | -1.115; +0.107 | -1.428; +0.150 | -0.821; +0.106 | -1.004; +0.096 | -1.500; +0.047 |
| C_XO per volt of the step down / up (fF) | -1.169 / -1.083 | -1.503 / -1.383 | -0.874 / -0.789 | -1.052 / -0.976 | -1.523 / -1.486 |
| C_XO pinned at 500 kHz; hold time constant (fF; us; printed only) | -1.156; 10.9 | -1.413; 395 | -0.892; 4.3 | -1.127; 3.9 | -1.307; 17.6 |
| fast offset delta at the down / up step's end (uV) | +1.2 / -0.6 | -0.9 / -0.2 | -0.6 / +0.4 | +0.1 / -0.2 | +12.1 / +9.0 |
| auto-zero loop, amplify loop -3 dB (MHz) | 11.8, 5.94 | 4.32, 3.55 | 10.2, 8.37 | 25.9, 7.74 | 9.45, 7.78 |
| slew (tail current / Cc, V/us) | 32.1 | 18.7 | 54.4 | 36.5 | 52.0 |
| input switches' R_on at 0.8 V (Ohm, six units) | 295 | 1819 | 187 | 596 | 457 |
| amplify connection's closed-loop gain at 100 kHz (a check, not used) | 8.0211 | 8.0203 | 8.0163 | 8.0214 | 8.0265 |

CPU time per corner (four ngspice runs, one thread each, as the bench's cpu_s): 155 / 164 / 156 / 148 / 156 s
(tt / ss_cold / ff_hot / fs_cold / sf_hot), with two runs on the machine at once. By deck (ngspice's elapsed
time, the same order): model_blocks 22 / 45 / 26 / 20 / 22 s, model_parts 9 / 10 / 8 / 9 / 8 s, model_charge
79 / 75 / 83 / 81 / 78 s (35 s before it held the two amplify connections), model_macro 46 / 34 / 40 / 39 / 48 s.

How the agreement was reached, attempt by attempt, with the runs: the note "Model against transistors: the
attempts".

### Gain 4 at the five corners

`signoff sim signoff/rotaz.toml model --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 2 --out build/sim/model_3ff`,
2026-12-26, branch gain4-model, commit 3ff1406 (the core of b25a500: Cs in halves, BB's hold), OTA and bias
extracted. Gain 8's figures of the same run are those of the CI run of 2066b4d to 0.01 uV in noise_uv and within
2.3 uV in err_mv.

| figure | tt | ss_cold | ff_hot | fs_cold | sf_hot | row |
|---|---|---|---|---|---|---|
| model.noise_uv (gain 8) | 96.78 | 65.52 | 118.96 | 91.44 | 111.67 | noise <= 150 |
| **model.noise4_uv** | **196.0** | **136.7** | **240.7** | **187.0** | **225.8** | noise4 <= 300 (aim 200) |
| noise4: az_q_in, charge at X over Cs_a (uV) | 171.2 | 115.3 | 210.8 | 164.8 | 194.5 | |
| noise4: amp_in, OUT in amplify over G4 (uV) | 95.3 | 73.4 | 116.3 | 88.4 | 114.7 | |
| noise4: ktc_y_in (uV) | 1.2 | 1.0 | 1.4 | 1.2 | 1.4 | |
| BB's passive kT/C, one sample (printed only, uV) | 48.6 | 39.7 | 57.4 | 46.3 | 57.4 | |
| model.err_mv (gain 8, 50 mV) | 0.021 | 0.013 | 0.042 | 0.026 | 0.020 | model <= 0.8 |
| **model.err4_mv** (gain 4, 100 mV, second conversion in the gain-8 transient, 3ff1406) | **0.067** | **0.002** | **0.066** | **0.001** | **0.032** | printed |
| gain4 (model, 100 mV, code 16) | 4.0105 | 4.0113 | 4.0086 | 4.0112 | 4.0137 | |
| vos4 (model, mV at the input; gain 8's vos) | -0.353 (-0.176) | -0.395 (-0.197) | -0.047 (-0.024) | +0.066 (+0.033) | -0.422 (-0.211) | |
| cpu_s of the bench (two runs at once) | 241 | 244 | 226 | 219 | 240 | |

noise4 / noise is 2.02 to 2.09: the same charge at X over half the capacitance, and BB's noise on VREF in place
of the INP source's on half of Cs (the charge noise at X in the gain-4 auto-zero connection is 1.9 % above gain 8's
at tt). The aim of 200 uV is missed at ff_hot and sf_hot, as gain 8's aim of 100 uV is there. By deck at tt
(ngspice's elapsed time): model_blocks 41 s, model_parts 8 s, model_charge 96 s, model_macro 96 s; side by side on
one machine the block deck took 45 s without the gain-4 noise runs and 53 s with them, the macro transient 30 s
with the gain-8 conversion alone and 80 s with the gain-4 conversion after it (doc/notes/model-gain4.md); the
gain-4 conversion is now a transient of its own (doc/notes/ci-time.md, "Gain 4").

## What the model is for

Three make targets use the model where a transient would take too long or cannot see the effect. Each makes the
model bench's block runs at the corners it needs (under build/model/runs/; a run is made again when it is older
than the model's sources or the built netlists), writes its CSV under build/model/ for the datasheet's plots, and
prints what is below. `make model-uses` runs all three, at most three ngspice processes at once
(rotaz.model_uses.JOBS), one thread each.

**Run MODEL-65ae1a0**, 2026-12-26, OTA (redesigned, commit 9d2d72d) and bias extracted: `make model-uses` on commit
65ae1a0, the model and benches of 8fb11f6 (C_XO from two amplify steps, Cs in units, the auto-zero residual from
the nodes at P1E; the macro deck's 20 ns step cap). Its 15 block runs (`signoff sim signoff/rotaz.toml model --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 3`
at 0.2, 0.8 and 1.4 V common mode, under build/model/runs/) were made by `make model-linearity` on the tree of
700c614 before that commit (the same bench, decks and model; 17 min, 2.3 to 3.2 min of CPU a run) and were taken
as they stood by the later targets, which found them newer than every source. The source check's eight macro
transients and the trim over dice ran on 65ae1a0 itself. The figures of the first model (run MODEL-02a1c2c) and of
the earlier step 3 (run MODEL-2dbfdf5) are in this page's history.

### Linearity: `make model-linearity`

OUT over 0 to 100 mV in 5 mV steps at 0.2, 0.8 and 1.4 V common mode at the five corners (build/model/
linearity.csv: corner, vicm_v, vin_mv, out_v, fit_err_mv, the last OUT less the best straight line, in mV at OUT),
and the gain at each trim code (build/model/gain_code.csv: corner, code, gain).

| corner | largest deviation from the best line, at OUT, at 0.2 / 0.8 / 1.4 V (mV, model) | gain at code 0 / 16 / 31 (model) | step at code 16 |
|---|---|---|---|
| tt | 0.024 / 0.024 / 0.024 | 8.3545 / 8.0211 / 7.7319 | 0.250 % |
| ss_cold | 0.031 / 0.029 / 0.031 | 8.3564 / 8.0227 / 7.7331 | 0.250 % |
| ff_hot | 0.020 / 0.020 / 0.020 | 8.3499 / 8.0171 / 7.7284 | 0.250 % |
| fs_cold | 0.029 / 0.029 / 0.030 | 8.3557 / 8.0225 / 7.7334 | 0.250 % |
| sf_hot | **0.119** / **0.119** / **0.119** | 8.3600 / 8.0267 / 7.7375 | 0.250 % |

The deviation is the OTA's: its gain changes over the output range, and sf_hot's OTA has the least (A0 80.1 dB
against 88.5 to 93.9 dB at the other corners), so its bow is about four to six times the others'; the largest deviation
is at 100 mV (OUT 1.2 V) at every corner. sf_hot's curve has corners at 50 and 75 mV, where OUT passes 0.8 and
1.0 V: the model interpolates the OTA's static offset linearly between its eight output levels. In the model the
input common mode reaches OUT only through the input switches (their resistance and junctions on B, which the
loop holds); the common modes agree to 0.4 uV at every corner but ss_cold, where the fast offset terms f1, f2 that
the block run at 0.8 V read from its transient differ from those at 0.2 and 1.4 V (f1 by 1.2 uV/V, f2 by
2.5 uV/V^2) and move the deviation by 2.4 uV. The bench's comparison with the transistors at 50 mV stands at all fifteen points:

| model.err_mv (mV) | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| 0.2 V | 0.022 | 0.022 | 0.033 | 0.021 | 0.014 |
| 0.8 V | 0.017 | 0.013 | 0.029 | 0.012 | 0.008 |
| 1.4 V | 0.017 | 0.018 | 0.028 | 0.018 | 0.009 |

model.noise_uv is 97.7 / 72.6 / 119.3 / 94.2 / 113.5 uV at 0.2 V, 96.8 / 66.2 / 119.0 / 91.0 / 111.5 uV at
0.8 V and 97.0 / 72.2 / 118.4 / 94.0 / 112.6 uV at 1.4 V (tt / ss_cold / ff_hot / fs_cold / sf_hot).

The linearity is the model's alone; the macro was run at 0 and 100 mV only on the OTA before 9d2d72d, at tt and
sf_hot (the tables above): there OUT at 50 mV stood 0.046 mV (tt) and 0.173 mV (sf_hot) above the transistors'
line through 0 and 100 mV, against the model's 0.036 and 0.151 mV, so the model's bow was 13 to 22 % short of the
transistors'. Not run on the redesigned OTA.

### Source impedance: `make model-source`

The 10 to 90 mV slope at ss_cold (the slowest amplify loop: 3.56 MHz, and input switches of 1.8 kOhm) against a
source impedance R on each input, relative to 10 Ohm (build/model/source.csv: corner, rsource_ohm, gain_err_pct).
The term is the bottom plate B settling through (R + R_on) C_B in each phase: in amplify in cascade with the
loop, in auto-zero from INN to INP within N_AZ cycles.

| R (Ohm) | 10 | 100 | 1 k | 2 k | 5 k | 10 k |
|---|---|---|---|---|---|---|
| gain error (%, model) | 0 | -0.00002 | -0.0002 | -0.0005 | -0.0022 | -0.026 |

The model puts the largest source at 8.1 kOhm for the settling share of the gain-error budget (0.01 %) and at
17.7 kOhm for the gain row (0.5 % less the trim's worst at ss_cold, 0.042 %, CI-954394b). **Check on the
transistors** (the macro at ss_cold, 10 and 90 mV, the source's resistance in series with each input, the
harness's 1 kOhm included; `make model-source` runs 1, 3, 10 and 30 kOhm, build/model/source_check.csv):

| source R | 1 kOhm | 3 kOhm | 10 kOhm | 30 kOhm |
|---|---|---|---|---|
| slope, transistors (extracted) | 8.02254 | 8.02145 | 7.99384 | 7.54371 |
| change against 1 kOhm, transistors | | -0.0135 % | -0.358 % | -5.97 % |
| slope, model | 8.02263 | 8.02257 | 8.02055 | 7.73569 |
| change against 1 kOhm, model | | -0.0007 % | -0.026 % | -3.58 % |

**The model's source term fails this check**, as on the OTA before 9d2d72d (whose transistors gave -0.014 /
-0.361 / -5.98 %): the transistors lose gain to a large source much sooner than the model says. Their points at
10 and 30 kOhm fit one pole whose resistance is the source's plus 10.0 kOhm, into 4.4 pF over t_amp (496 ns),
where the model has the source's plus the switches' 1.8 kOhm; that pole puts 0.017 % at 3 kOhm against the 0.0135 %
run. A probe of a 30 kOhm run on the earlier OTA showed why: as P2 closes, Z's 0.5 V step kicks X up by 0.18 V
through Cf, since B behind a large source does not hold Cs, and the loop and B then recover through the source;
the model has only the input step settling through it (the note "Model against transistors: the attempts"). Take
the source limits from the transistors, not from the model's curve: at ss_cold the gain moves by 0.01 % (the
settling share) at about 2.2 kOhm (2.22 kOhm on the one-pole fit; the 3 kOhm run lost 0.0135 %), and by 0.458 %
(the gain row less the trim's worst) at about 11 kOhm (10.9 kOhm on the fit, 11.8 kOhm interpolating the logarithm
of the loss between the 10 and 30 kOhm runs). A source of up to about 2 kOhm keeps the gain as the rows measured
it (at 1 kOhm). build/model/source.csv holds the model's curve, which agrees with the transistors only below about
3 kOhm.

**ss_cold is the corner for it.** The model's term at 10 / 30 kOhm is -0.0004 / -1.32 % at tt, -0.026 / -3.58 % at
ss_cold, and -0.00002 to -0.00005 / -0.54 to -0.60 % at ff_hot, fs_cold and sf_hot. The transistors at the skewed corners
(`python3 -c "from rotaz import model_uses as m; m.source(corners=('fs_cold', 'sf_hot'), check_ohm=(1e3, 10e3,
30e3), folder='build/model/spot')"` on commit 8b9c6a1, whose rotaz/model_uses.py is that of 65ae1a0; twelve macro
transients, three at once, 158 s):

| change against 1 kOhm, transistors (model) | 10 kOhm | 30 kOhm |
|---|---|---|
| ss_cold (above) | -0.358 % (-0.026 %) | -5.97 % (-3.58 %) |
| fs_cold | -0.0033 % (-0.0000 %) | -1.44 % (-0.60 %) |
| sf_hot | -0.0036 % (-0.0000 %) | -1.37 % (-0.59 %) |

Neither skewed corner comes near ss_cold, so the use and its check stay there; tt and ff_hot were not run on the
transistors.

### Trim over dice: `make model-trim`

The production trim procedure (rotaz.trim, step 3 of commit 2dbfdf5) on 400 dice of the model at tt, each with its
own MIM units (the kit's mismatch, 0.113 % per 4 x 4 um unit) and offset (0.06 mV), and Gaussian noise of
model.noise_uv at its worst corner (119.0 uV, ff_hot; 111.5 at sf_hot, 91.0 at fs_cold) on every conversion;
fixed seed 20261226 (build/model/trim_dice.csv: n_avg, die, code, gain_err_pct, the true gain error at the chosen
code, for N = 1 and N = 32). "Off" counts the dice whose chosen code is not the one whose gain is nearest 8.

| conversions per point N | sigma of the trimmed gain error | 99.7 % of dice within | worst | dice off the nearest code |
|---|---|---|---|---|
| noiseless (quantisation alone) | 0.033 % | 0.108 % | 0.111 % | 0 |
| 1 | 0.167 % | 0.486 % | 0.515 % | 172 |
| 4 | 0.094 % | 0.305 % | 0.313 % | 65 |
| 8 | 0.057 % | 0.260 % | 0.267 % | 20 |
| 16 | 0.039 % | 0.184 % | 0.208 % | 6 |
| **32 (the default)** | **0.034 %** | **0.133 %** | **0.157 %** | **2** |
| 64 | 0.033 % | 0.111 % | 0.151 % | 1 |

At N = 32 two dice of 400 were read one code off (die 360 at -0.157 %, die 395 at -0.138 %, each at code 18 where
17 was nearest), and the 99.7 % figure of 400 dice is set by its second-worst die: 0.133 % against the noiseless
0.108 %. On the model before (run MODEL-2dbfdf5, 118.5 uV) one die was off at N = 32 and 99.7 % lay within
0.104 %; over ten further noise seeds on those dice (doc/notes/ci-time.md) 14 of 4000 trims at N = 32 were one
code off, so one or two a seed is the expected count, not a change of the procedure. rotaz.trim sizes N by a rule
that you can use for another noise figure: the least power of two for which three sigma of the slope's noise,
sqrt(2) x noise / (sqrt(N) x 80 mV), stays within half a trim step (0.125 %); for 119.0 uV that is 32 (it stays
32 up to 133 uV). The untrimmed gain at code 16 is 0.263 % high on average over these dice (the held-bias
coupling), well inside the trim range (8.3545 to 7.7319 at tt).
