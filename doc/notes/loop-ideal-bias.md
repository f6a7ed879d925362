# The loop bench's ideal bias current hid an A0 shortfall at ff_hot

**Seen:** the first loop bench fed the OTA's VBN from an ideal 10 uA source at every corner and printed
A0 >= 82 dB everywhere. With the real rotaz_bias (14.8 uA unit current at ff_hot, 6.5 uA at ss_cold) A0 at
OUT = 0.35 V is 79.4 dB at ff_hot, under the plan's 80 dB (review finding R3). The phase margins stayed
(auto-zero 66.2 to 83.0 deg, amplify 60.9 to 78.0 deg).

**Cause:** a beta-multiplier's current rises ~50% at the fast hot corner; more current lowers the output
resistances and so the gain, most at the lowest output level, where the NMOS sink leaves triode margin.

**Fix:** the bench now uses the bias block (the plan's "OTA + bias + switch network"). The 0.6 dB shortfall is
listed in signoff/pending as the project's own item; its cost in the offset budget is ~0.01 mV (0.5 V / A0 x
C_X / Cs). Not yet mended in the OTA.

Source of the figures: schematic; the loop bench as it was first written (ideal bias) in `signoff sim` runs while designing, and with the real bias in the CI run of commit 089144e (`.ci/run` on a clean clone, 2026-12-25).
