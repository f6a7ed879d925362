# droop: the X switch's lvt PMOS leaks into X at fs, 1.62 V, 85 C

**Seen.** At the skewed crossings the droop bench missed its own row (+-0.72 mV over the 100 us read window):
-1.734 mV at fs_lv_hot_rclow (fs, 1.62 V, 85 C, res and cap low) and -1.326 mV at fs_lv_hot_rchigh (the same,
high). At fs and sf with 1.98 V, and at sf with 1.62 V, it stayed within 0.067 to 0.475 mV
(`signoff sim signoff/crossings/crossings.toml droop --corner fs_lv_hot_rclow,fs_lv_hot_rchigh,fs_hv_hot_rclow,fs_hv_hot_rchigh,sf_lv_hot_rchigh,sf_hv_hot_rclow,sf_hv_hot_rchigh -j 2`,
commit e2432eb, OTA and bias extracted, 2026-12-26; doc/notes/crossings.md).

**Cause, from three probe runs** (scratch copies under build/probe, not committed):

1. The same bench at fs_lv_hot_rclow on a copy of commit de68729 (the OTA before S1's redesign,
   doc/notes/ota-caz-switch-skew.md) gave -1.734 mV: the redesigned S1 is not the cause.
2. The run's deck with a 0 V ammeter between X and each group of devices on it (the OTA's INN, Cs, Cf, the X
   switch, its dummy, the hold switch, the trim bank's bridge capacitor, the wire), at fs_lv_hot_rclow and
   fs_hv_hot_rclow. droop_mv came out as in the bench (-1.7337, 0.4754 mV). X stayed within 0.5 uV all window
   (the OTA holds it). Currents into X, averaged over 40 to 100 us, in pA:

   | corner | X switch (4 units, OUT to X) | its dummy (2 units) | hold switch | trim bank | net into X | OUT slope (uV/us) |
   |---|---|---|---|---|---|---|
   | fs_lv_hot_rclow | +6.14 | -1.24 | -0.31 | -0.19 | **+4.39** | -12.5 |
   | fs_hv_hot_rclow | -1.24 | -1.24 | -0.31 | +0.10 | -2.69 | +7.7 |

   Cf carries the net current (0.35 pF from the two, with cap low). Over the window's first 20 us the OTA's INN
   also carries 9.3 pA (5.8 pA at 1.98 V) while its held bias VBNF settles by 3.6 mV: the coupling of
   doc/notes/model-agreement.md (D11). That part is about -0.48 mV at OUT, the leakage part -1.25 mV.
3. An operating point of one X-switch unit alone, off (P1E low), OUT side at 1.121 V, X side at 0.900 V, 85 C,
   at each process and supply (build/probe/tg_leak). Into X, in pA:

   | process, supply | PMOS (channel and junction) | NMOS (junction) | PMOS lvt \|Vth\| (V) |
   |---|---|---|---|
   | fs, 1.62 V | +2.14 | -0.54 | 0.130 |
   | ff, 1.62 V | +0.73 | -0.54 | 0.193 |
   | tt, 1.62 V | +0.27 | -0.54 | 0.307 |
   | sf, 1.62 V | +0.23 | -0.54 | 0.477 |
   | any, 1.98 V | +0.23 | -0.54 | |

   The PMOS's junction gives 0.23 pA everywhere; the rest is its channel. Its gate sits at VDDA, so at 1.62 V it
   is only 0.5 V beyond off (0.86 V at 1.98 V). In this kit fs makes the lvt PMOS fast: the corner file moves its
   vth0 by +155 mV (less negative) and u0 by +10 % (doc/notes/crossings.md, "What fs and sf are in this kit").
   4 x 1.6 pA = 6.4 pA, the X switch's 6.1 pA in the transient.

So at fs, 1.62 V, 85 C the X switch's lvt PMOS feeds X from OUT (1.12 V for the 90 mV reading) faster than the
junctions drain it, and OUT ramps down. The signed-off corners and the earlier crossings missed it: ff_hot and
ff_hot_rchigh are at 1.98 V, and ff_hot_lowv (ff, 1.62 V, 85 C: -0.279 mV on the first drawn OTA) has a quarter of the channel current a unit.

**Fix.** Not made here: this branch runs benches and changes no circuit. For the lead. Whatever mends it must keep
the X switch's on-resistance where it is needed (1.7 kOhm at 0.9 V at ss_cold, the reason for lvt devices,
doc/notes/tg-low-vt.md) and the droop at the other corners.
