* ROTAZ bias start-up
.param vdd=1.8
* The load, the OTA: signoff supplies it itself in rotaz.toml (and drops this copy); in rotaz_bias.toml, where the
* bias is the only cell, the deck brings it, as extracted from its layout (`make layout` writes it; signoff fails
* the run if the file is missing).
.include ../build/extracted/rotaz_ota.spice
* One transient, one die:
*   0.1 to 10.1 us  supply ramp from 0 to vdd, EN tied high (the EN source follows the supply)
*   13 us           EN falls (1 ns edge); 15.5 to 16 us: off current, from this transient
*   16 us           EN rises (1 ns edge) with the supply on
*   19 us           end
* EN comes through 1 kOhm with 1 ns edges; the supply through 0.5 Ohm.
.param tr0=0.1u tr1=10.1u ten0=13u ten1=16u tend=19u

vsup sup 0 pwl(0 0 {tr0} 0 {tr1} {vdd})
rsup sup vdda 0.5
* the bias's own supply pin, through an ammeter (its static current and its off current)
vmb vdda vdda_b 0
ven ens 0 pwl(0 0 {tr0} 0 {tr1} {vdd} {ten0} {vdd} {ten0+1n} 0 {ten1} 0 {ten1+1n} {vdd})
ren ens en 1k

xb vdda_b 0 en vbn rotaz_bias

* Two sense units of the VBN unit's size (nfet_01v8 W=4 L=2) beside the OTA's load (its mirrors load VBN with
* ~0.5 pF of gate): xsf, its drain at the OTA tail's level, gives the mirror current that start_us judges (row
* bias_start, <= 0.5 us); xsc, its drain at VBN, a copy of the diode's current, printed as ibias_ua.
* sense unit with fixed drain voltage: the load mirror's current
vsf nsf 0 0.9
xsf nsf vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
* sense unit with its drain at VBN: a copy of the diode's current (no load on VBN but its gate)
esc nsc 0 vbn 0 1
xsc nsc vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* the load: the OTA itself, on as in auto-zero (unity gain with Cc_AZ in, AZ = EN), its non-inverting input on
* 0.9 V through 1 kOhm and OUT on the 1 pF kit MIM of the ADC input
vcmo cmo 0 0.9
rcmo cmo inpo 1k
xota vdda 0 inpo outo outo vbn en en rotaz_ota
xclo outo 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Gear integration: with the default trapezoidal rule the mirror current alternated by +-1.6% from one 2 ns
* step to the next for microseconds after start-up at ss, 1.98 V, -40 C (VBN steady to 1 uV), a numerical
* ringing that the 1% settling window read as a 0.58 us start.
.options method=gear
.control
set num_threads=1
save vsf#branch esc#branch vmb#branch vsup#branch vbn en vdda xb.vpb xb.nr xb.x
* 2 ns steps at most: the settling times below are read to that resolution
tran 1n 19u 0 2n
* mirror current (into the drain of the fixed-drain unit), diode copy, bias pin current
let ia = -vsf#branch
let ic = -esc#branch
let ib = vmb#branch
let iall = -vsup#branch
* (b) supply ramp with EN high: final value over 12.8 to 13 us, judged from the end of the ramp, 10.1 us
meas tran ifin_b avg ia from=12.8u to=13u
* (a) EN rising at 16 us (mid-swing 16.0005 us): final value over 18.8 to 19 us
meas tran ifin_a avg ia from=18.8u to=19u
meas tran ib_on avg ib from=18.8u to=19u
meas tran ic_on avg ic from=18.8u to=19u
meas tran iall_on avg iall from=18.8u to=19u
meas tran vbn_on avg v(vbn) from=18.8u to=19u
meas tran vpb_on avg v(xb.vpb) from=18.8u to=19u
meas tran vdda_on avg v(vdda) from=18.8u to=19u
meas tran vnr_on avg v(xb.nr) from=18.8u to=19u
* the start-up's gate X: ~0 V once started, so MS carries no current
meas tran vx_on max v(xb.x) from=18.8u to=19u
meas tran iapk max ia from=16u to=18.8u
meas tran ib_off avg ib from=15.5u to=16u
meas tran iall_off avg iall from=15.5u to=16u
meas tran vbn_off max v(vbn) from=15.5u to=16u
* Stays within 1%: the last sample outside the +-1% band inside each window. No sample outside the band
* after t0 gives 0. Reading every sample of the window, a late excursion can't be missed.
let wb = (time ge 10.1u) * (time le 12.8u)
let outb = wb * (abs(ia - ifin_b) gt (0.01 * abs(ifin_b)))
let tb = vecmax(outb * time)
let sb = tb - 10.1u
if sb lt 0
  let sb = 0
end
let wa = (time ge 16.0005u) * (time le 18.8u)
let outa = wa * (abs(ia - ifin_a) gt (0.01 * abs(ifin_a)))
let ta = vecmax(outa * time)
let sa = ta - 16.0005u
if sa lt 0
  let sa = 0
end
let start = sa
if sb gt sa
  let start = sb
end
* start_us is the later of start_en_us and start_ramp_us. Besides it: ibias_ua (VBN diode current, on),
* ioff_na (the bias's own supply pin with EN low), ivdd_ua (the bias pin, on: the 20 uA budget), iall_* (whole
* supply with the OTA load), vds_m2_v and vsg_m3_v (headroom), overshoot_pct (peak mirror current after EN
* rising), vx_on_uv (start-up gate once started), vbn_off_uv (VBN with EN low).
let start_us = start * 1e6
let start_en_us = sa * 1e6
let start_ramp_us = sb * 1e6
let ibias_ua = ic_on * 1e6
let imirror_ua = ifin_a * 1e6
let imirror_ramp_ua = ifin_b * 1e6
let ivdd_ua = ib_on * 1e6
let ioff_na = ib_off * 1e9
let iall_on_ua = iall_on * 1e6
let iall_off_na = iall_off * 1e9
echo "start_us = $&start_us"
echo "start_en_us = $&start_en_us"
echo "start_ramp_us = $&start_ramp_us"
echo "ibias_ua = $&ibias_ua"
echo "imirror_ua = $&imirror_ua"
echo "imirror_ramp_ua = $&imirror_ramp_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "ioff_na = $&ioff_na"
echo "iall_on_ua = $&iall_on_ua"
echo "iall_off_na = $&iall_off_na"
echo "vbn_v = $&vbn_on"
let vbn_off_uv = vbn_off * 1e6
echo "vbn_off_uv = $&vbn_off_uv"
let vds_m2_v = vpb_on - vnr_on
let vsg_m3_v = vdda_on - vpb_on
let overshoot_pct = 100 * (iapk / ifin_a - 1)
echo "vds_m2_v = $&vds_m2_v"
echo "vsg_m3_v = $&vsg_m3_v"
echo "overshoot_pct = $&overshoot_pct"
let vx_on_uv = vx_on * 1e6
echo "vx_on_uv = $&vx_on_uv"
* CPU time of this run, for the README's table of CI time
rusage everything
.endc
.end
