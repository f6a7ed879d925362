# ROTAZ

ROTAZ is a SKY130 hard macro: a rapid-on, auto-zeroed, trimmed switched-capacitor amplifier of fixed gain 8 for the
polled diagnostics of laser-driver and transimpedance chips. It amplifies a 0 to 100 mV shunt or sense voltage, at
0.2 to 1.4 V common mode, into the 1 pF input of an on-chip ADC (OUT = 0.4 V + 8 (INP - INN), 0.4 to 1.2 V), and
wakes from power-down to a valid output within 2.5 us of EN. Between readings it draws no static current.

It auto-zeroes its OTA in unity gain through a low-Vt switch on the summing node while the sampling capacitors take
INP. To keep that loop stable, a second Miller capacitor (Cc_AZ, 5.8 x Cc) is switched in for auto-zero only: it
slows the loop below the pole that the switch makes with the summing node, and sets the sampled noise. Bottom-plate
sampling opens the summing node first. Gain is trimmed in 0.25% steps by a 5-bit bank hung on a bridge capacitor,
so that no trim unit is smaller than 4 x 4 um. Every sampling, feedback and trim capacitor is the same 4 x 4 um MIM
unit, so the gain ratio does not move between the kit's capacitor corners.

```
            P1 +--------+        Cf (12 units) + trim bank (bridge Cb, units 1..16)
 INP --1k--o/ o-+        |      +------||------+---------- Z --o/ o-- VREF   (P1)
               |  Cs    |  X   |               |              o/ o-- OUT    (P2)
 INN --1k--o/ o-+--||----+------+--o/ o--+      |
            P2    B  (100 units)|   P1E  |      |     (X switch: 4 low-Vt TG units,
                                |  OTA   |      |      2-unit dummy on X)
                         VCM ---+ +\     |      |
                                  | >----+------+--- OUT -- 1 pF ADC input
                            X ----+ -/   Cc always; Cc_AZ added on P1
  EN,CLK,RSTN -> sequencer -> BIAS_EN, PH -> phase generator -> P1E, P1, P2 (non-overlapping)
  TRIM[4:0] -> sequencer (sampled at conversion start) -> trim bank      bias -> VBN -> OTA
```

## Results

Figures from `.ci/run` on a clean clone of commit 089144e (the CI run: `make test`, so `signoff run
signoff/rotaz.toml`), 2026-12-25, on this 8-core machine. Every analog figure is **schematic**: xschem leaves with
junction areas and estimated wire loads, hand-written SPICE above them, the sequencer co-simulated in Icarus
(function benches) or as the kit's cells at transistor level (power, pdn). Nothing is extracted yet and no figure
comes from a model. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res/cap high), ff_hot (ff, 1.98 V,
85 C, res/cap low). Verdict of that run: **SIGNOFF OPEN** (13 of 18 rows met; the five others are not built yet
and stand in signoff/pending).

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| wake (EN to OUT within 0.72 mV, 90 mV in) | <= 2.5 us (stretch 1.5) | 1.134 us (1.064 to 1.134) | ss_cold | schematic |
| pm_az (auto-zero loop, 1 pF load) | >= 55 deg | 66.2 deg (66.2 to 83.0) | ff_hot | schematic |
| offset (\|mean\| + 3 sigma, 30 samples a corner) | within +-0.6 mV | -0.153 mV (-0.153 to 0.141) | ff_hot | schematic |
| gain_mc (after trim, 20 samples) | within +-0.2 % | -0.080 % (-0.080 to 0.065) | tt, sample 8 | schematic |
| gain (after trim, each corner) | within +-0.5 % (stretch 0.25) | -0.014 % (-0.014 to -0.005) | ff_hot | schematic |
| power (one conversion, sequencer included) | <= 0.8 mW | 0.180 mW | tt | schematic |
| pdn (EN low, clock running) | <= 1 uA | 0.839 uA | ff_hot | schematic |
| func_tt (untrimmed slope, code 16) | 7.92 to 8.08 | 7.9995 | tt | schematic |
| func (slope at 0.2 and 1.4 V common mode) | 7.72 to 8.28 | 7.9985 (7.9985 to 7.9997) | ff_hot, 0.2 V | schematic |
| bias_start | <= 0.5 us | 0.126 us (0.058 to 0.126) | ss_cold | schematic |
| seq_bench, seq_reset | 0 | 0 failures, 0 unknown outputs | (logic) | Icarus |
| droop (own row: OUT over the 100 us read window) | within +-0.72 mV | 0.330 mV | ff_hot | schematic |
| noise, model | <= 150 uV, <= 0.8 mV | not measured: the model is not built | | |
| flow_setup, flow_hold, flow_route | >= 0 ns, >= 0 ns, 0 | not measured: the flow is not built | | |

Other figures, each from the run named in its note: auto-zero step at every corner, no ringing
(doc/notes/r1-az-step.md); the auto-zero residual at ss_cold against N_AZ (doc/notes/r4-auto-zero-residual.md);
mode changes and the supply ramp on the gate-level macro (doc/notes/r6-mode-changes.md); amplify-loop phase
margin 60.9 to 78.0 deg and A0 79.4 to 90.5 dB (the loop bench in the CI run, figures pm_amp_deg and a0_db).

**CPU time of each bench** (review finding R9), from the ngspice logs of the same CI run
(`python3 scripts/bench_times.py build/signoff/rotaz`; each ngspice run is single-threaded, so its elapsed time is
its CPU time). The whole run: 13 min 23 s of wall time, 75 min of CPU (user time of `.ci/run`), on 8 cores.

| bench | runs | CPU (s) |
|---|---|---|
| trim (20 samples at tt and 3 corners; ~10 s a conversion, 12 conversions a run) | 23 | 2997 |
| offset (30 samples at each of 3 corners) | 90 | 924 |
| pdn | 1 | 267 |
| droop | 1 | 239 |
| power | 1 | 154 |
| func | 7 | 151 |
| wake | 3 | 97 |
| loop | 3 | 25 |
| bias | 3 | 8 |
| seq (Icarus, timed apart with `time bash rtl/tb/run_seq_bench.sh` on the same clone) | 1 | 1.3 |
| all ngspice runs | | 4861 |

The two planted faults (signoff/rotaz.toml, [[fault]]) are caught in the same run: the swapped Cc_AZ switch
makes pm_az -5.8 to 13.0 deg, and a TRIM that is not sampled at conversion start gives 59,835 seq-bench
failures.

## Use

    make sim     # one conversion of 50 mV at typical: prints OUT as VALID rises and the wake-up time
    make test    # pytest, then `signoff run` on each configuration in signoff/

`make sim` on commit fb5b46a (2026-12-25, schematic, tt) printed `wake_us=1.0528, vout_valid=0.79978`: OUT
0.79978 V for 50 mV in (ideal 0.8 V), valid 1.05 us after EN. It runs the wake bench through `signoff sim`, with
the input set to 50 mV.

`make test` needs `signoff`, the project's sign-off tool (on this kind of machine at /usr/local/bin/signoff). Only a
last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every item that failed is on
signoff/pending, which lists what is not met or not built yet. `.ci/run` installs what the project uses, builds
everything from source and runs `make test`.

Other targets: `make netlists` (the leaf cells from xschem into build/netlists/), `make seq` (the sequencer for
d_cosim and its Yosys netlist of kit cells, build/seq/).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the leaf blocks as xschem schematics: rotaz_bias, rotaz_ota, rotaz_tg, rotaz_phase, rotaz_trim |
| spice/ | hand-written SPICE above them: rotaz_core, the macro with the sequencer co-simulated (rotaz_cosim) or as kit cells (rotaz_gates), and the two sequencer wrappers |
| rtl/ | the sequencer in SystemVerilog, its bench, reference model and build fragment |
| benches/ | ngspice decks, one per bench of signoff/rotaz.toml, and the shared harness |
| rotaz/ | product Python: measurement code, the production trim procedure, the trim bench, the wake post script |
| scripts/ | the sequencer's synthesis script and netlist writer, the R4 run, the bench-time table |
| signoff/ | rotaz.toml (cells, benches, faults, own rows), the locked rotaz.limits.toml, pending |
| tests/ | pytest tests, planted faults (tests/faults), inputs (tests/cases) |
| doc/ | design_review.rst (review findings and their tests), notes/ (each design failure, cause and fix) |
