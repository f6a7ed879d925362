# ROTAZ

ROTAZ is a SKY130 hard macro: a rapid-on, auto-zeroed, trimmed switched-capacitor amplifier of fixed gain 8 for the
polled diagnostics of laser-driver and transimpedance chips. It amplifies a 0 to 100 mV shunt or sense voltage, at
0.2 to 1.4 V common mode, into the 1 pF input of an on-chip ADC (OUT = 0.4 V + 8 (INP - INN), 0.4 to 1.2 V), and
wakes from power-down to a valid output within 2.5 us of EN. Between readings it draws no static current.

It auto-zeroes its OTA in unity gain through a low-Vt switch on the summing node while the sampling capacitors take
INP. To keep that loop stable, a second Miller capacitor (Cc_AZ, ~8.6 x Cc) is switched in for auto-zero only: it
slows the loop below the pole that the switch makes with the summing node, and sets the sampled noise. The OTA holds
its own copy of the bias voltage (VBNF) for its tail and sink, so that the bias block's noise is not sampled.
Bottom-plate sampling opens the summing node first. Gain is trimmed in 0.25% steps by a 5-bit bank hung on a bridge
capacitor, so that no trim unit is smaller than 4 x 4 um. Every sampling, feedback and trim capacitor is the same
4 x 4 um MIM unit, so the gain ratio does not move between the kit's capacitor corners. The OTA and the bias are
drawn in Magic and every bench simulates them as extracted.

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

Figures of the rows from `.ci/run` on a clean clone of commit 11ff4f9 (the CI run: `make test`, so `signoff run` on
signoff/rotaz.toml, rotaz_bias.toml and rotaz_ota.toml), 2026-12-25, on this 8-core machine. The OTA and the bias
are simulated **extracted** from their layouts (capacitance only) in every bench; the switches, the phase generator
and the trim bank are xschem schematics with junction areas and estimated wire loads, hand-written SPICE above them,
and the sequencer co-simulated in Icarus (function benches) or as the kit's cells at transistor level (power, pdn).
No figure comes from a model. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res/cap high), ff_hot (ff,
1.98 V, 85 C, res/cap low). Verdicts of that run: **SIGNOFF OPEN** for rotaz (every built row met; the five rows not
built yet stand in signoff/pending), **SIGNOFF PASS** for rotaz_bias and **SIGNOFF PASS** for rotaz_ota (drc, lvs, pex
and their one row met at every corner).

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| wake (EN to OUT within 0.72 mV, 90 mV in) | <= 2.5 us (stretch 1.5) | 1.150788 us (1.0385 to 1.1508) | ss_cold | OTA and bias extracted |
| pm_az (auto-zero loop, 1 pF load) | >= 55 deg | 62.9317 deg (62.932 to 71.215) | ff_hot | OTA and bias extracted |
| offset (\|mean\| + 3 sigma, 30 samples a corner) | within +-0.6 mV | -0.381916 mV (-0.38192 to 0.0053741) | tt, 3sigma of 30 samples | OTA and bias extracted |
| gain_mc (after trim, 20 samples) | within +-0.2 % | 0.08745313 % (-0.041922 to 0.087453) | tt sample 12 | OTA and bias extracted |
| gain (after trim, each corner) | within +-0.5 % (stretch 0.25) | 0.04167187 % (-0.040781 to 0.041672) | ss_cold | OTA and bias extracted |
| power (one conversion, sequencer included) | <= 0.8 mW | 0.216447 mW | tt | OTA and bias extracted |
| pdn (EN low, clock running) | <= 1 uA | 0.118585 uA | ff_hot | OTA and bias extracted |
| func_tt (untrimmed slope, code 16) | 7.92 to 8.08 | 8.0213 | tt | OTA and bias extracted |
| func (slope at 0.2 and 1.4 V common mode) | 7.72 to 8.28 | 8.0236 (8.0169 to 8.0236) | ss_cold vicm=1.4 | OTA and bias extracted |
| bias_start | <= 0.5 us | 0.270143 us (0.094859 to 0.27014) | ff_hot | OTA and bias extracted |
| seq_bench, seq_reset | 0 | 0 failures, 0 unknown outputs | (logic) | Icarus |
| droop (own row: OUT over the 100 us read window) | within +-0.72 mV | 0.433219 mV | ff_hot | OTA and bias extracted |
| phase_gap (own row: shortest non-overlap gap) | >= 1 ns | 1.41504 ns (1.415 to 1.948) | ff_hot | schematic |
| phase_gap_hiv (own row: the same at ss_cold, 1.98 V) | >= 1 ns | 1.12185 ns | ss_cold vdd=1.98 | schematic |
| bias_start_hiv (own row: bias start at ss_cold, 1.98 V) | <= 0.5 us | 0.380705 us | ss_cold vdd=1.98 | OTA and bias extracted |
| noise, model | <= 150 uV, <= 0.8 mV | not measured: the model is not built | | |
| flow_setup, flow_hold, flow_route | >= 0 ns, >= 0 ns, 0 | not measured: the flow is not built | | |

**The noise bench** (benches/noise.sp, no row of its own: the model's noise row will use it; not run in CI), on
commit 306d236 with the OTA and the bias extracted, `signoff sim signoff/rotaz.toml noise --corner tt,ss_cold,ff_hot`:

| corner | X in auto-zero | its input-referred value | amplify / 8 | kT/C, INP and INN each | total_uv (the plan's sum) | total_q_uv (charge-referred) |
|---|---|---|---|---|---|---|
| tt | 112.0 | 131.8 | 47.9 | 34.7 | 148.6 | 101.1 |
| ss_cold | 92.0 | 106.3 | 36.7 | 28.3 | 119.4 | 68.0 |
| ff_hot | 122.0 | 143.9 | 58.5 | 41.1 | **165.8** | **120.5** |

In uV rms. total_uv stays over the plan's 120 uV after three recorded attempts (doc/notes/noise-redesign.md; listed
in signoff/pending as noise_total); that sum counts the sampling connections twice, and total_q_uv counts them
once.

**Schematic against extracted**, the same benches at the three corners (doc/notes/layout-ota.md has every row):
pm_az 65.4 / 70.6 / 62.6 deg on the schematic OTA, 68.8 / 71.2 / 62.9 extracted; wake 1.040 / 1.156 / 1.026 us
against 1.073 / 1.151 / 1.038; noise total_uv 156.0 / 128.1 / 174.7 against 148.6 / 119.4 / 165.8 uV (tt / ss_cold
/ ff_hot). The extracted OTA's figures also include the two changes made after it was drawn
(doc/notes/ota-vbnf-sink-coupling.md).

Power-down at ff_hot (pdn bench, from the same CI run's log): VDDA 0.016 uA, VDDD 0.103 uA, 0.119 uA in all
(the limit 1 uA; the plan's share for VDDA 0.4 uA); with the clock stopped VDDD draws 0.012 uA.

Other figures, each from the run named in its note: the crossings of the corners (doc/notes/crossings.md); the
auto-zero step and the N_AZ study on the first circuit (doc/notes/r1-az-step.md, r4-auto-zero-residual.md); mode
changes and the supply ramp on the gate-level macro (doc/notes/r6-mode-changes.md); amplify-loop phase margin
63.8 to 79.7 deg and A0 79.2 to 90.5 dB (the loop bench in the CI run, figures pm_amp_deg and a0_db).

**CPU time of each bench** (review findings R9 and R15), from the ngspice logs of the same CI run
(`python3 scripts/bench_times.py build/signoff/rotaz`; each ngspice run is single-threaded, so its elapsed time is
its CPU time). The whole CI run: 26 min 35 s of wall time and 171 min of CPU (user time of `.ci/run`), on 8 cores.

| bench | runs | ngspice CPU time (s) |
|---|---|---|
| bias | 4 | 48 |
| droop | 1 | 314 |
| func | 7 | 334 |
| loop | 3 | 175 |
| offset | 90 | 2104 |
| pdn | 1 | 262 |
| phase | 4 | 287 |
| power | 1 | 133 |
| seq | 1 | (no ngspice) |
| trim | 23 | 6269 |
| wake | 3 | 237 |
| all | | 10163 |

The planted faults are caught in the same run: the swapped Cc_AZ switch (rotaz.toml; it patches the OTA's
schematic and layout alike) makes pm_az -0.3 to 17.3 deg; a TRIM that is not sampled at conversion start gives
59835 seq-bench failures; the bias's PMOS mirror with its diode links drawn for an ABAB row (rotaz_bias.toml,
a patch to its layout script) is caught by lvs:rotaz_bias.

## Layouts

The OTA and the bias are drawn, each by one short Magic script (layout/rotaz_ota.tcl, layout/rotaz_bias.tcl) that
places the kit's device generators and wires them with explicit rectangles; `make layout` writes the GDS and, through
`signoff extract`, the extracted netlists (capacitance only) that every bench simulates in place of the two
schematics. Both pass DRC in the kit's KLayout deck and in Magic's full rules, and LVS (`signoff run
signoff/rotaz_ota.toml`, `signoff run signoff/rotaz_bias.toml`).

| block | size | wiring (extracted) | how it is drawn | note |
|---|---|---|---|---|
| OTA | 117.2 x 65.5 um (7677 um2) | 1426 fF | input pair A B B A / B A A B with cascodes in a p-tap ring; PMOS mirror dummy A B B A A B B A dummy in an n-tap ring; Cc and Cc_AZ as MIM over the cell; INN kept from under the OUT plate | doc/notes/layout-ota.md |
| bias | 35.5 x 14.6 um (517 um2) | 88 fF | the matched NMOS row with M1 on its axis, ABBA PMOS mirror, dummies at both ends | doc/notes/layout-bias.md |

![OTA layout](doc/layout_rotaz_ota.png)

![bias layout](doc/layout_rotaz_bias.png)

The pictures are drawn from the GDS by layout/plot_rotaz_ota.py and layout/plot_rotaz_bias.py (`make layout-png`).

## Crossings of the corners

The specification's ranges allow corners beyond the lock's three: signoff/crossings/crossings.toml adds slow and
cold at 1.98 V, fast and hot at 1.62 V, the passives' corners against the devices', and slow and hot. Every bench
of the macro was run once at each, outside CI, with the OTA and the bias extracted; every row is met at every
crossing (doc/notes/crossings.md, with the commands and every figure). Two misses on the way, the offset and then the
droop at ff with high resistors, were mended in the OTA's VBNF hold (doc/notes/ota-vbnf-sink-coupling.md). The
cases that a locked corner can hold with `at` stand as rows of signoff/rotaz.toml: phase_gap_hiv and
bias_start_hiv.

## Use

    make sim     # one conversion of 50 mV at typical: prints OUT as VALID rises and the wake-up time
    make test    # pytest, then `signoff run` on each configuration in signoff/

`make sim` on commit 306d236 (2026-12-25, OTA and bias extracted, tt) printed `wake_us=1.0492,
vout_valid=0.79931`: OUT 0.79931 V for 50 mV in (ideal 0.8 V), valid 1.05 us after EN. It runs the wake bench
through `signoff sim`, with the input set to 50 mV.

`make test` needs `signoff`, the project's sign-off tool (on this kind of machine at /usr/local/bin/signoff). Only a
last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every item that failed is on
signoff/pending, which lists what is not met or not built yet. `.ci/run` installs what the project uses, builds
everything from source and runs `make test`.

Other targets: `make netlists` (the leaf cells from xschem into build/netlists/), `make seq` (the sequencer for
d_cosim and its Yosys netlist of kit cells, build/seq/), `make layout` (the drawn blocks' GDS and extracted
netlists, build/layout/ and build/extracted/), `make layout-png` (the two pictures above).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the leaf blocks as xschem schematics: rotaz_bias, rotaz_ota, rotaz_tg, rotaz_phase, rotaz_trim |
| layout/ | the Magic scripts of the drawn blocks (OTA, bias) and the KLayout scripts that draw their pictures |
| spice/ | hand-written SPICE above them: rotaz_core, the macro with the sequencer co-simulated (rotaz_cosim) or as kit cells (rotaz_gates), and the two sequencer wrappers |
| rtl/ | the sequencer in SystemVerilog, its bench, reference model and build fragment |
| benches/ | ngspice decks, one per bench of signoff/rotaz.toml, and the shared harness |
| rotaz/ | product Python: measurement code, the production trim procedure, the trim bench, the wake post script |
| scripts/ | the sequencer's synthesis script and netlist writer, the R4 run, the bench-time table |
| signoff/ | rotaz.toml (cells, benches, faults, own rows), rotaz_ota.toml and rotaz_bias.toml (the drawn blocks), the locked limits files, crossings/ (the extra corners, outside CI), pending |
| tests/ | pytest tests, planted faults (tests/faults), inputs (tests/cases) |
| doc/ | design_review.rst (review findings and design cases with their tests), notes/ (each design failure, cause and fix), the layout pictures |
