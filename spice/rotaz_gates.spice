* ROTAZ macro with its routed sequencer
.include rotaz_core.spice
* the sequencer as the flow's routed block of kit cells at transistor level: its clock tree, port buffers, tie,
* tap and fill cells, and each net's wire capacitance (make flow)
.include ../build/flow/rotaz_seq_routed.spice
* a tighter truncation-error tolerance than ngspice's 7: with it, a time step of 0.27 ns across a clock edge let
* the routed sequencer's flops switch before their clock, and its counter skipped codes (6 to 3)
.options trtol=1
* Ports: analog supply and ground, digital supply and ground, signal inputs, references, output, and the
* digital pins. GAIN selects gain 4 when high (gain 8 when low); TRIM0 is the least significant bit.
.subckt rotaz_gates VDDA VSSA VDDD VSSD INP INN VCM VREF OUT CLK RSTN EN GAIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VALID
* the routed block's own output port buffers drive the lines to the core and the VALID pin
xseq VDDD VSSD CLK RSTN EN GAIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIAS_EN PH VALID G4 T0 T1 T2 T3 T4 rotaz_seq_routed
xcore VDDA VSSA INP INN VCM VREF OUT BIAS_EN PH G4 T0 T1 T2 T3 T4 rotaz_core
* estimated wire loads of the logic-to-core lines (~200 um of met2 each; plain capacitors, as in the core)
cwben BIAS_EN VSSA 20f
cwph PH VSSA 20f
cwg4 G4 VSSA 20f
.ends rotaz_gates
