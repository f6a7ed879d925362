# bias: M2 short of headroom at ss_cold with a plain PMOS mirror

- **Failure.** With M3/M4 = pfet_01v8 W=8 L=2, Vsg of the mirror diode was 1.29 V at tt and 1.34 V
  at ss_cold (1.62 V, -40 C), leaving the K = 4 device M2 only 0.22 V of Vds at ss_cold, against
  0.77 V on its partner M1: the two branches ran at very different Vds, so channel-length
  modulation moved the current, and the margin to triode was thin. W=16 bought only 0.08 V.
- **Cause.** The plain pfet_01v8 at L=2 has |Vt| near 1 V at ss_cold; widening cannot remove Vt.
- **Fix.** M3/M4 = pfet_01v8_lvt W=8 L=2: Vsg 0.78 V (tt) / 0.89 V (ss_cold), M2 Vds 0.93 / 0.66 V,
  M1 and M2 now within ~0.2 V of each other. Cost: lvt leakage, 2.7 nA from the bias pin with EN low
  at ff_hot (the analog power-down share is 300 nA).

Source of the figures: schematic; runs of `signoff sim signoff/rotaz.toml bias` at the three corners while designing the block, 2026-12-25, with the stand-in VBN load of 22 nfet_01v8 W=4 L=2 units (the OTA did not exist yet); their run folders were scratch and are not kept.
