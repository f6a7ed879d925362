# Review finding R4: the auto-zero settling residual at ss_cold (run outside CI)

Run: `NAZ_LIST="6 8 10" bash scripts/r4_naz.sh 10` (three runs of the offset bench at ss_cold, 10 mismatch samples
each, the same seeds 1 to 10 and the same netlist; the sequencer built with N_AZ = 6, 8 and 10 in copies of the
tree; the transient lengthened to 2.4 us in the copies; schematic), 2026-12-25. vos_mv per sample:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | row (|mean| + 3 sigma) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| N_AZ = 6 | 0.3760 | 0.0460 | 0.2799 | 0.5603 | 0.0337 | 0.1642 | 0.0824 | 0.0668 | 0.1066 | -0.0051 | 0.713 mV, missed |
| N_AZ = 8 | -0.0113 | 0.0211 | -0.0091 | -0.0495 | -0.0295 | 0.0056 | 0.0052 | 0.0007 | 0.0021 | -0.0191 | 0.069 mV |
| N_AZ = 10 | -0.0170 | 0.0210 | -0.0127 | -0.0619 | -0.0297 | 0.0043 | 0.0048 | 0.0004 | 0.0015 | -0.0193 | 0.080 mV |

**Residual at N_AZ = 8** (its difference from N_AZ = 10): at most 12.4 uV (sample 4), under 6 uV for the others;
the plan asks for 10 uV, so this is at the edge of that aim and small against the 0.6 mV row.

**Why six cycles fail at ss_cold:** as it turns on, the OTA's first stage starts from its power-down state (N1 at
VDDA, the output PMOS off) while the sink turns on, so OUT dives from the VCM-held 0.9 V to ~0.28 V and slews back
through Cc + Cc_AZ (~4 pF) on ~13 uA of tail current (the bias gives 6.5 uA a unit at ss_cold): 3 V/us. OUT is back
at 0.9 V ~0.5 us after EN, and X then still creeps by ~0.17 mV per 20 ns at the end of six cycles, while the
cascode bias node VC settles (a record of sample 4 at N_AZ = 6). The residual is proportional to how far the loop
has to move, so it spreads with the mismatch.

**Consequence:** N_AZ = 8 stays the design value; it is the least that meets the row at ss_cold with margin. A
start-up that keeps OUT near VCM (first-stage output parked at its operating level rather than at VDDA) would give
back margin and the 200 ns of the stretch wake budget; not done in this first cut.

These runs raised EN at 310 ns, 60 ns after a clock edge; the offset deck now raises it at 260 ns, 10 ns after an
edge. The auto-zero lasts N_AZ cycles from the first gated edge either way; not rerun since that change.
