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

You will find the IP described for its user in **doc/datasheet.md** (pins, timing, the electrical characteristics
with their sources, the production trim procedure, limits of use, curves) and its model in **doc/model.md**.

Figures of the rows from `.ci/run` on a clean clone of commit 954394b (the CI run: `make all`, then `make test`,
so pytest and `signoff run` on signoff/rotaz.toml, rotaz_bias.toml and rotaz_ota.toml), 2026-12-26, on this 8-core
machine: 2196 s of build and test. Verdicts: **SIGNOFF PASS** for rotaz (22 of 22 rows met, 4 of 4 planted faults
caught), **SIGNOFF PASS** for rotaz_bias and **SIGNOFF PASS** for rotaz_ota (drc, lvs, pex and their one row). The
CI run of commit 91d1dd1 (make test also prints signoff/pending; 3898 s, beside the release runs) gave the same
verdicts and every figure of spec/values.csv the same. `signoff run --release` on each configuration, in the clone of
954394b after its CI, 2026-12-26: **SIGNOFF PASS** for rotaz_ota, rotaz_bias and rotaz (22 of 22 rows, 4 of 4
faults); the release bars found nothing open.

The OTA and the bias are simulated **extracted** from their layouts (capacitance only) in every bench of the macro;
the switches, the phase generator and the trim bank are xschem schematics with junction areas and estimated wire
loads, hand-written SPICE above them, and the sequencer co-simulated in Icarus (function benches) or as the flow's
routed block of kit cells at transistor level with each net's wire capacitance (power, pdn). signoff labels these
rows "met on the schematic", since the other cells are not drawn (doc/notes/tool-signoff-schematic-label.md).
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res/cap high), ff_hot (ff, 1.98 V, 85 C, res/cap low).

| row | limit | worst figure (range over the corners) | where | source |
|---|---|---|---|---|
| wake (EN to OUT within 0.72 mV, 90 mV in) | <= 2.5 us (stretch 1.5) | 1.1508 us (1.0384 to 1.1508) | ss_cold | extracted |
| pm_az (auto-zero loop, 1 pF load) | >= 55 deg | 62.930 deg (62.930 to 71.214) | ff_hot | extracted |
| offset (\|mean\| + 3 sigma, 30 samples a corner) | within +-0.6 mV | -0.3817 mV (mean -0.224, tt) | tt | extracted |
| gain_mc (after trim, 20 samples) | within +-0.2 % | 0.0870 % (-0.0423 to 0.0870) | tt sample 12 | extracted |
| gain (after trim, each corner) | within +-0.5 % (stretch 0.25) | 0.0412 % (-0.0412 to 0.0412) | ss_cold | extracted |
| power (one conversion, sequencer included) | <= 0.8 mW | 0.2219 mW (VDDA 115.7 uA, VDDD 7.54 uA) | tt | extracted, routed sequencer |
| pdn (EN low, clock running) | <= 1 uA | 0.1458 uA (VDDA 0.0157, VDDD 0.1301) | ff_hot | extracted, routed sequencer |
| noise (input-referred per sample, an estimate) | <= 150 uV | 118.51 uV (66.35 to 118.51) | ff_hot | model |
| model (\|model - transistors\| at OUT, 50 mV in) | <= 0.8 mV | 0.1119 mV (0.0838 to 0.1119) | ff_hot | model against extracted |
| func_tt (untrimmed slope, code 16) | 7.92 to 8.08 | 8.0213 | tt | extracted |
| func (slope at 0.2 and 1.4 V common mode) | 7.72 to 8.28 | 8.0236 (8.0169 to 8.0236) | ss_cold vicm=1.4 | extracted |
| bias_start | <= 0.5 us | 0.2701 us (0.0949 to 0.2701) | ff_hot | extracted |
| seq_bench, seq_reset | 0 | 0 failures, 0 unknown outputs | (logic) | Icarus |
| flow_setup, flow_hold (slow and fast Liberty, 5 % derate) | >= 0 ns | setup 67.966 ns, hold 0.1801 ns | (flow) | routed |
| flow_route | 0 | 0 | (flow) | routed |
| droop (own row: OUT over the 100 us read window) | within +-0.72 mV | -0.4833 mV (-0.4833, -0.2575, +0.4340) | tt | extracted |
| flow_clock_bare (own row: cells on the ungated clock net) | 0 | 0 | (flow) | routed |
| phase_gap (own row: shortest non-overlap gap) | >= 1 ns | 1.415 ns (1.415 to 1.948) | ff_hot | schematic |
| phase_gap_hiv (own row: the same at ss_cold, 1.98 V) | >= 1 ns | 1.1219 ns | ss_cold vdd=1.98 | schematic |
| bias_start_hiv (own row: bias start at ss_cold, 1.98 V) | <= 0.5 us | 0.3807 us | ss_cold vdd=1.98 | extracted |

**The model** (rotaz/model.py; bench `model`, which makes its own block runs at each corner and compares with the
macro at 50 mV; doc/model.md): gain 8.0198 / 8.0218 / 8.0156 at code 16 and vos -0.219 / -0.220 / -0.189 mV
(tt / ss_cold / ff_hot), beside the offset bench's means over 30 samples in the same CI run, -0.224 / -0.219 /
-0.187 mV. The noise per sample counts each connection once: the charge on X when P1E opens (87.5 / 55.4 /
103.1 uV at the input), OUT in amplify over the gain (47.8 / 36.5 / 58.4 uV) and the bank's bridge node (under
1 uV). The plan's own sum, which counts the INP and INN connections twice, is 148.6 / 121.1 / 165.9 uV; it stays
listed in signoff/pending (noise_total), as does the aim of 100 uV at ff_hot. Outside CI, `make model-uses` (commit
02a1c2c): OUT within 0.019 mV of a straight line over 0 to 100 mV at 0.2, 0.8 and 1.4 V common mode at every
corner; a trim step of 0.250 %; trim on 400 model dice with 118.5 uV a conversion within 0.104 % at N = 32 (0.559 %
at N = 1), so the procedure's default N is 32. Its source-impedance term misses the transistors above 3 kOhm
(listed as model_source): at ss_cold the transistors' gain moves by -0.014 / -0.36 / -6.0 % at 3 / 10 / 30 kOhm
against 1 kOhm.

**The flow** (`make flow`: the sequencer through the stock OpenROAD flow, sky130hd, slow ss_n40C_1v60 and fast
ff_100C_1v95 Liberty, 5 % derate, 10 MHz, 2 threads, about 90 s; doc/notes/flow-sequencer.md): 60.9 x 60.9 um, 154
cells before fill (23 flops, the clock gate, a tree of three clkbuf_16 below it, buf_2 port buffers, seven hold
delays), net clk 2.4 um of met2 and 0.25 fF from the pin to the gate and nothing else on it. The power benches run
the routed block as the kit's cells at transistor level with each net's wire capacitance from the flow's SPEF; pdn
rose from 0.119 uA on the synthesised netlist to 0.146 uA, power from 0.2164 to 0.2219 mW.

**CPU time of each bench**, from the ngspice logs of the same CI run (`python3 scripts/bench_times.py
build/signoff/rotaz`; each ngspice run is single-threaded, so its elapsed time is its CPU time). The model bench
runs four decks a corner.

| bench | runs | ngspice CPU time (s) |
|---|---|---|
| bias | 4 | 38 |
| droop | 3 | 1280 |
| flow | 1 | (no ngspice) |
| func | 7 | 354 |
| loop | 3 | 141 |
| model | 3 | 793 |
| offset | 90 | 1867 |
| pdn | 1 | 388 |
| phase | 4 | 280 |
| power | 1 | 333 |
| seq | 1 | (no ngspice) |
| trim | 23 | 6394 |
| wake | 3 | 210 |
| all | | 12076 |

**Planted faults**, each a patch that signoff applies to a copy (tests/faults/; its first lines say it is a
deliberate test bug), all caught in the same run:

| fault | kind | the slip | caught by |
|---|---|---|---|
| ota_cc_az_swapped | circuit (OTA schematic and layout) | the gates of Cc_AZ's switch and of its parking switch swapped between AZ and its inverse | pm_az: -0.28 deg at ff_hot |
| core_az_on_ph | circuit (core netlist) | the OTA's AZ pin wired to PH instead of P1: Cc_AZ out in auto-zero | noise: 283.0 uV at ff_hot (204.5 at tt) |
| bias_mirror_abab_diode | layout (bias; in rotaz_bias.toml) | the PMOS mirror's diode links drawn for an ABAB row in an ABBA row | lvs:rotaz_bias |
| seq_trim_unsampled | logic | TRIM copied on every gated edge instead of at the conversion's start | seq_bench: 59835 failures |
| flow_clk_port_buffer | flow | a clock buffer on the ungated clock net | flow_clock_bare: 1 cell |

**Not met** (signoff/pending, printed by CI): the plan's noise sum and the 100 uV aim (noise_total), the model's
source-impedance term above 3 kOhm (model_source), and two OTA budgets of the plan that the rows do not need
(ota_gbw: 31.3 to 60.2 MHz against 40 to 60; ota_slew: 14.8 to 20.4 V/us against 20). The plan's aim of wake-up
within 1.0 us is not reached either (1.04 to 1.15 us).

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
`signoff run` whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every item that failed is
on signoff/pending, which lists what is not met or not built yet. `make test` prints that list after the three
runs. `.ci/run` installs what the project uses, builds everything from source and runs `make test`.

The tools the build calls: ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with its stock flow
(OpenROAD-flow-scripts under FLOW_HOME, /opt/orfs/flow here), the kit under PDK_ROOT (sky130A), signoff, and
Python 3 with numpy, pytest and matplotlib (`python3 -m pip install numpy pytest matplotlib`; `.ci/run` does it).

Other targets:

| target | what it does |
|---|---|
| `make netlists` | the leaf cells from xschem into build/netlists/ |
| `make seq` | the sequencer for d_cosim and its Yosys netlist of kit cells, build/seq/ |
| `make layout` | the drawn blocks' GDS and extracted netlists, build/layout/ and build/extracted/ |
| `make flow` | the sequencer through the stock OpenROAD flow (sky130hd, slow and fast Liberty, 5 % derate, 10 MHz) into build/flow/, and the routed block as kit-cell SPICE for the power benches |
| `make model-uses` | the model's uses, outside CI: linearity at three common modes and every corner, gain at each trim code, gain against source impedance at ss_cold with a transistor check, the trim procedure over 400 model dice (doc/model.md) |
| `make datasheet-plots` | the wake and loop benches into build/plots/, then the datasheet's four curves from them and from the model's CSVs |
| `make layout-png` | the two layout pictures |

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the leaf blocks as xschem schematics: rotaz_bias, rotaz_ota, rotaz_tg, rotaz_phase, rotaz_trim |
| layout/ | the Magic scripts of the drawn blocks (OTA, bias) and the KLayout scripts that draw their pictures |
| spice/ | hand-written SPICE above them: rotaz_core, the macro with the sequencer co-simulated (rotaz_cosim) or as kit cells (rotaz_gates), and the two sequencer wrappers |
| rtl/ | the sequencer in SystemVerilog, its bench, reference model and build fragment |
| benches/ | ngspice decks, one per bench of signoff/rotaz.toml, the model bench's templates, and the shared harness |
| rotaz/ | product Python: the model of the conversion, its bench and uses, measurement code, the production trim procedure, the trim bench, the wake post script |
| flow/ | the sequencer's settings and constraints for the stock OpenROAD flow, its make fragment and the flow bench |
| scripts/ | the sequencer's synthesis script and netlist writer, the datasheet's plot script, the N_AZ study, the bench-time table |
| signoff/ | rotaz.toml (cells, benches, faults, own rows), rotaz_ota.toml and rotaz_bias.toml (the drawn blocks), the locked limits files, crossings/ (the extra corners, outside CI), pending |
| tests/ | pytest tests, planted faults (tests/faults), inputs (tests/cases) |
| doc/ | datasheet.md (the user guide), model.md (the model), design_review.rst (review findings and design cases with their tests), notes/ (each design failure, cause and fix), the curves and layout pictures |
