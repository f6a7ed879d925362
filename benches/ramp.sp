* ROTAZ supply ramp with EN high
.param vdd=1.8 vddd=1.8 vicm=0.8 vid=0.09
* Run outside CI, the macro with its routed sequencer. VDDA and VDDD ramp from 0 to vdd over 0.1 to 10.1 us with
* EN tied high; RSTN is held low until both supplies are up, as the datasheet requires, and released at 11 us. The
* clock comes from a kit buffer on the ramping VDDD (its amplitude follows the supply, as a host's would). Then
* the first conversion of 90 mV at 0.8 V runs.
vdda vdda_s 0 pwl(0 0 0.1u 0 10.1u {vdd})
rdda vdda_s vdda 0.5
vssa vssa_s 0 0
rssa vssa_s vssa 0.5
vddd vddd_s 0 pwl(0 0 0.1u 0 10.1u {vddd})
rddd vddd_s vddd 0.5
vssd vssd_s 0 0
rssd vssd_s vssd 0.5
vinp inp_s 0 {vicm + vid/2}
rinp inp_s inp 1k
vinn inn_s 0 {vicm - vid/2}
rinn inn_s inn 1k
vcm vcm_s 0 0.9
rcm vcm_s vcm 1k
vref vref_s 0 0.4
rref vref_s vref 1k
vclk clk_s 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
xclk clk_s vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_2
vrst rst_s 0 pwl(0 0 11u 0 11.001u {vddd})
rrst rst_s rstn 1k
ren vddd en 1k
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vddd}
* GAIN low: gain 8
vgain gain 0 0
.include ../spice/rotaz_gates.spice
xdut vdda vssa vddd vssd inp inn vcm vref out clk rstn en gain trim0 trim1 trim2 trim3 trim4 valid rotaz_gates
xcl out vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cvalid valid vssd 10f
.tran 2n 13.5u
* The peaks of BIAS_EN, PH and VALID while RSTN is low (bias_en_max_v, ph_max_v, valid_max_v), the supply current
* just before the release (ia_hold_ua, id_hold_ua), the time VALID rises (t_valid_us) and OUT then.
.meas tran bias_en_max_v max v(xdut.bias_en) from=0 to=10.99u
.meas tran ph_max_v max v(xdut.ph) from=0 to=10.99u
.meas tran valid_max_v max v(valid) from=0 to=10.99u
.meas tran ia_hold_ua avg par('-i(vdda) * 1e6') from=10.5u to=10.95u
.meas tran id_hold_ua avg par('-i(vddd) * 1e6') from=10.5u to=10.95u
.meas tran t_valid when v(valid)={vddd/2} rise=1 from=11u
.meas tran t_valid_us param='t_valid * 1e6'
.meas tran vout_valid find v(out) when v(valid)={vddd/2} rise=1 from=11u
.end
