# bias: first cut at 40 uA (res_high_po sized at the wrong sheet resistance)

- **Failure.** The first rotaz_bias, with R1 = res_high_po W=0.35 L=2 sized from "about 2 kOhm/sq",
  gave 40.4 uA in the VBN diode and 81 uA from the bias supply pin at tt (bench bias, `signoff sim
  ... --corner tt`), four times the plan's 10 uA and 20 uA (the ROTAZ plan, sections 2 and 3).
- **Cause.** ~2 kOhm/sq is the figure of res_xhigh_po. The kit's res_high_po body is 317 Ohm/sq
  (`rsheet` in sky130_fd_pr__res_high_po.model.spice) plus two heads, and a 0.35 um body loses a
  further ~7% of width to the model's narrow-width term. R1 was ~2.3 kOhm, not ~11 kOhm.
- **Fix.** R1 = res_high_po W=0.69 L=18 (~9 kOhm in circuit): 9.93 uA in the diode, 19.75 uA from the
  bias pin at tt. The wider body matches better and is less sensitive to the width bias. Near 10 uA
  the current scales as about L^-1.5 (moderate inversion), not L^-2.

Source of the figures: schematic; runs of `signoff sim signoff/rotaz.toml bias` at the three corners while designing the block, 2026-12-25, with the stand-in VBN load of 22 nfet_01v8 W=4 L=2 units (the OTA did not exist yet); their run folders were scratch and are not kept.
