# CI time: the same benches in fewer time steps

**Aim.** `.ci/run` took 2196 s on 8 cores at three corners, 12076 s of ngspice (trim 6394, offset 1867, droop
1280, model 793, func 354, power 333, pdn 388, phase 280, wake 210, loop 141). The lock now has five corners, which
adds about half. The aim is `.ci/run` within 30 minutes on 8 cores with five corners, without changing what any row
measures.

**How each change was judged.** The reference is a copy of commit de68729 (this branch's start) with its own
`make all`, run beside the changed worktree on the same machine, with the same seeds (signoff's default draw, so
sample k is the same die in both: the trim bench's MIM fingerprint `mm_fp_ff` is the same to 10 digits). Each
figure was compared run by run with a tolerance far below its row's window. Times are ngspice's `Total elapsed
time` of each log (single-threaded, so CPU time to within the machine's load); the machine was shared with two
other workers and at most three of these ngspice processes ran at once, so a time can move by 20 % from one run to
the next: the deterministic measure beside it is the number of time points (`No. of Data Rows`). No whole
`signoff run` and no `.ci/run` were made here.

## The hypothesis: the 1 ns cap

Confirmed. `.tran 1n TSTOP` leaves TMAX at the smaller of TSTEP and TSTOP / 50, so every deck that ran longer than
50 ns stepped at 1 ns or less everywhere: the trim bench's first transient (4 conversions, 7.25 us) took 9855 time
points, one per 0.74 ns. With TMAX 20 ns, the steps are set by truncation error control and by breakpoints, and two
things remain:

- the clock: its 1 ns edges are four breakpoints a period. After each, ngspice cuts the step to a tenth of the
  previous one and may then only double it, so each edge costs about 13 points: 26 a period, about half of all
  points of a conversion (raw time points of the trim bench's second transient, tt, binned per clock period);
- the phase changes: P1E, P1 and P2 switching, the bias starting, the power-down: about 200 points each, in steps
  down to 0.03 ns, whatever the cap.

Beyond 20 ns nothing is gained (TMAX 50 ns: 5886 points against 5883 at 20 ns, trim2 at tt), since the clock edges
are 50 ns apart. TMAX 10 ns took 6091.

## Attempt 1: the trim bench (rotaz/trim_bench.py) — kept

Changed: `.tran 1n TSTOP 0 20n`; the transient ends 10 ns after the latest accepted time of the last VALID
(EN + 1460 ns) instead of 50 ns after the last EN falls, so the last power-down (about 230 points) is not
simulated; the bench prints cpu_s, its ngspice CPU seconds. The procedure, the conversions and their timing are
the same.

Commands: `signoff sim signoff/rotaz.toml trim --corner tt --samples 2 -j 1`, and `--corner ss_cold --samples 0`
and `--corner fs_cold --samples 0`, in the reference copy and in this worktree.

| run | gain_err_pct before | after | difference | code | ngspice s before | after |
|---|---|---|---|---|---|---|
| tt | 0.01459375 | 0.01467188 | +0.00008 | 17, 17 | 111.0 | 62.8 |
| tt sample 1 | 0.06579688 | 0.06673438 | +0.00094 | 17, 17 | 118.5 | 68.9 |
| tt sample 2 | -0.00160938 | -0.00104688 | +0.00056 | 17, 17 | 135.4 | 80.5 |
| ss_cold | 0.04123438 | 0.04203125 | +0.00080 | 17, 17 | 127.0 | 65.1 |
| fs_cold | -0.03995313 | 0.21290625 | +0.253 | 17, 17 | 123.5 | 68.7 |

Tolerance 0.005 % (the rows' windows are +-0.2 % and +-0.5 %): met at tt, at both samples and at ss_cold, the
largest difference 0.00094 %. Every slope of the procedure moved by less than 0.0025 % (slope_code0 at ss_cold,
+0.00019 V/V). Time points at tt, trim1 / trim2 / corner: 9855 / 14723 / 5000 before, 3681 / 5655 / 1762 after.

**fs_cold could not be compared** with the OTA of this commit, and the table's row for it is not evidence either
way. The trim part agreed (slope_trim within 0.00005 %); the corner's own measurement at 1.62 V and -40 C did not:
OUT at 10 mV came out 0.48235 V before and 0.48052 V after. At fs_cold the auto-zero loop of this OTA rings: OUT
swings 7 mV peak to peak at about 17 MHz all through auto-zero (900 to 1250 ns of the corner transient, raw time
points), so what X holds when P1E opens depends on the phase of that ringing, and with it on every numerical
setting. The reference bench itself is not reproducible there: with its 1 ns cap halved to 0.5 ns the corner's
slope moved by -0.0055 %, with 5 ns by +0.085 %, with 20 ns and reltol 1e-4 by +0.040 %, with 20 ns by +0.25 %
(decks trim_fs/corner3 of the reference with only the `.tran` line or reltol changed). This is the loop that
fs_cold was added to the lock for (2 deg of phase margin); the OTA is being redesigned for it. Open: once the new
OTA holds its margin at fs_cold, the trim bench there should be compared again, 1 ns cap against 20 ns.

## Attempt 2: a shorter conversion period in the trim bench — not kept

Tried with the experiment driver that runs rotaz.trim_bench.main on the header and cells of a signoff run (tt,
nominal), all with TMAX 20 ns: first EN at 260 ns and EN high 1460 / low 140 ns (1.6 us a conversion, inputs
moving 10 ns after EN falls), and EN high 1430 / low 70 ns (1.5 us).

| variant | gain_err_pct | difference against the reference | ngspice s |
|---|---|---|---|
| TMAX only (1.8 us a conversion) | 0.01467188 | +0.00008 | 70.2 |
| 1.6 us | 0.01529688 | +0.00070 | 64.5 |
| 1.5 us | 0.01592188 | +0.00133 | 65.8 |

The time left is mostly the phase changes, which a shorter period does not remove, and the power-down between
conversions, which it cuts short: the first conversion of a transient (from the operating point, a long power-down)
and a later one (after 300 ns) of the same code and input already differ by 12.5 uV at OUT in the reference (tt,
code 17 at 10 mV: 0.4782506 V in the corner transient, 0.4782631 V in trim2), and shorter gaps made the
difference grow. 8 % of the time for a bench that moves further from a die's long pauses: not kept.

## Attempt 3: the step cap of the macro decks — kept for offset, func, droop, wake, power and the model's macro deck

Changed: an explicit TMAX on each `.tran` (20 ns; 5 ns in wake), and where every figure is read by the time VALID
rises, the transient ends 70 ns after it (offset 1800 to 1720 ns, func 3700 to 3520 ns, the model bench's macro
deck 1800 to 1720 ns). The wake deck keeps its 3.7 us, since rotaz.wake takes OUT at the end of the record as the
settled value; the droop deck keeps its 102 us.

Commands, in the reference copy and in this worktree: `signoff sim signoff/rotaz.toml offset --corner tt,ss_cold
--samples 2 -j 1`, `... func --corner tt,ss_cold`, `... droop --corner tt` and `--corner ss_cold`, `... wake
--corner tt,ss_cold`, `... model --corner tt` and `--corner ss_cold`, `... power --corner tt` and `--corner
ss_cold` (power's row is at tt only; ss_cold is the second corner of the comparison).

| bench, run | figure | before | after | difference | tolerance | time points | ngspice s |
|---|---|---|---|---|---|---|---|
| offset tt sample 1 | vos_mv | -0.112975 | -0.113194 | -0.00022 | 0.005 | 2260 to 781 | 9.1 to 8.7 |
| offset tt sample 2 | vos_mv | -0.187310 | -0.187607 | -0.00030 | 0.005 | 2255 to 776 | 11.9 to 5.2 |
| offset ss_cold sample 1 | vos_mv | -0.171456 | -0.172238 | -0.00078 | 0.005 | 2226 to 751 | 10.0 to 9.4 |
| offset ss_cold sample 2 | vos_mv | -0.197446 | -0.198991 | -0.00154 | 0.005 | 2225 to 751 | 13.9 to 7.9 |
| func tt (0.8 V) | gain_raw | 8.02127 | 8.02130 | +0.00003 | 0.001 | 4805 to 1725 | 20.2 to 13.5 |
| func tt vicm 0.2 / 1.4 | gain_raw | 8.02118 / 8.02127 | 8.02121 / 8.02131 | +0.00003 / +0.00004 | 0.001 | 4798 to 1719 | 19.7 to 13.1 |
| func ss_cold (0.8 V) | gain_raw | 8.02348 | 8.02358 | +0.00010 | 0.001 | 4725 to 1663 | 23.5 to 14.1 |
| func ss_cold vicm 0.2 / 1.4 | gain_raw | 8.02355 / 8.02359 | 8.02364 / 8.02369 | +0.00009 / +0.00010 | 0.001 | 4724 to 1666 | 18.4 to 9.6 |
| droop tt | droop_mv | -0.483330 | -0.484873 | -0.00154 | 0.01 | 67541 to 28353 | 207.2 to 129.3 |
| droop ss_cold | droop_mv | -0.257461 | -0.258159 | -0.00070 | 0.01 | 67509 to 28331 | 218.3 to 102.7 |
| wake tt | wake_us | 1.073453 | 1.073499 | +0.000046 | 0.005 | 8061 to 1674 | 23.6 to 8.6 |
| wake ss_cold | wake_us | 1.150802 | 1.150457 | -0.000345 | 0.005 | 8035 to 1646 | 29.0 to 7.9 |
| power tt | active_mw | 0.221904 | 0.221885 | -0.000019 | 0.0005 | 5452 to 2288 | 214.1 to 113.7 |
| power ss_cold | active_mw | 0.134857 | 0.134867 | +0.000010 | 0.0005 | 5439 to 2303 | 215.2 to 126.3 |
| model tt (macro deck) | tran_out_v | 0.7993175 | 0.7993176 | +0.0000001 | 0.000002 | 8122 to 6792 | 47.9 to 33.9 |
| model ss_cold (macro deck) | tran_out_v | 0.7994267 | 0.7994266 | -0.0000001 | 0.000002 | 7454 to 6137 | 40.4 to 31.3 |

Every other figure of these runs moved as little: OUT at VALID by at most 12 uV (offset ss_cold sample 2), the
window of the droop bench stayed 100 us, err_mv of the model moved by 0.0001 mV and noise_uv not at all (the
model's block and charge decks are unchanged). The func and wake times above are whole-run ngspice times in a
loaded machine; the time points are the measure that does not move with the load.

Tried and not kept:

- **wake at 20 ns**: wake_us 1.074588 against 1.073453 at tt (+1.1 ns, within the tolerance but not far below
  it): rotaz.wake interpolates linearly between the points of the record, and at 20 ns the tail of OUT is
  sampled too coarsely. 5 ns kept (7.7 s against 9.8 s at 20 ns).
- **pdn at 20 ns** (ff_hot): idd_ua 0.157684 against 0.145791, id_ua 0.14195 against 0.13005 (+9 %), in 2900
  points against 8825 and 134 s against 276 s. The mean current of the idle logic comes from its clock gate's
  switching charge, and with 20 ns steps it is not integrated as at 1 ns. Far inside the 1 uA row, but not equal:
  pdn keeps `.tran 1n 7u`. It runs once (ff_hot only), so it does not grow with the corners.
- **phase with a cap** (`.tran 0.02n 420n` has an implicit cap of 0.02 ns): at 0.1 ns min_gap_ns went from
  1.94802 to 2.00019 ns at tt and from 1.12185 to 1.27038 ns at ss_cold and 1.98 V (row phase_gap_hiv, limit
  1 ns); at 0.5 ns to 2.15508 ns at tt. The gaps are differences of gate delays of tens of picoseconds' edges, which
  truncation error control at the default tolerances does not hold to the picosecond: phase is unchanged.
- **TMAX 10 ns** in the trim bench: 6091 points against 5883 at 20 ns for the same figures within 2 uV at OUT.
