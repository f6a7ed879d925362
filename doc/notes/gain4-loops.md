# Gain 4: the phase generator's P1B/P2B and the loops in gain 4's connection (issue 13, design review R17)

All figures below: OTA and bias extracted by signoff from build/layout (copied from main), switches, phase
generator and trim bank schematic; branch gain4-loop on top of commit b25a500, 2026-12-26. No whole `signoff run`,
no `.ci/run`.

## The phase generator (benches/phase.sp; cells/rotaz_phase.sch unchanged)

**Seen:** after b25a500 the phase bench failed on the generator's port count (G4, P1B, P2B added).

**Bench now:** each line carries what the core and the trim bank hang on it (P1E: 4 rotaz_tgx and the trim bank's
Y-reset NMOS; P1: 5 rotaz_tg and the AZ pin; P1B: 3; P2: 7 rotaz_tg and 2 rotaz_tgx; P2B: 3). min_gap_ns is the
least of P1E falling to P1 and to P1B falling, each of P1/P1B falling to each of P2/P2B rising, P2/P2B falling to
P1E rising, and across halves P2 falling to P1B rising and P2B falling to P1 rising, all in gain 8. A second
instance on the same PH (own buffer) with G4 high prints pxb_g4_max_v. PH is now high for 50 ns, not 200 ns, and
the transient ends at 110 ns: every gap read the same to 5 digits at tt and at tt 1.98 V as with 200 ns
(`signoff sim signoff/rotaz.toml phase --corner tt`, both lengths), and the bench with two instances then costs
what the old one did (38 s at tt against 35 s for the old deck, run side by side).

Run: `signoff sim signoff/rotaz.toml phase --corner tt` and `--corner ss_cold,ff_hot,fs_cold,sf_hot -j 3` (each
also runs the corner at 1.98 V), 2026-12-26, branch gain4-loop.

| corner | min_gap_ns (which) | P1E->P1 | P1E->P1B | P1x->P2x least | P2x->P1E least | pxb_g4_max_v |
|---|---|---|---|---|---|---|
| tt | 1.946 (P1E->P1B) | 1.959 | 1.946 | 2.072 (P1->P2B) | 1.992 | 0.00093 |
| ss_cold | 1.696 | 1.709 | 1.696 | 1.941 | 1.816 | 0.00075 |
| ff_hot | **1.410** | 1.422 | 1.410 | 1.501 | 1.442 | 0.00123 |
| fs_cold | 2.254 | 2.268 | 2.254 | 2.404 | 2.310 | 0.00074 |
| sf_hot | 2.757 | 2.772 | 2.757 | 2.923 | 2.826 | 0.00077 |
| ss_cold, 1.98 V (phase_gap_hiv) | **1.118** | 1.130 | 1.118 | 1.252 | 1.176 | 0.00085 |

Before (the CI run of 2066b4d, one instance, P1/P2 carrying all six input units): 1.948 / 1.698 / 1.415 / 2.255 /
2.757 ns and 1.1218 ns at ss_cold 1.98 V. The shortest gap is now P1E to P1B at every corner, 12 to 15 ps under P1E
to P1 (P1B's and2_4 is slightly quicker than P1's buf_4); every gap holds the 1 ns row. P1B and P2B stay within
1.3 mV of ground with G4 high, through both PH edges. The generator was not changed. gap_p1e_p1r_ns (P1E rising to
P1 rising, information, not a non-overlap gap) is 0.98 ns at ss_cold 1.98 V, as before.

## The loops in gain 4's connection (benches/loop.sp, row pm_az4)

Both loops again with Cs as two halves of 50 units (one square MIM of W = L = 29.2 each: 50 x 4.15^2 um2 with the
kit's dw, as Cs takes 41.3 for 100 units): Cs_a on B through 3 units and R_src, Cs_b on BB through the NMOS unit
to VREF behind its 1 kOhm, BB's 6 switch units off. The gain-8 connections are untouched; their figures came out
the same to the printed digit as in the CI run of 2066b4d.

Run: `signoff sim signoff/rotaz.toml loop --corner tt` and `--corner ss_cold,ff_hot,fs_cold,sf_hot -j 2`,
2026-12-26, branch gain4-loop; `signoff sim signoff/rotaz_ota.toml loop --corner tt` (pm_az 75.1041, works).

| corner | pm_deg (gain 8) | pm_az4_deg | pm_amp_deg (gain 8) | pm_amp4_deg |
|---|---|---|---|---|
| tt | 75.10 | 76.39 | 69.35 | 71.15 |
| ss_cold | 81.21 | 81.11 | 79.64 | 79.11 |
| ff_hot | 68.79 | 70.26 | 63.79 | 65.98 |
| fs_cold | 67.40 | **69.19** | 64.90 | 66.48 |
| sf_hot | 70.41 | 71.68 | 67.47 | 69.38 |

**Cost:** the loop deck now solves five OTA-and-bias connections in each of its 8 AC runs, each after an operating
point that ngspice reaches only by gmin stepping (~2200 iterations each). ngspice time (Total elapsed, one thread,
the machine shared): before 16.1 / 23.6 / 21.2 / 14.6 / 13.7 s (tt / ss_cold / ff_hot / fs_cold / sf_hot, 90 s in
all; the deck of b25a500 run from build/exp the same day), now 70.6 / 49.0 / 53.8 / 43.1 / 43.7 s (260 s). The deck
runs in rotaz.toml, rotaz_ota.toml and the fault ota_cc_az_swapped, so CI gains about 510 s of CPU. Source stepping (`.option gminsteps=0`, tried
on a copy of the run's deck) took 33 s but landed on a different operating point (pm_deg 75.0065 against 75.1041,
gbw 43.44 against 43.37 MHz), so it was not taken.

## Source impedance of VCM and VREF (R17; outside CI)

Run: a copy of the loop deck in build/exp (not committed) with VCM's and VREF's source resistors as parameters in
all four connections and the open-loop part removed, and a second copy with BB held on VCM (the OTA's
non-inverting input, behind VCM's resistor) through one rotaz_tg unit instead of on VREF; `signoff sim
build/exp/r17.toml loop loopvcm --corner ff_hot,fs_cold,sf_hot --at rcm=1k,3k,10k --at rref=1k,3k,10k -j 3`, then
the VREF deck with rref = 10 Ohm at rcm = 10 Ohm, 1 kOhm and 10 kOhm, 2026-12-26, branch gain4-loop at b25a500 plus
this branch's loop deck. Each margin is the worse of R_src 1 kOhm and 10 Ohm.

Auto-zero loop, pm_deg (gain 8) / pm_az4_deg (gain 4, BB on VREF) / pm_az4 with BB on VCM, in deg:

| R_VCM, R_VREF | ff_hot | fs_cold | sf_hot |
|---|---|---|---|
| 10, 10 | 68.97 / 69.43 / - | 67.58 / 67.89 / - | 70.57 / 70.89 / - |
| 1k, 10 | 68.75 / 69.21 / - | 67.33 / 67.64 / - | 70.37 / 70.70 / - |
| 10k, 10 | 66.76 / 67.23 / - | 65.13 / 65.44 / - | 68.62 / 68.96 / - |
| 1k, 1k | 68.79 / 70.26 / 66.47 | 67.40 / 69.19 / 66.99 | 70.41 / 71.68 / 69.48 |
| 1k, 3k | 68.88 / 72.24 / 66.56 | 67.53 / 71.91 / 67.11 | 70.49 / 73.53 / 69.55 |
| 1k, 10k | 69.21 / 76.71 / 66.86 | 68.00 / 77.06 / 67.51 | 70.79 / 77.99 / 69.81 |
| 3k, 1k | 68.34 / 69.82 / 61.48 | 66.89 / 68.70 / 63.35 | 70.01 / 71.29 / 65.28 |
| 3k, 3k | 68.43 / 71.81 / 61.56 | 67.03 / 71.43 / 63.45 | 70.10 / 73.15 / 65.34 |
| 3k, 10k | 68.77 / 76.30 / 61.83 | 67.50 / 76.58 / 63.80 | 70.39 / 77.62 / 65.57 |
| 10k, 1k | 66.80 / 68.32 / **51.53** | 65.20 / 67.03 / 56.62 | 68.66 / 69.96 / 55.95 |
| 10k, 3k | 66.90 / 70.34 / **51.58** | 65.34 / 69.79 / 56.67 | 68.74 / 71.85 / 55.98 |
| 10k, 10k | 67.24 / 74.85 / **51.74** | 65.81 / 74.96 / 56.88 | 69.05 / 76.35 / 56.13 |

Amplify loop, least over the three corners: gain 8 60.81 deg (ff_hot, R_VCM 10 kOhm; 63.79 at 1 kOhm), gain 4 on
VREF 61.73 deg (ff_hot, 10 kOhm and 10 Ohm), gain 4 with BB on VCM 48.45 deg (ff_hot, R_VCM 10 kOhm).

**Reading.** With BB on VREF, both loops in both gains keep at least 65.1 deg (auto-zero) and 60.8 deg (amplify) for
any source from 10 Ohm to 10 kOhm on VCM and on VREF at the three corners with the least margin. VCM's impedance
costs margin (it is in series with the OTA's own input, which the switched network loads); VREF's impedance adds
margin in gain 4 (seen, not analysed: BB's path to VREF loads X through Cs_b) and moves gain 8's auto-zero loop by
0.7 deg at most. R17 is confirmed: BB on VCM costs 3.8 deg at ff_hot behind
1 kOhm (66.47 against 70.26; R17 gave 55 against 59), 6.8 deg behind 3 kOhm and 16.8
deg behind 10 kOhm (51.5 deg, under the 55 deg row; R17: 32 deg less), where VREF holds 68.3 deg.

**For the datasheet:** VCM and VREF each from a source of at most 10 kOhm (resistive, flat to 100 MHz) keeps
both loops stable in both gains; the figures of the other rows were simulated with 1 kOhm on each, so 1 kOhm is
the condition the characteristics hold at. Not covered here: the settling of VREF and VCM behind more than 1 kOhm
(Z's and BB's kicks at the phase edges reach VREF; auto-zero charges through VCM), which the offset and gain
benches would have to show before the datasheet allows more than 1 kOhm for the figures themselves.

## The VREF-to-BB unit's resistance (benches/tg.sp)

ron_bb_kohm (NMOS lvt W=1 L=0.15, gate at VDDA, 0.4 V, 10 mV across): 1.202 kOhm at tt, 1.437 kOhm at ss_cold
(`signoff sim signoff/rotaz.toml tg --corner tt,ss_cold -j 1`, 2026-12-26, branch gain4-loop). With Cs_b (1.72
pF) it is a 2.1 to 2.5 ns time constant, beside VREF's own source.
