# OTA: power-down leakage of lvt devices at ff_hot

- **Failure.** EN low, AZ high, OUT held at 0.9 V, ff_hot: 524 nA from VDDA (487 nA through OUT) with
  the Cc_AZ parking switch S2 in lvt; the analog power-down share of the plan is 300 nA.
- **Cause.** With EN low, N1 and NA are at VDDA; an off lvt S2 between NA and OUT, and the lvt M6
  (W=60 L=1) from VDDA to OUT, leak with 1.1 V across them at 85 C in the fast corner.
- **Fix.** S2 in plain devices (its park is not timing-critical) and M6 at L=2: 74 nA from VDDA, of
  which 37 nA flows out through OUT into the hold switch (ota bench, ff_hot). 0.38 nA at tt.
  Still the larger part of the OTA's power-down current; a plain-Vt series switch in M6's source
  would remove it at the cost of OUT headroom at 1.2 V and 1.62 V.

Source of the figures: schematic; runs of `signoff sim signoff/rotaz.toml loop` and `... ota` at tt, ss_cold and ff_hot while designing the block, 2026-12-25, with VBN from an ideal 10 uA into the unit diode (the bias block was put into the loop bench later: doc/notes/loop-ideal-bias.md); their run folders were scratch and are not kept.
