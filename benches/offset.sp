* ROTAZ residual offset, gain 8 and gain 4
.param vdd=1.8 vicm=0.8
.include harness.inc
.include ../spice/rotaz_cosim.spice
xdut vdda vssa vddd vssd inp inn vcm vref out clk rstn en gain trim0 trim1 trim2 trim3 trim4 valid rotaz_cosim
* Two conversions of 0 mV at 0.8 V common mode, code 16: gain 8, then gain 4 (GAIN rises while EN is low, as a
* host changes it between conversions). Each mismatch sample draws its own die; rows offset and offset4 take
* |mean| + 3 sigma over 30 samples at every corner, never trimmed.
* EN: conversion 1 from 260 ns (10 ns after the clock edge at 250 ns), low from 1700 ns; conversion 2 from
* 1960 ns (10 ns after the edge at 1950 ns) to the end.
ven en_s 0 pwl(0 0 260n 0 261n {vddd} 1700n {vddd} 1701n 0 1960n 0 1961n {vddd})
vinp inp_s 0 {vicm}
vinn inn_s 0 {vicm}
vt0 trim0_s 0 0
vt1 trim1_s 0 0
vt2 trim2_s 0 0
vt3 trim3_s 0 0
vt4 trim4_s 0 {vddd}
* GAIN low (gain 8) for the first conversion, high (gain 4) from 1800 ns, while EN is low
vgain gain_s 0 pwl(0 0 1800n 0 1801n {vddd})
* Steps of at most 20 ns (ngspice's default cap is the smaller of TSTEP and a fiftieth of the span, 1 ns here);
* truncation error control sets them wherever something moves. The transient ends 70 ns after the second VALID
* rises (about 3351 ns), before which OUT is read. Against `.tran 1n 1800n`, vos_mv within 0.0016 mV on the same
* dice (two samples at tt and at ss_cold, one conversion), with a third of the time points (doc/notes/ci-time.md).
.tran 1n 3420n 0 20n
* OUT read as VALID rises; vos_mv = (OUT - VREF) / 8 x 1000 (row offset), vos4_mv = (OUT - VREF) / 4 x 1000 of the
* gain-4 conversion (row offset4), VREF being the 0.4 V reference source.
.meas tran vout find v(out) when v(valid)={vddd/2} rise=1
.meas tran vos_mv param='(vout - vref_v) / 8 * 1000'
.meas tran vout4 find v(out) when v(valid)={vddd/2} rise=2
.meas tran vos4_mv param='(vout4 - vref_v) / 4 * 1000'
.end
