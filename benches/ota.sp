* ROTAZ OTA characterisation
* Bench `ota`, no row judges it. Each test has its own OTA, supply source (0.5 Ohm) and bias diode, so the
* tests do not load each other. VBN in every test: 10 uA into an nfet_01v8 W=4 L=2 diode, as the bias block's
* output device (bench only).
.param vdd=1.8

* ---- open loop (o): INP = 0.9 V through 1 kOhm with the AC input; the DC level of OUT is set by a
* very slow feedback to INN (1 GOhm into 1 F, corner 0.16 nHz), so INN is AC-grounded.
vddo vddo 0 {vdd}
rddo vddo vdda_o 0.5
ibo vdda_o vbn_o 10u
xmbo vbn_o vbn_o 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vino ino 0 dc 0.9 ac 1
rino ino inp_o 1k
xo vdda_o 0 inp_o inn_o out_o vbn_o en_o az_o rotaz_ota
ven_o en_o 0 {vdd}
vazsel azsel 0 0
baz az_o 0 v = v(vdda_o) * v(azsel)
xclo out_o 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
vlev lev 0 0.9
bdc fb_o 0 v = 0.9 + v(out_o) - v(lev)
rdc fb_o inn_o 1e9
cdc inn_o 0 1

* ---- slew (s): inverting unity gain, Cin = Cf = 1 pF MIM (top plates at X); 1 pF MIM load; X held at DC
* by 1 GOhm from OUT (tau 2 ms). The input steps by +0.5 V (OUT 0.9 -> 0.4 V), then -0.8 V (OUT 0.4 -> 1.2 V)
* and +0.8 V (1.2 -> 0.4 V), with 1 ns edges through 1 kOhm.
vdds vdds 0 {vdd}
rdds vdds vdda_s 0.5
ibs vdda_s vbn_s 10u
xmbs vbn_s vbn_s 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vcms cms 0 0.9
rcms cms inp_s 1k
vins ins 0 pwl(0 0.9 100n 0.9 101n 1.4 1u 1.4 1.001u 0.6 2u 0.6 2.001u 1.4)
rins ins ins_r 1k
xcins x_s ins_r sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcfs x_s out_s sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
rdcs out_s x_s 1e9
xs vdda_s 0 inp_s x_s out_s vbn_s vdds 0 rotaz_ota
xcls out_s 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* ---- power-down (d): EN low, AZ high (the switches' power-down position), no bias current
* (the bias block pulls VBN to VSSA), OUT held at VCM by a source (the core's hold switch).
vddd vddd 0 {vdd}
rddd vddd vdda_d 0.5
xmbd vbn_d vbn_d 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vcmd cmd 0 0.9
rcmd cmd inp_d 1k
rinnd cmd inn_d 1k
vholdd out_d 0 0.9
xd vdda_d 0 inp_d inn_d out_d vbn_d 0 vddd rotaz_ota

* ---- noise (n: amplify, m: AZ high): unity-gain follower, INP = 0.9 V through 1 kOhm, 1 pF MIM load.
vddn vddn 0 {vdd}
rddn vddn vdda_n 0.5
ibn vdda_n vbn_n 10u
xmbn vbn_n vbn_n 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vsrcn srcn 0 dc 0.9 ac 1
rsrcn srcn inp_n 1k
xn vdda_n 0 inp_n out_n out_n vbn_n vddn 0 rotaz_ota
xcln out_n 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
vddm vddm 0 {vdd}
rddm vddm vdda_m 0.5
ibm vdda_m vbn_m 10u
xmbm vbn_m vbn_m 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vsrcm srcm 0 dc 0.9 ac 1
rsrcm srcm inp_m 1k
xm vdda_m 0 inp_m out_m out_m vbn_m vddm vddm rotaz_ota
xclm out_m 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* Prints, at the corner that signoff supplies: a0_db, gbw_mhz (|A| f on the -20 dB/decade slope), ugf_ol_mhz
* and pm_ol_deg (unity-gain crossing of the open loop and its phase margin; no loop of ROTAZ runs the OTA at
* unity gain without Cc_AZ), all open loop, amplify, 1 pF MIM, OUT at 0.9 V; gbw_az_mhz (the same with AZ high);
* sr_rise_vus, sr_fall_vus, sr_vus (inverting unity gain, 0.4 <-> 1.2 V output step); idd_on_ua (OTA supply at
* rest, unity gain), idd_off_na and iout_off_na (EN low, OUT held at 0.9 V); noise_uv (output noise of the
* unity-gain follower, 1 Hz to 1 GHz, amplify), noise_hf_uv (the same from 10 kHz: auto-zero, a correlated
* double sample at ~1 MHz, removes most of the 1/f part below that) and noise_az_uv (AZ high, 1 Hz to 1 GHz).
* .noise only: ngspice devices are silent in transient.
.control
set num_threads=1
op
let idd_on = -i(vdds) * 1e6
let idd_off = -i(vddd) * 1e9
let iout_off = abs(i(vholdd)) * 1e9
echo "idd_on_ua = $&idd_on"
echo "idd_off_na = $&idd_off"
echo "iout_off_na = $&iout_off"
echo "info: out_s $&v(out_s) n1 $&v(xs.n1) nm $&v(xs.nm) vc $&v(xs.vc) d1 $&v(xs.d1) tail $&v(xs.tail) pb $&v(xs.pb)"

* open loop, amplify, OUT at 0.9 V
ac dec 40 1 1e9
let g = v(out_o) / v(inp_o)
let gdb = db(g)
let gph = 180 / pi * cph(g)
meas ac a0 find gdb at=1
* GBW: |A| f at 1 MHz, on the -20 dB/decade slope; ugf_ol_mhz: the unity-gain crossing, where the
* second pole (~20 to 30 MHz, the fT of the L=2 second-stage device) already bends the curve.
let gl = mag(g) * frequency / 1e6
meas ac gbw find gl at=1e6
meas ac fu when gdb=0 fall=1
meas ac phu find gph at=fu
let ugfol = fu / 1e6
let pmol = 180 + phu
echo "a0_db = $&a0"
echo "gbw_mhz = $&gbw"
echo "ugf_ol_mhz = $&ugfol"
echo "pm_ol_deg = $&pmol"
let g1 = db(v(xo.n1) / v(inp_o))
meas ac a1 find g1 at=1
echo "info: first stage $&a1 dB, second stage $&a0 - $&a1 dB"

* open loop with AZ high: Cc_AZ in parallel with Cc
alter vazsel dc = 1
ac dec 40 1 1e9
let g = v(out_o) / v(inp_o)
let gdb = db(g)
let gl = mag(g) * frequency / 1e6
meas ac gbwaz find gl at=1e6
echo "gbw_az_mhz = $&gbwaz"

* slew, amplify
tran 0.5n 3u
meas tran tr1 when v(out_s)=0.56 rise=1 from=1u
meas tran tr2 when v(out_s)=1.04 rise=1 from=1u
meas tran tf1 when v(out_s)=1.04 fall=1 from=2u
meas tran tf2 when v(out_s)=0.56 fall=1 from=2u
let srr = 0.48 / (tr2 - tr1) / 1e6
let srf = 0.48 / (tf2 - tf1) / 1e6
let sr = min(srr, srf)
echo "sr_rise_vus = $&srr"
echo "sr_fall_vus = $&srf"
echo "sr_vus = $&sr"

* noise of the unity-gain follower, output referred (= input referred at gain 1)
noise v(out_n) vsrcn dec 20 1 1e9
let nz = onoise_total * 1e6
echo "noise_uv = $&nz"
noise v(out_n) vsrcn dec 20 10k 1e9
let nzhf = onoise_total * 1e6
echo "noise_hf_uv = $&nzhf"
noise v(out_m) vsrcm dec 20 1 1e9
let nzaz = onoise_total * 1e6
echo "noise_az_uv = $&nzaz"
.endc
.end
