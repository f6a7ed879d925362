# OTA: Cc_AZ never joined at ss_cold

- **Failure.** With S1 (the Cc_AZ switch) as a plain TG (nfet_01v8 W=2, pfet_01v8 W=4, L=0.15), the
  open-loop crossover with AZ high was 42.9 MHz at ss_cold, the same as with AZ low (8.5 MHz at tt).
- **Cause.** S1 sits at the first-stage output, 0.73 V at ss_cold: the plain PMOS (|Vt| ~1.1 V) is off
  and the plain NMOS has ~0.1 V of overdrive, tens of kOhm in series with 3.4 pF.
- **Fix.** S1 in lvt (nfet_01v8_lvt W=2 L=0.15, pfet_01v8_lvt W=4 L=0.35): crossover with AZ high
  6.6 to 6.8 MHz at all three corners (ota bench, gbw_az_mhz).

Source of the figures: schematic; runs of `signoff sim signoff/rotaz.toml loop` and `... ota` at tt, ss_cold and ff_hot while designing the block, 2026-12-25, with VBN from an ideal 10 uA into the unit diode (the bias block was put into the loop bench later: doc/notes/loop-ideal-bias.md); their run folders were scratch and are not kept.
