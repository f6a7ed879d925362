* ROTAZ sequencer, synthesised kit cells
* What Yosys made of the RTL (make seq), for the seqcheck bench beside the RTL's co-simulation (same ports, same
* output buffers); the power benches take the routed block instead (rotaz_gates.spice).
.include ../build/seq/rotaz_seq_syn.spice

.subckt rotaz_seq_gates VDDD VSSD CLK RSTN EN GAIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ BIAS_EN PH VALID G4 T0 T1 T2 T3 T4
* rotaz_seq_syn's ports (scripts/seq_netlist.py): clk rst_n en gain trim_in[0..4] bias_en ph valid g4 trim[0..4].
xsyn VDDD VSSD CLK RSTN EN GAIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ q_bias q_ph q_valid q_g4 q_t0 q_t1 q_t2 q_t3 q_t4 rotaz_seq_syn
* One sky130_fd_sc_hd__buf_2 per output (pins A VGND VNB VPB VPWR X), as in the co-simulation form.
xbuf_bias  q_bias  VSSD VSSD VDDD VDDD BIAS_EN sky130_fd_sc_hd__buf_2
xbuf_ph    q_ph    VSSD VSSD VDDD VDDD PH      sky130_fd_sc_hd__buf_2
xbuf_valid q_valid VSSD VSSD VDDD VDDD VALID   sky130_fd_sc_hd__buf_2
xbuf_g4    q_g4    VSSD VSSD VDDD VDDD G4      sky130_fd_sc_hd__buf_2
xbuf_t0    q_t0    VSSD VSSD VDDD VDDD T0      sky130_fd_sc_hd__buf_2
xbuf_t1    q_t1    VSSD VSSD VDDD VDDD T1      sky130_fd_sc_hd__buf_2
xbuf_t2    q_t2    VSSD VSSD VDDD VDDD T2      sky130_fd_sc_hd__buf_2
xbuf_t3    q_t3    VSSD VSSD VDDD VDDD T3      sky130_fd_sc_hd__buf_2
xbuf_t4    q_t4    VSSD VSSD VDDD VDDD T4      sky130_fd_sc_hd__buf_2
.ends rotaz_seq_gates
