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
  smaller of the last step and the time to the next breakpoint, and may then only double it from step to step,
  so each edge costs about 13 points: 26 a period, about half of all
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

## Attempt 4: a digital clock for the co-simulated sequencer — not kept

Half of the remaining time points of a conversion are the clock's edges (above). In the co-simulated macro the
clock reaches nothing analog: CLK enters an ideal adc_bridge only. A prototype replaced that bridge's clock input by
an XSPICE d_osc at 10 MHz and held the harness clock at 0 V (copies of the decks of the trim bench's trim2 at
ss_cold and of the offset deck at tt sample 1; the project's files unchanged). Time points fell by 40 % (trim2:
5496 to 3330; offset: 781 to 432), but ngspice time only by 20 % (trim2 31.6 to 25.2 s; the remaining points are
the costly ones), the sequencer's edges moved by up to 1.3 ns against EN (edges at 50 ns + k x 100 ns exactly,
where the analog clock's crossing is read at the first time point past mid-edge), and ngspice printed "Error: time
reversal ... in Icarus Shim VPI!" twice in the trim deck: d_cosim does not take the oscillator's events across a
rejected time step. A bench with an error line fails, and the clock pin of the co-simulated macro would have been
left unused. Not kept.

## Attempt 5: the model bench's charge deck with a cap — not kept

benches/model_charge.sp (`.tran 0.5n`, reltol 1e-4, chgtol 1e-18) with TMAX 5 ns at tt: 2706 time points against
5076 and 15.2 s against 20.6 s, but the X switch's charge chg_dq_c went from 2.568e-16 to 2.371e-16 C (-8 %) and
the OTA's input charge by +10 %: those integrals need the fine steps. With TMAX 2 ns: 3075 points, 15.7 s. The
charge deck, the block decks (AC and .noise, 36 s a corner) and the parts deck are unchanged.

## Attempt 6: the trim procedure's step 3 — kept (commit 2dbfdf5)

The procedure measured the interpolated code and both neighbours (6 conversions in the bench, 6 N on silicon).
Since the gain falls with the code, the code nearest 8 sits where the slopes cross 8: step 3 now measures the
interpolated code and its neighbour on the interpolated side, and only if both slopes lie on one side of 8 goes on
one code at a time towards 8. Noiseless, it returns the code nearest 8 of all codes (the earlier step 3 only of
the three it measured); in the bench it is 4 conversions, and on silicon 8 N a die instead of 10 N.

Commands: `signoff sim signoff/rotaz.toml trim --corner tt --samples 2 -j 1` and `--corner ss_cold --samples 0`,
against the previous commit (d7f15bb):

| run | gain_err_pct | code | slope_trim before / after | cpu_s before / after |
|---|---|---|---|---|
| tt | 0.01467188, the same | 17, 17 | 8.00103625 / 8.00117375 | 61.8 / 50.7 |
| tt sample 1 | 0.06673438, the same | 17, 17 | 8.00508375 / 8.00533875 | 62.9 / 53.4 |
| tt sample 2 | -0.00104688, the same | 17, 17 | 7.99973875 / 7.99973875 | 71.7 / 54.6 |
| ss_cold | 0.04203125, the same | 17, 17 | 7.99965125 / 8.00057000 | 62.2 / 47.8 |

gain_err_pct is the corner's own measurement, so it is the same to the last digit. slope_trim, the picked code's
slope in the procedure, moved where the order of the conversions moved: code 17 is now the first conversion of its
transient, right after the operating point, where before it came after two conversions of code 16. At tt it now
equals the corner's measurement of the same code under the same conditions (8.00117375 both); at ss_cold the
first conversion after the operating point reads 0.0115 % higher than one after 300 ns of power-down (74 uV at
OUT, 9 uV at the input). That is a property of the macro's power-down, not of the procedure: see "Found on the
way".

**Over dice** (`make model-trim`: the model bench at tt, ss_cold and ff_hot with -j 3, then 400 model dice with
118.5 uV a conversion, seed 20261226, run MODEL-2dbfdf5): the N = 32 worst went from 0.104 % to 0.164 %, one die
(360, gains 0.084 % and -0.164 % at codes 17 and 18) read one code off; 99.7 % of the dice stayed within 0.104 %.
Since the two procedures use the noise stream differently, the same 400 dice were trimmed under ten more seeds
with each procedure (the earlier one from the reference copy's rotaz/trim.py), with this script, run from the
worktree after `make model-trim`:

```python
import importlib.util, sys
import numpy as np
from rotaz import model, model_uses, trim as new_trim
spec = importlib.util.spec_from_file_location("old_trim", "/tmp/rotaz-base/rotaz/trim.py")   # de68729's
old_trim = importlib.util.module_from_spec(spec); spec.loader.exec_module(old_trim)
runs = model_uses.corner_params(model_uses.CORNERS, 0.8)
noise_uv = max(model.noise(p, model.convert(p, 0.05).gain).total_uv for p in runs.values())
p = runs["tt"]
dice, _ = model_uses.make_dice(p, model_uses.DICE, np.random.default_rng(model_uses.SEED))
best = [min(range(32), key=lambda c: abs(g[c] - 8)) for g, _ in dice]
for n_avg in (32, 16, 1):
    for name, module in (("old", old_trim), ("new", new_trim)):
        misses, worst, convs = 0, 0.0, 0
        for seed in range(10):
            rng = np.random.default_rng(1000 + seed)
            for die, (gains, vos) in enumerate(dice):
                def convert_many(pairs):
                    return [p.vref_v + gains[c] * (v + vos + rng.normal(0, noise_uv * 1e-6)) for c, v in pairs]
                r = module.trim_batched(convert_many, n_avg=n_avg)
                misses += r.code != best[die]
                worst = max(worst, abs(100 * (gains[r.code] / 8 - 1)))
                convs += r.conversions
        print(n_avg, name, misses, f"{worst:.4f}", convs / (10 * len(dice)) / n_avg)
```

| N | trims one code off or more, of 4000: earlier / this step 3 | worst: earlier / this | conversions a die: earlier / this |
|---|---|---|---|
| 32 | 16 / 14 | 0.192 % / 0.197 % | 10 N / 8.67 N |
| 16 | 47 / 46 | 0.262 % / 0.246 % | 10 N / 8.77 N |
| 1 | 1788 / 1684 | 0.684 % / 0.549 % | 10 N / 9.26 N |

The two procedures miss as often; the earlier one's 0.104 % at N = 32 on seed 20261226 was that seed's luck, since
either one read some die one code off on other seeds. The datasheet's trim section, doc/model.md and
doc/design_review.rst (R8) give the new step 3 and these figures.

## CPU, before and after

Paired runs at tt: the reference's deck (or trim bench) and this branch's, started together and alone on the
machine apart from the two other workers, CPU as user + system time of the process (`/usr/bin/time`), after
commit 2dbfdf5 (build/exp/paired.sh of the worktree, not committed: the trim bench through the experiment driver
on the header and cells of each side's signoff run at tt, the decks in their signoff run folders).

| bench (one run at tt) | CPU before (s) | after (s) | after / before | same figure |
|---|---|---|---|---|
| trim (12 conversions, then 10) | 123.3 | 56.3 | 0.46 | gain_err_pct 0.01459375 / 0.01467188 |
| offset (sample 1) | 10.8 | 5.6 | 0.52 | vos_mv -0.112975 / -0.113194 |
| droop | 199.4 | 84.3 | 0.42 | droop_mv -0.483330 / -0.484873 |
| func (0.8 V) | 20.0 | 10.5 | 0.52 | gain_raw 8.02127 / 8.02130 |
| wake | 23.8 | 7.2 | 0.30 | (wake_us as in attempt 3) |
| power | 201.4 | 124.7 | 0.62 | (active_mw as in attempt 3) |
| model, macro deck only | 45.1 | 41.2 | 0.91 | OUT 0.7993175 / 0.7993176 V |

The model bench's other decks (36 s of blocks and parts, 21 s of charge at tt) are unchanged, so the bench as a
whole takes about 0.96 of its time. pdn, phase, loop and bias are unchanged.

**Estimate at five corners.** The CI's time a run (its table over the runs it made at three corners) times the
runs that the lock asks at five, times the ratio above:

| bench | runs at five corners | CI s a run | before (s) | ratio | after (s) |
|---|---|---|---|---|---|
| trim | 25 (20 samples at tt, 5 corners) | 278 | 6950 | 0.46 | 3176 |
| offset | 150 (30 samples at 5 corners) | 20.7 | 3112 | 0.52 | 1612 |
| droop | 5 | 427 | 2133 | 0.42 | 902 |
| model | 5 | 264 | 1322 | 0.96 | 1269 |
| func | 11 (0.2 and 1.4 V at 5 corners, func_tt) | 50.6 | 556 | 0.52 | 290 |
| phase | 6 (5 corners, phase_gap_hiv) | 70 | 420 | 1 | 420 |
| pdn | 1 | 388 | 388 | 1 | 388 |
| wake | 5 | 70 | 350 | 0.30 | 105 |
| power | 1 | 333 | 333 | 0.62 | 205 |
| loop | 5 | 47 | 235 | 1 | 235 |
| bias | 6 (5 corners, bias_start_hiv) | 9.5 | 57 | 1 | 57 |
| all | | | 15856 | | 8659 |

Besides these, the planted faults simulate their rows again: core_az_on_ph the model bench at five corners (about
1269 s after, 1322 before) and ota_cc_az_swapped the loop bench (235 s); the CI's table did not count them. With
them, about 10160 s of ngspice against about 17400 s before, and against about 13000 s in the CI run of three
corners that took 2196 s: if the wall time scales with the ngspice time, about 1700 to 1800 s, near the aim of
1800 s. An estimate, not a run: the lead's CI run is the measure, and the new OTA will move every figure a little.

## Found on the way

- **fs_cold with this OTA** (attempt 1): its auto-zero loop rings through auto-zero, and every figure read after
  it depends on numerical settings: the trim bench's corner slope moved by -0.0055 % when the reference's own 1 ns
  cap was halved and by 0.25 % at 20 ns. Until the new OTA holds its margin there, no figure at fs_cold is better
  than that, whatever the step.
- **The power-down does not clear the macro's history.** The first conversion of a transient (after the operating
  point, a long power-down) and a later one of the same code and input (after 300 ns with EN low, the datasheet's
  least) differ: 12.5 uV at OUT at tt (code 17, 10 mV), 0.0115 % of slope at ss_cold under the trim conditions
  (74 uV at OUT for 80 mV, 9 uV input-referred). Shorter gaps made it grow (attempt 2). The offset, func, wake and
  model benches all read a first conversion; a host converting back to back sees the other value. Not
  investigated further (the droop note names the OTA's held bias still settling at tt).
- **The trim's worst case over dice is seed luck** (attempt 6): the 0.104 % at N = 32 of the earlier procedure
  held on seed 20261226; under ten further seeds it read 16 of 4000 dice one code off, the worst 0.192 %, against
  the gain_mc row's 0.2 % (which is noiseless and not affected).
- **The phase bench needs its 0.02 ns cap**: at 0.01 ns min_gap_ns at ss_cold and 1.98 V came out 1.11782 ns
  against 1.12185 ns (4 ps), at 0.1 ns 1.27038 ns (attempt 3). The row phase_gap_hiv's margin (0.12 ns) is far
  above the first and of the order of the second.
- **pdn's mean current moved by 9 % with 20 ns steps** (attempt 3). Whether the 1 ns cap is itself converged was
  not checked (a 0.5 ns run takes about 550 s).
- The trim bench's corner decks log "Warning: redefinition of .subckt sky130_fd_sc_hd__inv_1, ignored": the
  bench's kit-cell copy (Simulator._kit_cells) adds a cell that signoff's netlist already brings through an
  include. The same cell; harmless, left as it was.

## Not run

A whole `signoff run`, `.ci/run`, the corners ff_hot and sf_hot for any changed bench, fs_cold for any bench but
trim, the 18 other trim samples and the 28 other offset samples per corner, `make datasheet-plots` (whose wake
records now have steps of up to 5 ns) and `make model-uses` other than model-trim (the source-impedance use runs the
model's macro deck, changed here). The README's CPU table is left for the CI run.

## The trim bench at the skewed and hot corners, after the OTA's redesign

With the redesigned OTA (S1's lvt PMOS, commit 9d2d72d) the auto-zero loop holds at fs_cold, and the comparison
that attempt 1 could not make was made on main: the trim bench before this branch (1 ns cap, the old step 3;
`signoff sim signoff/rotaz.toml trim --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 0 -j 2` on e2432eb)
against the merged bench (20 ns cap, the new step 3; the same command at fs_cold, sf_hot and ff_hot on 1f68a78),
2026-12-26, OTA and bias extracted:

| corner | gain_err_pct, 1 ns cap | gain_err_pct, 20 ns cap | change | code |
|---|---|---|---|---|
| ff_hot | -0.041172 | -0.0405 | 0.0007 % | 17, 17 |
| fs_cold | 0.029656 | 0.02875 | 0.0009 % | 17, 17 |
| sf_hot | 0.089906 | 0.089531 | 0.0004 % | 17, 17 |

Every change is within the 0.005 % tolerance; the merged bench took 59 to 60 s of CPU a run at these corners.

## Gain 4 (issue 13): the CI at 2347 s, and the model bench's planted fault

**Seen.** The first CI with gain 4 (`.ci/run` on a clean clone of cb3de1e beside the project, empty HOME,
2026-12-26): SIGNOFF PASS on every configuration, but 2347 s of build and test against the 30 minutes: rotaz's spec
phase 901 s (6904 s of ngspice: offset 1768 with its gain-4 conversion, trim 1750, model 1367, droop 648, loop
317, pdn 286, func 239, phase 229, power 144, wake 128, bias 30), its faults 1289 s.

**Cause.** signoff runs each planted fault with one job (`signoff run ... -j 1 --items=ROW`), so the fault
core_az_on_ph (row noise) reran the model bench at the five corners one after the other: 244 to 278 s a corner
(blocks 32, charge 106, macro 97, parts 8 s at tt), 1289 s in all, against about 160 s a corner before gain 4
(the same fault on 88a9496 at tt: 27 + 90 + 31 + 9 s). The macro deck had grown most: its gain-4 conversion rode
on the gain-8 transient after a 300 ns power-down, and at the deck's tolerances (reltol 1e-4, chgtol 1e-18) the
power-down alone cost 29 s at tt (the deck to 1720 ns 27 s, to 2100 ns 56 s, to the end 77 s); the same
gain-4 conversion from t = 0, GAIN high from the start, took 33 s, with OUT 0.79956 V against 0.79957 V after the
gain-8 conversion (copies of the CI's tt folder run by hand).

**Fix (kept).** The model bench's gain-4 conversion is a transient of its own (model_macro4), and the bench runs
its three independent chains at once, each ngspice single-threaded: the block deck then the parts deck; the
charge deck; the two macro transients. rotaz.trim_bench.run_ngspice takes each run's CPU from os.wait4 on its own
process (a delta of RUSAGE_CHILDREN would count the other threads' runs). The same fault on a copy of the tree at
tt (`signoff sim signoff/rotaz.toml model --corner tt`): 102 s of wall time (blocks 39, charge 99, macro 49 and
43, parts 9 s of ngspice), noise 205.16 uV, still caught; the product at tt: noise_uv 96.78 uV, err_mv 0.0214 mV
as before, err4_mv 0.0752 mV (0.0673 with the conversion after the gain-8 one). The CPU is the same or less; the
fault's chain is now about the charge deck's length a corner.
