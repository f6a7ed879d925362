* ROTAZ model: X switch charge
* A template: rotaz.model_bench fills the marked fields and runs it in $SIGNOFF_DIR. rotaz_core_q is the core of
* spice/rotaz_core.spice as it stands, its phase generator driven by PH, with the current that the X switch and
* its dummy deliver into X sensed (QX = that current, 1 V per A), and the current into the OTA's inverting input
* (QO, 1 V per A). The sequencer's outputs BIAS_EN and PH come, as in the macro, from kit buffers (buf_2) on VDDD
* fed with 0.2 ns edges: BIAS_EN at a gated clock edge, PH N_AZ cycles later. 0 V differential input, code 16;
* the harness's sources and the ADC's 1 pF MIM.
* Beside it, in the same transient, the amplify connection twice (d, u): rotaz_core_s held in amplify, its INN
* stepped with the conversion's P2 edge, so that the OTA moves OUT from X's level down to about VREF (as in a
* conversion of 0 V) or up to the top of the range, read at the same instant. X's charge balance in (d) gives the
* charge that the OTA's input gave X per volt of OUT with the OTA holding OUT itself (C_XO as the conversion reads
* it); X's level in (d) and (u) gives the OTA's input offset at the two levels at the conversion's time scale.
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
* gain 8: G4 low
xcq vdda 0 inp inn vcm vref out bias_en ph 0 @TQ@ qx x p1e p2 qo rotaz_core_q
* Deviations of X, OUT, Y and Z from their nominal levels, for the measures below: meas keeps about 7 digits, so a
* level read as itself would lose its last microvolt. Measuring sources on their own nodes; they load nothing.
bxdev xdev 0 v = v(x) - 0.9
bodev odev 0 v = v(out) - 0.4
bydev ydev 0 v = v(xcq.xtrim.y) - 0.4
bzdev zdev 0 v = v(xcq.z) - 0.4
bbdev bdev 0 v = v(xcq.b) - {vicm}

* ============ the amplify connection, stepped down (d) and up (u) ======================================
* Two copies of rotaz_core_s held in amplify in gain 8: P2 = P2B = 1, P1E = P1 = P1B = G4 = 0 throughout, the
* harness's sources through 1 kOhm, the ADC's 1 pF. Their INN moves with the conversion's P2 (a measuring source:
* it loads nothing): up by @VDOWN@ V in (d), so that OUT falls from X's level to about VREF as in a conversion of
* 0 V, by @VUP@ V in (u), so that OUT rises to the top of its range. X and Y have no DC path in amplify: at the
* operating point 1 uS from OUT to X and from Y to VREF give them their levels, and both open as PH rises, before
* the step, so that no charge reaches X through them in the window. (With 1 nS, and the core's Cs in two halves,
* the operating point failed and ngspice's transient fallback left OUT at the rail: doc/notes/model-gain4.md.)
* Each core's QO is the current into its OTA's inverting input, QX the current that its switches on X deliver (at
* 85 C their junctions leak pA).
vdd_d vdd_ds 0 {vdd}
rdd_d vdd_ds vdda_d 0.5
vcm_d vcm_ds 0 {vcm_v}
rcm_d vcm_ds vcm_d 1k
vref_d vref_ds 0 {vref_v}
rref_d vref_ds vref_d 1k
vinp_d inp_ds 0 {vicm}
rinp_d inp_ds inp_d 1k
binn_d inn_ds 0 v = {vicm} + @VDOWN@ * v(p2) / {vdd}
rinn_d inn_ds inn_d 1k
xcl_d out_d 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcd vdda_d 0 inp_d inn_d vcm_d vref_d out_d vdda_d vdda_d 0 @TD@ 0 0 vdda_d 0 vdda_d qx_d x_d rotaz_core_s
bdcx_d out_d x_d i = (v(out_d) - v(x_d)) * 1e-6 * (time < @TGATE@ ? 1 : 0)
bdcy_d xcd.xtrim.y vref_d i = (v(xcd.xtrim.y) - v(vref_d)) * 1e-6 * (time < @TGATE@ ? 1 : 0)
bxdev_d xdev_d 0 v = v(x_d) - 0.9
bodev_d odev_d 0 v = v(out_d) - 0.4
bydev_d ydev_d 0 v = v(xcd.xtrim.y) - 0.4
bzdev_d zdev_d 0 v = v(xcd.z) - 0.4
bbdev_d bdev_d 0 v = v(xcd.b) - {vicm}
vdd_u vdd_us 0 {vdd}
rdd_u vdd_us vdda_u 0.5
vcm_u vcm_us 0 {vcm_v}
rcm_u vcm_us vcm_u 1k
vref_u vref_us 0 {vref_v}
rref_u vref_us vref_u 1k
vinp_u inp_us 0 {vicm}
rinp_u inp_us inp_u 1k
binn_u inn_us 0 v = {vicm} + @VUP@ * v(p2) / {vdd}
rinn_u inn_us inn_u 1k
xcl_u out_u 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcu vdda_u 0 inp_u inn_u vcm_u vref_u out_u vdda_u vdda_u 0 @TU@ 0 0 vdda_u 0 vdda_u qx_u x_u rotaz_core_s
bdcx_u out_u x_u i = (v(out_u) - v(x_u)) * 1e-6 * (time < @TGATE@ ? 1 : 0)
bdcy_u xcu.xtrim.y vref_u i = (v(xcu.xtrim.y) - v(vref_u)) * 1e-6 * (time < @TGATE@ ? 1 : 0)
bxdev_u xdev_u 0 v = v(x_u) - 0.9
bodev_u odev_u 0 v = v(out_u) - 0.4
bydev_u ydev_u 0 v = v(xcu.xtrim.y) - 0.4
bzdev_u zdev_u 0 v = v(xcu.z) - 0.4
bbdev_u bdev_u 0 v = v(xcu.b) - {vicm}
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
* X, B, Z and Y off their auto-zero levels at the window's start: the state that auto-zero left
echo "chg_x_start_dev_v = $&xa"
echo "chg_b_start_dev_v = $&ba"
echo "chg_z_start_dev_v = $&za"
echo "chg_y_start_dev_v = $&ya"
echo "chg_ph_to_p2_s = $&dph2"
* ---- the amplify connections (d, u) over the same window: their switches' charge, the OTA input's current
* integrated (a check), and X, B, Y, Z and OUT at both ends for X's charge balance
meas tran qsw_d integ v(qx_d) from=$&ta to=$&tb
meas tran qo_d integ v(xcd.qo) from=$&ta to=$&tb
let dqota_d = -qo_d
meas tran xa_d find v(xdev_d) at=$&ta
meas tran xb_d find v(xdev_d) at=$&tb
let dx_d = xb_d - xa_d
meas tran ba_d find v(bdev_d) at=$&ta
meas tran bb_d find v(bdev_d) at=$&tb
let db_d = bb_d - ba_d
meas tran ya_d find v(ydev_d) at=$&ta
meas tran yb_d find v(ydev_d) at=$&tb
let dy_d = yb_d - ya_d
meas tran za_d find v(zdev_d) at=$&ta
meas tran zb_d find v(zdev_d) at=$&tb
let dz_d = zb_d - za_d
meas tran oa_d find v(odev_d) at=$&ta
meas tran ob_d find v(odev_d) at=$&tb
let do_d = ob_d - oa_d
echo "chg_down_dq_sw_c = $&qsw_d"
echo "chg_down_dq_ota_int_c = $&dqota_d"
echo "chg_down_dx_v = $&dx_d"
echo "chg_down_db_v = $&db_d"
echo "chg_down_dy_v = $&dy_d"
echo "chg_down_dz_v = $&dz_d"
echo "chg_down_dout_v = $&do_d"
echo "chg_down_out_start_dev_v = $&oa_d"
meas tran qsw_u integ v(qx_u) from=$&ta to=$&tb
meas tran qo_u integ v(xcu.qo) from=$&ta to=$&tb
let dqota_u = -qo_u
meas tran xa_u find v(xdev_u) at=$&ta
meas tran xb_u find v(xdev_u) at=$&tb
let dx_u = xb_u - xa_u
meas tran ba_u find v(bdev_u) at=$&ta
meas tran bb_u find v(bdev_u) at=$&tb
let db_u = bb_u - ba_u
meas tran ya_u find v(ydev_u) at=$&ta
meas tran yb_u find v(ydev_u) at=$&tb
let dy_u = yb_u - ya_u
meas tran za_u find v(zdev_u) at=$&ta
meas tran zb_u find v(zdev_u) at=$&tb
let dz_u = zb_u - za_u
meas tran oa_u find v(odev_u) at=$&ta
meas tran ob_u find v(odev_u) at=$&tb
let do_u = ob_u - oa_u
echo "chg_up_dq_sw_c = $&qsw_u"
echo "chg_up_dq_ota_int_c = $&dqota_u"
echo "chg_up_dx_v = $&dx_u"
echo "chg_up_db_v = $&db_u"
echo "chg_up_dy_v = $&dy_u"
echo "chg_up_dz_v = $&dz_u"
echo "chg_up_dout_v = $&do_u"
echo "chg_up_out_start_dev_v = $&oa_u"
rusage everything
.endc
.end
