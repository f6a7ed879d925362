# layout: the OTA in Magic (how it was drawn, what failed, what extraction changed)

The OTA (cells/rotaz_ota.sch) is drawn by one Magic script, layout/rotaz_ota.tcl, in the same way as the bias
(doc/notes/layout-bias.md): the kit's device generators, each size generated once so that repeated units are
instances of one cell, and explicit rectangles for the wiring. `make layout` runs it, writes
build/layout/rotaz_ota.gds and then, through `signoff extract`, build/extracted/rotaz_ota.spice, which every
bench simulates in place of the schematic (signoff/rotaz.toml lists the cell with its layout).

## The cell

| item | value |
|---|---|
| size | 117.16 x 65.53 um, 7676.9 um2 (signoff figure rotaz_ota.area_um2, the GDS bounding box) |
| wiring capacitance | 1426 fF (signoff figure rotaz_ota.wiring_fF, capacitance only); most of it is the bottom plates of Cc and Cc_AZ (met3 over the cell) to the substrate and to the wiring under them |
| devices in the extracted netlist | 98 (parallel units and fingers merged by the LVS) |
| ports | VDDA, VSSA, INP, INN, OUT, VBN, EN, AZ on metal, labelled in the top cell |
| checks | DRC 0 in the kit's KLayout deck and in Magic's full rules; LVS match (`signoff run signoff/rotaz_ota.toml`, 2026-12-25) |

Floorplan (doc/layout_rotaz_ota.png, drawn by layout/plot_rotaz_ota.py from the GDS):

| part | content |
|---|---|
| lower left | the input pair and its cascodes in a p-tap ring (VSSA): two rows of W=8 L=1 lvt units, A B B A / B A A B, so that both halves share one centroid; row 2 is row 1's cell flipped top to bottom, so that both rows' gate pads face one channel between them |
| upper left | the PMOS mirror, lvt W=12 L=4 units in an n-tap ring (VDDA): dummy A B B A A B B A dummy at a 5.0 um pitch |
| upper middle | M6 (W=80 L=2, 8 fingers) and its source switch MSW (W=40 L=0.15, 4 fingers), the power-down pull-ups |
| lower middle | the tail (MT1..MT4) and sink (M7, six units) row of W=4 L=2 NMOS on one gate bar, VBNF; the cascode-bias branch |
| lower right | the VBNF hold: MRF1, MRF2 (PMOS L=20 in series, in the timer's n-well extended down), the start-up timer (MSTC, MCD, MLU, MLD, MHT, MSTR, MSTR2, MIDN, MIDP), the AZ/EN gates and switches S1, S2 |
| over the cell | Cc (24.3 x 24.3 um) and Cc_AZ (12 units of 20.6 x 20.6 um) as MIM: top plates on NC and NA, bottom plates (met3) on OUT |

The schematic's estimated wire loads (Cw1..Cw21) were removed when the cell was drawn: the extracted netlist now
carries the wiring.

## What failed after the first drawing, and its fix

| check | what it said | cause | fix |
|---|---|---|---|
| offset (`signoff sim signoff/rotaz.toml offset --corner ss_cold,ff_hot --samples 10 -j 3`) | 0.99 mV at ff_hot against 0.6 mV (0.2 mV on the schematic); gain 1 % low at code 16 | INN (the summing node X) ran on met2 under the OUT plate: 4.49 fF from X to OUT, across Cf | INN kept under an INP strip in the channel between the rows: 0.13 fF (doc/notes/ota-layout-inn-out.md) |

The drawn Cc_AZ fault (tests/faults/ota_cc_az_swapped.patch) now patches the layout script as well as the
schematic, so that the faulty copy still passes DRC and LVS and is caught by the row pm_az alone; its
[[fault]] builds with `make netlists layout`.

## Figures with the OTA and the bias extracted

Three columns: the last run of the schematic OTA with the extracted bias (doc/notes/noise-redesign.md and the
merge of the OTA redesign); the first drawn OTA (branch otalay, d0ecd83); and the committed OTA after the VBNF
resistor and start-up timer changes of doc/notes/ota-vbnf-sink-coupling.md (branch v7, 306d236). The extracted
runs, 2026-12-25: `signoff sim signoff/rotaz.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 -j 3` (pdn at
ff_hot, power at tt, offset with `--samples 10`, droop with the deck's gmin repair of doc/notes/droop-gmin.md).

| figure | row limit | schematic tt / ss_cold / ff_hot | first drawn, extracted | committed, extracted |
|---|---|---|---|---|
| pm_az (deg) | >= 55 | 65.4 / 70.6 / 62.6 | 68.7 / 71.1 / 62.8 | 68.8 / 71.2 / 62.9 |
| pm_amp (deg) | | 71.1 / 81.4 / 65.6 | 69.4 / 79.7 / 63.8 | 69.4 / 79.7 / 63.8 |
| a0_db (dB, at 0.35 V out) | | 88.4 / 90.5 / 79.2 | 88.5 / 90.5 / 79.3 | 88.5 / 90.5 / 79.2 |
| gbw_mhz | | | 43.4 / 31.2 / 60.2 | 43.4 / 31.3 / 60.2 |
| wake_us | <= 2.5 (wake_stretch <= 1.5) | 1.040 / 1.156 / 1.026 | 1.083 / 1.141 / 1.039 | 1.073 / 1.151 / 1.038 |
| func gain at code 16 | 7.92 to 8.08 (tt) | 8.006 / 8.007 / 8.004 | 8.012 / 8.017 / 8.009 | 8.021 / 8.024 / 8.017 |
| gain after trim (%), code 17 | +-0.5 (stretch 0.25) | | | 0.015 / 0.042 / -0.041 |
| noise total_uv (uV, bench of the project's own) | plan 120 | 156.0 / 128.1 / 174.7 | 150.0 / 121.3 / 168.8 | 148.6 / 119.4 / 165.8 |
| noise total_q_uv (uV, charge-referred) | | 106.0 / 72.5 / 127.5 | 103.5 / 69.9 / 124.6 | 101.1 / 68.0 / 120.5 |
| offset: mean, sigma; worst of mean -+ 3 sigma (mV, 10 samples) | +-0.6 | 30 samples: worst -0.19 (ss_cold), 0.22 (ff_hot) | ss_cold, ff_hot only; worst 0.237 (ff_hot) | -0.207, 0.061; -0.208, 0.046; -0.165, 0.078; worst 0.398 (ff_hot) |
| droop_mv over the 100 us window | +-0.72 | | not run | -0.484 / -0.258 / 0.433 |
| power (mW, tt) | <= 0.8 | 0.208 | 0.209 | 0.216 |
| pdn at ff_hot: VDDA / VDDD / total (uA) | total <= 1 | 0.013 / 0.103 / 0.116 | 0.016 / 0.103 / 0.119 | 0.016 / 0.103 / 0.119 |
| bias_start (us); at 1.98 V (bias_start_hiv) | <= 0.5 | 0.246 / 0.341 / 0.211 | 0.251 / 0.337 / 0.207; 0.228 / 0.260 / 0.207 | 0.095 / 0.139 / 0.270; 0.319 / 0.381 / 0.270 |

Every row is met with both blocks extracted at the three corners. The committed OTA's input offset has a mean of
-0.17 to -0.21 mV: the X switch's charge, which in the first drawn OTA the drift of VBNF at the end of
auto-zero happened to offset at some corners (doc/notes/ota-vbnf-sink-coupling.md). Its longer start-up timer
holds VBNF later, and the bias's start at 1.98 V is now slower (0.381 us at ss_cold against the row's 0.5 us).
