* ROTAZ droop over the read window
.param vdd=1.8 vicm=0.8 vid=0.09
.include harness.inc
.include ../spice/rotaz_cosim.spice
xdut vdda vssa vddd vssd inp inn vcm vref out clk rstn en gain trim0 trim1 trim2 trim3 trim4 valid rotaz_cosim
* One conversion of 90 mV at 0.8 V common mode, EN held high. In amplify X floats, so leakage at X moves OUT
* by I_leak / Cf; the sequencer drops VALID after N_VALID cycles (100 us at 10 MHz), so that no output older
* than that is flagged valid.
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
* ngspice puts gmin (default 1e-12 S) across every pn junction: each NMOS junction on X then carries 0.9 pA
* out of X and each PMOS junction (VDD - 0.9) pA into it, which stop cancelling below 1.8 V; at 1.62 V that
* was as much as the kit's own junction model gives at 85 C (about 0.6 pA a transmission-gate unit on X) and
* read as droop. 1e-15 S leaves the leakage to the kit's junction model.
.options gmin=1e-15
* Steps of at most 20 ns (ngspice's default cap was TSTEP, 2 ns, over all 102 us): the clock's edges are
* breakpoints and truncation error control sets the steps elsewhere. Against the 2 ns cap, droop_mv within
* 0.0016 mV at tt and ss_cold, with 42 % of the time points (doc/notes/ci-time.md).
.tran 2n 102u 0 20n
* OUT is read as VALID rises and 10 ns before it falls: droop_mv is the change over the window at OUT,
* droop_uv_in the same divided by 8.
.meas tran t_valid when v(valid)={vddd/2} rise=1
.meas tran t_expire when v(valid)={vddd/2} fall=1
.meas tran vout_start find v(out) when v(valid)={vddd/2} rise=1
.meas tran vout_end find v(out) at=101.6u
.meas tran window_us param='(t_expire - t_valid) * 1e6'
.meas tran droop_mv param='(vout_end - vout_start) * 1e3'
.meas tran droop_uv_in param='droop_mv * 1e3 / 8'
.end
