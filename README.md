# ROTAZ

ROTAZ is a SKY130 hard macro: a rapid-on, auto-zeroed, trimmed switched-capacitor amplifier of gain 8 for the
polled diagnostics of laser-driver and transimpedance chips. It amplifies a 0 to 100 mV shunt or sense voltage, at
0.2 to 1.4 V common mode, into the 1 pF input of an on-chip ADC (OUT = 0.4 V + 8 (INP - INN), 0.4 to 1.2 V), and
wakes from power-down to a valid output within 2.5 us of EN. Between readings it draws no static current. With its
GAIN pin high it has gain 4, for 0 to 200 mV (over-range readings, larger shunts), from half of its sampling
capacitor and with the same trim code.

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
               |  Cs_a  |  X   |               |              o/ o-- OUT    (P2)
 INN --1k--o/ o-+--||----+------+--o/ o--+      |
            P2    B  (50 units) |   P1E  |      |     (X switch: 4 low-Vt TG units,
   INP, INN on P1B, P2B: BB --||+       |        |      2-unit dummy on X)
   VREF on G4 (gain 4)   Cs_b (50 units)|  OTA   |      |
                         VCM ---+ +\     |      |
                                  | >----+------+--- OUT -- 1 pF ADC input
                            X ----+ -/   Cc always; Cc_AZ added on P1
  EN,CLK,RSTN -> sequencer -> BIAS_EN, PH -> phase generator -> P1E, P1, P2, P1B, P2B (non-overlapping)
  TRIM[4:0] -> sequencer (sampled at conversion start) -> trim bank      bias -> VBN -> OTA
  GAIN -> sequencer (passed in power-down, frozen through a conversion) -> G4: BB on VREF, P1B = P2B = 0
```

## Results

You will find the IP described for its user in **doc/datasheet.md** (pins, timing, the electrical characteristics
with their sources, the production trim procedure, limits of use, curves) and its model in **doc/model.md**.

Figures of the rows from `.ci/run` on a clean clone of commit f9fa0f8 beside the project with an empty HOME (the CI
run: `make all`, then `make test`, so pytest and `signoff run` on signoff/rotaz.toml, rotaz_bias.toml and
rotaz_ota.toml), 2026-12-26, on this 8-core machine: 1543 s of build and test. Verdicts: **SIGNOFF PASS** for rotaz
(30 of 30 rows met at the five corners, gain 8's 22 and gain 4's 8; 5 of 5 planted faults caught), **SIGNOFF PASS**
for rotaz_bias (drc, lvs, pex, its row at the five corners, its planted fault caught) and **SIGNOFF PASS** for
rotaz_ota (drc, lvs, pex and its row at the five corners); the lock check passed in each. After that run the
datasheet's plots (a gain-4 wake-up plot added), scripts/bench_times.py and the documents changed.

The OTA and the bias are simulated **extracted** from their layouts (capacitance only) in every bench of the macro;
the switches, the phase generator and the trim bank are xschem schematics with junction areas and estimated wire
loads, hand-written SPICE above them, and the sequencer co-simulated in Icarus (function benches) or as the flow's
routed block of kit cells at transistor level with each net's wire capacitance (power, pdn). signoff labels these
rows "met on the schematic", since the other cells are not drawn (doc/notes/tool-signoff-schematic-label.md).
Corners (the lock's five): tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res/cap high), ff_hot (ff, 1.98 V, 85 C,
res/cap low), fs_cold (fs, 1.62 V, -40 C, res/cap low) and sf_hot (sf, 1.62 V, 85 C, res/cap low). In this kit fs
is slow NMOS and fast PMOS, sf the reverse (its corner files; doc/notes/crossings.md).

| row | limit | worst figure | where (worst corner) | tt / ss_cold / ff_hot / fs_cold / sf_hot | source |
|---|---|---|---|---|---|
| wake (EN to OUT within 0.72 mV, 90 mV in) | <= 2.5 us (stretch 1.5) | 1.1506 us | ss_cold | 1.0752 / 1.1506 / 1.0414 / 1.0547 / 1.0452 | extracted |
| pm_az (auto-zero loop, 1 pF load) | >= 55 deg | 67.40 deg | fs_cold | 75.10 / 81.21 / 68.79 / 67.40 / 70.41 | extracted |
| offset (\|mean\| + 3 sigma, 30 samples a corner) | within +-0.6 mV | -0.3783 mV | sf_hot | 0.334 / 0.321 / 0.215 / 0.279 / 0.378 (means -0.165 / -0.187 / -0.007 / +0.054 / -0.206) | extracted |
| gain_mc (after trim, 20 samples) | within +-0.2 % | +0.0698 % | tt sample 14 | -0.0679 to +0.0698 over the 20 samples (tt only) | extracted |
| gain (after trim, each corner) | within +-0.5 % (stretch 0.25) | 0.0836 % | sf_hot | +0.0142 / +0.0421 / -0.0414 / +0.0190 / +0.0836 | extracted |
| power (one conversion, sequencer included) | <= 0.8 mW | 0.2221 mW (VDDA 115.8 uA, VDDD 7.54 uA) | tt | (tt only) | extracted, routed sequencer |
| pdn (EN low, clock running) | <= 1 uA | 0.1761 uA (VDDA 0.0404, VDDD 0.1358) | ff_hot | (ff_hot only) | extracted, routed sequencer |
| noise (input-referred per sample, an estimate) | <= 150 uV | 118.96 uV | ff_hot | 96.78 / 65.52 / 118.96 / 91.44 / 111.67 | model |
| model (\|model - transistors\| at OUT, 50 mV in) | <= 0.8 mV | 0.0424 mV | ff_hot | 0.0214 / 0.0133 / 0.0424 / 0.0261 / 0.0204 | model against extracted |
| func_tt (untrimmed slope, code 16) | 7.92 to 8.08 | 8.0212 | tt | (tt only) | extracted |
| func (slope at 0.2 and 1.4 V common mode) | 7.72 to 8.28 | 8.0266 | sf_hot vicm=0.2 | least 8.0166 (ff_hot, 0.2 V) | extracted |
| bias_start | <= 0.5 us | 0.3499 us | tt | 0.3499 / 0.1295 / 0.2684 / 0.2955 / 0.1544 | extracted |
| seq_bench, seq_reset | 0 | 0 failures, 0 unknown outputs | (logic) | | Icarus |
| flow_setup, flow_hold (slow and fast Liberty, 5 % derate) | >= 0 ns | setup 67.933 ns, hold 0.183 ns | (flow) | | routed |
| flow_route | 0 | 0 | (flow) | | routed |
| droop (own row: OUT over the 100 us read window) | within +-0.72 mV | -0.4960 mV | fs_cold | -0.4878 / -0.2644 / -0.0117 / -0.4960 / -0.4070 | extracted |
| flow_clock_bare (own row: cells on the ungated clock net) | 0 | 0 | (flow) | | routed |
| phase_gap (own row: shortest non-overlap gap, P1B and P2B included) | >= 1 ns | 1.410 ns | ff_hot | 1.946 / 1.696 / 1.410 / 2.254 / 2.757 | schematic |
| phase_gap_hiv (own row: the same at ss_cold, 1.98 V) | >= 1 ns | 1.1177 ns | ss_cold vdd=1.98 | | schematic |
| bias_start_hiv (own row: bias start at ss_cold, 1.98 V) | <= 0.5 us | 0.3803 us | ss_cold vdd=1.98 | | extracted |
| **gain 4** (own rows, GAIN high, architecture section 6) | | | | | |
| func4_tt (untrimmed slope 0 to 200 mV, code 16) | 3.96 to 4.04 | 4.0106 | tt | (tt only) | extracted |
| func4 (slope at 0.2 and 1.4 V common mode) | 3.86 to 4.14 | 4.0131 | sf_hot vicm=0.2 | least 4.0084 (ff_hot, 1.4 V) | extracted |
| wake4 (EN to OUT within 0.72 mV, 180 mV in) | <= 2.5 us | 1.1246 us | ss_cold | 1.0714 / 1.1246 / 1.0392 / 1.0510 / 1.0420 | extracted |
| offset4 (\|mean\| + 3 sigma, the same 30 samples a corner; aim 0.6 mV) | within +-1.2 mV | -0.7567 mV | sf_hot | 0.678 / 0.633 / 0.434 / 0.563 / 0.757 (means -0.340 / -0.365 / -0.020 / +0.114 / -0.412) | extracted |
| pm_az4 (auto-zero loop in gain 4's connection) | >= 55 deg | 69.19 deg | fs_cold | 76.39 / 81.11 / 70.26 / 69.19 / 71.68 | extracted |
| noise4 (model, per sample; aim 200 uV) | <= 300 uV | 240.73 uV | ff_hot | 195.96 / 136.69 / 240.73 / 186.96 / 225.82 | model |
| gain4 (20 to 180 mV slope against 4 at the gain-8 code) | within +-0.5 % | 0.0867 % | sf_hot | +0.0118 / +0.0350 / -0.0391 / +0.0285 / +0.0867 | extracted |
| gain4_mc (the same, 20 samples) | within +-0.2 % | +0.0776 % | tt sample 14 | -0.0571 to +0.0776 over the 20 samples (tt only) | extracted |

The stretch rows offset4_stretch (0.6 mV) and noise4_stretch (200 uV), the issue's aims, are missed at tt, ss_cold
and sf_hot, and at ff_hot and sf_hot: printed, gating nothing, listed in signoff/pending with gain 8's matching
aims. Gain 8's figures moved little with Cs in halves: the offset's |mean| + 3 sigma by up to +0.012 mV, the
trimmed gain by up to -0.007 %, the power-down current by +7 nA (the gain latch and G4's buffer).

**Gain 4** (issue 13; architecture section 6 and its review R16 to R20, doc/design_review.rst). Cs is two halves of
50 units, Cs_a on B and Cs_b on BB, each with three of the six INP and INN switch units; in gain 4 BB sits on VREF
through one NMOS unit for the whole conversion and the phase generator holds P1B and P2B low, so G = Cs_a / Cf at
the code that makes Cs / Cf = 8, while X keeps gain 8's capacitance and both loops their feedback factor. The
sequencer passes GAIN to the core through a latch that is open while it is off and closes at a conversion's first
edge, so BB already rests in its mode's position in power-down (R16; doc/notes/seq-gain-select.md); BB never goes to
VCM, the OTA's own input (R17; doc/notes/gain4-loops.md: with BB on VCM behind 10 kOhm the loop kept 51.5 deg at
ff_hot). One trim code serves both gains: on the 20 dice gain 4 less gain 8 had a sigma of 0.011 %
(doc/notes/trim-gain4.md). The model takes G and the active Cs from the mode (doc/model.md; doc/notes/model-gain4.md):
err4_mv 0.075 mV at the worst (tt), printed beside err_mv. Every gain-4 figure rides on a transient that runs anyway
(R20), except the model bench's gain-4 comparison, which is cheaper as a transient of its own
(doc/notes/ci-time.md, "Gain 4").

bias_start at tt (0.350 us, 0.095 us before the OTA's redesign) reads the 1 % dip of the mirror current when the
OTA's start-up timer releases its held bias, 1.005 % now against 0.988 % before (doc/notes/ota-caz-switch-skew.md).

**The auto-zero loop at the skewed processes** (issue: hold the loop at fs_cold and sf_hot). The signed-off OTA kept
2.2 deg at fs_cold: the switch S1 that joins Cc_AZ sits at the first stage's output, where its plain PMOS gave
160 kOhm and its NMOS was off. S1's PMOS is now lvt W=16 L=1 and the zero's resistor RAZ three times longer, so that
the switch is its smaller share; the OTA was redrawn (doc/notes/ota-caz-switch-skew.md, with the attempts). At the
crossings of fs and sf with both supplies, both temperatures and passives both ways, the droop then missed at fs,
1.62 V, 85 C (-1.73 mV): the X switch's lvt PMOS, fast at the kit's fs, leaked into the floating X. The X switch and
its dummy are now units of rotaz_tgx, with that PMOS at L=0.5 (doc/notes/droop-x-switch-fs-hot.md). Every row is
met at the 24 corners and crossings that were run outside CI (doc/notes/crossings.md); pm_az is 65.8 deg at the
least (fs, 1.62 V, 85 C, passives low).

**The model** (rotaz/model.py; bench `model`, which makes its own block runs at each corner and compares with the
macro at 50 mV; doc/model.md): gain 8.0210 / 8.0226 / 8.0172 / 8.0224 / 8.0273 at code 16 and vos -0.176 / -0.197
/ -0.023 / +0.034 / -0.211 mV (tt / ss_cold / ff_hot / fs_cold / sf_hot) in the same CI run, beside the offset
bench's means over 30 samples, -0.159 / -0.199 / +0.008 / +0.062 / -0.194 mV. The model now measures the held
bias's coupling of X to OUT on two amplify steps of the conversion's own edge, and counts Cs in units
(doc/notes/model-skew.md): err_mv was 0.38 mV at sf_hot on the previous model. (These model figures are from the
CI of 2066b4d, before gain 4; the model's gain 8 moved by at most 2.3 uV at OUT since.) The noise per sample counts each
connection once: the charge on X when P1E opens (84.0 / 54.4 / 103.4 / 79.9 / 95.5 uV at the input), OUT in
amplify over the gain (48.0 / 36.5 / 58.8 / 44.5 / 57.9 uV) and the bank's bridge node (under 1 uV). The plan's
own sum, which counts the INP and INN connections twice, is 143.6 / 120.5 / 165.3 / 135.9 / 167.7 uV; it stays
listed in signoff/pending (noise_total), as does the aim of 100 uV at ff_hot and sf_hot. Outside CI, `make
model-uses` (commit 65ae1a0, before the X switch's new unit): OUT within 0.119 mV of a straight line over 0 to 100
mV (sf_hot; 0.020 to 0.031 mV at the other corners) at 0.2, 0.8 and 1.4 V common mode; a trim step of 0.250 %; trim
on 400 model dice with 119.0 uV a conversion: 99.7 % within 0.133 % at N = 32, the worst 0.157 % (0.515 % at N =
1), so the procedure's default N is 32. Its source-impedance term misses the transistors above 3 kOhm (listed as
model_source): at ss_cold the transistors' gain moves by -0.0135 / -0.358 / -5.97 % at 3 / 10 / 30 kOhm against 1
kOhm.

**The flow** (`make flow`: the sequencer through the stock OpenROAD flow, sky130hd, slow ss_n40C_1v60 and fast
ff_100C_1v95 Liberty, 5 % derate, 10 MHz, 2 threads, 62 s in the CI; doc/notes/flow-sequencer.md): 23 flops, the
clock gate and the gain latch, 495 cells with fill (one run of the same settings gave 500, not looked into), net
clk 2.4 um of met2 and 0.25 fF from the pin to the gate and nothing else on it. The power benches run
the routed block as the kit's cells at transistor level with each net's wire capacitance from the flow's SPEF.

**CPU time of each bench**, from the same CI run (`python3 scripts/bench_times.py build/signoff/rotaz`): for a deck,
ngspice's elapsed time (single-threaded, so its CPU time to within the machine's oversubscription); for the trim and
model benches, their printed cpu_s (each ngspice process's CPU from os.wait4). The model bench runs its three
independent chains of decks at once (blocks then parts; charge; its gain-8 and gain-4 macro transients), since
signoff reruns it under the planted fault core_az_on_ph with one job at the five corners in a row: 1289 s of the
first gain-4 CI's 2347 s, 473 s for all faults now (doc/notes/ci-time.md, "Gain 4"). The macro benches cap their
steps at 20 ns (5 ns in wake), and the trim procedure checks the nearest code and its neighbour on the interpolated
side (doc/notes/ci-time.md). Before gain 4 (CI of 2066b4d) the table summed to 5288 s.

| bench | runs | ngspice CPU time (s) |
|---|---|---|
| bias | 6 | 27 |
| droop | 5 | 540 |
| flow | 1 | (no ngspice) |
| func | 11 | 263 |
| loop | 5 | 307 |
| model | 5 | 1436 |
| offset | 150 | 1749 |
| pdn | 1 | 399 |
| phase | 6 | 194 |
| power | 1 | 257 |
| seq | 1 | (no ngspice) |
| trim | 25 | 2047 |
| wake | 5 | 101 |
| all | | 7321 |

**Planted faults**, each a patch that signoff applies to a copy (tests/faults/; its first lines say it is a
deliberate test bug), all caught in the same run:

| fault | kind | the slip | caught by |
|---|---|---|---|
| ota_cc_az_swapped | circuit (OTA schematic and layout) | the gates of Cc_AZ's switch and of its parking switch swapped between AZ and its inverse | pm_az: -0.55 deg at ff_hot, 5 of 5 corners under 55 deg |
| core_az_on_ph | circuit (core netlist) | the OTA's AZ pin wired to PH instead of P1: Cc_AZ out in auto-zero | noise: 286.6 uV at ff_hot, 4 of 5 corners over 150 uV |
| bias_mirror_abab_diode | layout (bias; in rotaz_bias.toml) | the PMOS mirror's diode links drawn for an ABAB row in an ABBA row | lvs:rotaz_bias |
| seq_trim_unsampled | logic | TRIM copied on every gated edge instead of at the conversion's start | seq_bench: 67521 failures |
| seq_g4_cleared_in_off | logic (gain 4) | g4 registered with TRIM at the conversion's start and cleared in power-down, as the plan had it before review R16: BB rests in gain 8's position in power-down and swings at the first edge | seq_bench: 40742 failures |
| flow_clk_port_buffer | flow | a clock buffer on the ungated clock net | flow_clock_bare: 1 cell |

**Not met** (signoff/pending, printed by CI): the plan's noise sum and the 100 uV aim (noise_total), the model's
source-impedance term above 3 kOhm (model_source), the offset's mean within 0.1 mV (offset_mean: -0.206 mV at
sf_hot over 30 samples; four recorded attempts), gain 4's aims (offset4_aim: 0.757 mV at sf_hot against 0.6;
noise4_aim: 240.7 uV at ff_hot against 200), the gain latch that static timing does not check
(seq_gain_latch_timing), and three budgets of the plan that the rows do not need (ota_gbw: 31.3 to 60.2 MHz against
40 to 60; ota_slew: 14.8 to 20.4 V/us against 20; x_switch_ron: 2.14 kOhm at ss_cold against 1.5), and ota_a0
(72.2 dB at sf_hot against the plan's 78). The plan's aim of wake-up within 1.0 us is not reached either (1.04 to
1.15 us).

## Layouts

The OTA and the bias are drawn, each by one short Magic script (layout/rotaz_ota.tcl, layout/rotaz_bias.tcl) that
places the kit's device generators and wires them with explicit rectangles; `make layout` writes the GDS and, through
`signoff extract`, the extracted netlists (capacitance only) that every bench simulates in place of the two
schematics. Both pass DRC in the kit's KLayout deck and in Magic's full rules, and LVS (`signoff run
signoff/rotaz_ota.toml`, `signoff run signoff/rotaz_bias.toml`).

| block | size | wiring (extracted) | how it is drawn | note |
|---|---|---|---|---|
| OTA | 117.2 x 65.5 um (7677 um2) | 1435 fF | input pair A B B A / B A A B with cascodes in a p-tap ring; PMOS mirror dummy A B B A A B B A dummy in an n-tap ring; Cc and Cc_AZ as MIM over the cell; INN kept from under the OUT plate | doc/notes/layout-ota.md |
| bias | 35.5 x 14.6 um (517 um2) | 88 fF | the matched NMOS row with M1 on its axis, ABBA PMOS mirror, dummies at both ends | doc/notes/layout-bias.md |

![OTA layout](doc/layout_rotaz_ota.png)

![bias layout](doc/layout_rotaz_bias.png)

The pictures are drawn from the GDS by layout/plot_rotaz_ota.py and layout/plot_rotaz_bias.py (`make layout-png`).

## Crossings of the corners

The specification's ranges allow corners beyond the lock's five: signoff/crossings/crossings.toml adds slow and
cold at 1.98 V, fast and hot at 1.62 V, the passives' corners against the devices', slow and hot, and the skewed
processes fs and sf at both supply ends, both temperature ends and passives both ways (14 more). The shortest
benches were run once at each, outside CI, with the OTA and the bias extracted (doc/notes/crossings.md, with the
commands and every figure): at the skewed crossings loop, wake, bias, phase and tg at all 14, offset at five, droop
at the seven hot ones, pdn at two; at the first five every bench of the macro (on the OTA before its redesign) and
the loop again after it. Misses on the way: the offset and then the droop at ff with high resistors, mended in the
OTA's VBNF hold (doc/notes/ota-vbnf-sink-coupling.md); the auto-zero loop at the skewed processes, mended in S1
(doc/notes/ota-caz-switch-skew.md); the droop at fs, 1.62 V, 85 C, mended in the X switch's unit
(doc/notes/droop-x-switch-fs-hot.md). The cases that a locked corner can hold with `at` stand as rows of
signoff/rotaz.toml: phase_gap_hiv and bias_start_hiv; fs_cold and sf_hot are now locked corners.

## Use

    make sim     # one conversion of 50 mV at typical, then one of 180 mV in gain 4: OUT as VALID rises, the wake-up times
    make test    # pytest, then `signoff run` on each configuration in signoff/

`make sim` in the CI's clone of commit f9fa0f8 (2026-12-26, OTA and bias extracted, tt) printed `wake_us=1.0454,
vout_valid=0.79961`: OUT 0.79961 V for 50 mV in (ideal 0.8 V), valid 1.05 us after EN; then the deck's second
wake-up, in gain 4 at 180 mV: `wake4_us=1.0714, vout4_valid=1.1204`. It runs the wake bench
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
| `make model-uses` | the model's uses, outside CI: linearity at three common modes and the five corners, gain at each trim code, gain against source impedance at ss_cold with a transistor check, the trim procedure over 400 model dice (doc/model.md) |
| `make datasheet-plots` | the wake and loop benches into build/plots/, then the datasheet's five curves from them and from the model's CSVs (PLOTS picks some) |
| `make layout-png` | the two layout pictures |

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the leaf blocks as xschem schematics: rotaz_bias, rotaz_ota, rotaz_tg, rotaz_tgx (the X switch's unit), rotaz_phase, rotaz_trim |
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
