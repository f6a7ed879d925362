# OTA: plain two-stage OTA short of A0 >= 80 dB

- **Failure.** With the lvt pair (4 x W=4 L=2), lvt mirror (W=12 L=2) and lvt M6 (W=60 L=1, 100 uA),
  A0 at OUT = 0.9 V was 72.7 dB (tt), 72.0 (ss_cold), 71.7 (ff_hot): first stage 38 to 39 dB,
  second 33 dB. Target: 80 dB from OUT 0.35 to 1.2 V at every corner (design review R3).
- **Cause.** gm/gds of the lvt devices is only ~100 to 130 at these lengths (device scan at tt:
  nfet_01v8_lvt L=2 W=4 at 2.5 uA: gm 40 uS, gds 0.32 uS; pfet_01v8_lvt L=1 W=30 at 50 uA: gm 0.39 mS,
  gds 8.2 uS), and the input pair's gds was as large as the mirror's. Longer devices alone would
  have reached ~76 dB with 0.7 pF of input gate on X.
- **Fix.** NMOS cascodes on the input pair (lvt W=8 L=0.5, gates at VC = TAIL + Vgs of a long lvt
  diode fed 2.5 uA from a VBN-derived PMOS mirror, so there is no zero-current state); mirror
  lvt W=24 L=4; M6 L=2 at 60 uA. A0 (loop bench) 88.4 / 90.1 / 82.1 dB least over the three levels
  at tt / ss_cold / ff_hot; at ff, 85 C, 1.62 V: 81.4 dB at OUT = 1.2 V. Mirror L=3 gave only 80.0 dB
  there (79.996), and L=4 costs 5 deg of auto-zero phase margin (67.6 -> 62.5 deg at ff_hot).

Source of the figures: schematic; runs of `signoff sim signoff/rotaz.toml loop` and `... ota` at tt, ss_cold and ff_hot while designing the block, 2026-12-25, with VBN from an ideal 10 uA into the unit diode (the bias block was put into the loop bench later: doc/notes/loop-ideal-bias.md); their run folders were scratch and are not kept.
