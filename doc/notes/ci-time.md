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
