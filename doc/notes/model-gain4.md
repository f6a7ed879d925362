# The model in gain 4 (issue 13, part 4)

The model bench follows the core of b25a500 (Cs in two halves on B and BB, BB on VREF through one NMOS unit in
gain 4, the phase generator's G4, P1B and P2B) and prints gain 4's noise and agreement beside gain 8's
(doc/model.md, "Gain 4"). Runs: `signoff sim signoff/rotaz.toml model --corner tt,ss_cold,ff_hot,fs_cold,sf_hot
-j 2`, 2026-12-26, branch gain4-model, commit 3ff1406 (the same figures, to the last digit printed, as the runs of
the same code before it was committed), OTA and bias extracted, other helpers' runs on the machine at the same time.

## Failure 1: the charge deck's amplify copies sat at the rail

**Seen.** The first run at tt stopped: "model parameters: an amplify step moved OUT by 94.2 mV, under 0.1 V". In
benches/model_charge.sp both amplify copies started with OUT at 1.78 V and X at 0.43 V instead of both at X's
auto-zero level (0.90 V).

**Cause.** In the amplify connection X's only DC path is the bench's conductance from OUT, 1 nS. With the core's Cs
in two halves (the new node BB, three switch units on each side) ngspice's operating point failed at the deck's
tolerances (reltol 1e-4, vntol 1e-8) in dynamic and true gmin stepping and in source stepping, and the transient
fallback, which does not run long enough for X to charge through 1 GOhm into ~4 pF, left X and OUT where the
ramp put them. Before b25a500 true gmin stepping had completed (log of the model bench at tt on main). An
operating-point run of a copy of the deck without the amplify copies converged at once; with one copy it failed,
with resistors in place of the behavioural conductances it failed, with `.nodeset` on X and OUT it failed.

**Fix (bench).** The conductance is 1 uS (1 MOhm): true gmin stepping then completes and OUT = X = 0.9000 V in both
copies. It still opens as PH rises, before the charge window, so no charge reaches X through it in the window. The
step check that stopped the bench stays: it is what caught this.

## Failure 2: the planted fault no longer applied

**Seen.** `git apply --check tests/faults/core_az_on_ph.patch` failed on the core of b25a500 (its context held the
old port list and the old phase generator line).

**Fix.** The patch made again for the new core (the same change: the OTA's AZ pin on PH), its header lines
copied from the old file before the new one replaced it (doc/notes/ci-fault-checks.md). Applied to a copy of the
tree and run at tt: see "The planted fault" below.

## Figures

| figure | tt | ss_cold | ff_hot | fs_cold | sf_hot | row |
|---|---|---|---|---|---|---|
| model.noise_uv (gain 8) | 96.78 | 65.52 | 118.96 | 91.44 | 111.67 | noise <= 150 |
| **model.noise4_uv** | **196.0** | **136.7** | **240.7** | **187.0** | **225.8** | noise4 <= 300 (aim 200) |
| noise4: az_q_in / amp_in (uV) | 171.2 / 95.3 | 115.3 / 73.4 | 210.8 / 116.3 | 164.8 / 88.4 | 194.5 / 114.7 | |
| noise4 / noise | 2.025 | 2.086 | 2.024 | 2.045 | 2.022 | |
| BB's passive kT/C, one sample (printed only) | 48.6 | 39.7 | 57.4 | 46.3 | 57.4 | |
| model.err_mv (gain 8, 50 mV) | 0.0214 | 0.0133 | 0.0424 | 0.0261 | 0.0205 | model <= 0.8 |
| **model.err4_mv** (gain 4, 100 mV) | **0.0673** | **0.0019** | **0.0660** | **0.0011** | **0.0320** | (printed) |
| gain4 (model, 100 mV) | 4.0105 | 4.0113 | 4.0086 | 4.0112 | 4.0137 | |
| vos4 (model, mV at the input) | -0.353 | -0.395 | -0.047 | +0.066 | -0.422 | |
| cpu_s of the bench (two at once) | 241 | 244 | 226 | 219 | 240 | |

Gain 8's figures are those of the CI run of 2066b4d to 0.1 uV in noise_uv; err_mv moved by at most 2.3 uV
(sf_hot: 0.0182 to 0.0205 mV), with the core in halves and the charge deck's new conductance.

The noise doubles at the input as the charge does: the charge noise at X in the gain-4 connection (2.949e-16 C at
tt) is 1.9 % above gain 8's (2.894e-16 C): BB's noise on VREF replaces that of the INP source on half of Cs. The
noise bench (benches/noise.sp, no row) gives the same picture at tt: az_q_in4_uv 178.1, amp_in4_uv 95.5,
total_q4_uv 202.0 against 87.3, 48.2 and 99.7 in gain 8 (its own connections, not the core's).

**err4_mv.** The transistors' gain-4 OUT is 67 uV (tt) and 66 uV (ff_hot) below the model's, 2 uV or less at the
cold corners: 17 uV at the gain-4 input, against the model row's 800 uV at OUT. Not from the conversion before it:
the same macro transient with the second conversion at gain 8 and 50 mV gave OUT 7.9 uV above the first (tt).

## Attempt: gain 4's own charge transient (not kept)

The model takes the switches' charges on X from the gain-8 charge transient. A copy of the charge deck at tt with
the core's G4 tied high (run by hand in the bench's folder) ended its window with OUT 52 uV lower than gain 8's
(-1.508 against -1.456 mV at 0 V in; dq 0.144 against 0.122 fC), about the 67 uV of err4_mv at tt. So a second
core with G4 high was put beside the first in benches/model_charge.sp (own sources, 1 pF and logic buffers, BB
read against VREF, X's balance over Cs_a and Cs_b) and the model took gain 4's charges from it. Run at the five
corners (`-j 3`, same day and branch): err4_mv became 0.0135 / 0.0577 / 0.0343 / 0.0183 mV at ss_cold / ff_hot /
fs_cold / sf_hot (0.0019 / 0.0660 / 0.0011 / 0.0320 before), no better as a whole; the charge transient took 142 to
164 s a corner instead of about 116 s; and at tt its operating point failed altogether ("Transient op failed,
timestep too small"), so the bench stopped. Taken out again; the gain-4 charges are gain 8's, as doc/model.md
says. What the macro's gain-4 conversion has that the model lacks at tt and ff_hot stays open.

## CPU

The bench took 219 to 244 s of ngspice CPU a corner (run above; CI 2066b4d: 1045 s over five corners, 209 s a
corner; doc/model.md: 148 to 164 s a corner two at once). Side by side
under the same load: the block deck 45 s without the gain-4 noise runs, 53 s with them; the macro transient
30 s with the gain-8 conversion alone, 80 s with the gain-4 conversion after it (the second conversion, after a
power-down, costs more than the first at the deck's tolerances; a second gain-8 conversion costs the same).

## The planted fault

tests/faults/core_az_on_ph.patch applied to a copy of the tree (made just before commit 3ff1406, with its model,
decks and core; build/flow left out), `signoff
sim signoff/rotaz.toml model --corner tt`, 2026-12-26: the bench exited 0 and printed its figures; row noise
missed, 205.2 uV (at most 150), as in the CI run of 2066b4d (205.2 uV at tt); noise4 449.8 uV and model 18.3 mV
missed too. A catch, not an error.
