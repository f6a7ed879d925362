* ROTAZ active power (row power)
.param vdd=1.8 vicm=0.8 vid=0.09
.include harness.inc
* the macro with the flow's routed sequencer at transistor level
.include ../spice/rotaz_gates.spice
xdut vdda vssa vddd vssd inp inn vcm vref out clk rstn en gain trim0 trim1 trim2 trim3 trim4 valid rotaz_gates
* one conversion of 90 mV at 0.8 V common mode, code 16: EN rises at 260 ns, VALID about 1.35 us later
ven en_s 0 pwl(0 0 260n 0 261n {vddd})
vinp inp_s 0 {vicm + vid/2}
vinn inn_s 0 {vicm - vid/2}
vt0 trim0_s 0 0
vt1 trim1_s 0 0
vt2 trim2_s 0 0
vt3 trim3_s 0 0
vt4 trim4_s 0 {vddd}
* GAIN low: gain 8
vgain gain_s 0 0
* Steps of at most 20 ns (ngspice's default cap was TSTEP, 0.5 ns); truncation error control sets them below that
* wherever the gates or the core switch, and the means below integrate the currents over those steps. Against
* the 0.5 ns cap, active_mw within 0.00002 mW at tt and ss_cold (doc/notes/ci-time.md).
.tran 0.5n 1800n 0 20n
* active_mw: the mean of vdd x I(VDDA) + vddd x I(VDDD) from EN's rise to 1700 ns (past VALID), a whole
* conversion; also each supply's mean current, and OUT at VALID to show that the conversion happened
.meas tran ia_ua avg par('-i(vdda) * 1e6') from=261n to=1700n
.meas tran id_ua avg par('-i(vddd) * 1e6') from=261n to=1700n
.meas tran active_mw param='(vdd * ia_ua + vddd * id_ua) * 1e-3'
.meas tran vout_valid find v(out) when v(valid)={vddd/2} rise=1
.end
