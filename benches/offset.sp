* ROTAZ residual offset
.param vdd=1.8 vicm=0.8
.include harness.inc
.include ../spice/rotaz_cosim.spice
xdut vdda vssa vddd vssd inp inn vcm vref out clk rstn en gain trim0 trim1 trim2 trim3 trim4 valid rotaz_cosim
* One conversion of 0 mV at 0.8 V common mode, code 16. Each mismatch sample draws its own die; the row takes
* |mean| + 3 sigma over 30 samples at every corner, never trimmed.
ven en_s 0 pwl(0 0 260n 0 261n {vddd})
vinp inp_s 0 {vicm}
vinn inn_s 0 {vicm}
vt0 trim0_s 0 0
vt1 trim1_s 0 0
vt2 trim2_s 0 0
vt3 trim3_s 0 0
vt4 trim4_s 0 {vddd}
* GAIN low: gain 8
vgain gain_s 0 0
* Steps of at most 20 ns (ngspice's default cap is the smaller of TSTEP and a fiftieth of the span, 1 ns here);
* truncation error control sets them wherever something moves. The transient ends 70 ns after VALID rises
* (about 1651 ns), before which OUT is read. Against `.tran 1n 1800n`, vos_mv within 0.0016 mV on the same dice
* (two samples at tt and at ss_cold), with a third of the time points (doc/notes/ci-time.md).
.tran 1n 1720n 0 20n
* OUT read as VALID rises; vos_mv = (OUT - VREF) / 8 x 1000, VREF being the 0.4 V reference source.
.meas tran vout find v(out) when v(valid)={vddd/2} rise=1
.meas tran vos_mv param='(vout - vref_v) / 8 * 1000'
.end
