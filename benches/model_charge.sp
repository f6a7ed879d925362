* ROTAZ model: X switch charge
* A template: rotaz.model_bench fills the marked fields and runs it in $SIGNOFF_DIR. rotaz_core_q is the core of
* spice/rotaz_core.spice as it stands, its phase generator driven by PH, with the current that the X switch and
* its dummy deliver into X sensed (QX = that current, 1 V per A), and the current into the OTA's inverting input
* (QO, 1 V per A). The sequencer's outputs BIAS_EN and PH come, as in the macro, from kit buffers (buf_2) on VDDD
* fed with 0.2 ns edges: BIAS_EN at a gated clock edge, PH N_AZ cycles later. 0 V differential input, code 16;
* the harness's sources and the ADC's 1 pF MIM.
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @CORE@
.param vcm_v=0.9 vref_v=0.4 vicm=@VICM@
* Charge to the attocoulomb: chgtol at 1e-18 C (the default 1e-14 C let the switch's charge come out 0.36 fC
* instead of 0.24 fC at tt) and reltol at 1e-4 (at the default 1e-3 OUT came out 0.2 mV high); KLU.
.options klu reltol=1e-4 abstol=1e-14 chgtol=1e-18 vntol=1e-8
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5
vcm vcm_s 0 {vcm_v}
rcm vcm_s vcm 1k
vref vref_s 0 {vref_v}
rref vref_s vref 1k
vinp inp_s 0 {vicm}
rinp inp_s inp 1k
vinn inn_s 0 {vicm}
rinn inn_s inn 1k
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vben ben_s 0 pwl(0 0 @TBEN@ 0 @TBEN2@ {vddd})
vph ph_s 0 pwl(0 0 @TPH@ 0 @TPH2@ {vddd})
xbben ben_s 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
xbph ph_s 0 0 vddd vddd ph sky130_fd_sc_hd__buf_2
* the macro's estimated wire loads of the logic-to-core lines
cwben bias_en 0 20f
cwph ph 0 20f
xcq vdda 0 inp inn vcm vref out bias_en ph @TQ@ qx x p1e p2 qo rotaz_core_q
* Deviations of X, OUT, Y and Z from their nominal levels, for the measures below: meas keeps about 7 digits, so a
* level read as itself would lose its last microvolt. Measuring sources on their own nodes; they load nothing.
bxdev xdev 0 v = v(x) - 0.9
bodev odev 0 v = v(out) - 0.4
bydev ydev 0 v = v(xcq.xtrim.y) - 0.4
bzdev zdev 0 v = v(xcq.z) - 0.4
bbdev bdev 0 v = v(xcq.b) - {vicm}
.tran 0.5n @TSTOP@
.control
set num_threads=1
run
meas tran tph when v(ph)=@VDHALF@ rise=1
meas tran tp1e when v(p1e)=@VHALF@ fall=1
meas tran tp2 when v(p2)=@VHALF@ rise=1
let ta = tp1e - 3e-9
let tb = tph + @TREAD@
meas tran dq integ v(qx) from=$&ta to=$&tb
meas tran dqo integ v(qo) from=$&ta to=$&tb
meas tran outrd find v(odev) at=$&tb
let dqota = -dqo
* X, B, Y of the bank and Z at the start and the end of the window: X's charge balance, and the charge that Y's
* reset left on Y
meas tran xa find v(xdev) at=$&ta
meas tran xb find v(xdev) at=$&tb
meas tran ya find v(ydev) at=$&ta
meas tran yb find v(ydev) at=$&tb
meas tran za find v(zdev) at=$&ta
meas tran zb find v(zdev) at=$&tb
meas tran ba find v(bdev) at=$&ta
meas tran bb find v(bdev) at=$&tb
let dbw = bb - ba
let dxw = xb - xa
let dyw = yb - ya
let dzw = zb - za
let t1 = tp1e - 45e-9
let t2 = tp1e - 5e-9
meas tran x1 find v(xdev) at=$&t1
meas tran x2d find v(xdev) at=$&t2
let dxdt = (x2d - x1) / 40e-9
let dph2 = tp2 - tph
echo "chg_dq_c = $&dq"
echo "chg_dq_ota_int_c = $&dqota"
echo "chg_db_v = $&dbw"
echo "chg_out_read_dev_v = $&outrd"
echo "chg_dx_v = $&dxw"
echo "chg_dy_v = $&dyw"
echo "chg_dz_v = $&dzw"
echo "chg_dxdt_v_per_s = $&dxdt"
echo "chg_x_p1e_dev_v = $&x2d"
echo "chg_ph_to_p2_s = $&dph2"
rusage everything
.endc
.end
