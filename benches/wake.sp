* ROTAZ wake-up
.param vdd=1.8 vicm=0.8 vid=0.09
.include harness.inc
.include ../spice/rotaz_cosim.spice
xdut vdda vssa vddd vssd inp inn vcm vref out clk rstn en gain trim0 trim1 trim2 trim3 trim4 valid rotaz_cosim
* The macro starts powered down (OUT and X held at VCM); EN rises 10 ns after a clock edge. 90 mV at 0.8 V
* common mode, code 16.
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
* Steps of at most 5 ns (ngspice's default cap was TSTEP, 0.5 ns): wake_us is read between the time points of the
* record, by linear interpolation, so the cap stays at 5 ns where OUT's tail enters the band; at 20 ns the
* interpolation moved wake_us by 1.1 ns at tt; at 5 ns by 0.05 ns at tt and 0.35 ns at ss_cold
* (doc/notes/ci-time.md).
.tran 0.5n 3700n 0 5n
* The deck writes OUT, EN and VALID to wake.txt; rotaz.wake (the post script) takes the settled value as OUT
* at the end of the record (2 us after VALID) and prints wake_us, the time from EN's mid-swing to the last exit
* of OUT from the band of 0.1% of the settled signal (0.72 mV at 90 mV; row wake).
.control
run
wrdata wake.txt v(out) v(en) v(valid)
* CPU time of this run, for the README's table of CI time
rusage everything
.endc
.end
