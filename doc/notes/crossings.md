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
