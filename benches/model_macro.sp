* ROTAZ model: macro at 50 mV (gain 8), or at 100 mV (gain 4)
* A template: rotaz.model_bench fills the marked fields and runs it in $SIGNOFF_DIR. The harness (sources through
* their impedances, the ADC's 1 pF, the clock), the macro with its sequencer co-simulated, trim code 16, 50 mV
* differential at 0.8 V common mode in gain 8 (GAIN low); OUT is read as VALID rises, as the offset and func
* benches read it. The model bench runs it a second time in gain 4: GAIN high from the start and 100 mV in, the
* same timing (a transient of its own: after the gain-8 conversion and a power-down it took 50 s at tt, from t = 0
* 33 s, doc/notes/ci-time.md).
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @HARNESS@
.include @MACRO@
xdut vdda vssa vddd vssd inp inn vcm vref out clk rstn en gain trim0 trim1 trim2 trim3 trim4 valid rotaz_cosim
ven en_s 0 @EN@
vinp inp_s 0 @VINP@
vinn inn_s 0 @VINN@
@TRIMLINES@
* GAIN: low (gain 8) or high (gain 4), for the whole transient
vgain gain_s 0 @GAIN@
* the last .param wins: the harness's vddd default is overridden here
@PARAMS@
* The harness's KLU, with the tolerances of the charge transient: at the default reltol (1e-3) and chgtol
* (1e-14 C) OUT of a conversion comes out ~0.2 mV high at tt, a quarter of the model row's window.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-18 vntol=1e-8
.save v(out) v(valid) v(vdda) v(vddd)
* Steps of at most 20 ns (ngspice's default cap was 1 ns), set by truncation error control below that; the
* transient ends 70 ns after VALID (about 1651 ns). Against
* `.tran 1n 1800n`, OUT within 0.1 uV at tt and ss_cold (doc/notes/ci-time.md).
.tran 1n @TSTOP@ 0 20n
.meas tran supply_a_v find v(vdda) at=100n
.meas tran supply_d_v find v(vddd) at=100n
.meas tran mac_out_v find v(out) when v(valid)={vddd/2} rise=1
.meas tran mac_tvalid_s when v(valid)={vddd/2} rise=1
.end
