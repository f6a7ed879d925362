ROTAZ design review
===================

The plan of ROTAZ (the ROTAZ plan) was reviewed before design work, in one round, by reviewers who had no part
in it and read only the ROTAZ specification, its limits and the plan. Their findings R1 to R10 were fixed in the
plan before design work. A second review of the plan (a person's reading, nothing simulated) added one more case,
S1. This table keeps each finding with the test or run that covers it, and whether that test exists now. Figures
are from the runs named in the README's table of results (schematic, unless it says otherwise).

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Case
     - Failing case (in short)
     - Severity
     - Fix (as built)
     - Test or run, and whether it exists
   * - R1
     - Auto-zero loop: the X switch and the summing-node capacitance C_X (~3.9 pF) put a pole inside the
       unity-gain loop; a minimum switch gives 22 to 33 deg of phase margin.
     - Fatal
     - Cc_AZ = 3.44 pF (5.8 x Cc) switched in by AZ = P1 inside the OTA; X switch of 4 low-Vt unit TGs
       (R_X ~0.5 kOhm at tt, ~1.7 kOhm at 0.9 V at ss_cold), auto-zero crossover 5 to 9 MHz, below a third of
       the X pole (~24 MHz at ss_cold).
     - Loop bench (pm_deg, row pm_az) at every corner, switches as transistors, loop broken at the OTA output
       before the X switch, input source 1 kOhm and 10 Ohm, real bias: exists (66.2 to 83.0 deg). The auto-zero
       transient with a 10 mV step on VCM (benches/azstep.sp, outside CI): run at every corner, no ringing
       (overshoot 0 to 2.2%), recorded in doc/notes/r1-az-step.md.
   * - R2
     - Auto-zero noise is set by the Miller capacitor, ~2 gamma (1 + gm3/gm1) kT/Cc at X: over 150 uV at ff_hot
       with Cc alone.
     - Fatal at ff_hot
     - Cc_AZ of R1 (3.44 pF) during auto-zero.
     - model.noise_uv at every corner, with the integrated auto-zero term beside 2 gamma (1 + gm3/gm1) kT/Cc_AZ,
       and a unit test that kT/C of 1 pF at 300 K is 64.4 uV: not yet (the model is not built; listed).
   * - R3
     - Offset: X frozen with OUT at 0.9 V and read with OUT at 0.4 V moves by 0.5 V / A0, x C_X / Cs at the
       input: 0.117 mV at 74 dB.
     - Serious
     - A0 >= 80 dB over OUT 0.35 to 1.2 V (two-stage OTA with a cascoded input pair).
     - Loop bench prints A0 at OUT = 0.35, 0.4 and 1.2 V at every corner: exists. With the real bias, A0 at
       0.35 V is 79.4 dB at ff_hot (listed as unmet). The offset row, 30 seeds at every corner: exists.
   * - R4
     - Offset: the auto-zero settling residual enters the offset 1:1 (x 1.17); the wake budget let it be 0.1 mV.
     - Serious
     - N_AZ = 8 cycles (800 ns) at 10 MHz; auto-zero starts from the VCM-held state (R5).
     - Offset at ss_cold with N_AZ = 6, 8 and 10, outside CI (scripts/r4_naz.sh): run, recorded in
       doc/notes/r4-auto-zero-residual.md. N_AZ = 6 misses the offset row (0.71 mV); see the note for 8 and 10.
   * - R5
     - Wake-up: OUT pulled to VSSA in power-down makes auto-zero slew 0.9 V at the reduced auto-zero slew rate.
     - Minor
     - OUT and X held at VCM by one unit switch each while BIAS_EN is low.
     - Wake bench from the VCM-held start at every corner: exists (1.01 to 1.08 us). The OTA still dives to
       ~0.3 V for a moment as it turns on at ss_cold (see R4's note).
   * - R6
     - Sequencer: power-down and restart needed a clock edge; the power-up state was undefined.
     - Serious
     - State and outputs clear asynchronously while EN or the synchronised reset is low; RSTN released through
       two flops; illegal codes to OFF; TRIM sampled at conversion start; clock gate (kit cell) on
       EN or an unreleased reset.
     - Seq bench (rows seq_bench, seq_reset) with EN low and the clock stopped, restart, forced illegal codes,
       RSTN mid-conversion, TRIM changed while EN is high: exists. The pdn bench prints the clock-stopped
       current beside the row: exists. A gate-level macro run with EN dropped mid-amplify and the clock stopped,
       and with RSTN mid-conversion (benches/modes.sp, outside CI): run, recorded in doc/notes/r6-mode-changes.md.
       The gate-level macro run with a supply ramp and EN high (benches/ramp.sp, outside CI): run at tt,
       recorded in the same note.
   * - R7
     - Power-down judged on a netlist without the clock tree: a clock buffer and the gate's internals take most
       of the sequencer's 0.4 uA at ff_hot.
     - Serious
     - The ungated clock drives only the clock-gate cell (scripts/seq_netlist.py refuses any other load);
       power and pdn move to the routed netlist once the flow exists.
     - pdn at ff_hot with VDDA and VDDD printed apart: exists, on the synthesised netlist. On the routed
       netlist with its clock tree: not yet (the flow is not built; listed).
   * - R8
     - Trim procedure: one conversion per point moves the slope by ~0.18% on silicon; simulation is noiseless.
     - Serious (product)
     - Each point averages N conversions (a parameter of the procedure); the chosen code and its neighbours are
       measured.
     - Python test of the procedure over many synthetic dice with Gaussian noise, at N = 1 and the default N:
       see the README (tests/test_trim.py).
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
     - Droop bench at ff_hot (a row of the project's own configuration, droop within +-0.72 mV over the
       window): exists; the seq bench checks the window's expiry: exists.
