* ROTAZ macro with the sequencer co-simulated
.include rotaz_core.spice
.include rotaz_seq_cosim.spice
* For the function benches: the sequencer's RTL runs in Icarus through d_cosim, and its outputs reach the core
* through kit buffer cells inside rotaz_seq_cosim, so nothing ideal sits between the logic and the analog blocks
* but the bridges' explicit 0.2 ns edges. Ports: analog supply and ground, digital supply and ground, signal
* inputs, references, output, and the digital pins; GAIN high selects gain 4 (low: gain 8); TRIM0 is the least
* significant bit.
.subckt rotaz_cosim VDDA VSSA VDDD VSSD INP INN VCM VREF OUT CLK RSTN EN GAIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VALID
xseq VDDD VSSD CLK RSTN EN GAIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIAS_EN PH VALID G4 T0 T1 T2 T3 T4 rotaz_seq_cosim
xcore VDDA VSSA INP INN VCM VREF OUT BIAS_EN PH G4 T0 T1 T2 T3 T4 rotaz_core
* estimated wire loads of the logic-to-core lines (~200 um of met2 each; plain capacitors, as in the core)
cwben BIAS_EN VSSA 20f
cwph PH VSSA 20f
cwg4 G4 VSSA 20f
.ends rotaz_cosim
