* ROTAZ core alone
.param vdd=1.8 vid=0.09 vicm=0.8 code=16
* A development bench (no row): one conversion with BIAS_EN and PH from kit buffers. INP/INN, VCM and VREF
* through 1 kOhm, supplies through 0.5 Ohm, OUT on a 1 pF kit MIM.
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vssa vssa 0 0
vinp inp_s 0 {vicm + vid/2}
rinp inp_s inp 1k
vinn inn_s 0 {vicm - vid/2}
rinn inn_s inn 1k
vcm vcm_s 0 0.9
rcm vcm_s vcm 1k
vref vref_s 0 0.4
rref vref_s vref 1k
* BIAS_EN rises at 100 ns (as the sequencer's first clock edge), PH at 900 ns (8 cycles of auto-zero).
ven en_s 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
ren en_s en_b 50
xben en_b 0 0 vdda vdda bias_en sky130_fd_sc_hd__buf_2
vph ph_s 0 pulse(0 {vdd} 900n 1n 1n 10u 20u)
rph ph_s ph_b 50
xbph ph_b 0 0 vdda vdda ph sky130_fd_sc_hd__buf_2
* trim code 16: T4 high, the rest low, from kit tie cells
vt4 t4 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
xdut vdda vssa inp inn vcm vref out bias_en ph 0 t0 t1 t2 t3 t4 rotaz_core
xcl out vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.include ../spice/rotaz_core.spice
.tran 1n 1500n
* OUT read at 1400 ns (5 cycles of amplify); input {vid} differential at {vicm} common mode.
.meas tran vout find v(out) at=1400n
.meas tran vx_az find v(xdut.x) at=880n
.meas tran gain param='(vout - 0.4) / vid'
.end
