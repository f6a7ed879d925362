* ROTAZ untrimmed gain, gain 8 and gain 4
.param vdd=1.8 vicm=0.8
.include harness.inc
.include ../spice/rotaz_cosim.spice
* Four conversions in one transient at {vicm} common mode, code 16, the macro with the sequencer co-simulated:
* gain 8 at 0 mV then 100 mV differential; gain 4 at 0 mV then 200 mV (GAIN rises while EN is low, before the third).
xdut vdda vssa vddd vssd inp inn vcm vref out clk rstn en gain trim0 trim1 trim2 trim3 trim4 valid rotaz_cosim
* EN: conversion 1 from 260 ns (10 ns after the clock edge at 250 ns), low from 1760 ns;
*     conversion 2 from 2060 ns (10 ns after the edge at 2050 ns), low from 3560 ns;
*     conversion 3 from 3860 ns, low from 5360 ns; conversion 4 from 5660 ns to the end.
ven en_s 0 pwl(0 0 260n 0 261n {vddd} 1760n {vddd} 1761n 0 2060n 0 2061n {vddd} 3560n {vddd} 3561n 0
+ 3860n 0 3861n {vddd} 5360n {vddd} 5361n 0 5660n 0 5661n {vddd})
* Inputs and GAIN change only while EN is low: 0 mV, 100 mV from 1900 ns, 0 mV from 3700 ns, 200 mV from 5500 ns.
vinp inp_s 0 pwl(0 {vicm} 1900n {vicm} 1910n {vicm + 0.05} 3700n {vicm + 0.05} 3710n {vicm}
+ 5500n {vicm} 5510n {vicm + 0.1})
vinn inn_s 0 pwl(0 {vicm} 1900n {vicm} 1910n {vicm - 0.05} 3700n {vicm - 0.05} 3710n {vicm}
+ 5500n {vicm} 5510n {vicm - 0.1})
* GAIN: low (gain 8) for the first two conversions, high (gain 4) from 3650 ns, while EN is low: the sequencer
* passes it to the core at once, so BB goes to VREF in power-down, before the third conversion's first edge.
vgain gain_s 0 pwl(0 0 3650n 0 3651n {vddd})
* code 16 = 10000
vt0 trim0_s 0 0
vt1 trim1_s 0 0
vt2 trim2_s 0 0
vt3 trim3_s 0 0
vt4 trim4_s 0 {vddd}
* Steps of at most 20 ns, set by truncation error control below that (ngspice's default cap was 1 ns); the
* transient ends 70 ns after the fourth VALID (about 7051 ns). Against `.tran 1n 3700n`, gain_raw within 0.0001
* at tt and ss_cold, at 0.2, 0.8 and 1.4 V common mode, with two conversions (doc/notes/ci-time.md).
.tran 1n 7120n 0 20n
* OUT read as VALID rises. gain_raw = (OUT(100 mV) - OUT(0 mV)) / 100 mV (rows func_tt and func);
* gain4_raw = (OUT(200 mV) - OUT(0 mV)) / 200 mV at gain 4 (rows func4_tt and func4); vos4_mv = the gain-4
* conversion of 0 mV referred to the input, (OUT - VREF) / 4 (printed at each common mode: design review R16).
.meas tran vout0 find v(out) when v(valid)={vddd/2} rise=1
.meas tran vout100 find v(out) when v(valid)={vddd/2} rise=2
.meas tran gain_raw param='(vout100 - vout0) / 0.1'
.meas tran vout4_0 find v(out) when v(valid)={vddd/2} rise=3
.meas tran vout4_200 find v(out) when v(valid)={vddd/2} rise=4
.meas tran gain4_raw param='(vout4_200 - vout4_0) / 0.2'
.meas tran vos4_mv param='(vout4_0 - vref_v) / 4 * 1000'
.end
