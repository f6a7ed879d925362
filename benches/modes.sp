* ROTAZ mode changes
.param vdd=1.8 vicm=0.8 vid=0.09
.include harness.inc
.include ../spice/rotaz_gates.spice
xdut vdda vssa vddd vssd inp inn vcm vref out clk_g rstn_m en gain trim0 trim1 trim2 trim3 trim4 valid rotaz_gates
* Recorded outside CI, the macro with its routed sequencer. Case A: EN drops mid-amplify (1300 ns) and the host stops the
* clock at the same time (low from 1305 ns): the sequencer must clear BIAS_EN, PH and VALID with no clock edge,
* and the macro fall to power-down current. Case B: the clock restarts at 3.0 us, EN rises at 3.26 us: a whole
* new conversion, auto-zero first; RSTN is pulled low for 200 ns at 3.8 us (mid auto-zero) and released, and the
* conversion restarts. GAIN (design review R16): high from 1.5 to 1.9 us, while EN is low and the clock stopped,
* where G4 must follow it with no clock edge and the core's BB go to VREF; and high again from 4.6 us, mid
* auto-zero of case B's restarted conversion, where it must wait: G4 stays low and case B converts at gain 8.
vrun run_s 0 pwl(0 {vddd} 1305n {vddd} 1306n 0 3.0u 0 3.001u {vddd})
xand clk run_s vssd vssd vddd vddd clk_g sky130_fd_sc_hd__and2_1
vrstm rstm_s 0 pwl(0 0 20n 0 21n {vddd} 3.8u {vddd} 3.801u 0 4.0u 0 4.001u {vddd})
rrstm rstm_s rstn_m 1k
ven en_s 0 pwl(0 0 260n 0 261n {vddd} 1300n {vddd} 1301n 0 3.26u 0 3.261u {vddd})
vinp inp_s 0 {vicm + vid/2}
vinn inn_s 0 {vicm - vid/2}
vt0 trim0_s 0 0
vt1 trim1_s 0 0
vt2 trim2_s 0 0
vt3 trim3_s 0 0
vt4 trim4_s 0 {vddd}
* GAIN: gain 8, gain 4 for 0.4 us in power-down, then a change in case B's conversion that must wait
vgain gain_s 0 pwl(0 0 1.5u 0 1.501u {vddd} 1.9u {vddd} 1.901u 0 4.6u 0 4.601u {vddd})
.tran 1n 6.5u
* VALID's peak while EN is low (valid_max_off_v), the supply currents with the clock stopped (ia_stop_ua,
* id_stop_ua), the time VALID rises in case B (t_valid_b_us) and OUT then (vout_b, 90 mV in: gain 8's 1.12 V,
* since GAIN's rise at 4.6 us waits). GAIN in power-down: G4's rise and fall after GAIN's (g4_rise_ns, g4_fall_ns,
* from GAIN's source edges at 1.5 and 1.9 us, the 1 kOhm input included), BB with G4 high (bb_g4_off_v at 1.85 us,
* VREF = 0.4 V expected) and G4's level between (g4_off_v at 1.8 us); GAIN mid-conversion: G4's peak from 4.6 us
* to the end (g4_max_b_v, 0 expected).
.meas tran valid_max_off_v max v(valid) from=1.35u to=3.3u
.meas tran ph_max_off_v max v(xdut.ph) from=1.35u to=3.0u
.meas tran ia_stop_ua avg par('-i(vdda) * 1e6') from=2.0u to=2.9u
.meas tran id_stop_ua avg par('-i(vddd) * 1e6') from=2.0u to=2.9u
.meas tran t_valid_b when v(valid)={vddd/2} rise=1 from=3.3u
.meas tran t_valid_b_us param='t_valid_b * 1e6'
.meas tran vout_b find v(out) when v(valid)={vddd/2} rise=1 from=3.3u
.meas tran t_g4_rise when v(xdut.g4)={vddd/2} rise=1 from=1.4u
.meas tran t_g4_fall when v(xdut.g4)={vddd/2} fall=1 from=1.6u
.meas tran g4_rise_ns param='(t_g4_rise - 1.5u) * 1e9'
.meas tran g4_fall_ns param='(t_g4_fall - 1.9u) * 1e9'
.meas tran g4_off_v find v(xdut.g4) at=1.8u
.meas tran bb_g4_off_v find v(xdut.xcore.bb) at=1.85u
.meas tran g4_max_b_v max v(xdut.g4) from=4.6u to=6.5u
.end
