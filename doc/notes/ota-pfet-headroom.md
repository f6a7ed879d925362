# OTA: first-stage output and tail squeezed by plain-Vt devices

- **Failure.** First cut with a pfet_01v8 mirror (W=6 L=1) and an nfet_01v8 input pair (4 x W=3 L=1):
  at tt the mirror's Vsg was 1.21 V, so N1 and NM sat at 0.58 to 0.59 V, and the tail at 0.21 V.
  At ss_cold (1.62 V, -40 C) N1 would fall below the tail node plus the input devices' Vdsat.
- **Cause.** The plain pfet_01v8 has |Vt| near 1 V (1.1 V at ss_cold), and the plain nfet_01v8
  with its source at the tail (body effect) needs ~0.7 V of Vgs at 0.9 V common mode.
- **Fix.** Mirror, second-stage PMOS and input pair in lvt (pfet_01v8_lvt, nfet_01v8_lvt): at ss_cold
  N1 = 0.73 V, tail = 0.27 V. Cost: M6 leakage in power-down (see ota-pdn-leakage.md).

Source of the figures: schematic; runs of `signoff sim signoff/rotaz.toml loop` and `... ota` at tt, ss_cold and ff_hot while designing the block, 2026-12-25, with VBN from an ideal 10 uA into the unit diode (the bias block was put into the loop bench later: doc/notes/loop-ideal-bias.md); their run folders were scratch and are not kept.
