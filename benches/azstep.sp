* ROTAZ auto-zero step
.param vdd=1.8 vicm=0.8
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vssa vssa 0 0
vinp inp_s 0 {vicm}
rinp inp_s inp 1k
vinn inn_s 0 {vicm}
rinn inn_s inn 1k
* The core alone, held in auto-zero (PH low) with BIAS_EN high from 100 ns; VCM steps from 0.9 V to 0.91 V at
* 2 us through its 1 kOhm, and the summing node X follows it in unity gain: the time-domain view of the
* auto-zero loop's phase margin. Sources through real impedances, 1 pF on OUT.
vcm vcm_s 0 pwl(0 0.9 2u 0.9 2.001u 0.91)
rcm vcm_s vcm 1k
vref vref_s 0 0.4
rref vref_s vref 1k
ven en_s 0 pwl(0 0 100n 0 101n {vdd})
ren en_s en_b 50
xben en_b 0 0 vdda vdda bias_en sky130_fd_sc_hd__buf_2
vph ph_s 0 0
rph ph_s ph_b 50
xbph ph_b 0 0 vdda vdda ph sky130_fd_sc_hd__buf_2
vt4 t4 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
xdut vdda vssa inp inn vcm vref out bias_en ph 0 t0 t1 t2 t3 t4 rotaz_core
xcl out vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.include ../spice/rotaz_core.spice
.tran 0.2n 3u
* overshoot_pct: X's overshoot, of the step; err100_pct, err300_pct: the part of the step still missing 100 ns
* and 300 ns after it.
.meas tran vpre find v(xdut.x) at=1.99u
.meas tran vfin find v(xdut.x) at=2.95u
.meas tran vpk max v(xdut.x) from=2u to=2.95u
.meas tran overshoot_pct param='(vpk - vfin) / (vfin - vpre) * 100'
.meas tran v100 find v(xdut.x) at=2.101u
.meas tran v300 find v(xdut.x) at=2.301u
.meas tran err100_pct param='(vfin - v100) / (vfin - vpre) * 100'
.meas tran err300_pct param='(vfin - v300) / (vfin - vpre) * 100'
.end
