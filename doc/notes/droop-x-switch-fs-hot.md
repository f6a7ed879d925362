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

**Fix** (cells/rotaz_tgx.sch, spice/rotaz_core.spice, commit 8fa5ac6 and the inverter's sizes after it). The X
switch and its dummy are units of a new leaf, rotaz_tgx: rotaz_tg with its lvt PMOS at W=8 L=0.5 (was W=4
L=0.35); the input, Z and hold switches keep rotaz_tg. At L=0.5 the lvt PMOS's channel leaks 15 times less when
off. An operating point of the PMOS alone (OUT side 1.12 V, X side 0.9 V, gate at VDDA, 85 C; build/exp, not
committed), into X in pA, channel and junction, and a TG unit's on-resistance at 0.9 V:

| PMOS | fs, 1.62 V, 85 C, rc low | ff_hot | ss_cold on-resistance (Ohm) | fs_cold | tt |
|---|---|---|---|---|---|
| W=4 L=0.35 (rotaz_tg) | 2.08 | 0.23 | 6404 | 2702 | 1945 |
| W=4 L=0.5 | 0.35 | 0.23 | 15843 | 4596 | 2530 |
| W=6 L=0.5 | 0.39 | 0.33 | 10923 | 2965 | 2120 |
| W=8 L=0.5 (rotaz_tgx) | 0.50 | 0.43 | 8208 | 2180 | 1820 |
| W=8 L=0.7 | 0.45 | 0.43 | 15341 | 3375 | 2287 |

W=8 L=0.5 keeps the on-resistance within 30 % at ss_cold (the X switch 2.14 kOhm at 0.9 V against 1.66 kOhm; the
plan's 1.5 kOhm is listed as x_switch_ron) and lowers it at the other corners. rotaz_tgx keeps rotaz_tg's clock
inverter: twice that inverter moved the offset bench's mean with no mismatch from -0.187 / -0.034 / -0.229 mV to
-0.231 / -0.131 / -0.276 mV at tt / ff_hot / sf_hot (the PMOS's later edge balances the switch's charge with its
dummy's). Runs on main after the fix, 2026-12-26, OTA and bias extracted:

| bench | command | figures |
|---|---|---|
| droop | `signoff sim signoff/crossings/crossings.toml droop --corner fs_lv_hot_rclow,fs_lv_hot_rchigh -j 3` | -0.243 / -0.233 mV (was -1.734 / -1.326) |
| droop | `signoff sim signoff/rotaz.toml droop --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 3` | -0.488 / -0.264 / -0.012 / -0.496 / -0.407 mV |
| offset, no mismatch | `signoff sim signoff/rotaz.toml offset --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 0 -j 3` | -0.187 / -0.206 / -0.031 / +0.029 / -0.229 mV (was -0.222 / - / -0.191 / - / -) |
| loop | `signoff sim signoff/rotaz.toml loop --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 2` | pm_az 75.1 / 81.2 / 68.8 / 67.4 / 70.4 deg |
| phase | `signoff sim signoff/rotaz.toml phase --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 2` | shortest gap 1.415 ns (ff_hot), 1.122 ns at ss_cold and 1.98 V |
| wake | `signoff sim signoff/rotaz.toml wake --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 3` | 1.0415 to 1.1507 us (ss_cold) |
| model | `signoff sim signoff/rotaz.toml model --corner tt,ff_hot,sf_hot -j 3` | noise 96.8 / 119.0 / 111.7 uV, err_mv 0.022 / 0.041 / 0.018 mV |
