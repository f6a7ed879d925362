# signoff labels the macro's rows "met on the schematic" with the OTA and bias extracted

**Seen.** In the CI run of 11ff4f9 (2026-12-25) and in `signoff sim` runs of 2026-12-26, signoff printed "met on
the schematic" for every row of signoff/rotaz.toml and wrote `netlist=schematic` in spec/values.csv, although each
run's cells.spice holds the OTA and the bias as Magic extracted them (its lines "* rotaz_ota, extracted by Magic"
and "* rotaz_bias, extracted by Magic", read in build/signoff/rotaz/spec/wake/ff_hot/cells.spice of that CI run).

**Cause (as far as read).** rotaz.toml names the other leaf cells (rotaz_tg, rotaz_phase, rotaz_trim) from their
schematics: they are not drawn. The label seems to say that the run is not wholly extracted, not that the OTA and
bias are schematics. signoff's help was not read to the end on this point; nothing fails because of it.

**What the project does.** The README and the datasheet say for each figure which blocks were extracted. No
pending item: no check fails, and signoff refuses a pending row under which nothing fails.
