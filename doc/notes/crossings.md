# Crossings of the corners

The locked corners are tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and
cap low). The specification's ranges (1.62 to 1.98 V, -40 to 85 C, passives at either end) also allow these,
defined in signoff/crossings/crossings.toml, which includes the macro's configuration and adds only corners:

| corner | process | supply | temperature | res, cap | why |
|---|---|---|---|---|---|
| ss_cold_hiv | ss | 1.98 V | -40 C | high | slow devices at their fastest: shortest delays, most charge per edge |
| ff_hot_lowv | ff | 1.62 V | 85 C | low | most leakage with the least headroom |
| ss_cold_rclow | ss | 1.62 V | -40 C | low | passives against transistors: smallest MIM and R with slow devices |
| ff_hot_rchigh | ff | 1.98 V | 85 C | high | passives against transistors: largest MIM and R with fast devices |
| ss_hot | ss | 1.62 V | 85 C | high | slow devices with the least gm, and leakage |

Each block's shortest bench is run once at each, outside CI:
`signoff sim signoff/crossings/crossings.toml BENCH --corner NAME -j 2`. The tg, phase and first bias figures below
are schematic; the last bias table and the macro's benches are with the OTA and the bias extracted.

## tg (one unit switch, on-resistance in Ohm)

Run 2026-12-25 on commit 9bf911c: `signoff sim signoff/crossings/crossings.toml tg --corner
ss_cold_hiv,ff_hot_lowv,ss_cold_rclow,ff_hot_rchigh,ss_hot,tt,ss_cold,ff_hot -j 2`.

| corner | 0.2 V | 0.4 V | 0.8 V | 0.9 V | 1.2 V | 1.4 V |
|---|---|---|---|---|---|---|
| tt | 1028 | 1201 | 1755 | 1993 | 1995 | 1549 |
| ss_cold | 1085 | 1437 | 10647 | 6649 | 2148 | 1558 |
| ff_hot | 966 | 1044 | 1124 | 1161 | 1439 | 1508 |
| ss_cold_hiv | 872 | 981 | 1591 | 1815 | 2266 | 1635 |
| ff_hot_lowv | 1156 | 1351 | 1947 | 2228 | 1879 | 1513 |
| ss_cold_rclow | 1085 | 1437 | 10647 | 6649 | 2148 | 1558 |
| ff_hot_rchigh | 966 | 1044 | 1124 | 1161 | 1439 | 1508 |
| ss_hot | 1549 | 2014 | 4290 | 4230 | 2397 | 1854 |

The switch has no passive, so the rc crossings equal their locked corners. The input switches are 6 units in
parallel (worst 10647 / 6 = 1775 Ohm at ss_cold, 715 Ohm at ss_hot: within 2 kOhm everywhere); the X switch is 4
units (1662 Ohm at 0.9 V at ss_cold, its known worst; 1057 Ohm at ss_hot). No case fails.

## phase (non-overlap gaps, ns)

First run 2026-12-25 on commit 9bf911c, four delay gates a segment: `signoff sim signoff/crossings/crossings.toml
phase --corner ss_cold_hiv,ff_hot_lowv,ss_cold_rclow,ff_hot_rchigh,ss_hot,tt,ss_cold,ff_hot -j 2`. At ss_cold_hiv
the shortest gap (P1E to P1) was **0.90 ns**, under the 1 ns that the phase generator is designed to keep: the slow
devices at -40 C and 1.98 V are faster than at ff_hot. Fix: five delay gates a segment (cells/rotaz_phase.sch).
Rerun after the fix (same command, tt, ss_cold, ff_hot, ss_cold_hiv, ff_hot_lowv, ss_hot):

| corner | P1E to P1 | P1 to P2 | P2 to P1E | shortest | longest |
|---|---|---|---|---|---|
| tt | 1.947 | 2.026 | 1.984 | 1.947 | 2.026 |
| ss_cold | 1.696 | 1.866 | 1.796 | 1.696 | 1.866 |
| ff_hot | 1.414 | 1.465 | 1.425 | 1.414 | 1.465 |
| ss_cold_hiv | 1.121 | 1.203 | 1.170 | 1.121 | 1.203 |
| ff_hot_lowv | 2.062 | 2.133 | 2.088 | 2.062 | 2.133 |
| ss_hot | 1.899 | 2.015 | 1.959 | 1.899 | 2.015 |

The phase generator has no passive, so ss_cold_rclow and ff_hot_rchigh equal ss_cold and ff_hot. The case is kept
as two rows of the project's configuration: phase_gap (min_gap_ns >= 1 ns at every corner) and phase_gap_hiv (the
same at ss_cold with the supply at 1.98 V).

## bias (start-up, us; bias current of the VBN unit, uA)

First run 2026-12-25 on commit 6b3317b: `signoff sim signoff/crossings/crossings.toml bias --corner
ss_cold_hiv,ff_hot_lowv,ss_cold_rclow,ff_hot_rchigh,ss_hot,tt,ss_cold,ff_hot -j 2`. At ss_cold_hiv start_us was
0.58 us, over the 0.5 us row: a numerical ringing of the trapezoidal rule in the measured current
(doc/notes/bias-bench-trap-ringing.md). Fix: the bias deck integrates with Gear's method. Rerun (same command):

| corner | start_us | unit current | bias pin current | off current (nA) | overshoot (%) | Vds of M2 (V) |
|---|---|---|---|---|---|---|
| tt | 0.096 | 9.93 | 19.75 | 0.024 | 32 | 0.93 |
| ss_cold | 0.120 | 6.52 | 13.05 | 0.013 | 63 | 0.66 |
| ff_hot | 0.062 | 14.84 | 29.45 | 2.71 | 11 | 1.16 |
| ss_cold_hiv | 0.105 | 7.06 | 14.00 | 0.016 | 148 | 1.01 |
| ff_hot_lowv | 0.105 | 14.09 | 28.10 | 2.55 | 0 | 0.81 |
| ss_cold_rclow | 0.064 | 10.09 | 20.24 | 0.013 | 3 | 0.60 |
| ff_hot_rchigh | 0.104 | 9.45 | 18.68 | 2.71 | 73 | 1.26 |
| ss_hot | 0.066 | 9.29 | 18.55 | 0.118 | 0 | 0.75 |

Every crossing starts within 0.12 us. The ss_cold_hiv case is kept as the row bias_start_hiv (ss_cold at 1.98 V).
The start-up's kick is hardest there (the mirror current peaks at 2.5 times its final value) but settles in
0.1 us. The bias load in these runs is the OTA as of commit 6b3317b, before its noise redesign.

The same command on commit 5fb9ce8, after the bias was drawn (the bias extracted, capacitance only; the OTA
still schematic), 2026-12-25:

| corner | start_us | unit current | off current (nA) | overshoot (%) |
|---|---|---|---|---|
| tt | 0.109 | 9.89 | 0.038 | 42 |
| ss_cold | 0.129 | 6.52 | 0.016 | 80 |
| ff_hot | 0.077 | 14.80 | 4.69 | 17 |
| ss_cold_hiv | 0.115 | 7.03 | 0.020 | 175 |
| ff_hot_lowv | 0.106 | 14.05 | 4.43 | 0 |
| ss_cold_rclow | 0.099 | 10.07 | 0.016 | 16 |
| ff_hot_rchigh | 0.116 | 9.43 | 4.69 | 84 |
| ss_hot | 0.086 | 9.27 | 0.163 | 3 |

After the OTA's noise redesign (its VBN hold loads VBN during start-up), the row bias_start_hiv failed at 0.527 us:
the OTA's start-up detector misread VBNF at that crossing (doc/notes/ota-lowb-detector-ss-hiv.md). After its fix,
commit d3f852e, the same command (bias extracted, OTA schematic), 2026-12-25:

| corner | start_us | EN part | ramp part | unit current | overshoot (%) |
|---|---|---|---|---|---|
| tt | 0.236 | 0.236 | 0 | 9.89 | 3 |
| ss_cold | 0.313 | 0.313 | 0 | 6.52 | 43 |
| ff_hot | 0.197 | 0.197 | 0 | 14.80 | 0 |
| ss_cold_hiv | 0.242 | 0.242 | 0.021 | 7.03 | 102 |
| ff_hot_lowv | 0.242 | 0.242 | 0 | 14.05 | 0 |
| ss_cold_rclow | 0.294 | 0.294 | 0 | 10.07 | 0 |
| ff_hot_rchigh | 0.200 | 0.200 | 0.003 | 9.43 | 34 |
| ss_hot | 0.368 | 0.368 | 0 | 9.27 | 0 |

With both the OTA and the bias extracted (main after the merge of the drawn OTA, 1ee413b, 2026-12-25), the same
command at the five crossings first gave start_us 0.260 / 0.254 / 0.333 / 0.214 / 0.394 us (ss_cold_hiv,
ff_hot_lowv, ss_cold_rclow, ff_hot_rchigh, ss_hot). With the committed OTA (branch v7, 306d236: the VBNF
resistor and the longer start-up timer of doc/notes/ota-vbnf-sink-coupling.md):

| corner | start_us | EN part | ramp part | unit current (uA) | overshoot (%) |
|---|---|---|---|---|---|
| ss_cold_hiv | **0.381** | 0.381 | 0 | 7.10 | 132 |
| ff_hot_lowv | 0.204 | 0.204 | 0 | 14.14 | 0 |
| ss_cold_rclow | 0.115 | 0.115 | 0 | 10.14 | 5 |
| ff_hot_rchigh | 0.275 | 0.275 | 0 | 9.52 | 53 |
| ss_hot | 0.159 | 0.159 | 0 | 9.34 | 0 |

Every crossing starts within the row's 0.5 us; ss_cold_hiv (the row bias_start_hiv) is the slowest.

## The macro's benches at the crossings (OTA and bias extracted)

Final run 2026-12-25 on branch v7 at 306d236 (the committed OTA), 3 ngspice runs at a time:
`signoff sim signoff/crossings/crossings.toml BENCH --corner ss_cold_hiv,ff_hot_lowv,ss_cold_rclow,ff_hot_rchigh,ss_hot
--samples 0 -j 3` for loop, wake, func, noise, trim and droop, and `--samples 5` for offset; the locked corners'
rows beside them from `signoff sim signoff/rotaz.toml BENCH --corner tt,ss_cold,ff_hot` on the same commit. None of
the crossing runs is in CI.

| corner | pm_az (deg) | pm_amp (deg) | A0 at 0.35 / 0.4 / 1.2 V (dB) | GBW (MHz) | AZ crossover (MHz) |
|---|---|---|---|---|---|
| tt | 68.8 | 69.4 | 88.5 / 89.9 / 92.3 | 43.4 | 7.8 |
| ss_cold | 71.2 | 79.7 | 90.5 / 91.2 / 90.9 | 31.3 | 3.2 |
| ff_hot | 62.9 | 63.8 | 79.2 / 82.4 / 88.9 | 60.2 | 6.1 |
| ss_cold_hiv | 81.5 | 75.8 | 91.1 / 91.8 / 93.7 | 33.9 | 4.1 |
| ff_hot_lowv | 62.5 | 64.1 | 79.3 / 82.3 / **78.1** | 58.1 | 9.4 |
| ss_cold_rclow | **58.7** | 74.2 | 90.1 / 91.0 / 90.3 | 56.7 | 5.3 |
| ff_hot_rchigh | 65.3 | 70.7 | 82.3 / 84.3 / 88.8 | 33.3 | 3.4 |
| ss_hot | 58.8 | 73.9 | 85.9 / 87.9 / 86.3 | 32.9 | 7.6 |

| corner | wake_us | OUT at VALID, 90 mV in (V) | gain at code 16 (0.8 / 0.2 / 1.4 V common mode) | OUT at 0 V in (V) | gain after trim (%), code |
|---|---|---|---|---|---|
| tt | 1.073 | 1.1201 | 8.0213 / 8.0212 / 8.0213 | 0.39821 | 0.015, 17 |
| ss_cold | **1.151** | 1.1203 | 8.0235 / 8.0236 / 8.0236 | 0.39824 | 0.042, 17 |
| ff_hot | 1.038 | 1.1200 | 8.0169 / 8.0169 / 8.0169 | 0.39848 | -0.041, 17 |
| ss_cold_hiv | 1.088 | 1.1204 | 8.0232 / 8.0231 / 8.0231 | 0.39827 | 0.041, 17 |
| ff_hot_lowv | 1.050 | 1.1210 | 8.0218 / 8.0219 / 8.0183 | 0.39896 | 0.025, 17 |
| ss_cold_rclow | 1.011 | 1.1203 | **8.0272** / 8.0270 / 8.0271 | 0.39782 | **0.086**, 17 |
| ff_hot_rchigh | 1.104 | 1.1201 | 8.0163 / 8.0162 / 8.0163 | 0.39868 | -0.048, 17 |
| ss_hot | 1.074 | 1.1204 | 8.0200 / 8.0201 / 8.0200 | 0.39864 | 0.001, 17 |

| corner | az_x | az_in | amp_in | ktc_inp = ktc_inn | total_uv | az_q_in | total_q_uv |
|---|---|---|---|---|---|---|---|
| tt | 112.0 | 131.8 | 47.9 | 34.7 | 148.6 | 89.1 | 101.1 |
| ss_cold | 92.0 | 106.3 | 36.7 | 28.3 | 119.4 | 57.2 | 68.0 |
| ff_hot | 122.0 | 143.9 | 58.5 | 41.1 | 165.8 | 105.4 | 120.5 |
| ss_cold_hiv | 90.2 | 105.3 | 37.4 | 28.3 | 118.7 | 64.8 | 74.9 |
| ff_hot_lowv | 130.2 | 152.9 | 58.2 | 41.1 | **173.6** | 108.1 | **122.8** |
| ss_cold_rclow | 98.8 | 115.2 | 43.6 | 33.2 | 131.8 | 68.3 | 81.1 |
| ff_hot_rchigh | 112.5 | 131.4 | 49.5 | 35.1 | 148.9 | 91.9 | 104.4 |
| ss_hot | 125.1 | 146.3 | 49.2 | 35.1 | 162.1 | 91.0 | 103.5 |

Noise in uV rms (the noise bench's terms, doc/notes/noise-redesign.md). ff_hot_lowv is 8 uV over ff_hot; the noise
row itself waits for the model (signoff/pending).

| corner | offset over the samples: mean, sigma (mV) | worst of mean -+ 3 sigma (mV) | droop_mv (100 us window) |
|---|---|---|---|
| tt (10 samples) | -0.207, 0.061 | 0.392 | -0.484 |
| ss_cold (10) | -0.208, 0.046 | 0.346 | -0.258 |
| ff_hot (10) | -0.165, 0.078 | **0.398** | 0.433 |
| ss_cold_hiv (5) | -0.222, 0.026 | 0.298 | -0.118 |
| ff_hot_lowv (5) | -0.080, 0.065 | 0.276 | -0.279 |
| ss_cold_rclow (5) | -0.252, 0.044 | 0.382 | **-0.504** |
| ff_hot_rchigh (5) | -0.136, 0.048 | 0.281 | 0.225 |
| ss_hot (5) | -0.120, 0.049 | 0.266 | 0.068 |

Every row is met at every crossing. On the way, two crossings missed with the first drawn OTA and were mended in
the OTA (doc/notes/ota-vbnf-sink-coupling.md): the offset at ff_hot_rchigh (0.617 mV over 5 samples, 1ee413b),
whose VBNF hold still settled when auto-zero ended, and then, with a slower hold, the droop there (0.793 mV,
18ebce1), which the longer start-up timer mended. The thin margins left: pm_az 58.7 deg at ss_cold_rclow (limit
55), A0 78.1 dB at 1.2 V at ff_hot_lowv (plan 78 dB), bias_start_hiv 0.381 us (limit 0.5), droop -0.504 mV at
ss_cold_rclow (limit 0.72 mV), and the offset's mean of about -0.2 mV, which leaves 0.2 mV for 3 sigma of mismatch.
No row of the locked configuration can hold the rc crossings: `at` moves supply and temperature, not the resistor
and capacitor corner.

## The skewed processes at the crossings (OTA and bias extracted)

The lock now holds five corners, with the skewed fs_cold (fs, 1.62 V, -40 C, res and cap low) and sf_hot (sf,
1.62 V, 85 C, low). signoff/crossings/crossings.toml adds the other 14 crossings of fs and sf: both supply ends
(lv 1.62 V, hv 1.98 V), both temperature ends (cold -40 C, hot 85 C) and passives both ways (rclow, rchigh), named
PROCESS_SUPPLY_TEMPERATURE_PASSIVES; fs_lv_cold_rclow and sf_lv_hot_rclow are fs_cold and sf_hot and are left out.

**What fs and sf are in this kit.** The kit's corner files under PDK_ROOT (libs.tech/combined, which signoff
includes) make fs a slow-NMOS, fast-PMOS corner and sf the reverse: parameters_fet_fs.spice moves vth0 of
nfet_01v8 and nfet_01v8_lvt by +27 mV and their u0 by -5 %, and vth0 of pfet_01v8 by +37 mV and of pfet_01v8_lvt
by +155 mV (less negative) with u0 +10 %. An operating point of one device of each kind (W=1, |Vgs| = |Vds| =
1.8 V, 27 C; build/probe/tg_leak, not committed) gives nfet_01v8 438 / 476 / 514 uA and pfet_01v8 207 / 183 /
159 uA at fs / tt / sf. The lock's comment on fs_cold (signoff/rotaz.limits.toml and its copies, locked), the
OTA schematic's note on S1 and doc/notes/ota-caz-switch-skew.md speak of fast NMOS and slow PMOS at fs; the
comment in signoff/crossings/crossings.toml now says what the kit does. The figures below are the kit's fs and
sf as they are, whatever the name says.

All runs below: commit e2432eb (branch crossings, the tree as merged from main with the redesigned S1 of commit
9d2d72d), 2026-12-26, OTA and bias extracted by signoff from build/layout (the phase generator, switches and trim
bank schematic), at most 2 ngspice runs at a time, none in CI. Command, for each BENCH:
`signoff sim signoff/crossings/crossings.toml BENCH --corner fs_lv_cold_rchigh,fs_lv_hot_rclow,fs_lv_hot_rchigh,fs_hv_cold_rclow,fs_hv_cold_rchigh,fs_hv_hot_rclow,fs_hv_hot_rchigh,sf_lv_cold_rclow,sf_lv_cold_rchigh,sf_lv_hot_rchigh,sf_hv_cold_rclow,sf_hv_cold_rchigh,sf_hv_hot_rclow,sf_hv_hot_rchigh -j 2 --out build/sim/skew_BENCH`
(loop, wake, bias, phase, tg); offset and droop at the crossings named in their tables. The locked corners'
rows beside them: `signoff sim signoff/rotaz.toml loop --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 2` and
the same for bias, same commit and day.

### loop (auto-zero loop, 1 pF load)

| corner | pm_az (deg) | pm_amp (deg) | A0 at 0.35 / 0.4 / 1.2 V (dB) | GBW (MHz) | AZ crossover (MHz) |
|---|---|---|---|---|---|
| tt | 75.2 | 69.3 | 88.5 / 89.9 / 92.3 | 43.4 | 5.9 |
| ss_cold | 82.7 | 79.7 | 90.5 / 91.2 / 90.9 | 31.3 | 4.1 |
| ff_hot | 69.0 | 63.8 | 79.2 / 82.4 / 88.9 | 60.2 | 7.6 |
| fs_cold | 67.2 | 64.9 | 89.8 / 90.8 / 89.1 | 56.7 | 8.1 |
| sf_hot | 70.4 | 67.5 | **73.1 / 75.8 / 72.2** | 57.8 | 6.9 |
| fs_lv_cold_rchigh | 78.1 | 72.0 | 90.1 / 90.8 / 90.0 | 31.3 | 4.1 |
| fs_lv_hot_rclow | **65.8** | 63.5 | **76.0** / 79.2 / **74.4** | 59.1 | 7.7 |
| fs_lv_hot_rchigh | 74.4 | 70.1 | 79.0 / 81.0 / 78.4 | 32.8 | 4.1 |
| fs_hv_cold_rclow | 69.0 | 63.6 | 90.0 / 91.0 / 93.7 | 59.8 | 7.0 |
| fs_hv_cold_rchigh | 76.6 | 70.9 | 90.4 / 91.1 / 93.1 | 33.2 | 3.9 |
| fs_hv_hot_rclow | 67.3 | **62.8** | **75.7** / 79.1 / 86.3 | 61.2 | 7.5 |
| fs_hv_hot_rchigh | 74.6 | 69.5 | 78.8 / 80.9 / 85.9 | 34.1 | 4.1 |
| sf_lv_cold_rclow | 69.7 | 72.1 | 88.5 / 89.4 / 88.4 | 56.0 | 6.0 |
| sf_lv_cold_rchigh | 78.7 | 78.4 | 90.0 / 90.6 / 90.3 | 32.2 | 3.6 |
| sf_lv_hot_rchigh | 79.6 | 74.0 | 85.4 / 87.2 / 85.5 | 32.1 | 4.1 |
| sf_hv_cold_rclow | 75.7 | 69.9 | 90.6 / 91.6 / 94.2 | 65.1 | 8.1 |
| sf_hv_cold_rchigh | 83.0 | 77.1 | 90.8 / 91.8 / 94.0 | 44.5 | 6.8 |
| sf_hv_hot_rclow | 72.0 | 66.8 | 83.6 / 86.7 / 93.0 | 60.9 | 7.6 |
| sf_hv_hot_rchigh | 80.8 | 73.6 | 87.1 / 89.0 / 93.2 | 33.6 | 4.4 |

pm_az (row, >= 55 deg) is met at every crossing, 65.8 deg at fs_lv_hot_rclow the least. A0 is under the plan's
78 dB (the budget of review findings R3 and R14; not a row) at the locked sf_hot (72.2 to 75.8 dB), at
fs_lv_hot_rclow (74.4 dB at 1.2 V, 76.0 dB at 0.35 V) and at fs_hv_hot_rclow (75.7 dB at 0.35 V); the offset row, which carries A0's cost, is met where it was
run (below). GBW is over the plan's 60 MHz at fs_hv_hot_rclow and sf_hv_cold_rclow (61.2, 65.1; ota_gbw in
signoff/pending).

The first five crossings on this OTA (`signoff sim signoff/crossings/crossings.toml loop --corner
ss_cold_hiv,ff_hot_lowv,ss_cold_rclow,ff_hot_rchigh,ss_hot -j 1`, same commit and day; the other benches were
not rerun there):

| corner | pm_az (deg) | pm_amp (deg) | A0 at 0.35 / 0.4 / 1.2 V (dB) | GBW (MHz) | AZ crossover (MHz) |
|---|---|---|---|---|---|
| ss_cold_hiv | 84.1 | 75.7 | 91.1 / 91.8 / 93.7 | 33.9 | 4.7 |
| ff_hot_lowv | 67.3 | 64.1 | 79.3 / 82.3 / 78.1 | 58.2 | 7.8 |
| ss_cold_rclow | 72.7 | 74.1 | 90.1 / 91.0 / 90.3 | 56.7 | 6.4 |
| ff_hot_rchigh | 77.2 | 70.7 | 82.3 / 84.3 / 88.8 | 33.4 | 4.2 |
| ss_hot | 76.0 | 73.9 | 85.9 / 87.9 / 86.3 | 32.9 | 5.3 |

ss_cold_rclow, the thinnest of them on the first OTA (58.7 deg), now has 72.7 deg.

### wake (EN to OUT within 0.72 mV, 90 mV in)

| corner | wake_us | OUT at VALID (V) |
|---|---|---|
| fs_lv_cold_rchigh | 1.065 | 1.1206 |
| fs_lv_hot_rclow | 1.053 | 1.1212 |
| fs_lv_hot_rchigh | **1.136** | 1.1211 |
| fs_hv_cold_rclow | 1.040 | 1.1200 |
| fs_hv_cold_rchigh | 1.100 | 1.1204 |
| fs_hv_hot_rclow | 1.040 | 1.1202 |
| fs_hv_hot_rchigh | 1.121 | 1.1204 |
| sf_lv_cold_rclow | 1.025 | 1.1204 |
| sf_lv_cold_rchigh | 1.129 | 1.1205 |
| sf_lv_hot_rchigh | 1.081 | 1.1201 |
| sf_hv_cold_rclow | 1.016 | 1.1204 |
| sf_hv_cold_rchigh | 1.106 | 1.1205 |
| sf_hv_hot_rclow | 1.031 | 1.1199 |
| sf_hv_hot_rchigh | 1.070 | 1.1200 |

wake (<= 2.5 us) and wake_stretch (<= 1.5 us) are met everywhere: 1.016 to 1.136 us.

### bias (start-up, us; unit current, uA; the bias's own supply pin with EN low, nA)

| corner | start_us | EN part | ramp part | unit current | off current | overshoot (%) |
|---|---|---|---|---|---|---|
| tt | 0.350 | 0.350 | 0 | 9.89 | 0.038 | 20 |
| ss_cold | 0.130 | 0.130 | 0 | 6.52 | 0.016 | 65 |
| ff_hot | 0.268 | 0.268 | 0 | 14.80 | 4.69 | 0 |
| fs_cold | 0.295 | 0.295 | 0 | 10.10 | 0.021 | 22 |
| sf_hot | 0.154 | 0.154 | 0 | 14.12 | 0.182 | 0 |
| fs_lv_cold_rchigh | 0.299 | 0.299 | 0 | 6.59 | 0.021 | 91 |
| fs_lv_hot_rclow | 0.253 | 0.253 | 0 | 14.73 | **14.4** | 0 |
| fs_lv_hot_rchigh | 0.257 | 0.257 | 0 | 9.35 | 14.4 | 0 |
| fs_hv_cold_rclow | 0.226 | 0.226 | 0 | 10.78 | 0.025 | 56 |
| fs_hv_cold_rchigh | 0.231 | 0.231 | 0 | 7.05 | 0.025 | 149 |
| fs_hv_hot_rclow | 0.211 | 0.211 | 0 | 15.55 | **15.2** | 0 |
| fs_hv_hot_rchigh | 0.303 | 0.303 | 0 | 9.82 | 15.2 | 32 |
| sf_lv_cold_rclow | 0.126 | 0.126 | 0 | 9.67 | 0.016 | 8 |
| sf_lv_cold_rchigh | **0.458** | 0.458 | 0 | 6.30 | 0.016 | 74 |
| sf_lv_hot_rchigh | 0.060 | 0.060 | 0 | 8.94 | 0.182 | 0 |
| sf_hv_cold_rclow | 0.369 | 0.369 | 0 | 10.41 | 0.020 | 64 |
| sf_hv_cold_rchigh | 0.372 | 0.372 | 0 | 6.81 | 0.020 | 165 |
| sf_hv_hot_rclow | 0.110 | 0.110 | 0 | 14.93 | 0.198 | 0 |
| sf_hv_hot_rchigh | 0.413 | 0.413 | 0 | 9.44 | 0.198 | 42 |

bias_start (<= 0.5 us) is met everywhere; sf_lv_cold_rchigh, 0.458 us, leaves 42 ns. The run also judged
bias_start_hiv at each named corner with the supply at 1.98 V (0.380 us at ss_cold, the row's own case; the
crossings' hv figures repeat the table's). The bias's own configuration, whose bench includes the OTA as
build/extracted/rotaz_ota.spice, reaches three of the rclow crossings with `at`: `signoff sim
signoff/rotaz_bias.toml bias --corner fs_cold --at temp=85` and `... --corner fs_cold,sf_hot --at vdd=1.98` gave
0.25261 / 0.22601 / 0.11038 us, the table's fs_lv_hot_rclow, fs_hv_cold_rclow and sf_hv_hot_rclow to the last
digit. Two comparisons on a copy of commit de68729 (the OTA before S1's
redesign; `git archive de68729` into build/probe/de68729, `make netlists seq layout` there, the same commands):
sf_lv_cold_rchigh gave the same 0.458 us, so that margin is not S1's; tt gave 0.095 us there against 0.350 us
now (the CI of 954394b read 0.095 us at tt). A probe of both tt runs (the deck's waveforms written out, build/probe)
shows the same start on both OTAs: the mirror current is within 0.2 % from 0.15 us, and at 0.35 us, when the
OTA's start-up switch releases VBNF, VBN takes a ~1 mV kick and the current dips by 1.005 % on this OTA against
0.988 % on de68729. The dip sits on the edge of the 1 % band, so start_us reads the release (0.350 us) or the
start (0.095 us): a knife-edge of the measure, not a slower start. Whether sf_lv_cold_rchigh's 0.458 us is that
corner's release was not probed. The bias's off current at fs and 85 C is 14 to 15 nA, three times ff_hot's
4.7 nA; the pdn bench at two of them follows.

### pdn (EN low, clock running; routed sequencer; uA)

`signoff sim signoff/crossings/crossings.toml pdn --corner fs_hv_hot_rclow,fs_lv_hot_rclow,ff_hot -j 2`
(8 min 58 s; 249 to 286 s of CPU a run):

| corner | VDDA | VDDD | all | all, clock stopped |
|---|---|---|---|---|
| ff_hot | 0.040 | 0.130 | 0.169 | 0.059 |
| fs_hv_hot_rclow | 0.104 | 0.108 | **0.212** | 0.116 |
| fs_lv_hot_rclow | 0.093 | 0.084 | 0.177 | 0.102 |

The row pdn (<= 1 uA, judged at ff_hot only, "its worst" in the lock's words) holds at both, but ff_hot is not
the worst in this kit: VDDA at fs, 85 C is 2.6 times ff_hot's (the bias alone 15 nA of it; the rest not probed).
VDDA at ff_hot was 0.0157 uA in the CI of 954394b, before S1's redesign; S1's lvt PMOS W=16 L=1, 15 nA at ff_hot
by doc/notes/ota-caz-switch-skew.md, accounts for most of the rise to 0.040 uA (not probed).

### phase (non-overlap gaps, ns) and tg (one unit switch, Ohm)

| corner | P1E to P1 | P1 to P2 | P2 to P1E | shortest |
|---|---|---|---|---|
| fs_lv_cold | 2.255 | 2.384 | 2.312 | 2.255 |
| fs_lv_hot | 2.316 | 2.413 | 2.344 | 2.316 |
| fs_hv_cold | 1.378 | 1.465 | 1.407 | **1.378** |
| fs_hv_hot | 1.590 | 1.658 | 1.602 | 1.590 |
| sf_lv_cold | 3.157 | 3.393 | 3.275 | 3.157 |
| sf_lv_hot | 2.757 | 2.919 | 2.823 | 2.757 |
| sf_hv_cold | 1.682 | 1.824 | 1.741 | 1.682 |
| sf_hv_hot | 1.775 | 1.885 | 1.810 | 1.775 |

| corner | 0.2 V | 0.4 V | 0.8 V | 0.9 V | 1.2 V | 1.4 V |
|---|---|---|---|---|---|---|
| fs_lv_cold | 1035 | 1375 | 3574 | 2846 | 1540 | 1207 |
| fs_lv_hot | 1443 | 1738 | 2900 | 2874 | 1896 | 1528 |
| fs_hv_cold | 833 | 934 | 1178 | 1287 | 1554 | 1222 |
| fs_hv_hot | 1156 | 1256 | 1401 | 1482 | 1814 | 1549 |
| sf_lv_cold | 895 | 1091 | 3573 | **5607** | 2292 | 1621 |
| sf_lv_hot | 1245 | 1526 | 2704 | 3147 | 2443 | 1875 |
| sf_hv_cold | 758 | 829 | 1180 | 1306 | 1878 | 1715 |
| sf_hv_hot | 1034 | 1145 | 1424 | 1471 | 1821 | 1914 |

Neither block has a passive: each rclow and rchigh pair gave the same figures to the last digit, so the tables
name the pair once. phase_gap and phase_gap_hiv (>= 1 ns) are met: 1.378 ns at fs_hv_cold the shortest. The worst
unit, 5607 Ohm at 0.9 V at sf_lv_cold, makes the X switch (4 units) 1.40 kOhm and the input switches (6 units)
0.93 kOhm, within the 2 kOhm of the first table (ss_cold's 10647 Ohm at 0.8 V stays the worst unit).

### offset (5 mismatch samples, seeds 1 to 5; vos_mv)

`signoff sim signoff/crossings/crossings.toml offset --corner fs_lv_hot_rclow,fs_hv_hot_rclow,sf_hv_hot_rclow,sf_lv_cold_rchigh,fs_lv_cold_rchigh --samples 5 -j 2`:
the least pm_az and A0 (fs_lv_hot_rclow, fs_hv_hot_rclow), the most leakage (the hot hv crossings), the slowest
auto-zero (sf_lv_cold_rchigh: crossover 3.6 MHz, the least bias current) and fs at -40 C with high passives.

| corner | samples 1 to 5 (mV) | mean, sigma (mV) | \|mean\| + 3 sigma (mV) |
|---|---|---|---|
| fs_lv_hot_rclow | -0.0376 -0.0508 -0.0331 0.0292 0.0325 | -0.012, 0.040 | 0.131 |
| fs_hv_hot_rclow | -0.0976 -0.1133 -0.0995 -0.0338 -0.0169 | -0.072, 0.044 | 0.203 |
| sf_hv_hot_rclow | -0.2363 -0.2435 -0.2411 -0.1792 -0.1667 | -0.213, 0.037 | **0.325** |
| sf_lv_cold_rchigh | -0.2105 -0.1689 -0.2027 -0.1604 -0.2009 | -0.189, 0.022 | 0.256 |
| fs_lv_cold_rchigh | -0.1521 -0.1232 -0.1421 -0.0847 -0.1163 | -0.124, 0.026 | 0.202 |

Met (within 0.6 mV) at each; 5 samples, not the row's 30. Not run: the other nine skewed crossings.

### droop (OUT over the 100 us read window, 90 mV in)

`signoff sim signoff/crossings/crossings.toml droop --corner fs_lv_hot_rclow,fs_lv_hot_rchigh,fs_hv_hot_rclow,fs_hv_hot_rchigh,sf_lv_hot_rchigh,sf_hv_hot_rclow,sf_hv_hot_rchigh -j 2`
(14 min 23 s; each run 202 to 228 s of CPU):

| corner | droop_mv | OUT at VALID (V) | at the input (uV) |
|---|---|---|---|
| fs_lv_hot_rclow | **-1.734, missed** | 1.1212 | -216.7 |
| fs_lv_hot_rchigh | **-1.326, missed** | 1.1211 | -165.8 |
| fs_hv_hot_rclow | 0.475 | 1.1202 | 59.4 |
| fs_hv_hot_rchigh | 0.289 | 1.1204 | 36.1 |
| sf_lv_hot_rchigh | 0.067 | 1.1201 | 8.4 |
| sf_hv_hot_rclow | 0.330 | 1.1199 | 41.2 |
| sf_hv_hot_rchigh | 0.251 | 1.1200 | 31.3 |

**The row droop (+-0.72 mV) misses at fs, 1.62 V, 85 C, with passives low and high.** Cause, from three probe
runs (doc/notes/droop-x-switch-fs-hot.md): the X switch's lvt PMOS (4 units of W=4 L=0.35, gate at VDDA, OUT side
at 1.12 V) is only 0.5 V beyond off at 1.62 V, and the kit's fs makes the lvt PMOS fast (|Vth| 0.13 V at that bias
against 0.19 V at ff and 0.48 V at sf); its channel carries 1.9 pA a unit from OUT into the floating X, and the
X switch puts 6.1 pA into X in all. The dummy, the hold switch and the trim bank take 1.7 pA out; 4.4 pA net flows
in and OUT ramps at -12.5 uV/us: -1.25 mV over the window.
The OTA's held bias VBNF settling in the window's first 20 us adds about -0.48 mV, as at tt. The same run on a copy
of de68729 (the OTA before S1's redesign) gave -1.734 mV: the miss is not S1's. At 1.98 V the PMOS is 0.86 V
beyond off and the junctions' outflow makes OUT rise (0.475 mV). Not mended on the branch that ran these.

**Mended on main** (commit 8fa5ac6 and the inverter's sizes after it): the X switch and its dummy are units of
rotaz_tgx, whose lvt PMOS is W=8 L=0.5 (doc/notes/droop-x-switch-fs-hot.md). Rerun, 2026-12-26:
`signoff sim signoff/crossings/crossings.toml droop --corner fs_lv_hot_rclow,fs_lv_hot_rchigh -j 3`: -0.243 and
-0.233 mV (were -1.734 and -1.326); the five locked corners in the CI run of 2066b4d: -0.488 / -0.264 / -0.012 /
-0.496 / -0.407 mV (tt / ss_cold / ff_hot / fs_cold / sf_hot). The other five hot skewed crossings were not rerun
after the fix; every other figure in this section is on the OTA of e2432eb, before the X switch's new unit.

Not run at the skewed crossings: droop at the seven cold crossings (at -40 C the junctions and channels leak
orders of magnitude less; fs_cold, a locked corner, has the droop row in CI), func, trim, noise, model and power, pdn at twelve of them, and offset at nine of them.
