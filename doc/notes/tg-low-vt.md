# The unit switch did not conduct at mid-rail at ss_cold

**Seen:** the first rotaz_tg (plain nfet_01v8 W=1 and pfet_01v8 W=2, L=0.15) measured 9.7 kOhm at 0.9 V at tt and
870 kOhm at ss_cold (1.62 V, -40 C) in the tg bench: at 0.9 V both devices are below threshold there, as review
finding R1 warned. The X switch (R_X <= 1.5 kOhm) and the input switches (<= 2 kOhm) were out of reach.

**Cause:** with a 1.62 V supply a node at 0.9 V leaves the NMOS 0.72 V and the PMOS 0.9 V of gate drive, under
the plain devices' cold slow thresholds.

**Fix:** low-Vt devices: nfet_01v8_lvt W=1 L=0.15 and pfet_01v8_lvt W=4 L=0.35 (the kit has no low-Vt PMOS bin
under L=0.35; the first try at L=0.15 failed with "could not find a valid modelname"). A unit is now 6.6 kOhm at
0.9 V and 10.6 kOhm at 0.8 V at ss_cold, 2.0 and 1.75 kOhm at tt (`signoff sim signoff/rotaz.toml tg`). The X
switch is 4 units (~1.7 kOhm at ss_cold, pole ~24 MHz with C_X ~3.9 pF) and the OTA's auto-zero crossover was
placed at 5 to 9 MHz to keep the pole above 3x crossover; the input switches are 6 units.

All figures schematic (kit device models, no layout).
