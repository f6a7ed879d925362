ROTAZ design review
===================

The plan of ROTAZ (the ROTAZ plan) was reviewed before design work, in one round, by reviewers who had no part
in it and read only the ROTAZ specification, its limits and the plan. Their findings R1 to R10 were fixed in the
plan before design work. A second reading of the plan (nothing simulated) added one more case, S1. A second round,
by one reviewer who had the plan's section 5 and the first circuit's figures, added R11 to R15. The plan's section 6
(gain 4) was reviewed before its design work: R16 to R20. A review of the
signed-off design at corners beyond the lock's three added R21, and one of the datasheet R22. The cases D1 to D13
were found in design work on this circuit, by its own benches; each has a note in doc/notes/.

This table keeps each case with the test or run that covers it, and whether that test exists now. Unless a row
says otherwise, its figures come from one set of runs, on commit 306d236 (the OTA and the bias extracted,
capacitance only; the other cells schematic), 2026-12-25, with the commands of doc/notes/layout-ota.md:
``signoff sim signoff/rotaz.toml BENCH --corner tt,ss_cold,ff_hot --samples 0``, the offset bench with
``--samples 10``. Figures at the crossings of the corners come from doc/notes/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Case
     - Failing case (in short)
     - Severity
     - Fix (as built)
     - Test or run, and whether it exists
   * - R1
     - Auto-zero loop: the X switch and the summing-node capacitance C_X (~4 pF) put a pole inside the
       unity-gain loop; a minimum switch gives 22 to 33 deg of phase margin.
     - Fatal
     - Cc_AZ (12 MIM units, ~10.3 pF, ~8.6 x Cc) joins N1 through its own resistor and switch while AZ and EN
       are high; X switch of 4 low-Vt unit TGs (~1.7 kOhm at 0.9 V at ss_cold); auto-zero crossover 3.2 to
       7.8 MHz at the three corners (3.4 to 9.4 MHz at the crossings).
     - Loop bench (pm_deg, row pm_az) at every corner, switches as transistors, loop broken at the OTA output
       before the X switch, real bias: exists (62.9 to 71.2 deg; 58.7 deg at the crossing ss_cold_rclow).
       With the five locked corners and S1's redesign (commit 9d2d72d; loop bench on e2432eb, 2026-12-26):
       67.2 to 82.7 deg (fs_cold the least); at the 14 skewed crossings 65.8 to 83.0 deg (fs_lv_hot_rclow the
       least; doc/notes/crossings.md). The auto-zero step transient (benches/azstep.sp, outside CI): rerun on
       the redesigned OTA at tt, ss_cold, ff_hot, fs_cold and sf_hot, OTA and bias extracted (e2432eb,
       2026-12-26): no overshoot of X at any corner (65.8 % and ringing at fs_cold on the OTA before the
       redesign); 3.2 to 11.4 % of the step left after 100 ns and 0.010 to 0.85 % after 300 ns, ss_cold the
       slowest, a tail of 35 to 77 ns that follows Cc_AZ's zero (doc/notes/r1-az-step.md).
   * - R2
     - Auto-zero noise is set by the Miller capacitor, ~2 gamma (1 + gm3/gm1) kT/Cc at X: over 150 uV at ff_hot
       with Cc alone.
     - Fatal at ff_hot
     - Cc_AZ of R1 during auto-zero; R11's redesign.
     - The noise bench (.noise of each phase's connection) at every corner: exists (see R11). model.noise_uv
       (row noise) at every corner from the model bench: exists (99.7 / 66.3 / 118.5 uV, tt / ss_cold /
       ff_hot, on the signed-off design; 96.8 / 65.5 / 119.0 / 91.4 / 111.7 uV at the five corners in the CI run
       of 2066b4d), with the integrated auto-zero noise at X printed beside 2 gamma (1 + gm3/gm1) kT / (Cc +
       Cc_AZ): 112.1 / 93.7 / 122.1 against 25.7 / 21.8 / 29.5 uV; the formula leaves out the X switch, the
       loop's peaking near the X pole, the second stage and the sources (doc/model.md). The unit test of kT/C
       of 1 pF at 300 K (64.4 uV): exists (tests/test_model.py).
   * - R3
     - Offset: X frozen with OUT at 0.9 V and read with OUT at 0.4 V moves by 0.5 V / A0, x C_X / Cs at the
       input: 0.117 mV at 74 dB.
     - Serious
     - A0 >= 78 dB over OUT 0.35 to 1.2 V (two-stage OTA with a cascoded input pair; restated by R14).
     - Loop bench prints A0 at OUT = 0.35, 0.4 and 1.2 V at every corner: exists (79.2 dB at ff_hot, the
       lowest of the first three corners; 72.2 dB at sf_hot, under the 78 dB budget, listed as ota_a0; 74.4 dB
       at the crossing fs_lv_hot_rclow). The offset row at every corner: exists (the worst of mean -+ 3 sigma
       0.366 mV over 30 samples at sf_hot, CI run of 2066b4d).
   * - R4
     - Offset: the auto-zero settling residual enters the offset 1:1 (x 1.17); the wake budget let it be 0.1 mV.
     - Serious
     - N_AZ = 8 cycles (800 ns) at 10 MHz; auto-zero starts from the VCM-held state (R5); the OTA's start no
       longer dives (doc/notes/ota-startup-dive-ccaz.md, ota-az-settling-ss.md).
     - Offset with N_AZ = 6, 8 and 10, outside CI (scripts/r4_naz.sh): rerun on the redesigned OTA at ss_cold
       and fs_cold, 10 samples each, OTA and bias extracted in the script's copies (e2432eb, 2026-12-26): the
       row is met with all three (ss_cold 0.495 / 0.330 / 0.336 mV, fs_cold 0.278 / 0.278 / 0.280 mV); the
       residual at N_AZ = 8 (against 10) is 8 to 33 uV at ss_cold, over the plan's 10 uV aim, and under 2 uV at
       fs_cold (doc/notes/r4-auto-zero-residual.md, with the first circuit's record). The offset row at
       ss_cold: exists (mean -0.208 mV, sigma 0.046 mV over 10 samples).
   * - R5
     - Wake-up: OUT pulled to VSSA in power-down makes auto-zero slew 0.9 V at the reduced auto-zero slew rate.
     - Minor
     - OUT and X held at VCM by one unit switch each while BIAS_EN is low.
     - Wake bench from the VCM-held start at every corner: exists (1.038 to 1.151 us; 1.011 to 1.104 us at the
       crossings).
   * - R6
     - Sequencer: power-down and restart needed a clock edge; the power-up state was undefined.
     - Serious
     - State and outputs clear asynchronously while EN or the synchronised reset is low; RSTN released through
       two flops; illegal codes to OFF; TRIM sampled at conversion start; clock gate (kit cell) on
       EN or an unreleased reset.
     - Seq bench (rows seq_bench, seq_reset): exists. The pdn bench prints the clock-stopped current beside the
       row: exists. Gate-level macro runs with EN dropped mid-amplify, RSTN mid-conversion and a supply ramp
       (benches/modes.sp, benches/ramp.sp, outside CI): rerun on the redesigned OTA with the routed sequencer
       at tt, fs_cold and sf_hot, OTA and bias extracted (e2432eb, 2026-12-26): as designed at all three
       (with EN low and no clock VALID at most 0.16 mV and 7 to 15 nA in all; after the RSTN pulse VALID at
       5.551 us, OUT 1.1202 to 1.1206 V; during the ramp nothing above 0.2 V while RSTN is low, first VALID at
       12.551 us), recorded in doc/notes/r6-mode-changes.md with the first circuit's record. Not run at
       ss_cold and ff_hot.
   * - R7
     - Power-down judged on a netlist without the clock tree: a clock buffer and the gate's internals take most
       of the sequencer's 0.4 uA at ff_hot.
     - Serious
     - The ungated clock drives only the clock-gate cell (scripts/seq_netlist.py refuses any other load);
       power and pdn move to the routed netlist once the flow exists.
     - pdn at ff_hot with VDDA and VDDD printed apart, on the flow's routed netlist (clock tree, port buffers,
       tap and fill cells, each net's wire capacitance from the flow's SPEF): exists (0.0157 / 0.1300 uA,
       0.146 uA in all; 0.119 uA on the synthesised netlist before; doc/notes/flow-sequencer.md). With S1's lvt
       PMOS (R21): 0.0398 / 0.1294 uA, 0.169 uA (CI run of 2066b4d).
   * - R8
     - Trim procedure: one conversion per point moves the slope by ~0.18% on silicon; simulation is noiseless.
     - Serious (product)
     - Each point averages N conversions (a parameter of the procedure); the chosen code and its neighbour on
       the interpolated side are measured, and further codes until two slopes straddle 8.
     - Python test of the procedure over many synthetic dice with Gaussian noise, at N = 1 and the default N:
       exists (tests/test_trim.py). The procedure on 400 model dice with the model's 118.5 uV a conversion
       (``make model-trim``, outside CI): worst trimmed gain error 0.559 % at N = 1, 0.217 % at N = 16, 0.104 %
       at N = 32, as without noise; N_DEFAULT is now 32, sized from the model's noise (doc/model.md). With the
       step 3 of commit 2dbfdf5 (one neighbour, then on until 8 is straddled): 0.508 %, 0.215 % and 0.164 % (one
       die one code off; 99.7 % within 0.104 %), and over ten more noise seeds as many dice one code off as before.
       On the redesigned OTA and the new model (run MODEL-65ae1a0, 119.0 uV): 0.515 %, 0.208 % and 0.157 % at
       N = 1, 16 and 32; 99.7 % within 0.133 % at N = 32 (two dice one code off).
   * - R9
     - CI time: trim searches were counted as one run each; ~24 min before power, pdn and the flow.
     - Serious
     - Conversions counted; two conversions in one transient where a bench needs two inputs (func, trim steps).
     - The whole signoff run timed, with each bench's CPU time in the README: exists (README).
   * - R10
     - The limits file did not say where gain_mc runs.
     - Not a circuit fault
     - The locked row says corners = ["tt"]; the row gain holds the other corners.
     - The run's report lists gain_mc at tt with 20 samples: exists.
   * - S1
     - The held output droops through leakage at the floating X while VALID stays high; a host that reads the
       level long after VALID's rise gets a drifted value.
     - Serious (product)
     - The sequencer drops VALID after N_VALID = 1000 cycles (100 us at 10 MHz) in a state that keeps the
       output but flags it stale; the datasheet states the read window.
     - Droop bench at ff_hot (row droop, the project's own, +-0.72 mV over the window): exists (0.433 mV;
       -0.504 mV at the crossing ss_cold_rclow on 306d236; at the skewed crossings of e2432eb it misses at fs,
       1.62 V, 85 C: -1.734 mV, see D13); the seq bench checks the window's expiry: exists.
   * - R11
     - Sampled noise at X about twice the noise row: 243 uV at X at ff_hot on the first circuit, about 275 uV at
       the input against 150 uV; the bias's noise reaches OUT through the sink.
     - Fatal for the noise row
     - VBN held inside the OTA (VBNF: a start-up switch, then a 7 to 98 MOhm MOS resistor, D10) for the tail,
       sink and cascode bias; twice the input pair and Cc; auto-zero crossover 3.2 to 7.8 MHz
       (doc/notes/noise-redesign.md, ota-vbn-hold-startup.md).
     - The noise bench at every corner: exists. total_uv 148.6 / 119.4 / 165.8 uV (tt / ss_cold / ff_hot)
       against the plan's aim of 120 uV, after three recorded attempts; it stays listed (noise_total). The
       noise row, from the model (each connection counted once): exists, 118.5 uV at ff_hot (see R2).
   * - R12
     - The model's offset needs the net charge of the X switch and its dummy (~14 fC would stay on X without
       the dummy; the window is 0.34 fC).
     - Serious (model row)
     - A block run of the core on real P1E and P2 edges from its phase generator, the transistor OTA on OUT,
       sensing the charge of every device on X (the bench fails if one is not sensed), read by the model.
     - The model bench at every corner: exists. Net charge left on X 0.257 / 0.226 / 0.245 fC (vos_charge
       -0.075 / -0.056 / -0.084 mV); the model's vos -0.219 / -0.220 / -0.189 mV beside the offset bench's
       means -0.207 / -0.208 / -0.165 mV (10 samples); row model \|model - transistors\| 0.084 / 0.101 / 0.112
       mV against 0.8 mV (doc/model.md, doc/notes/model-agreement.md).
   * - R13
     - Power-down has no room for a clock port buffer; the pdn bench powered its own clock-stopping AND gate
       from the macro's VDDD.
     - Serious (pdn)
     - VDDA brought to 0.016 uA at ff_hot (D4); the bench's AND gate on its own supply (vdd_host); the
       ungated clock stays bare (the netlist writer refuses a load on it).
     - pdn with VDDA and VDDD apart, on the routed netlist: exists (0.0157 / 0.1300 uA, 0.146 uA at ff_hot).
       The flow bench fails on any cell but the clock gate on the ungated clock net: exists (none; the net is
       2.4 um of met2, 0.25 fF), with a planted port buffer on it (fault flow_clk_port_buffer).
   * - R14
     - A0 >= 78 dB costs 0.071 mV of offset and 0.117% of gain.
     - Minor
     - Budgets restated in the plan.
     - The offset and gain rows at every corner: exist.
   * - R15
     - The CI-time count was short by half (trim 276 conversions, droop one 100 us transient, the flow).
     - Minor
     - Restated in the plan.
     - The README's CPU table from the CI run: exists.
   * - R16
     - Gain 4 (architecture section 6, reviewed before design work): a g4 sampled with TRIM is cleared in
       power-down, so BB rests on INP and swings to its gain-4 level at the first clock edge, as the hold on X
       and OUT releases: 60 to 200 mV kicks on X and OUT, 0.08 to 0.46 mV more auto-zero residual at the gain-4
       input at ss_cold (the review's estimate).
     - Serious (offset4, wake4)
     - The sequencer's g4 comes from a kit latch (dlxtn_1) open while bias_en is low: it follows GAIN in OFF with
       no clock edge and closes at the conversion's first edge with its output equal to its input; a change while
       EN is high waits (doc/notes/seq-gain-select.md). Static timing does not check the latch (pending:
       seq_gain_latch_timing); the datasheet asks GAIN to change only while EN is low.
     - Seq bench (rows seq_bench, seq_reset): g4 against the model in every comparison, GAIN changed with EN low
       (clock running and stopped), with EN rising, mid-conversion, around illegal codes and resets; exists (0
       failures, 0 unknown outputs, run CI-f9fa0f8). Planted fault seq_g4_cleared_in_off (the slip above): caught
       (40742 failures). The modes bench (outside CI, routed sequencer, tt): G4 1.05 ns after GAIN in power-down,
       BB at 0.400 V, a GAIN rise mid auto-zero waits (OUT 1.1204 V, gain 8). The func decks print the gain-4
       offset at 0.2 and 1.4 V common mode, GAIN raised while EN is low: -0.456 to +0.041 mV on the nominal die
       at the five corners (sf_hot the largest), and every gain-4 conversion of the offset, func and wake decks
       follows a GAIN change in power-down: exist (run CI-f9fa0f8).
   * - R17
     - BB on VCM in gain 4 puts the OTA's non-inverting input inside its own loop through Cs_b and VCM's source:
       about 4 deg less phase margin at ff_hot with 1 kOhm, 32 deg less behind 10 kOhm (the review's estimate).
     - Serious (pm_az4)
     - BB holds on VREF through one NMOS unit (lvt W=1 L=0.15, gate G4: 1.20 kOhm at tt, 1.44 kOhm at ss_cold,
       tg bench); BB never goes to VCM. The datasheet states the source impedance of VCM and VREF.
     - Loop bench in gain 4's connection (row pm_az4, every corner): exists, 69.19 deg at fs_cold the least
       (76.39 at tt; amplify in gain 4 65.98 deg at ff_hot the least; run CI-f9fa0f8). Source-impedance study
       (doc/notes/gain4-loops.md, outside CI, ff_hot, fs_cold, sf_hot): with BB on VREF both loops keep at least
       65.1 deg (auto-zero) and 60.8 deg (amplify) in both gains with VCM and VREF each at 10 Ohm to 10 kOhm; BB
       on VCM, for the record: 66.5 deg against 70.3 at ff_hot with 1 kOhm (3.8 deg lost), 51.5 deg against 68.3
       behind 10 kOhm (16.8 deg lost, under the row).
   * - R18
     - The drawn macro would be checked only by its wake-up: wiring between leaves lands on X (about 1 mV at the
       gain-4 output per fF to a phase line, 0.3 mV per fF to OUT).
     - Serious (offset, gain)
     - Planned for the whole macro drawn (architecture section 7): the extracted macro runs wake, offset and
       func_tt / func4_tt at tt in CI, X's coupling listed from the extraction, a met5 shield over X and the array.
     - Not built: the macro's top level is not drawn yet (section 7 is the next step of the plan); until then the
       benches carry estimated wire loads on X, B, BB, Z, OUT and the phase lines.
   * - R19
     - VSSA and VSSD both tap the substrate, so the top's LVS would short them.
     - Serious (LVS)
     - Planned for the whole macro drawn (architecture section 7): the sequencer under the kit's
       substrate-separation marker, the benches join the grounds through the substrate resistance.
     - Not built: the macro's top level is not drawn yet.
   * - R20
     - Gain 4's rows as benches of their own, with the extracted macro, would take CI to about 48 minutes.
     - Serious (CI)
     - Gain 4 rides on transients that run anyway: a second conversion in each offset run, two in the func decks,
       a second wake-up in the wake deck, two conversions at the picked code in the trim bench's corner transient,
       gain 4's connection in the loop bench, gain-4 block runs in the model bench. One exception, measured: the
       model bench's gain-4 comparison is a transient of its own, cheaper than a second conversion after a
       power-down at its tolerances (33 s against 50 s at tt), and the bench runs its three independent chains of
       decks at once, since signoff reruns it under a planted fault with one job at five corners in a row
       (doc/notes/ci-time.md, "Gain 4").
     - CI time from the run: exists. The first gain-4 CI took 2347 s (faults 1289 s); with the model bench's change,
       1543 s of build and test (rotaz spec 909 s, faults 473 s; run CI-f9fa0f8). The README's CPU table.
   * - R21
     - The signed-off design's auto-zero loop at the skewed processes (a review of the signed-off design, OTA and
       bias extracted): pm_az 2.2 deg at fs, 1.62 V, -40 C, res and cap low (9.4 deg with them high) and 56.5
       deg at sf, 1.62 V, 85 C; X rang by about +-10 mV through auto-zero, the offset over 30 samples there was
       0.82 mV (sigma three times the other corners'), and the model's noise 194.8 uV. The switch S1 that joins
       Cc_AZ sits at N1 (0.68 to 1.48 V over the corners), where its plain PMOS (body at VDDA) had 160 kOhm at
       -40 C and its lvt NMOS, slow at the kit's fs (slow NMOS, fast PMOS), was off; the lock's three corners
       never skewed NMOS against PMOS.
     - Fatal (pm_az, offset)
     - S1's PMOS lvt W=16 L=1 (an lvt PMOS at L=0.35 held the loop but leaked 0.97 uA into OUT in power-down at
       ff_hot), RAZ res_high_po L=3 (3.3 to 4.2 kOhm), so that the switch (0.4 to 2.2 kOhm) is the smaller share
       of the zero's resistor; the OTA redrawn (doc/notes/ota-caz-switch-skew.md, with the attempts). The lock
       got the corners fs_cold and sf_hot.
     - Rows pm_az (and every other row that runs at every corner) at fs_cold and sf_hot, the offset row at all
       five corners: exist (pm_az 67.2 deg at fs_cold, 70.4 at sf_hot, commit 9d2d72d). The crossings of the
       skewed processes at both supply and temperature ends with passives both ways, outside CI
       (doc/notes/crossings.md). The planted fault ota_cc_az_swapped, regenerated: caught (pm_az -0.48 deg).
   * - R22
     - A 1 pF sampler switched onto OUT after VALID, sampled 100 ns later, read outside the band (a scratch run).
     - Minor (use)
     - Circuit unchanged; the datasheet names a static 1 pF load, this case failing.
     - None: track time not characterised.
   * - D1
     - Phase generator: gaps of 0.58 to 0.88 ns with two delay gates a segment; 0.90 ns at the crossing of slow
       devices, -40 C and 1.98 V with four.
     - Serious
     - Five delay gates a segment (doc/notes/phase-gaps.md, crossings.md).
     - Rows phase_gap (every corner) and phase_gap_hiv (ss_cold at 1.98 V): exist (1.12 ns at the crossing).
   * - D2
     - Bias bench: the trapezoidal rule's point-to-point ringing read as a 0.58 us start at ss, 1.98 V, -40 C.
     - Bench fault
     - The bias deck integrates with Gear's method (doc/notes/bias-bench-trap-ringing.md).
     - Row bias_start_hiv (ss_cold at 1.98 V): exists (0.381 us).
   * - D3
     - The OTA's start-up detector could not hold LOWB low at ss, -40 C, 1.98 V: the timer restarted after a
       supply ramp and VBNF stayed unfiltered (bias_start_hiv 0.527 us).
     - Serious
     - Detector MLD as nfet_01v8_lvt W=0.84 (doc/notes/ota-lowb-detector-ss-hiv.md).
     - Row bias_start_hiv: exists.
   * - D4
     - Power-down: 14 switch units are on with EN low, and each clock inverter's PMOS leaked 37 nA at ff_hot
       (VDDA 0.595 uA).
     - Serious (pdn)
     - Clock-inverter PMOS at L=0.35 W=1.26 in rotaz_tg (doc/notes/pdn-switch-leakage.md).
     - Row pdn at ff_hot with VDDA printed apart: exists (0.016 uA).
   * - D5
     - Layout: INN (the summing node) ran under the OUT plate of Cc and Cc_AZ: 4.49 fF across Cf moved the
       offset by 0.6 mV (0.99 mV at ff_hot) and the gain by 1 %.
     - Serious
     - INN kept in the channel between the pair's rows under an INP strip: 0.13 fF
       (doc/notes/ota-layout-inn-out.md).
     - The offset and func rows with the OTA extracted: exist (0.398 mV; gain 8.017 to 8.024 at code 16).
   * - D6
     - Noise bench: total_uv, the plan's sum, counts the INP connection's noise in the auto-zero noise at X
       (times C_X/Cs) and again as its kT/C, and the INN connection's in the amplify noise and again as its
       kT/C; the charge that X holds when P1E opens counts each once (doc/notes/noise-redesign.md).
     - Open question for the model
     - The bench prints both sums: total_uv (the plan's) and total_q_uv (charge-referred), 101.1 / 68.0 /
       120.5 uV. The model counts each connection once, from the charge on X when P1E opens and the amplify
       noise at OUT, and states why (doc/model.md).
     - The noise bench: exists. The model's noise row: exists (see R2).
   * - D7
     - OTA start-up: with the larger Cc_AZ, OUT dived to 0.25 V at ss_cold after EN.
     - Serious
     - Cc_AZ joins only while AZ and EN are high; parked empty on OUT in power-down
       (doc/notes/ota-startup-dive-ccaz.md).
     - Wake bench at every corner: exists.
   * - D8
     - Auto-zero too slow at ss_cold with Cc_AZ at 16 units (offset 0.41 mV over 10 samples).
     - Serious
     - Cc_AZ at 12 units through its own resistor (doc/notes/ota-az-settling-ss.md).
     - The offset row at ss_cold: exists.
   * - D9
     - Droop bench: ngspice's gmin across each junction on X read as leakage, 1.07 mV at ff, 1.62 V, 85 C.
     - Bench fault
     - ``.options gmin=1e-15`` in the droop deck; what is left is the kit's junction leakage and the VBNF
       hold's settling (doc/notes/droop-gmin.md).
     - Row droop, now at every corner: exists (-0.483 mV at tt, 0.433 mV at ff_hot); the crossings were run once outside CI (-0.504 mV at
       ss_cold_rclow, the worst of the first five; doc/notes/droop-gmin.md; the skewed ones in D13).
   * - D10
     - VBNF, the OTA's held bias for its tail and sink, still settled through its MOS resistor (~1 us) when
       auto-zero ended; its drift asked a Miller current of the first stage and froze X up to 0.4 mV off. At ff,
       1.98 V, 85 C with resistors and capacitors high the offset missed: 0.617 mV (5 samples) against 0.6 mV.
     - Serious (offset at a crossing)
     - VBNF's resistor as two PMOS lvt W=0.42 L=20 with gates at VSSA (7 to 98 MOhm), and a longer start-up
       timer (a second MOS capacitor), so that VBNF is held after the bias and OUT have settled and then stays
       still (doc/notes/ota-vbnf-sink-coupling.md, with the trials and the droop miss on the way).
     - The crossings' offset and droop runs (outside CI; doc/notes/crossings.md): run, met (offset 0.281 mV and
       droop 0.225 mV at ff_hot_rchigh). The offset row at the locked corners: exists (0.398 mV at ff_hot).
   * - D11
     - The OTA's held bias VBNF reaches the bias only through tens of MOhm, so OUT drags it (about 3 % of OUT's
       movement), the tail follows, and the input pair's gates take charge from X: X sees -0.9 to -1.4 fF to
       OUT through the OTA. It raises the gain by about 0.27 % and moves the offset by about -0.16 mV. Found
       by the model, whose first equations missed the gain by 0.3 %.
     - Model fault (the circuit meets its rows)
     - The model measures the coupling (C_XO, at three frequencies for its relaxation) and carries it in the
       gain and the offset (doc/notes/model-agreement.md). The circuit is unchanged: trim takes the gain,
       and the offset stays within its row.
     - The model bench at every corner: exists (C_XO -1.16 / -1.41 / -0.89 fF).
   * - D12
     - The stock flow's synthesis recoded the sequencer's state machine one-hot; on the routed netlist the
       modes and ramp benches found no VALID, where a flop switched one solver step before its clock
       (ngspice's default trtol); the counter then skipped codes even with the hand-chosen code.
     - Serious (the routed netlist's benches)
     - SYNTH_ARGS -nofsm keeps the hand-chosen code; the macro with the routed sequencer sets
       ``.options trtol=1`` (doc/notes/flow-sequencer.md).
     - The modes and ramp benches on the routed netlist, outside CI: run (VALID at 5.5513 us and 12.551 us,
       OUT 1.1201 V); power and pdn in CI with the same option.
   * - D13
     - Droop at the skewed crossings fs, 1.62 V, 85 C (res and cap low, high): -1.734 and -1.326 mV against
       +-0.72 mV. The X switch's lvt PMOS (gate at VDDA, 0.5 V beyond off at 1.62 V) is fast at the kit's fs and
       feeds 6.1 pA from OUT into X against 1.7 pA of junction outflow; the VBNF hold's settling adds ~-0.48 mV.
       Not caused by S1's redesign (the OTA before it gives the same figure).
     - Serious (droop at a crossing)
     - The X switch and its dummy as units of rotaz_tgx, whose lvt PMOS is W=8 L=0.5 (was W=4 L=0.35): 0.5 pA a
       unit into X there instead of 2.1 pA, the on-resistance within 30 % (doc/notes/droop-x-switch-fs-hot.md).
     - The droop bench at the seven hot skewed crossings, outside CI (doc/notes/crossings.md): run, missed at
       fs_lv_hot_rclow and fs_lv_hot_rchigh before the fix; after it -0.243 and -0.233 mV. The droop row at the
       five locked corners: exists (-0.496 mV at fs_cold the largest). The locked corners hold no such
       crossing (fs_cold is at -40 C, sf_hot's PMOS is slow).
