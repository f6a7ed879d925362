* ROTAZ untrimmed gain
.param vdd=1.8 vicm=0.8
.include harness.inc
.include ../spice/rotaz_cosim.spice
* Two conversions in one transient, 0 mV then 100 mV differential at {vicm} common mode, code 16; the macro
* with the sequencer co-simulated.
xdut vdda vssa vddd vssd inp inn vcm vref out clk rstn en gain trim0 trim1 trim2 trim3 trim4 valid rotaz_cosim
* EN: conversion 1 from 260 ns (10 ns after the clock edge at 250 ns), low from 1760 ns;
*     conversion 2 from 2060 ns (10 ns after the edge at 2050 ns), to the end.
ven en_s 0 pwl(0 0 260n 0 261n {vddd} 1760n {vddd} 1761n 0 2060n 0 2061n {vddd})
* Inputs change only while EN is low: 0 mV, then 100 mV from 1900 ns.
vinp inp_s 0 pwl(0 {vicm} 1900n {vicm} 1910n {vicm + 0.05})
vinn inn_s 0 pwl(0 {vicm} 1900n {vicm} 1910n {vicm - 0.05})
* code 16 = 10000
vt0 trim0_s 0 0
vt1 trim1_s 0 0
vt2 trim2_s 0 0
vt3 trim3_s 0 0
vt4 trim4_s 0 {vddd}
* GAIN low: gain 8
vgain gain_s 0 0
* Steps of at most 20 ns, set by truncation error control below that (ngspice's default cap was 1 ns); the
* transient ends 70 ns after the second VALID (about 3451 ns). Against `.tran 1n 3700n`, gain_raw within 0.0001
* at tt and ss_cold, at 0.2, 0.8 and 1.4 V common mode (doc/notes/ci-time.md).
.tran 1n 3520n 0 20n
* OUT read as VALID rises; gain_raw = (OUT(100 mV) - OUT(0 mV)) / 100 mV (rows func_tt and func).
.meas tran vout0 find v(out) when v(valid)={vddd/2} rise=1
.meas tran vout100 find v(out) when v(valid)={vddd/2} rise=2
.meas tran gain_raw param='(vout100 - vout0) / 0.1'
.end
