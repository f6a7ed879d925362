# Review finding R4: the auto-zero settling residual (run outside CI)

The residual is read as the change of the offset between numbers of auto-zero cycles on the same mismatch samples
(same seeds, same netlist): scripts/r4_naz.sh builds the sequencer with N_AZ = 6, 8 and 10 in three copies of the
tree and runs the offset bench in each, the transient lengthened to 2.4 us in the copies for VALID as late as
N_AZ = 10 puts it.

## On the redesigned OTA (S1 lvt PMOS W=16 L=1, RAZ L=3), at ss_cold and fs_cold

Run: `NAZ_LIST="6 8 10" CORNERS=ss_cold,fs_cold bash scripts/r4_naz.sh 10` (10 mismatch samples, seeds 1 to 10, at
each corner), 2026-12-26, on the tree of commit e2432eb (branch crossings; the copies were taken from the working
tree, whose only changes were this script and notes). Each copy ran `make netlists seq layout`, and signoff
extracted the OTA and the bias from the copy's GDS: **OTA and bias extracted** in every run (the script now checks
the run's extracted netlists, build/naz/cells/rotaz_ota and rotaz_bias, and stops without them). EN rises at
260 ns, 10 ns after a clock edge. Six minutes and a half for the 60 runs, 2 at a time. vos_mv per sample:

| corner | N_AZ | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | mean, sigma (mV) | \|mean\| + 3 sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 6 | -0.2016 | -0.1711 | -0.2628 | 0.0857 | -0.2335 | -0.0730 | -0.1349 | -0.2867 | -0.2002 | -0.2150 | -0.169, 0.109 | 0.495 |
| ss_cold | 8 | -0.2121 | -0.1753 | -0.2050 | -0.1339 | -0.1931 | -0.1540 | -0.1794 | -0.2971 | -0.2250 | -0.1840 | -0.196, 0.045 | 0.330 |
| ss_cold | 10 | -0.2256 | -0.1857 | -0.2164 | -0.1667 | -0.2039 | -0.1749 | -0.1947 | -0.3103 | -0.2406 | -0.1920 | -0.211, 0.042 | 0.336 |
| fs_cold | 6 | -0.1634 | -0.1578 | -0.1548 | -0.0861 | -0.0991 | -0.1263 | -0.1262 | -0.2485 | -0.1438 | -0.1451 | -0.145, 0.044 | 0.278 |
| fs_cold | 8 | -0.1636 | -0.1580 | -0.1557 | -0.0864 | -0.0995 | -0.1267 | -0.1266 | -0.2490 | -0.1440 | -0.1460 | -0.146, 0.044 | 0.278 |
| fs_cold | 10 | -0.1651 | -0.1593 | -0.1569 | -0.0877 | -0.1009 | -0.1280 | -0.1282 | -0.2502 | -0.1455 | -0.1474 | -0.147, 0.044 | 0.280 |

**Residual at N_AZ = 8** (its difference from N_AZ = 10, sample by sample): at ss_cold 8.1 to 32.7 uV, every
sample the same sign (32.7 uV at sample 4, 10 to 16 uV for most); at fs_cold 1.2 to 1.6 uV. The plan's aim is
10 uV: ss_cold misses it on nine samples of ten (the first circuit's record below: at most 12.4 uV); against the
0.6 mV row it stays small. With N_AZ = 6 the row is met at both corners now (0.495 mV at ss_cold, the first circuit
missed with 0.713 mV), but sample 4 at ss_cold still carries 252 uV of residual, and the margin would go.

**Why ss_cold is slower than before:** the step response of the auto-zero loop on this OTA
(doc/notes/r1-az-step.md) has a tail of ~77 ns at ss_cold that follows the zero of Cc_AZ and its resistor (RAZ
plus S1), where the first circuit settled with ~33 ns. At fs_cold the loop crosses over at 8.1 MHz and the tail
is ~48 ns: 1.6 uV left after eight cycles.

**Consequence:** N_AZ = 8 stays the design value: the row holds at ss_cold with 0.27 mV of margin over 10 samples;
the plan's 10 uV residual aim is missed at ss_cold by up to 23 uV, a number for the lead (neither a row nor listed
in signoff/pending).

**The script** (scripts/r4_naz.sh) was changed for this run: it built only the leaf netlists and the sequencer in
its copies, so signoff, which now extracts the OTA and the bias from build/layout/*.gds, had no layout in them;
it now runs `make netlists seq layout` in each copy, takes the corners from CORNERS (default ss_cold), checks that
the offset deck's .tran line was lengthened, stops on a failed build, and checks that each run simulated both
blocks extracted. A failed or missed run is still written into build/r4/nazN.txt with a line that says so.

## The first circuit's record (schematic)

Run: `NAZ_LIST="6 8 10" bash scripts/r4_naz.sh 10` (three runs of the offset bench at ss_cold, 10 mismatch samples
each; schematic), 2026-12-25, on the first circuit. vos_mv per sample:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | row (|mean| + 3 sigma) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| N_AZ = 6 | 0.3760 | 0.0460 | 0.2799 | 0.5603 | 0.0337 | 0.1642 | 0.0824 | 0.0668 | 0.1066 | -0.0051 | 0.713 mV, missed |
| N_AZ = 8 | -0.0113 | 0.0211 | -0.0091 | -0.0495 | -0.0295 | 0.0056 | 0.0052 | 0.0007 | 0.0021 | -0.0191 | 0.069 mV |
| N_AZ = 10 | -0.0170 | 0.0210 | -0.0127 | -0.0619 | -0.0297 | 0.0043 | 0.0048 | 0.0004 | 0.0015 | -0.0193 | 0.080 mV |

Residual at N_AZ = 8 then: at most 12.4 uV (sample 4), under 6 uV for the others. Six cycles failed at ss_cold
because the OTA's first stage started from its power-down state (N1 at VDDA) and OUT dived to ~0.28 V and slewed
back through Cc + Cc_AZ; the later start-up fix (doc/notes/ota-startup-dive-ccaz.md) removed the dive. Those runs
raised EN at 310 ns, 60 ns after a clock edge.
