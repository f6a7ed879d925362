* ROTAZ sequencer, co-simulation form
* The RTL (rtl/rotaz_seq.sv, with the kit's functional model of its clock-gate cell) runs in Icarus inside
* d_cosim; make seq writes build/seq/rotaz_seq.vvp. Inputs enter through adc_bridges at half of vddd; each output
* leaves through a dac_bridge with 0.2 ns edges and then a kit buffer at transistor level, so no ideal element
* reaches the core. Same ports as spice/rotaz_seq_gates.spice.
.subckt rotaz_seq_cosim VDDD VSSD CLK RSTN EN GAIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ BIAS_EN PH VALID G4 T0 T1 T2 T3 T4

* Threshold at half the digital supply; 0.1 ns bridge delay (the default is 1 ns).
aseq_in [CLK RSTN EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GAIN]
+ [d_clk d_rstn d_en d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_gain] seq_adc
.model seq_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n

* The RTL: inputs clk rst_n en trim_in[4:0] gain, outputs bias_en ph valid trim[4:0] g4 (in the order of
* declaration, vectors MSB first, as ivlng maps them). delay = 0.3 ns stands for a flop's clock-to-Q (g4 from its
* latch takes the same).
aseq_rtl [d_clk d_rstn d_en d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_gain]
+ [d_bias d_ph d_valid d_t4 d_t3 d_t2 d_t1 d_t0 d_g4] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/rotaz_seq.vvp"] delay=0.3n

* Outputs: 0.2 ns edges to the kit buffers' inputs.
aseq_out [d_bias d_ph d_valid d_g4 d_t0 d_t1 d_t2 d_t3 d_t4]
+ [a_bias a_ph a_valid a_g4 a_t0 a_t1 a_t2 a_t3 a_t4] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n

* One sky130_fd_sc_hd__buf_2 per output (pins A VGND VNB VPB VPWR X): a real driver into the core.
xbuf_bias  a_bias  VSSD VSSD VDDD VDDD BIAS_EN sky130_fd_sc_hd__buf_2
xbuf_ph    a_ph    VSSD VSSD VDDD VDDD PH      sky130_fd_sc_hd__buf_2
xbuf_valid a_valid VSSD VSSD VDDD VDDD VALID   sky130_fd_sc_hd__buf_2
xbuf_g4    a_g4    VSSD VSSD VDDD VDDD G4      sky130_fd_sc_hd__buf_2
xbuf_t0    a_t0    VSSD VSSD VDDD VDDD T0      sky130_fd_sc_hd__buf_2
xbuf_t1    a_t1    VSSD VSSD VDDD VDDD T1      sky130_fd_sc_hd__buf_2
xbuf_t2    a_t2    VSSD VSSD VDDD VDDD T2      sky130_fd_sc_hd__buf_2
xbuf_t3    a_t3    VSSD VSSD VDDD VDDD T3      sky130_fd_sc_hd__buf_2
xbuf_t4    a_t4    VSSD VSSD VDDD VDDD T4      sky130_fd_sc_hd__buf_2
.ends rotaz_seq_cosim
