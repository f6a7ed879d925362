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

RESULTS_TABLE

## Use

    make sim     # one conversion of 50 mV at typical: prints OUT as VALID rises and the wake-up time
    make test    # pytest, then `signoff run` on each configuration in signoff/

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
