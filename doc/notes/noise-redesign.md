# Sampled noise: the noise bench, its starting point and three redesign attempts

The noise bench (`benches/noise.sp`, bench `noise`) runs .noise over each phase's own connection with the real
bias and the transistor switches, integrated from 300 kHz to 2 GHz, and prints in uV rms:

| figure | what it is |
|---|---|
| az_x_uv | noise at X in the auto-zero connection |
| az_in_uv | az_x_uv x C_X / Cs, with C_X and Cs measured on the circuit at the sampling instant (cx_pf, cs_pf) |
| amp_in_uv | noise at OUT in the amplify connection, divided by 8 |
| ktc_inp_uv, ktc_inn_uv | sqrt(kT / Cs) at the corner's temperature |
| total_uv | root-sum-square of the four input-referred terms: the figure this work had to bring to 120 uV |
| az_q_in_uv | the charge that X holds when P1E opens (the X switch current over j 2 pi f, integrated), over Cs |
| total_q_uv | root-sum-square of az_q_in_uv and amp_in_uv |

All figures below are **schematic**, from `signoff sim signoff/rotaz.toml BENCH --corner C` (or the same bench with
the OTA netlist of the attempt in place of the cell's), run on 2026-12-25. An estimate: ngspice has no periodic
noise analysis, so each phase is frozen in its connection.

## Why the total is given twice

total_uv adds terms that overlap. Between P1E and the ADC's sample, X changes charge only through the X switch,
so what auto-zero leaves on X is Q = C_X v_X - Cs v_B - Cf v_Z at the instant P1E opens. The noise of the INP
connection (its 1 kOhm source and the B switches) reaches X through Cs and moves X and B together: it is in
az_x_uv but adds nothing to Q. total_uv counts it there, times C_X / Cs, and again as ktc_inp_uv; the noise of the
INN connection is in amp_in_uv (the amplify .noise holds it) and again in ktc_inn_uv. total_q_uv counts each once:
on a passive network (1 kOhm, Cs and C_X) az_q_in_uv gives sqrt(kT C_X) / Cs to 0.01 % (a check run of
the same integration, not kept in the deck). At ff_hot the 1 kOhm INP source alone puts 47 uV into az_in_uv, the
X switch 4 x 29 uV and the VREF source 24 uV, while none of the OTA's devices is counted: with ktc_inp_uv and
ktc_inn_uv (41 uV each) that floor is ~98 uV before any OTA noise. This is why total_uv cannot reach 120 uV at
ff_hot whatever the OTA does (see the end).

## Starting point (first circuit, before any change)

| corner | az_x | az_in | amp_in | ktc_inp = ktc_inn | total_uv | az_q_in | total_q_uv | C_X / Cs |
|---|---|---|---|---|---|---|---|---|
| tt | 203.5 | 236.7 | 77.5 | 34.7 | **253.8** | 201.1 | 215.5 | 4.006 / 3.444 pF |
| ss_cold | 159.0 | 183.0 | 57.3 | 28.3 | **195.9** | 130.9 | 142.9 | 4.625 / 4.018 pF |
| ff_hot | 239.6 | 279.7 | 96.5 | 41.1 | **301.5** | 245.7 | 264.0 | 3.416 / 2.927 pF |

The largest terms at ff_hot, from the same deck run with a summary of each device's share (X in auto-zero):
the bias block's diode and mirror (VBN) through the sink M7, the tail and the cascode-bias branch (~190 uV of the
240 at X); M7's and M6's own channel noise at OUT (~77 and ~45 uV); Rz and the input pair (~20 to 25 uV each).
At X the spectrum is ~20 nV/rtHz flat to ~15 MHz: the nulling resistor's zero flattens the auto-zero loop gain
above ~9 MHz, so the loop's noise band reaches well past its crossover. In amplify at OUT the input pair (~525 of
772 uV), the bias (~390) and the mirror dominate.

## Attempt 1: hold VBN in the OTA, Cc_AZ on N1 with its own zero, Cc_AZ parked empty in power-down

What changed (against the first circuit): the tail, M7 and the cascode-bias branch take VBNF, a copy of VBN that
follows it through a switch for ~0.4 us after EN and is then held, tracking VBN only through ~1 MOhm of MOS
resistor (bias noise filtered above ~0.2 MHz; the hold and its start-up timer are in the OTA schematic's notes);
Cc_AZ 8 units (6.9 pF) hangs on N1 through its own 1 kOhm res_high_po and S1 instead of sharing Rz; Cc_AZ is
parked empty in power-down, so N1 shares its charge with it when EN rises; M6 has a power-down switch in its
source; S1 has a plain PMOS. Input stage and Cc as before.

| corner | az_in | amp_in | total_uv | az_q_in | total_q_uv | pm_az (deg) | AZ crossover (MHz) | wake (us) | offset worst (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 144.5 | 66.2 | 166.4 | 101.9 | 121.6 | 90.2 | 4.5 | 1.072 | 0.166 |
| ss_cold | 122.0 | 49.3 | 137.6 | 70.8 | 86.3 | 73.9 | 2.4 | 1.125 | -0.145 |
| ff_hot | 159.8 | 81.3 | 188.4 | 121.8 | 146.5 | 68.6 | 4.6 | 1.073 | 0.264 |

Offset: |mean| + 3 sigma over 30 samples a corner. The bias noise is gone; M7 and M6 at OUT, the input pair and
the amplify term now set the figure.

## Attempt 2: twice the input stage and Cc, Cc_AZ 12 units (the committed design)

What changed from attempt 1: tail 4 units (40 uA at tt), pair units W=8, mirror W=48, cascodes W=16, Cc 1.2 pF
(GBW about the same, amplify noise down as 1 / Cc); Cc_AZ 12 units (10.3 pF). 16 units (13.8 pF) gave 119 uV
of total_q_uv at ff_hot, but an auto-zero crossover of 2.8 MHz at ss_cold that left 0.1 to 0.3 mV of the
auto-zero unsettled at P1E there (offset sigma 0.12 to 0.14 mV over 10 samples): see
doc/notes/ota-az-settling-ss.md. Wire load on OUT raised to 125 fF for the larger MIM bottom plates.

| corner | az_x | az_in | amp_in | ktc | total_uv | az_q_in | total_q_uv | pm_az (deg) | AZ crossover (MHz) | wake (us) | offset worst (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 118.7 | 139.5 | 49.6 | 34.7 | **156.0** | 93.7 | **106.0** | 65.4 | 8.7 | 1.041 | -0.169 |
| ss_cold | 99.7 | 115.2 | 37.2 | 28.3 | **127.5** | 62.2 | **72.5** | 70.6 | 3.3 | 1.146 | -0.188 |
| ff_hot | 129.7 | 153.2 | 60.7 | 41.1 | **174.7** | 112.1 | **127.5** | 62.6 | 6.6 | 1.025 | 0.217 |

These are the final runs of the committed schematic. The auto-zero crossover is read where the loop gain
first falls through 0 dB; above the zero of Cc_AZ the gain stays near 0 dB over a decade, so the reading moves
between 3 and 9 MHz from corner to corner. At ff_hot the charge noise at P1E is still led by M7 (~64 uV) and M6
(~35 uV), the channel noise of the second stage at OUT, which reaches X through 1/gm6 over the OUT node's band;
then the input pair (8 x ~16 uV) and S1's PMOS.

### The other rows on the committed design

Same runs (`signoff sim signoff/rotaz.toml BENCH --corner C`, 2026-12-25, schematic; offset 30 samples a corner,
trim 20 samples at each corner).

| row (figure) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| wake (wake_us) | 1.041 | 1.146 | 1.025 | <= 2.5 |
| pm_az (loop.pm_deg) | 65.4 | 70.6 | 62.6 | >= 55 |
| amplify phase margin (pm_amp_deg) | 71.1 | 81.4 | 65.6 | (plan: >= 55) |
| A0, least of OUT 0.35 / 0.4 / 1.2 V (a0_db) | 88.4 | 90.5 | 79.2 | (plan: >= 78) |
| GBW, abs(A) f at 1 MHz (gbw_mhz) | 46.2 | 33.0 | 64.3 | (plan: 40 to 60) |
| offset, mean -+ 3 sigma (mV) | -0.169 / 0.137 | -0.188 / 0.078 | -0.145 / 0.217 | within +-0.6 |
| trim, gain_err_pct over 20 samples | -0.122 to 0.124 | -0.112 to 0.111 | -0.146 to 0.104 | +-0.2 (tt), +-0.5 |
| trim, nominal die (gain_err_pct, code) | 0.076, 16 | 0.092, 16 | 0.055, 16 | |
| func (gain_raw, code 16) | 8.0061 | 8.0074 | 8.0044 | 7.72 to 8.28 |
| bias_start (start_us) | 0.246 | 0.341 | 0.211 | <= 0.5 |
| power (active_mw) | 0.208 | | | <= 0.8 |
| pdn (idd_ua; VDDA / VDDD) | | | 0.116 (0.013 / 0.103) | <= 1 |
| droop (droop_mv) | | | 0.375 | within +-0.72 |
| phase gaps (min / max, ns) | 1.57 / 1.68 | 1.37 / 1.61 | 1.14 / 1.23 | (plan: 1 to 5) |
| ota bench, falling slew (sr_fall_vus) | 17.3 | 14.8 | 20.4 | (plan: >= 20) |

The planted fault (Cc_AZ switch gates swapped, its patch redone for the AZE gates) gives pm_az 4.9, 19.8 and 0.1
deg at tt, ss_cold and ff_hot (loop bench on the patched netlist).

## Attempt 3: class-AB output (M7's gate AC-coupled to N1)

What changed from attempt 2: M7's gate on its own node G7, held like VBNF, fed from VBNF through 200 kOhm of
res_high_po and coupled to N1 by a 2 pF MIM, so that M7 is driven with M6 and the output stage's gm roughly
doubles (its noise at OUT then falls as kT / C instead of kT (1 + gm7/gm6) / C).

| corner | az_in | amp_in | total_uv | az_q_in | total_q_uv | pm_az (deg) | wake (us) | OUT at VALID (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 145.0 | 51.5 | 161.5 | 93.2 | 106.5 | 78.7 | 1.221 | 1.254 (ideal 1.12) |
| ss_cold | 113.9 | 39.1 | 126.9 | 52.8 | 65.7 | no operating point | 2.768 | 0.474 |
| ff_hot | 146.5 | 62.0 | 169.4 | 97.0 | 115.1 | 89.3 | 1.655 | 1.120 |

Noise improved by ~12 uV at ff_hot (total_q_uv 127.5 to 115.1), but the coupling capacitor has to change its
charge by ~1 V x 2 pF at every wake-up and pushes N1 and G7 around; the output does not settle (wrong at VALID at
tt and ss_cold) and the loop bench finds no operating point at ss_cold. Offset was not run. Not kept. A class-AB
output with G7 biased from a local replica and its capacitor parked at its operating voltage in power-down is the
next step if the noise row needs it.

## Where it stands

After three attempts total_uv is **174.7 uV at ff_hot** (156.0 tt, 127.5 ss_cold), 55 uV over 120 uV: out of
reach as total_uv is defined, since its overlapping terms alone make ~98 uV at ff_hot (above). Counted once
(total_q_uv) the committed design is **127.5 uV at ff_hot**, 106.0 tt, 72.5 ss_cold: 7.5 uV over 120 uV at
ff_hot, under the 150 uV row at every corner. The next levers, in order of size: M7's noise (class-AB output,
attempt 3's idea done with a proper bias and start-up); a larger Cs (kT/C and C_X / Cs, outside the OTA); a tail
current that does not grow 2.3x from ss_cold to ff_hot (the bias block), which would let the auto-zero loop be as
narrow at ff_hot as it must be wide at ss_cold.
