# Trim in gain 4: one code serves both gains (issue 13, part 5)

**What the procedure does.** Nothing new: rotaz.trim trims gain 8 (GAIN low) at 27 C and 1.8 V as before, and the
code it picks is used for gain 4 too (rotaz.trim.GAIN_TARGETS). Gain 4 samples on Cs_a, 50 of Cs's 100 units,
interleaved with the other 50 in the array, with the same Cf, the same trim bank and the same C_X and feedback
factor, so G4 / G8 = Cs_a / Cs at every code: gain 4 errs by gain 8's residual after trim plus the mismatch of the
ratio Cs_a : Cs. With the kit's MIM mismatch, 0.113 % per 4 x 4 um unit (rotaz.model_uses.mim_sigma_rel), that
ratio's sigma is 0.5 x sqrt(2 / 50) x 0.113 % = 0.011 %; a gradient across the array cancels to first order with
the halves interleaved. No second trim and no second code.

**How the bench checks it.** The trim bench's corner transient (the one that measures gain 8 at the picked code,
10 and 90 mV) converts twice more at the same code in gain 4, 20 and 180 mV (the same OUT levels), GAIN raised
with the inputs while EN is low; gain4_err_pct = slope / 4 - 1. Rows gain4 (every corner, within +-0.5 %) and
gain4_mc (20 mismatch samples at tt, within +-0.2 %), beside gain and gain_mc, from the same runs.

**Figures** (`signoff sim signoff/rotaz.toml trim --corner C --samples 0`, and `--corner tt --samples 3`,
2026-12-26, branch gain4-model: ff_hot, fs_cold, sf_hot on commit 3ff1406, tt, ss_cold and the samples on the
same trim bench just before it was committed; OTA and bias extracted):

| run | code | gain_err_pct | gain4_err_pct | gain 4 less gain 8 (%) |
|---|---|---|---|---|
| tt | 17 | +0.0142 | +0.0118 | -0.0025 |
| ss_cold | 17 | +0.0421 | +0.0350 | -0.0071 |
| ff_hot | 17 | -0.0414 | -0.0391 | +0.0023 |
| fs_cold | 17 | +0.0190 | +0.0285 | +0.0096 |
| sf_hot | 17 | +0.0836 | +0.0867 | +0.0031 |
| tt sample 1 | 17 | -0.0679 | -0.0388 | +0.0291 |
| tt sample 2 | 17 | -0.0449 | -0.0363 | +0.0087 |
| tt sample 3 | 17 | +0.0341 | +0.0268 | -0.0073 |

Gain 8's figures at tt and ss_cold are those of the CI run of 2066b4d (+0.0141, +0.0422 %), and samples 1 to 3
those of the trim bench at tt on b25a500 before this change (-0.0679, -0.0449, +0.0341 %): the gain-4 conversions
come after gain 8's in the transient and move nothing in it (the two gain-8 outputs agreed to 7 digits with and
without them, corner transient at tt). At ff_hot, fs_cold and sf_hot gain 8 reads -0.0414, +0.0190 and +0.0836 %
against -0.0406, +0.0163 and +0.0905 % in the CI of 2066b4d: that comes from the commits between (b25a500's core:
Cs in halves, BB's NMOS hold, off in gain 8, on BB), not from this change; not run on b25a500 itself there. Sample 1's gain-4 difference (+0.029 %, +0.032 % from the nominal die's) is
2.8 times the ratio's sigma above; three samples do not tell the spread, the 20 of gain4_mc will.

**CPU.** The corner transient holds four conversions instead of two: side by side under the same load, 19.4 s
against 12.3 s of ngspice (tt). A whole run of the bench took 59 to 90 s (ff_hot 67, fs_cold 59, sf_hot 62, ss_cold 74, tt 90, tt samples
83 to 85)
against 77 to 108 s for samples 1 to 7 before the change on a loaded machine (CI of 2066b4d: 1734 s over 25 runs,
69 s a run); about 7 s a run more, some 175 s over the 25 runs of the rows gain, gain_mc, gain4 and gain4_mc,
which share their runs.
