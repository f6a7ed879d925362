* ROTAZ sequencer forms side by side
.include ../spice/rotaz_seq_cosim.spice
.include ../spice/rotaz_seq_gates.spice

* Separate supplies, so that the gates form's current is its own.
vddc vdd_c 0 {vddd}
vddg vdd_g 0 {vddd}

* Shared inputs from the host, at the macro's supply level vdd (vddd equals it at every corner):
* sources with 1 ns edges through 50 Ohm.
* 55 clock periods, then the clock stops low (at 5.5 us) for the leakage window.
* Both forms (spice/rotaz_seq_cosim.spice: RTL in d_cosim; spice/rotaz_seq_gates.spice: the synthesised kit
* cells at transistor level) share a 10 MHz clock with 1 ns edges through 50 Ohm, RSTN released at 320 ns, EN high
* from 1055 ns (5 ns after an edge) to 3055 ns, TRIM = 10110. GAIN rises at 705 ns, with EN low (G4 must follow it
* at once, between clock edges), and falls at 2005 ns, mid-conversion (G4 must hold until EN falls, then follow).
* Needs build/seq/rotaz_seq.vvp and build/seq/rotaz_seq_syn.spice (make seq).
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 55)
rclk clks clk 50
vrst rsts 0 pwl(0 0 320n 0 321n {vdd})
rrst rsts rstn 50
ven ens 0 pwl(0 0 1055n 0 1056n {vdd} 3055n {vdd} 3056n 0)
ren ens en 50
vgain gains 0 pwl(0 0 705n 0 706n {vdd} 2005n {vdd} 2006n 0)
rgain gains gain 50
* TRIM = 10110: TRIM4..TRIM0
vt4 tr4 0 {vdd}
vt3 tr3 0 0
vt2 tr2 0 {vdd}
vt1 tr1 0 {vdd}
vt0 tr0 0 0

xc vdd_c 0 clk rstn en gain tr0 tr1 tr2 tr3 tr4 bias_c ph_c valid_c g4_c tc0 tc1 tc2 tc3 tc4 rotaz_seq_cosim
xg vdd_g 0 clk rstn en gain tr0 tr1 tr2 tr3 tr4 bias_g ph_g valid_g g4_g tg0 tg1 tg2 tg3 tg4 rotaz_seq_gates

* Each output carries a small load, as the phase generator's and trim bank's inputs would.
cbc bias_c 0 10f
cpc ph_c 0 10f
cvc valid_c 0 10f
cbg bias_g 0 10f
cpg ph_g 0 10f
cvg valid_g 0 10f
cgc g4_c 0 10f
cgg g4_g 0 10f

* 0.2 ns maximum step (about 12 min a corner): edge times agreed within 0.1 ns with 0.1 and 0.5 ns
* runs; the averaged clock-gate current read 72, 81.7 and 80.5 nA at tt with 0.1, 0.2 and 0.5 ns,
* so take idd_off_gates_na as +-10%.
* Expected: bias_en on the edge at 1150 ns, ph N_AZ = 8 edges later (1950 ns), valid N_AMP = 5 edges after that
* (2450 ns). Prints t_bias_cosim_ns, t_ph_cosim_ns, t_valid_cosim_ns, the same for _gates, their differences
* dt_*_ns (gates - cosim), the trim code each form holds (trim_cosim, trim_gates: 22 expected); G4's rise after
* GAIN's with EN low (t_g4_rise_*_ns, about 706 ns expected) and its fall after EN's (t_g4_fall_*_ns, about
* 3056 ns, not 2006 ns), with dt_g4_rise_ns and dt_g4_fall_ns; g4_states_cosim and g4_states_gates, G4 read at
* 600 ns, 800 ns, 1.5 us, 2.8 us and 3.2 us as bits 0 to 4 (0, 1, 1, 1, 0: 14 expected); and
* idd_off_gates_na: the gates form's VDDD current with EN low and the clock running, averaged over 20 cycles of a
* transient (3.525 to 5.525 us; the flops sit behind the clock gate), and idd_leak_gates_na: the same with the
* clock stopped too (5.7 to 6 us).
.tran 0.2n 6u

.meas tran tbc when v(bias_c)={vddd/2} rise=1
.meas tran tpc when v(ph_c)={vddd/2} rise=1
.meas tran tvc when v(valid_c)={vddd/2} rise=1
.meas tran tbg when v(bias_g)={vddd/2} rise=1
.meas tran tpg when v(ph_g)={vddd/2} rise=1
.meas tran tvg when v(valid_g)={vddd/2} rise=1
.meas tran t_bias_cosim_ns param='tbc * 1e9'
.meas tran t_ph_cosim_ns param='tpc * 1e9'
.meas tran t_valid_cosim_ns param='tvc * 1e9'
.meas tran t_bias_gates_ns param='tbg * 1e9'
.meas tran t_ph_gates_ns param='tpg * 1e9'
.meas tran t_valid_gates_ns param='tvg * 1e9'
.meas tran dt_bias_ns param='(tbg - tbc) * 1e9'
.meas tran dt_ph_ns param='(tpg - tpc) * 1e9'
.meas tran dt_valid_ns param='(tvg - tvc) * 1e9'

* Trim code held by each form, read during VALID (2.8 us).
.meas tran c0 find v(tc0) at=2.8u
.meas tran c1 find v(tc1) at=2.8u
.meas tran c2 find v(tc2) at=2.8u
.meas tran c3 find v(tc3) at=2.8u
.meas tran c4 find v(tc4) at=2.8u
.meas tran g0 find v(tg0) at=2.8u
.meas tran g1 find v(tg1) at=2.8u
.meas tran g2 find v(tg2) at=2.8u
.meas tran g3 find v(tg3) at=2.8u
.meas tran g4 find v(tg4) at=2.8u
.meas tran trim_cosim param='(c0 > vddd/2) + 2*(c1 > vddd/2) + 4*(c2 > vddd/2) + 8*(c3 > vddd/2) + 16*(c4 > vddd/2)'
.meas tran trim_gates param='(g0 > vddd/2) + 2*(g1 > vddd/2) + 4*(g2 > vddd/2) + 8*(g3 > vddd/2) + 16*(g4 > vddd/2)'

* G4: follows GAIN with EN low (rise at 705 ns), holds through the conversion (GAIN falls at 2005 ns), follows again
* once EN falls (3055 ns).
.meas tran tgrc when v(g4_c)={vddd/2} rise=1
.meas tran tgrg when v(g4_g)={vddd/2} rise=1
.meas tran tgfc when v(g4_c)={vddd/2} fall=1
.meas tran tgfg when v(g4_g)={vddd/2} fall=1
.meas tran t_g4_rise_cosim_ns param='tgrc * 1e9'
.meas tran t_g4_rise_gates_ns param='tgrg * 1e9'
.meas tran t_g4_fall_cosim_ns param='tgfc * 1e9'
.meas tran t_g4_fall_gates_ns param='tgfg * 1e9'
.meas tran dt_g4_rise_ns param='(tgrg - tgrc) * 1e9'
.meas tran dt_g4_fall_ns param='(tgfg - tgfc) * 1e9'
.meas tran gc0 find v(g4_c) at=600n
.meas tran gc1 find v(g4_c) at=800n
.meas tran gc2 find v(g4_c) at=1.5u
.meas tran gc3 find v(g4_c) at=2.8u
.meas tran gc4 find v(g4_c) at=3.2u
.meas tran gg0 find v(g4_g) at=600n
.meas tran gg1 find v(g4_g) at=800n
.meas tran gg2 find v(g4_g) at=1.5u
.meas tran gg3 find v(g4_g) at=2.8u
.meas tran gg4 find v(g4_g) at=3.2u
.meas tran g4_states_cosim param='(gc0 > vddd/2) + 2*(gc1 > vddd/2) + 4*(gc2 > vddd/2) + 8*(gc3 > vddd/2) + 16*(gc4 > vddd/2)'
.meas tran g4_states_gates param='(gg0 > vddd/2) + 2*(gg1 > vddd/2) + 4*(gg2 > vddd/2) + 8*(gg3 > vddd/2) + 16*(gg4 > vddd/2)'

* Power-down: all outputs low again, then the mean VDDD current over 20 clock cycles.
.meas tran vb_off find v(bias_g) at=3.4u
.meas tran vv_off find v(valid_g) at=3.4u
.meas tran off_low_gates param='(vb_off < 0.1 * vddd) * (vv_off < 0.1 * vddd)'
.meas tran iddg avg i(vddg) from=3.525u to=5.525u
.meas tran idd_off_gates_na param='-iddg * 1e9'
.meas tran iddl avg i(vddg) from=5.7u to=6u
.meas tran idd_leak_gates_na param='-iddl * 1e9'
.end
