# bias: start-up kick outlived VBN's rise (86% current overshoot)

- **Failure.** With the start-up discharge device MD = nfet_01v8 W=2 L=0.5, X (the gate of the
  start-up pull-down MS) took ~15 ns to fall once VBN passed Vt; the kick kept charging the 1.5 pF on
  VBN meanwhile, so the mirror current overshot by 86% at tt (127% at ss_cold) and then crept back
  with the loop's slow pole (~40 ns, 1.5 pF / (gm1 (1 - loop gain))): start_us 0.19 / 0.21 / 0.17 us
  at tt / ss_cold / ff_hot. Within the 0.5 us row, but with half the margin it needed for the OTA's
  real load and mismatch.
- **Cause.** MD too weak for ~170 fF on X (C1 is sized for the supply-ramp case).
- **Fix.** MD W=8 L=0.5 (X falls in ~5 ns): start_us 0.042 / 0.162 / 0.153 us. The figure moves a
  lot with MD (W=6: 0.134 / 0.180 / 0.121; W=12: 0.170 / 0.046 / 0.180), because the kick ends either
  just before or just after the operating point; every choice from W=6 to 12 stays under 0.19 us.

Source of the figures: schematic; runs of `signoff sim signoff/rotaz.toml bias` at the three corners while designing the block, 2026-12-25, with the stand-in VBN load of 22 nfet_01v8 W=4 L=2 units (the OTA did not exist yet); their run folders were scratch and are not kept.
