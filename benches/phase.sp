* ROTAZ phase generator gaps
.param vdd=1.8
vdd vdda 0 {vdd}
* PH comes from a 1 ns-edge pulse through 50 Ohm and a kit buffer, as from the sequencer's output buffer.
vph phs 0 pulse(0 {vdd} 20n 1n 1n 200n 400n)
rph phs phb 50
xbuf phb 0 0 vdda vdda ph sky130_fd_sc_hd__buf_2
xdut ph vdda 0 p1e p1 p2 rotaz_phase
vsig sig 0 0.9
* Each phase line carries the switch units that the core hangs on it: P1E 5 (X switch: 4 rotaz_tgx; Y reset: 1
* rotaz_tg), P1 8 rotaz_tg (input and Z-to-VREF switches) plus the OTA's AZ pin (~5 fF), P2 12 (input and
* Z-to-OUT: 10 rotaz_tg; the X switch's dummy: 2 rotaz_tgx).
xl1e1 sig n1e p1e vdda 0 rotaz_tgx
xl1e2 sig n1e p1e vdda 0 rotaz_tgx
xl1e3 sig n1e p1e vdda 0 rotaz_tgx
xl1e4 sig n1e p1e vdda 0 rotaz_tgx
xl1e5 sig n1e p1e vdda 0 rotaz_tg
xl11 sig n1 p1 vdda 0 rotaz_tg
xl12 sig n1 p1 vdda 0 rotaz_tg
xl13 sig n1 p1 vdda 0 rotaz_tg
xl14 sig n1 p1 vdda 0 rotaz_tg
xl15 sig n1 p1 vdda 0 rotaz_tg
xl16 sig n1 p1 vdda 0 rotaz_tg
xl17 sig n1 p1 vdda 0 rotaz_tg
xl18 sig n1 p1 vdda 0 rotaz_tg
caz p1 0 5f
xl21 sig n2 p2 vdda 0 rotaz_tg
xl22 sig n2 p2 vdda 0 rotaz_tg
xl23 sig n2 p2 vdda 0 rotaz_tg
xl24 sig n2 p2 vdda 0 rotaz_tg
xl25 sig n2 p2 vdda 0 rotaz_tg
xl26 sig n2 p2 vdda 0 rotaz_tg
xl27 sig n2 p2 vdda 0 rotaz_tg
xl28 sig n2 p2 vdda 0 rotaz_tg
xl29 sig n2 p2 vdda 0 rotaz_tg
xl210 sig n2 p2 vdda 0 rotaz_tg
xl211 sig n2 p2 vdda 0 rotaz_tgx
xl212 sig n2 p2 vdda 0 rotaz_tgx
cn1e n1e 0 100f
cn1 n1 0 100f
cn2 n2 0 100f
* Gaps between 50% crossings: gap_p1e_p1_ns, gap_p1_p2_ns (PH rising), gap_p2_p1e_ns, gap_p1e_p1r_ns (PH
* falling), min_gap_ns, max_gap_ns.
.tran 0.02n 420n
.meas tran t1 when v(p1e)={vdd/2} fall=1
.meas tran t2 when v(p1)={vdd/2} fall=1
.meas tran t3 when v(p2)={vdd/2} rise=1
.meas tran t4 when v(p2)={vdd/2} fall=1
.meas tran t5 when v(p1e)={vdd/2} rise=1
.meas tran t6 when v(p1)={vdd/2} rise=1
.meas tran gap_p1e_p1_ns param='(t2 - t1) * 1e9'
.meas tran gap_p1_p2_ns param='(t3 - t2) * 1e9'
.meas tran gap_p2_p1e_ns param='(t5 - t4) * 1e9'
.meas tran gap_p1e_p1r_ns param='(t6 - t5) * 1e9'
.meas tran min_gap_ns param='min(min(gap_p1e_p1_ns, gap_p1_p2_ns), gap_p2_p1e_ns)'
.meas tran max_gap_ns param='max(max(gap_p1e_p1_ns, gap_p1_p2_ns), gap_p2_p1e_ns)'
.end
