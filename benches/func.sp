* ROTAZ func: untrimmed conversion slope at trim code 16 (rows func_tt and func)
* Two conversions in one transient, 0 mV then 100 mV differential at {vicm} common mode; OUT is read as
* VALID rises. gain_raw = (OUT(100 mV) - OUT(0 mV)) / 100 mV. Macro with the sequencer co-simulated.
.param vdd=1.8 vicm=0.8
.include harness.inc
.include ../spice/rotaz_cosim.spice
xdut vdda vssa vddd vssd inp inn vcm vref out clk rstn en trim0 trim1 trim2 trim3 trim4 valid rotaz_cosim
* EN: conversion 1 from 310 ns (10 ns after the clock edge at 300 ns), low from 1810 ns;
*     conversion 2 from 2110 ns, to the end.
ven en_s 0 pwl(0 0 310n 0 311n {vddd} 1810n {vddd} 1811n 0 2110n 0 2111n {vddd})
* Inputs change only while EN is low: 0 mV, then 100 mV from 1900 ns.
vinp inp_s 0 pwl(0 {vicm} 1900n {vicm} 1910n {vicm + 0.05})
vinn inn_s 0 pwl(0 {vicm} 1900n {vicm} 1910n {vicm - 0.05})
* code 16 = 10000
vt0 trim0_s 0 0
vt1 trim1_s 0 0
vt2 trim2_s 0 0
vt3 trim3_s 0 0
vt4 trim4_s 0 {vddd}
.tran 1n 3700n
.meas tran vout0 find v(out) when v(valid)={vddd/2} rise=1
.meas tran vout100 find v(out) when v(valid)={vddd/2} rise=2
.meas tran gain_raw param='(vout100 - vout0) / 0.1'
.end
