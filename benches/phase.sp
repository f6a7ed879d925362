* ROTAZ phase generator gaps, gain 8 and gain 4
.param vdd=1.8
vdd vdda 0 {vdd}
* PH comes from a 1 ns-edge pulse through 50 Ohm and a kit buffer, as from the sequencer's output buffer. PH stays
* high 50 ns (in the macro 200 ns): every node of the generator has settled 15 ns after an edge, and the 0.02 ns step
* over the 150 ns that the macro's longer phase would add costs time and measures nothing.
vph phs 0 pulse(0 {vdd} 20n 1n 1n 50n 400n)
rph phs phb 50
xbuf phb 0 0 vdda vdda ph sky130_fd_sc_hd__buf_2
* Gain 8 (G4 low): the instance whose gaps the rows judge.
vg4lo g4lo 0 0
xdut ph vdda 0 p1e p1 p2 g4lo p1b p2b rotaz_phase
vsig sig 0 0.9
* Each phase line carries what spice/rotaz_core.spice and cells/rotaz_trim.sch hang on it:
*   P1E: the X switch, 4 rotaz_tgx, and the trim bank's Y reset (MRST, nfet_01v8 W=0.42 L=0.15, gate only);
*   P1:  3 INP-to-B units and 2 Z-to-VREF units (rotaz_tg) plus the OTA's AZ pin (~5 fF);
*   P1B: 3 INP-to-BB units (rotaz_tg);
*   P2:  3 INN-to-B units and 4 Z-to-OUT units (rotaz_tg), the X switch's dummy (2 rotaz_tgx);
*   P2B: 3 INN-to-BB units (rotaz_tg).
xl1e1 sig n1e p1e vdda 0 rotaz_tgx
xl1e2 sig n1e p1e vdda 0 rotaz_tgx
xl1e3 sig n1e p1e vdda 0 rotaz_tgx
xl1e4 sig n1e p1e vdda 0 rotaz_tgx
xl1e5 n1e p1e sig 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xl11 sig n1 p1 vdda 0 rotaz_tg
xl12 sig n1 p1 vdda 0 rotaz_tg
xl13 sig n1 p1 vdda 0 rotaz_tg
xl14 sig n1 p1 vdda 0 rotaz_tg
xl15 sig n1 p1 vdda 0 rotaz_tg
caz p1 0 5f
xl1b1 sig n1b p1b vdda 0 rotaz_tg
xl1b2 sig n1b p1b vdda 0 rotaz_tg
xl1b3 sig n1b p1b vdda 0 rotaz_tg
xl21 sig n2 p2 vdda 0 rotaz_tg
xl22 sig n2 p2 vdda 0 rotaz_tg
xl23 sig n2 p2 vdda 0 rotaz_tg
xl24 sig n2 p2 vdda 0 rotaz_tg
xl25 sig n2 p2 vdda 0 rotaz_tg
xl26 sig n2 p2 vdda 0 rotaz_tg
xl27 sig n2 p2 vdda 0 rotaz_tg
xl28 sig n2 p2 vdda 0 rotaz_tgx
xl29 sig n2 p2 vdda 0 rotaz_tgx
xl2b1 sig n2b p2b vdda 0 rotaz_tg
xl2b2 sig n2b p2b vdda 0 rotaz_tg
xl2b3 sig n2b p2b vdda 0 rotaz_tg
cn1e n1e 0 100f
cn1 n1 0 100f
cn1b n1b 0 100f
cn2 n2 0 100f
cn2b n2b 0 100f

* Gain 4 (G4 high): a second instance with the same loads, fed from PH through its own buffer so that the gain-8
* instance's PH edge is not loaded twice. Only P1B and P2B are read from it (they must stay low).
xbuf4 phb 0 0 vdda vdda ph4 sky130_fd_sc_hd__buf_2
vg4hi g4hi 0 {vdd}
xdut4 ph4 vdda 0 q1e q1 q2 g4hi q1b q2b rotaz_phase
xm1e1 sig m1e q1e vdda 0 rotaz_tgx
xm1e2 sig m1e q1e vdda 0 rotaz_tgx
xm1e3 sig m1e q1e vdda 0 rotaz_tgx
xm1e4 sig m1e q1e vdda 0 rotaz_tgx
xm1e5 m1e q1e sig 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xm11 sig m1 q1 vdda 0 rotaz_tg
xm12 sig m1 q1 vdda 0 rotaz_tg
xm13 sig m1 q1 vdda 0 rotaz_tg
xm14 sig m1 q1 vdda 0 rotaz_tg
xm15 sig m1 q1 vdda 0 rotaz_tg
cmaz q1 0 5f
xm1b1 sig m1b q1b vdda 0 rotaz_tg
xm1b2 sig m1b q1b vdda 0 rotaz_tg
xm1b3 sig m1b q1b vdda 0 rotaz_tg
xm21 sig m2 q2 vdda 0 rotaz_tg
xm22 sig m2 q2 vdda 0 rotaz_tg
xm23 sig m2 q2 vdda 0 rotaz_tg
xm24 sig m2 q2 vdda 0 rotaz_tg
xm25 sig m2 q2 vdda 0 rotaz_tg
xm26 sig m2 q2 vdda 0 rotaz_tg
xm27 sig m2 q2 vdda 0 rotaz_tg
xm28 sig m2 q2 vdda 0 rotaz_tgx
xm29 sig m2 q2 vdda 0 rotaz_tgx
xm2b1 sig m2b q2b vdda 0 rotaz_tg
xm2b2 sig m2b q2b vdda 0 rotaz_tg
xm2b3 sig m2b q2b vdda 0 rotaz_tg
cm1e m1e 0 100f
cm1 m1 0 100f
cm1b m1b 0 100f
cm2 m2 0 100f
cm2b m2b 0 100f

* Gaps between 50% crossings (ns), gain 8:
*   PH rising:  gap_p1e_p1_ns, gap_p1e_p1b_ns (P1E falling to P1 / P1B falling: X floats before B and BB move);
*               gap_p1_p2_ns, gap_p1_p2b_ns, gap_p1b_p2_ns, gap_p1b_p2b_ns (each INP switch off before each INN
*               switch turns on, on either half and across halves);
*   PH falling: gap_p2_p1e_ns, gap_p2b_p1e_ns (both INN halves off before X closes); gap_p2_p1b_ns, gap_p2b_p1_ns
*               (across halves, INN off before INP on; on one half P2 to P1 is P2 to P1E plus P1E to P1);
*               gap_p1e_p1r_ns (P1E rising to P1 rising, information).
*   min_gap_ns and max_gap_ns over all of them but the last (rows phase_gap, phase_gap_hiv).
* Gain 4: pxb_g4_max_v, the highest level P1B or P2B reaches while G4 is high (the whole run, both PH edges), and
* min_gap_g4_ns, the shortest of P1E to P1, P1 to P2 and P2 to P1E in gain 4 (information).
.tran 0.02n 110n
.meas tran t1 when v(p1e)={vdd/2} fall=1
.meas tran t2 when v(p1)={vdd/2} fall=1
.meas tran t2b when v(p1b)={vdd/2} fall=1
.meas tran t3 when v(p2)={vdd/2} rise=1
.meas tran t3b when v(p2b)={vdd/2} rise=1
.meas tran t4 when v(p2)={vdd/2} fall=1
.meas tran t4b when v(p2b)={vdd/2} fall=1
.meas tran t5 when v(p1e)={vdd/2} rise=1
.meas tran t6 when v(p1)={vdd/2} rise=1
.meas tran t6b when v(p1b)={vdd/2} rise=1
.meas tran gap_p1e_p1_ns param='(t2 - t1) * 1e9'
.meas tran gap_p1e_p1b_ns param='(t2b - t1) * 1e9'
.meas tran gap_p1_p2_ns param='(t3 - t2) * 1e9'
.meas tran gap_p1_p2b_ns param='(t3b - t2) * 1e9'
.meas tran gap_p1b_p2_ns param='(t3 - t2b) * 1e9'
.meas tran gap_p1b_p2b_ns param='(t3b - t2b) * 1e9'
.meas tran gap_p2_p1e_ns param='(t5 - t4) * 1e9'
.meas tran gap_p2b_p1e_ns param='(t5 - t4b) * 1e9'
.meas tran gap_p2_p1b_ns param='(t6b - t4) * 1e9'
.meas tran gap_p2b_p1_ns param='(t6 - t4b) * 1e9'
.meas tran gap_p1e_p1r_ns param='(t6 - t5) * 1e9'
.meas tran gmin_a param='min(min(gap_p1e_p1_ns, gap_p1e_p1b_ns), min(gap_p1_p2_ns, gap_p1_p2b_ns))'
.meas tran gmin_b param='min(min(gap_p1b_p2_ns, gap_p1b_p2b_ns), min(gap_p2_p1e_ns, gap_p2b_p1e_ns))'
.meas tran gmin_c param='min(gap_p2_p1b_ns, gap_p2b_p1_ns)'
.meas tran min_gap_ns param='min(min(gmin_a, gmin_b), gmin_c)'
.meas tran gmax_a param='max(max(gap_p1e_p1_ns, gap_p1e_p1b_ns), max(gap_p1_p2_ns, gap_p1_p2b_ns))'
.meas tran gmax_b param='max(max(gap_p1b_p2_ns, gap_p1b_p2b_ns), max(gap_p2_p1e_ns, gap_p2b_p1e_ns))'
.meas tran gmax_c param='max(gap_p2_p1b_ns, gap_p2b_p1_ns)'
.meas tran max_gap_ns param='max(max(gmax_a, gmax_b), gmax_c)'
.meas tran u1 when v(q1e)={vdd/2} fall=1
.meas tran u2 when v(q1)={vdd/2} fall=1
.meas tran u3 when v(q2)={vdd/2} rise=1
.meas tran u4 when v(q2)={vdd/2} fall=1
.meas tran u5 when v(q1e)={vdd/2} rise=1
.meas tran min_gap_g4_ns param='min(min(u2 - u1, u3 - u2), u5 - u4) * 1e9'
.meas tran q1b_max max v(q1b) from=0 to=110n
.meas tran q2b_max max v(q2b) from=0 to=110n
.meas tran pxb_g4_max_v param='max(q1b_max, q2b_max)'
.end
