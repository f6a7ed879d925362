# ROTAZ datasheet

ROTAZ is a SKY130 hard macro: a rapid-on, auto-zeroed, trimmed switched-capacitor amplifier of gain 8, or gain 4
on its GAIN pin. You give it a 0 to 100 mV differential voltage (a shunt or a sense voltage; 0 to 200 mV in gain 4,
for over-range readings and larger shunts) at 0.2 to 1.4 V common mode, raise EN, and about 1.4 us later it raises
VALID with OUT = VREF + 8 (INP - INN) (or VREF + 4 (INP - INN)), 0.4 to 1.2 V, driving the 1 pF input of your
on-chip ADC. Between readings it has no static current path: it draws 0.176 uA at the fast corner and 85 C, most of
it the clock gate's own toggling, and 0.060 uA with the clock stopped (extracted, run CI-f9fa0f8).

Use it where a diagnostic voltage is polled: in a laser-driver or transimpedance chip, for instance, where an
amplifier kept biased all the time would waste power, and one that settles slowly after wake-up would turn its
settling into a monitoring error. Its OTA is auto-zeroed at every conversion, so its offset needs no trim; its gain
is trimmed once per die at test, in steps of about 0.25 %, through five TRIM pins, and one code serves both gains.

Every figure below names the run that made it (see [Runs](#runs)) and whether it comes from the schematic, from
the macro with its OTA and bias extracted from their layout, or from the behavioural model.

## Block diagram

```
            P1 +--------+        Cf (12 units) + trim bank (bridge Cb, groups 1..16)
 INP --o/ o----+        |      +------||------+---------- Z --o/ o-- VREF   (P1)
               |  Cs_a  |  X   |               |              o/ o-- OUT    (P2)
 INN --o/ o----+--||----+------+--o/ o--+      |
            P2    B (50 units)  |   P1E  |      |     X switch: 4 low-Vt transmission
 INP --o/ o----+--||----+       |        |      |     gates, 2-unit dummy on X
 INN --o/ o----+  Cs_b (50 units): BB switches with B in gain 8 (P1B, P2B);
   P1B, P2B   BB       in gain 4 BB sits on VREF (G4) and Cs_a alone samples
                                |  OTA   |      |
                         VCM ---+ +\     |      |
                                  | >----+------+--- OUT --> your ADC (1 pF)
                            X ----+ -/   Cc always; Cc_AZ added during auto-zero
 EN, CLK, RSTN --> sequencer --> BIAS_EN, PH --> phase generator --> P1E, P1, P2, P1B, P2B (non-overlapping)
 TRIM[4:0] ------> sequencer (sampled as a conversion starts) --> trim bank
 GAIN -----------> sequencer (passed through in power-down, frozen through a conversion) --> G4
                                               bias (beta multiplier) --> VBN --> OTA
```

| phase | what happens |
|---|---|
| power-down (EN low) | bias and OTA off, no static current; OUT and the summing node X held at VCM |
| auto-zero (8 cycles) | the OTA in unity gain through the X switch stores its offset on Cs while Cs takes INP; Cf and the trim bank are reset to VREF |
| transition | P1E opens X first (bottom-plate sampling), then P1, then P2 closes, each gap at least 1.1 ns long (the phase generator's non-overlap) |
| amplify (5 cycles, then the read window) | Cs switches to INN: OUT = VREF + (Cs / Cf(code)) (INP - INN), the stored offset cancels |
| gain 4 (GAIN high) | Cs_b's bottom plate BB stays on VREF through one NMOS unit for the whole conversion (and in power-down), and only Cs_a (half of Cs) switches: OUT = VREF + (Cs_a / Cf(code)) (INP - INN). Cs_b stays on X, so the loops see the capacitance of gain 8 |

Every sampling, feedback and trim capacitor is the same 4 x 4 um cap_mim_m3_1 unit, so the gain does not move
between the kit's capacitor corners.

## Pins

| pin | direction | what it is | what you connect |
|---|---|---|---|
| VDDA, VSSA | supply | analog supply and ground: bias, OTA, switches, phase generator | 1.62 to 1.98 V |
| VDDD, VSSD | supply | digital supply and ground of the sequencer (the kit's standard cells) | the same level as VDDA |
| INP | analog input | sampled onto Cs during auto-zero; held from the end of auto-zero | the positive side of your sense voltage |
| INN | analog input | connected to Cs from the end of auto-zero until EN falls: OUT follows it | the negative side |
| VCM | analog reference | the OTA's input common mode; OUT and X rest on it in power-down | 0.9 V |
| VREF | analog reference | the output's zero level; Cf and the trim bank are reset to it in auto-zero | 0.4 V |
| OUT | analog output | VREF + 8 (INP - INN), or VREF + 4 (INP - INN) with GAIN high; valid while VALID is high | your ADC's input, 1 pF kept on OUT (see limits of use) |
| CLK | digital input | the sequencer's clock, 10 MHz; it may stop (low) while EN is low | your 10 MHz clock |
| RSTN | digital input | asynchronous reset, active low, released through two flops | low until VDDA and VDDD are up |
| EN | digital input | starts a conversion when it rises, powers down when it falls; synchronous to CLK | a register clocked by CLK |
| TRIM0..TRIM4 | digital input | the gain code, TRIM0 the least significant bit; sampled as a conversion starts | the code that the production trim procedure picked |
| GAIN | digital input (VDDD domain) | 0: gain 8, 1: gain 4. Passed to the core while EN is low, frozen from a conversion's first clock edge to EN's fall | a register clocked by CLK, changed while EN is low |
| VALID | digital output | high during the read window | your ADC's sample request |

## Operating conditions

These are the conditions that the sign-off benches cover; outside them nothing was run.

| parameter | range | how the benches cover it |
|---|---|---|
| VDDA = VDDD | 1.62 to 1.98 V | corners tt (1.8 V), ss_cold, fs_cold and sf_hot (1.62 V), ff_hot (1.98 V); supplies through 0.5 Ohm |
| temperature | -40 to 85 C | tt 27 C, ss_cold and fs_cold -40 C, ff_hot and sf_hot 85 C |
| process | ss to ff, and the skewed fs and sf | ss_cold: ss devices, resistors and capacitors high; ff_hot: ff, resistors and capacitors low; fs_cold and sf_hot: the kit's fs (slow NMOS, fast PMOS) and sf (the reverse), resistors and capacitors low |
| INP - INN | 0 to 100 mV (gain 8), 0 to 200 mV (gain 4) | trim at 10 and 90 mV, function at 0 and 100 mV, wake-up at 90 mV, offset at 0 mV; in gain 4 the gain at 20 and 180 mV, function at 0 and 200 mV, wake-up at 180 mV, offset at 0 mV |
| input common mode | 0.2 to 1.4 V | the function rows at 0.2, 0.8 and 1.4 V; every other bench at 0.8 V |
| source impedance of INP, INN | 1 kOhm each | every transient bench; the loop bench also at 10 Ohm |
| VCM, VREF | 0.9 V, 0.4 V | voltage sources through 1 kOhm each; the loop bench's source-impedance study also 10 Ohm to 10 kOhm (see limits of use) |
| GAIN | low or high; changed only while EN is low | in the benches GAIN moves only while EN is low, 100 to 200 ns before EN rises |
| OUT load | 1 pF that stays on OUT through the whole conversion (a static load); the characteristics hold for that load | a kit MIM capacitor on OUT |
| CLK | 10 MHz, 1 ns edges | through 50 Ohm |
| EN | rising 10 ns after a CLK rising edge | as a register clocked by CLK drives it; low for at least 300 ns between conversions |
| VALID load | 10 fF | an estimate of your flop's input and wire |

The corners also run where the ranges cross (slow devices at 1.98 V and -40 C, fast devices at 1.62 V and 85 C,
resistors and capacitors against the devices, slow devices at 85 C, and fs and sf at both supply ends, both
temperature ends and passives both ways): every row that was run there is met, with its figures in the design note
*Crossings of the corners*. Those runs are outside CI, and not every bench ran at every crossing (the note lists
them).

## Electrical characteristics

Worst is over the five corners tt, ss_cold, ff_hot, fs_cold and sf_hot (the corner in brackets); typical is tt. The source is the
circuit that the figure comes from:

- **extracted**: the whole macro at transistor level, the OTA and the bias extracted from their layout
  (capacitance only), the switches, phase generator and trim bank as schematics with junction areas and estimated
  wire loads, and the sequencer co-simulated (or, for power, as the kit's cells at transistor level);
- **schematic**: a block simulated from its schematic alone;
- **model**: the behavioural model, whose parameters come from block runs at the same corner.

| parameter | conditions | limit | worst | typical (tt) | source | run |
|---|---|---|---|---|---|---|
| wake-up time | EN rising to OUT within 0.1 % (0.72 mV) of its settled value, 90 mV in, 0.8 V common mode, code 16 | at most 2.5 us (stretch 1.5 us) | 1.151 us (ss_cold) | 1.075 us | extracted | CI-f9fa0f8 |
| EN to VALID | EN rising 10 ns after a CLK edge, 10 MHz | none: 14 CLK edges after the one that launched EN | 1.391 us (every corner) | 1.391 us | extracted | CI-f9fa0f8 |
| OUT as VALID rises | 90 mV in, code 16 (untrimmed; ideal 1.12 V) | none | 1.1223 V (fs_cold); 1.1204 to 1.1213 V at the others | 1.1204 V | extracted | CI-f9fa0f8 |
| phase margin, auto-zero loop | unity gain through the X switch, 1 pF on OUT, R_src 1 kOhm and 10 Ohm | at least 55 deg | 67.40 deg (fs_cold) | 75.10 deg | extracted | CI-f9fa0f8 |
| phase margin, amplify loop | feedback factor ~0.11, 1 pF on OUT, R_src 1 kOhm and 10 Ohm | none (designed for 55 deg) | 63.79 deg (ff_hot) | 69.35 deg | extracted | CI-f9fa0f8 |
| auto-zero loop crossover | as above, at the worse R_src | none | least 4.00 MHz (ss_cold), most 8.18 MHz (fs_cold) | 5.89 MHz | extracted | CI-f9fa0f8 |
| OTA open-loop DC gain | OUT at 0.35, 0.4 and 1.2 V, the least | none (designed for 78 dB) | 72.16 dB (sf_hot); 79.25 dB at ff_hot | 88.47 dB | extracted | CI-f9fa0f8 |
| OTA gain x frequency at 1 MHz | amplify, 1 pF | none (designed for 40 to 60 MHz) | 31.3 MHz (ss_cold), 60.2 MHz (ff_hot) | 43.4 MHz | extracted | CI-f9fa0f8 |
| residual offset, input-referred | after auto-zero, never trimmed, 0 mV at 0.8 V common mode; \|mean\| + 3 sigma of 30 mismatch samples a corner | within +-0.6 mV | 0.378 mV (sf_hot: mean -0.206, sigma 0.057 mV) | 0.334 mV (mean -0.165, sigma 0.056 mV) | extracted | CI-f9fa0f8 |
| gain error after trim, each corner | 10 to 90 mV slope against 8, with the code that the trim procedure picked at 27 C and 1.8 V | within +-0.5 % (stretch +-0.25 %) | +0.084 % (sf_hot) | +0.014 % | extracted | CI-f9fa0f8 |
| gain error after trim, mismatch | as above, 20 mismatch samples at tt, each trimmed on its own | within +-0.2 % | +0.070 % (sample 14) | -0.068 to +0.070 % (the 20 samples) | extracted | CI-f9fa0f8 |
| trim code picked | trim at 27 C and 1.8 V | none | 17 at every corner and for the 20 samples | 17 | extracted | CI-f9fa0f8 |
| gain at codes 0 and 31 | 10 to 90 mV slope at 27 C and 1.8 V on each corner's process: the trim range | none | 8.359 and 7.735 (sf_hot); 8.350 and 7.729 (fs_cold) | 8.354 and 7.732 | extracted | CI-f9fa0f8 |
| trim step | gain change per code, from codes 0 and 31 | none (designed for 0.20 to 0.25 %) | 0.2493 % (ss_cold); least 0.2485 % (ff_hot, fs_cold) | 0.2488 % | extracted | CI-f9fa0f8 |
| gain at code 16 | 0 to 100 mV slope at 0.8 V common mode, untrimmed | 7.92 to 8.08 (tt) | | 8.0212 | extracted | CI-f9fa0f8 |
| gain at code 16 over common mode | 0 to 100 mV slope at 0.2 and 1.4 V common mode, untrimmed | 7.72 to 8.28 | 8.0266 (sf_hot); least 8.0166 (ff_hot, 0.2 V) | 8.0212 (0.2 V), 8.0212 (1.4 V) | extracted | CI-f9fa0f8 |
| linearity | OUT less its best straight line over 0 to 100 mV, at 0.2, 0.8 and 1.4 V common mode, the five corners | none | 0.119 mV at OUT, 14.9 uV at the input (sf_hot); 0.020 to 0.031 mV at the other corners | 0.024 mV at OUT | model | MODEL-65ae1a0 |
| gain change against source impedance | INP and INN each through 3, 10 and 30 kOhm against 1 kOhm, ss_cold; 10 and 30 kOhm at fs_cold and sf_hot | none (see limits of use) | -0.0135 % at 3 kOhm, -0.358 % at 10 kOhm, -5.97 % at 30 kOhm (ss_cold); -0.004 % and -1.44 % at most at 10 and 30 kOhm at fs_cold and sf_hot | | extracted (the model misses above 3 kOhm) | MODEL-65ae1a0 |
| noise, input-referred, per sample | an estimate: kT/C and .noise of each phase's connection, each connection counted once | at most 150 uV rms | 119.0 uV (ff_hot); 111.7 uV at sf_hot | 96.8 uV | model | CI-f9fa0f8 |
| model agreement | \|model - transistors\| at OUT, 50 mV in, code 16, model parameters from the corner's block runs | at most 0.8 mV | 0.042 mV (ff_hot) | 0.021 mV | model and extracted | CI-f9fa0f8 |
| active power | one conversion, all supply pins, sequencer included | at most 0.8 mW (tt) | | 0.2221 mW (VDDA 115.8 uA, VDDD 7.54 uA) | extracted, the routed sequencer as kit cells | CI-f9fa0f8 |
| power-down current | EN low, CLK running, all supply pins | at most 1 uA (ff_hot) | 0.176 uA (ff_hot: VDDA 0.040, VDDD 0.136 uA; 0.176 uA with GAIN high, a scratch run) | | extracted, the routed sequencer as kit cells | CI-f9fa0f8 |
| power-down current, clock stopped | EN low, CLK held low | none | 0.060 uA (ff_hot) | | extracted, the routed sequencer as kit cells | CI-f9fa0f8 |
| bias start-up | bias current within 1 % of its final value after EN, and after a 10 us supply ramp with EN high | at most 0.5 us | 0.350 us (tt); 0.380 us at ss_cold and 1.98 V | 0.350 us | extracted | CI-f9fa0f8 |
| droop over the read window | change of OUT from VALID's rise to 10 ns before its fall (100 us), 90 mV in | within +-0.72 mV | -0.496 mV (fs_cold); -0.012 mV at ff_hot | -0.488 mV | extracted | CI-f9fa0f8 |
| non-overlap gap of the phases | the shortest of P1E to P1 and P1B, P1 and P1B to P2 and P2B, P2 and P2B to P1E, each loaded by its switches | at least 1 ns | 1.410 ns (ff_hot); 1.118 ns at ss_cold and 1.98 V | 1.946 ns | schematic | CI-f9fa0f8 |
| sequencer against its model | self-checking bench of the RTL | 0 failures | 0 | | RTL (Icarus) | CI-f9fa0f8 |
| unknown outputs after reset | reset test | 0 | 0 | | RTL (Icarus) | CI-f9fa0f8 |
| setup slack, hold slack | the sequencer through the kit's stock OpenROAD flow, slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty, 5 % derate, 10 MHz | at least 0 ns | setup 67.933 ns, hold 0.183 ns | | routed netlist | CI-f9fa0f8 |
| route violations | the same flow, detailed routing | 0 | 0 | | routed netlist | CI-f9fa0f8 |

### Gain 4 (GAIN high)

Gain 4 is the same circuit with Cs_b's bottom plate held on VREF, at the trim code that the procedure picked in gain
8 (one code per die). Its rows are the project's own (architecture section 6), run in the same CI on the same
transients as gain 8's: the offset runs convert a second time in gain 4, the func decks twice more, the wake deck
wakes a second time, the trim bench's corner transient converts twice more at the picked code, the loop bench adds
gain 4's connection, the model bench its gain-4 terms. Every gain-4 conversion follows a GAIN change made while EN
was low.

| parameter | conditions | limit | worst | typical (tt) | source | run |
|---|---|---|---|---|---|---|
| wake-up time, gain 4 | EN rising to OUT within 0.1 % (0.72 mV) of its settled value, 180 mV in, 0.8 V common mode, code 16 | at most 2.5 us | 1.125 us (ss_cold) | 1.071 us | extracted | CI-f9fa0f8 |
| OUT as VALID rises, gain 4 | 180 mV in, code 16 (untrimmed; ideal 1.12 V) | none | 1.1223 V (fs_cold); 1.1204 to 1.1213 V at the others | 1.1204 V | extracted | CI-f9fa0f8 |
| phase margin, auto-zero loop, gain 4's connection | Cs_a on INP through 3 units, Cs_b on VREF through the NMOS unit, 1 pF on OUT, R_src 1 kOhm and 10 Ohm | at least 55 deg | 69.19 deg (fs_cold) | 76.39 deg | extracted | CI-f9fa0f8 |
| phase margin, amplify loop, gain 4's connection | as above, Cs_a on INN | none | 65.98 deg (ff_hot) | 71.15 deg | extracted | CI-f9fa0f8 |
| residual offset, input-referred, gain 4 | after auto-zero, never trimmed, 0 mV at 0.8 V common mode; \|mean\| + 3 sigma of 30 mismatch samples a corner (the same dice as gain 8's) | within +-1.2 mV (aim +-0.6 mV) | 0.757 mV (sf_hot: mean -0.412, sigma 0.115 mV); 0.678 at tt and 0.633 at ss_cold, over the aim | 0.678 mV (mean -0.340, sigma 0.113 mV) | extracted | CI-f9fa0f8 |
| offset at the ends of the common mode, gain 4 | 0 mV at 0.2 and 1.4 V common mode, code 16, the nominal die (design review R16) | none | -0.456 mV (sf_hot, 0.2 V); -0.396 mV at ss_cold | -0.386 mV (0.2 V), -0.382 mV (1.4 V) | extracted | CI-f9fa0f8 |
| gain error after trim, gain 4, each corner | 20 to 180 mV slope against 4, GAIN high, with the code that the trim procedure picked in gain 8 at 27 C and 1.8 V | within +-0.5 % | +0.087 % (sf_hot) | +0.012 % | extracted | CI-f9fa0f8 |
| gain error after trim, gain 4, mismatch | as above, 20 mismatch samples at tt, each trimmed on its own in gain 8 | within +-0.2 % | +0.078 % (sample 14) | -0.057 to +0.078 % (the 20 samples); gain 4 less gain 8 on the same die: sigma 0.011 %, -0.016 to +0.029 % | extracted | CI-f9fa0f8 |
| gain at code 16, gain 4 | 0 to 200 mV slope at 0.8 V common mode, untrimmed | 3.96 to 4.04 (tt) | | 4.0106 | extracted | CI-f9fa0f8 |
| gain at code 16 over common mode, gain 4 | 0 to 200 mV slope at 0.2 and 1.4 V common mode, untrimmed | 3.86 to 4.14 | 4.0131 (sf_hot, 0.2 V); least 4.0084 (ff_hot) | 4.0105 (0.2 V), 4.0106 (1.4 V) | extracted | CI-f9fa0f8 |
| noise, input-referred, per sample, gain 4 | the model's estimate, as gain 8's: the charge at X over Cs_a, OUT in amplify over the gain, in gain 4's connections (BB on VREF) | at most 300 uV rms (aim 200 uV) | 240.7 uV (ff_hot); 225.8 uV at sf_hot, over the aim | 196.0 uV | model | CI-f9fa0f8 |
| model agreement, gain 4 | \|model - transistors\| at OUT, 100 mV in, code 16 (printed; no row) | none | 0.075 mV (tt); 0.074 mV at sf_hot | 0.075 mV | model and extracted | CI-f9fa0f8 |
| BB's hold on VREF | the NMOS unit's on-resistance, gate at the supply, 0.4 V | none | 1.44 kOhm (ss_cold) | 1.20 kOhm | schematic | tg bench, branch of issue 13, 2026-12-26 |

In gain 4 the output's offset is gain 8's (the same charge on X, read through the same Cf), so at the input it
doubles, as does the noise: both are the same fraction of the doubled range. The gain-4 offset's aim of 0.6 mV and
the noise's aim of 200 uV are missed where gain 8's mean offset and noise are largest (signoff/pending: offset4_aim,
noise4_aim). Power, power-down current, droop and the phase gaps do not depend on GAIN: they were run in gain 8
(power-down current once with GAIN high: 0.176 uA at ff_hot, as in gain 8).

The noise row comes from the model (rotaz/model.py), an estimate: ngspice has no periodic noise analysis, so each
phase is frozen in its own connection and its .noise integrated. A conversion samples twice: P1E freezes the charge
on X, and your ADC reads OUT. The terms, in uV rms at the input, at 0.8 V common mode (run MODEL-65ae1a0, the
model bench's runs of `make model-uses` on the redesigned OTA; the row above is the CI's):

| corner | charge on X when P1E opens, over Cs | OUT in amplify, over the gain | kT/C of the bank's bridge node | noise per sample |
|---|---|---|---|---|
| tt | 84.1 | 47.8 | 0.6 | 96.8 |
| ss_cold | 55.3 | 36.5 | 0.5 | 66.2 |
| ff_hot | 103.7 | 58.4 | 0.7 | 119.0 |
| fs_cold | 79.5 | 44.2 | 0.6 | 91.0 |
| sf_hot | 95.5 | 57.6 | 0.7 | 111.5 |

Each connection is counted once. The INP source and its switches move X and B together through Cs and leave no
charge on X; the INN connection is in the amplify term. A sum that adds the voltage noise at X (times C_X / Cs) to
kT/Cs of the INP and of the INN connection counts those twice: it gives 145.4 / 122.4 / 166.6 / 137.2 / 169.9 uV
(tt / ss_cold / ff_hot / fs_cold / sf_hot, run MODEL-65ae1a0).

### Runs

| run | what was run | date |
|---|---|---|
| CI-f9fa0f8 | `.ci/run` on a clean clone of commit f9fa0f8 beside the project, with an empty HOME: `make all` (with `make flow`, the stock OpenROAD flow), then `make test` (pytest, then `signoff run` on signoff/rotaz.toml, rotaz_bias.toml and rotaz_ota.toml at the lock's five corners: SIGNOFF PASS on each, every row met (gain 8's and gain 4's), every planted fault caught, the lock check passed), on an 8-core machine, 1543 s of build and test | 2026-12-26 |
| CI-2066b4d | the same on commit 2066b4d, before gain 4: SIGNOFF PASS on each configuration, 1360 s of build and test; the figures that SHEET-65ae1a0 and MODEL-65ae1a0 are compared with | 2026-12-26 |
| SHEET-f261903 | `make datasheet-plots PLOTS="wake wake4 loop"` on commit f261903: `signoff sim signoff/rotaz.toml wake --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 3` and `signoff sim signoff/rotaz.toml loop --corner tt`, OTA and bias extracted; wake-up 1.0752 / 1.1506 / 1.0414 / 1.0547 / 1.0452 us, gain 4 1.0714 / 1.1246 / 1.0392 / 1.0510 / 1.0420 us (tt / ss_cold / ff_hot / fs_cold / sf_hot), as in CI-f9fa0f8; at tt pm_deg 75.10 deg (auto-zero, 10 Ohm; 77.5 at 1 kOhm), amplify 69.35 deg (10 Ohm; 73.9 at 1 kOhm), pm_az4_deg 76.39 (10 Ohm; 77.0 at 1 kOhm), auto-zero crossover 5.89 MHz, a0_db 88.47, gbw_mhz 43.37. Not the CI | 2026-12-26 |
| SHEET-65ae1a0 | `make datasheet-plots` on commit 65ae1a0: `signoff sim signoff/rotaz.toml wake --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 3` and `signoff sim signoff/rotaz.toml loop --corner tt`, OTA (redesigned, 9d2d72d) and bias extracted; wake-up 1.0742 / 1.1498 / 1.0395 / 1.0529 / 1.0439 us (tt / ss_cold / ff_hot / fs_cold / sf_hot), OUT as VALID rises 1.1201 / 1.1203 / 1.1200 / 1.1207 / 1.1203 V; at tt pm_deg 75.21 deg (auto-zero, 10 Ohm; 77.6 at 1 kOhm), amplify 69.33 deg (10 Ohm; 73.9 at 1 kOhm), auto-zero crossover 5.90 MHz, a0_db 88.47, gbw_mhz 43.37. Not the CI | 2026-12-26 |
| MODES-tt | `signoff sim signoff/rotaz.toml modes --corner tt -j 1` and `signoff sim signoff/rotaz.toml ramp --corner tt -j 1`, the macro with the sequencer as the kit's cells, schematic (the design note on mode changes on the gate-level macro) | 2026-12-25 |
| MODEL-65ae1a0 | `make model-uses` on commit 65ae1a0 (the model and benches of 8fb11f6), OTA (redesigned, 9d2d72d) and bias extracted: `signoff sim signoff/rotaz.toml model --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 3` at 0.2, 0.8 and 1.4 V common mode (made by `make model-linearity` on the same code just before the commit, and taken as they stood), then the model's linearity and gain at each code, its gain against source impedance at ss_cold with eight transistor runs of the macro at 1, 3, 10 and 30 kOhm, and the trim procedure on 400 model dice (seed 20261226); beside it, on 8b9c6a1 with the same rotaz/model_uses.py, the transistor check at fs_cold and sf_hot at 1, 10 and 30 kOhm (doc/model.md). Not the CI | 2026-12-26 |
| MODEL-2dbfdf5 | `make model-trim` on commit 2dbfdf5 (the model before 8fb11f6, the OTA before 9d2d72d; 400 model dice, seed 20261226), and the same dice under ten further noise seeds with both versions of step 3 (doc/notes/ci-time.md) | 2026-12-26 |

MODEL-65ae1a0 (and SHEET-65ae1a0, whose wake and loop curves SHEET-f261903 replaced) ran before the X switch and its
dummy became units of rotaz_tgx (commit 8fa5ac6) and before gain 4: the model's uses (the trim and source curves)
were not run again after them. The CI run's figures above are after both.

## Timing

The sequencer counts cycles of CLK: N_AZ = 8 cycles of auto-zero, N_AMP = 5 of amplify before VALID, and
N_VALID = 1000 cycles of VALID (parameters of the sequencer, fixed in the macro). At 10 MHz:

```
CLK edge   E0   E1                        E9              E14                      E1014
CLK       _/\_/\_/\_/\_/\_/\_/\_/\_/\_/\_/\_/\_/\_/\_/\_/\_/\_ ... _/\_/\_/\_/\_/\_/\_/\_/\_
EN        __/--------------------------------------------------- ... --------------------\___
BIAS_EN   _______/---------------------------------------------- ... --------------------\___
PH        ___________________________________/------------------ ... --------------------\___
VALID     ___________________________________________________/-- ... ---------\_____________
OUT       VCM (held)  | VCM + offset |  -> VREF + 8 (INP - INN)  | held: read it here | held
TRIM      ==stable===X    free (a new code waits for the next conversion)
INP       ==========steady until E9 (sampled)==X  free
INN                           steady from E9 until you have read OUT
          |<- 90 ns->|<----- 800 ns ------>|<----- 500 ns ---->|<------- 100 us ------->|
```

| event | when | what you do |
|---|---|---|
| EN rises | just after a CLK rising edge (E0): drive EN from a register clocked by CLK | set TRIM and the inputs first |
| E1: the first edge after EN | the next CLK rising edge, 90 ns after EN in the benches; the clock gate lets it through | TRIM is sampled here: hold it steady through E1 |
| auto-zero | E1 to E9, 800 ns; the bias starts within 0.13 to 0.35 us (0.38 us at ss_cold and 1.98 V) | hold INP steady: Cs takes it until E9 |
| amplify | from E9 (890 ns after EN): Cs switches from INP to INN | hold INN steady: OUT follows it, with gain -8, until EN falls |
| OUT settled | 1.04 to 1.15 us after EN at the five corners (the wake-up row) | nothing |
| VALID rises | E14, 1.391 us after EN in the benches | sample OUT |
| VALID falls | E1014, 100 us after it rose | read OUT before this; after it OUT is still driven, but not characterised |
| EN falls | any time: VALID, PH and BIAS_EN clear at once, without a clock edge; OUT returns to VCM | keep EN low 300 ns or more before the next conversion (the shortest the benches ran) |

### The read window

VALID stays high for 1000 cycles (100 us at 10 MHz). During the window the summing node X floats, and leakage
into it moves OUT by I / Cf; the sequencer drops VALID so that no reading older than the window is flagged valid.
The droop bench reads OUT as VALID rises and 10 ns before it falls, 90 mV in:

| corner | change of OUT over the window | input-referred | source | run |
|---|---|---|---|---|
| tt | -0.488 mV | -61.0 uV | extracted | CI-f9fa0f8 |
| ss_cold | -0.264 mV | -33.0 uV | extracted | CI-f9fa0f8 |
| ff_hot | -0.012 mV | -1.5 uV | extracted | CI-f9fa0f8 |
| fs_cold | -0.496 mV | -62.0 uV | extracted | CI-f9fa0f8 |
| sf_hot | -0.407 mV | -50.9 uV | extracted | CI-f9fa0f8 |

At the cold and typical corners, where nothing leaks, the OTA's internal bias hold still settles in the first 10 us
of the window and moves OUT downwards (design note *droop: the bench read ngspice's gmin as leakage at X*); at 85 C
the junctions on X leak too. The X switch's off PMOS was the largest leak at fs, 1.62 V, 85 C (-1.73 mV over the
window, a crossing outside CI); its unit now has a longer PMOS and that crossing reads -0.24 mV (design note *Droop
at fs, 1.62 V, 85 C*). Every corner stays inside the 0.72 mV band of a 90 mV reading; read OUT early in the window
if you can.

### RSTN

RSTN clears the sequencer asynchronously while it is low and is released through two flops clocked by CLK.

| case | what happens | what you do |
|---|---|---|
| power-up | with RSTN low the outputs stay low and no bias flows, even with EN high (a 10 us supply ramp with EN tied high and RSTN held low until 1 us after it: BIAS_EN peaked at 0.147 V, VDDA drew 0.005 uA, run MODES-tt) | hold RSTN low until VDDA and VDDD are both up |
| release | two CLK rising edges after RSTN rises the reset is released; with EN high a conversion starts at the third | keep CLK running while you release RSTN; raise EN after those two edges, or expect the conversion to start late |
| RSTN low mid-conversion | the conversion is dropped; if EN stays high a new one starts after the release, with a whole auto-zero (VALID 1.55 us after the release, OUT then 1.1202 V for 90 mV, run MODES-tt) | read nothing from the dropped conversion |

### CLK

| case | what happens |
|---|---|
| EN high | CLK must run at 10 MHz: every time above is a count of its cycles; no other frequency was run |
| EN low | CLK may run or stop (low). The sequencer's clock is gated, so with the reset released no flop toggles; the clock gate's own toggling costs 0.12 uA at ff_hot (0.176 uA running, 0.060 uA stopped, run CI-f9fa0f8) |
| restart | with CLK stopped, EN may rise before the clock restarts; the conversion then starts with a whole auto-zero, never with a stale VALID (sequencer bench, run CI-f9fa0f8) |

### TRIM

The sequencer copies TRIM[4:0] at E1, the first clock edge of a conversion, and holds the copy until EN falls;
in power-down the bank sits at code 0. A change of TRIM while EN is high takes effect at the next conversion
(sequencer bench). In the benches TRIM moves only while EN is low, settled 200 ns before EN rises. The code
comes from the production trim procedure below; the gain rows show that one code, picked at 27 C and 1.8 V, holds
the gain within 0.084 % of 8 over the five corners, and within 0.070 % over 20 mismatch samples at tt; the same code
holds gain 4 within 0.087 % of 4 and 0.078 % (rows gain4 and gain4_mc, run CI-f9fa0f8).

### GAIN

GAIN selects the gain: low for 8, high for 4. The sequencer passes it to the core (G4) through a latch that is
open while the sequencer is off, so in power-down the core follows GAIN at once, with no clock edge (1.05 ns in the
modes bench), and Cs_b's bottom plate already rests in the selected mode's position when EN rises. The latch
closes at the conversion's first clock edge (E1) and holds the gain until EN falls: a change of GAIN while EN is
high waits for the next conversion (sequencer bench; modes bench, GAIN rising mid auto-zero: the conversion stays in
gain 8). Change GAIN while EN is low, as the benches do. The latch is not timed by the flow's static timing (its
enable is a register's output, not a clock): it closes 0.52 to 1.48 ns after CLK at E1, so a GAIN change within
about 2 ns after E1 may be taken into that conversion instead of waiting (design note *The sequencer's gain select*).

## Production trim procedure

The procedure is product Python (module `rotaz.trim`). It knows nothing of simulators: your tester gives it a
function that sets TRIM and the input, makes conversions (EN up, OUT read by the ADC while VALID is high, EN down)
and returns OUT. Run it once per die at 27 C and 1.8 V with GAIN low (gain 8), and store the code it returns; ROTAZ
then holds it over supply and temperature, and in gain 4 too: store one code per die, not one per gain. With GAIN
high the same code gives 4 within gain 8's trimmed error plus the mismatch of Cs_a (half of Cs's units, interleaved
with the other half) against Cs, which no code moves: about 0.011 % sigma from the kit's MIM mismatch, and 0.011 %
over the 20 mismatch samples of the sign-off run (gain 4 less gain 8 on the same die, -0.016 to +0.029 %). Over the
five corners the gain-4 slope at the picked code stayed within 0.087 % of 4 (run CI-f9fa0f8; design note *Trim in
gain 4*).

| step | what the procedure does |
|---|---|
| 1 | at codes 0 and 31, convert 10 mV and 90 mV (0.8 V common mode in the benches), each point the mean of N conversions; slope G = (OUT(90 mV) - OUT(10 mV)) / 80 mV |
| 2 | 1/G is linear in the code (a higher code adds feedback capacitance and lowers the gain): interpolate the code where 1/G = 1/8 and take the nearest |
| 3 | measure that code and its neighbour on the side of the interpolated code (clipped to 0..31) the same way; while every slope measured in this step is above 8, measure the next higher code, while every one is below 8, the next lower, until two slopes straddle 8 or the range ends; keep the code whose slope is nearest 8. Since the gain falls with the code, this is the code nearest 8 of all |
| result | the code, its slope, the interpolated code and the step per code; it fails if a slope has the wrong sign or 1/G does not rise with the code |

| parameter | value |
|---|---|
| N, conversions averaged per measured point | 32 (rotaz.trim.N_DEFAULT): with the model's 119.0 uV per conversion (ff_hot, the worst of the five corners), 400 model dice trimmed with N = 32 kept 99.7 % of their gains within 0.133 % of 8 (0.108 % without noise) and the worst within 0.157 % (two dice one code off); N = 16 gave 0.208 % at worst, N = 1 0.515 % (run MODEL-65ae1a0, seed 20261226). On the earlier model's dice (run MODEL-2dbfdf5) under ten further noise seeds, 14 of 4000 trims at N = 32 missed the best code by one, the worst 0.197 %, against 16 and 0.192 % with the earlier step 3 (both neighbours; doc/notes/ci-time.md) |
| conversions per die | 8 N, 2 N more for each further code of step 3 (8.7 N on average over those 4000 trims at N = 32), 6 N when step 3 stays at code 0 or 31 |
| quantisation | +-half a step: +-0.125 % with the 0.249 % step |
| codes picked in the sign-off runs | 17 at every corner and for the 20 mismatch samples (run CI-f9fa0f8; in the CI of 2066b4d, before Cs was split in halves, sample 11 of a different draw took 18) |

In simulation a conversion has no noise, so the sign-off bench runs the procedure with one conversion a point; on
silicon each point carries the noise of its N conversions (see the noise row).

## Limits of use

| limit | what holds | what was not run |
|---|---|---|
| input common mode | 0.2 to 1.4 V: the untrimmed gain at code 16 is 8.0166 to 8.0266 at 0.2 and 1.4 V over the corners, against 8.0212 at 0.8 V (run CI-f9fa0f8) | offset, trim, wake-up and droop only at 0.8 V |
| differential input | 0 to 100 mV in gain 8, 0 to 200 mV in gain 4, INP above INN: OUT 0.4 to 1.2 V | negative inputs, inputs over 100 mV (OUT leaves the range where the OTA's gain was checked, 0.35 to 1.2 V) |
| source impedance | 1 kOhm on each of INP and INN in every transient bench, 10 Ohm and 1 kOhm in the loop bench; at ss_cold, INP and INN each through 3, 10 and 30 kOhm, the gain moved by -0.0135, -0.358 and -5.97 % from its value at 1 kOhm (transistors, run MODEL-65ae1a0); at fs_cold and sf_hot by at most -0.004 % at 10 kOhm and -1.44 % at 30 kOhm. Keep each source at or below 3 kOhm if the gain must stay within 0.02 % of its trimmed value, and at or below 10 kOhm to keep the gain rows (+-0.5 % with the 0.084 % trimmed worst). Trim with the source you will use. The model's source term misses the transistors above 3 kOhm (at 10 kOhm it gives -0.026 %): use the transistor figures | other source impedances on transistors; a source with a capacitance of its own (INP and INN each charge Cs, 3.44 pF, at every conversion) |
| references | VCM and VREF from 1 kOhm in every transient bench: the characteristics hold there. Their source impedance sets the loops' phase margin (VCM is the OTA's input; in gain 4 VREF also holds Cs_b): with each of VCM and VREF at 10 Ohm to 10 kOhm, at ff_hot, fs_cold and sf_hot, both loops kept at least 65.1 deg (auto-zero) and 60.8 deg (amplify) in both gains (loop bench copies, design note *Gain 4: the phase generator's P1B/P2B and the loops*). Drive each from at most 10 kOhm, and from 1 kOhm or less for the figures above | their settling behind more than 1 kOhm; their currents, which were not characterised: treat them as loads that take charge at every phase change |
| GAIN | changed only while EN is low (see Timing) | GAIN changed within 2 ns after a conversion's first clock edge (the latch is not timed: it may then take the change) |
| load on OUT | a 1 pF that stays on OUT, as in every bench. A sampling capacitor switched onto OUT pulls OUT away, and OUT must settle again before the sample is taken: a 1 pF, discharged to 0 V, switched onto OUT through 200 Ohm 100 ns after VALID rises and sampled 100 ns after the switch closed read outside the wake-up row's 0.72 mV band (a scratch run at tt, ss_cold and ff_hot, gain 8, 90 mV in, with 50 fF of wiring on OUT): this case fails. Keep the 1 pF on OUT, or let your sampler track OUT until OUT has settled again | the track time that a switched sampler needs: not characterised |
| read window | 100 us from VALID's rise; OUT moves by at most 0.496 mV (fs_cold) over it at the five corners, against the 0.72 mV of the 0.1 % band (run CI-f9fa0f8) | OUT after VALID falls (EN still high) |
| supply and temperature | 1.62 to 1.98 V, -40 to 85 C: the five corners, and the crossings outside CI | VDDA and VDDD at different levels; supply ramps other than 10 us at tt with RSTN low |
| clock | 10 MHz, EN launched from a CLK register | other frequencies; EN rising at other points of the cycle in the analog benches (the sequencer bench covers 2 ns after an edge) |
| noise | an estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so every transient figure is noiseless and the noise figures come from .noise of each phase's connection and kT/C | a periodic noise analysis; noise on silicon |
| mismatch | offset over 30 samples at each corner, gain after trim over 20 samples at tt | mismatch at the other rows |
| layout | the OTA and the bias are drawn and extracted with capacitance only; the switches, phase generator, trim bank and the capacitor arrays are schematics with estimated wire loads | wire resistance; the capacitor arrays' own layout; the macro's top level |

## Curves

![Wake-up at the five corners](plot_wake.png)

*Wake-up:* OUT against the time from EN at tt, ss_cold, ff_hot, fs_cold and sf_hot, 90 mV in; below, OUT less
its settled value with the 0.72 mV band, VALID's rise (dashed) and the last exit from the band (dotted). Run
SHEET-f261903, extracted.

![Wake-up in gain 4 at the five corners](plot_wake4.png)

*Wake-up in gain 4:* the same wake bench's second wake-up, GAIN raised while EN was low, 180 mV in (OUT again 0.72 V
above VREF, the same 0.72 mV band). The kick at about 0.1 us is the bias and the OTA starting, with OUT and X still
held at VCM; the step at 0.9 us is the change to amplify. Run SHEET-f261903, extracted.

![Loop gain of both phases](plot_loop.png)

*Loop gain:* magnitude and phase of the auto-zero and amplify loops at tt, the input source at 1 kOhm and at 10 Ohm,
with each crossover and phase margin (the row takes the worse source), in gain 8's connection; gain 4's (row pm_az4)
is printed by the same run, not drawn: 76.4 deg (10 Ohm) and 77.0 deg (1 kOhm) at tt. Run SHEET-f261903, extracted.

![Gain against trim code, and linearity](plot_trim.png)

*Gain against trim code and linearity:* the model's gain at each code 0..31 at the five corners (they lie within
0.12 % of each other, a step of 0.250 % at each), and OUT less its best straight line over 0 to 100 mV at 0.2, 0.8
and 1.4 V common mode (the three common modes fall on one curve at each corner, within 2.4 uV at ss_cold). sf_hot,
whose OTA has the least gain (80 dB), bows most: 0.119 mV at OUT at 100 mV; its corners at 50 and 75 mV are the
model's, which interpolates the OTA's offset between eight output levels. The model's bow was 13 to 22 % short of
the transistors' at 50 mV on the earlier OTA (doc/model.md). Model, run MODEL-65ae1a0.

![Gain error against source impedance](plot_source.png)

*Gain error against source impedance:* at ss_cold with INP and INN each through 10 Ohm to 10 kOhm, the model
(against 10 Ohm), and the transistors at 1, 3, 10 and 30 kOhm (against 1 kOhm, the least a transistor run has).
Above 3 kOhm the model misses: at the change to amplify the Z plate's 0.5 V step kicks X by about 0.18 V while Cs's
bottom plate, behind the source, does not hold, and X recovers through the source, which the model's equations
do not yet have. ss_cold is the worst corner for it: the transistors at fs_cold and sf_hot lost at most 0.004 % at
10 kOhm and 1.44 % at 30 kOhm (not drawn). Model and extracted, run MODEL-65ae1a0.

`make datasheet-plots` runs the two benches into build/plots/ and draws the four plots with
scripts/datasheet_plots.py (matplotlib); a missing or garbled input fails it, and no plot is drawn from it.

## Layouts

The OTA and the bias are drawn, each by a short Magic script that places the kit's device generators and wires
them; both pass DRC and LVS (run CI-f9fa0f8) and every bench simulates them extracted. The pictures are drawn from
the GDS (`make layout-png`).

| block | size | wiring (extracted) | how it is drawn |
|---|---|---|---|
| OTA | 117.2 x 65.5 um (7677 um2) | 1435 fF | input pair A B B A / B A A B with its cascodes in a p-tap ring; PMOS mirror dummy A B B A A B B A dummy in an n-tap ring; Cc and Cc_AZ as MIM over the cell |
| bias | 35.5 x 14.6 um (517 um2) | 88 fF | the matched NMOS row, A B B A PMOS mirror, dummies at both ends |

![OTA layout](layout_rotaz_ota.png)

![Bias layout](layout_rotaz_bias.png)
