* ROTAZ wake-up, gain 8 and gain 4
.param vdd=1.8 vicm=0.8 vid=0.09 vid4=0.18
.include harness.inc
.include ../spice/rotaz_cosim.spice
xdut vdda vssa vddd vssd inp inn vcm vref out clk rstn en gain trim0 trim1 trim2 trim3 trim4 valid rotaz_cosim
* Two wake-ups from power-down (OUT and X held at VCM), each with EN rising 10 ns after a clock edge, code 16, at
* 0.8 V common mode: gain 8 with {vid} (90 mV) from 261 ns; EN falls at 3700 ns, the input moves to {vid4}
* (180 mV) and GAIN rises while EN is low; gain 4 from 3961 ns. Each conversion's settled value is OUT at the end
* of its own part of the record, 2 us after its VALID.
ven en_s 0 pwl(0 0 260n 0 261n {vddd} 3700n {vddd} 3701n 0 3960n 0 3961n {vddd})
vinp inp_s 0 pwl(0 {vicm + vid/2} 3760n {vicm + vid/2} 3770n {vicm + vid4/2})
vinn inn_s 0 pwl(0 {vicm - vid/2} 3760n {vicm - vid/2} 3770n {vicm - vid4/2})
vt0 trim0_s 0 0
vt1 trim1_s 0 0
vt2 trim2_s 0 0
vt3 trim3_s 0 0
vt4 trim4_s 0 {vddd}
* GAIN low (gain 8) for the first wake-up, high (gain 4) from 3750 ns, while EN is low
vgain gain_s 0 pwl(0 0 3750n 0 3751n {vddd})
* Steps of at most 5 ns (ngspice's default cap was TSTEP, 0.5 ns): wake_us is read between the time points of the
* record, by linear interpolation, so the cap stays at 5 ns where OUT's tail enters the band; at 20 ns the
* interpolation moved wake_us by 1.1 ns at tt; at 5 ns by 0.05 ns at tt and 0.35 ns at ss_cold
* (doc/notes/ci-time.md).
.tran 0.5n 7400n 0 5n
* The deck writes OUT, EN and VALID to wake.txt; rotaz.wake (the post script) splits the record where EN falls,
* takes each part's settled value as OUT at its end (2 us after its VALID) and prints wake_us and wake4_us, the
* time from EN's mid-swing to the last exit of OUT from the band of 0.1% of the settled signal: 0.72 mV at 90 mV
* in gain 8 (row wake), 0.72 mV at 180 mV in gain 4 (row wake4).
.control
run
wrdata wake.txt v(out) v(en) v(valid)
* CPU time of this run, for the README's table of CI time
rusage everything
.endc
.end
