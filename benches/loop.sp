* ROTAZ loop: stability of the auto-zero and amplify loops
.param vdd=1.8
.param rsrc=1k
* Neighbours of the OTA: signoff supplies them itself in rotaz.toml (and drops these copies); in rotaz_ota.toml,
* where the OTA is the only cell, the deck brings them: the bias as extracted from its layout (`make layout`
* writes it; signoff fails the run if the file is missing), the switches from their schematic.
.include ../build/extracted/rotaz_bias.spice
.include ../build/netlists/rotaz_tg.spice
.include ../build/netlists/rotaz_tgx.spice

* ================= auto-zero loop (suffix z): AZ high, X switch on =================
* Switches are rotaz_tg units (ports A B CK VDDA VSSA, on while CK is high); capacitors are kit MIM with the
* top plate (first terminal) at X. Supplies through 0.5 Ohm; INP of the OTA = VCM 0.9 V through 1 kOhm; VBN
* from rotaz_bias, enabled, so that the bias current follows the corner.
vddz vddz 0 {vdd}
rddz vddz vdda_z 0.5
xbiasz vdda_z 0 vdda_z vbn_z rotaz_bias
vcmz cmz 0 0.9
rcmz cmz inp_z 1k
xotaz vdda_z 0 inp_z x_z out_z vbn_z vdda_z vdda_z rotaz_ota
* OUT: 1 pF MIM (the ADC) and the 4 Z-to-OUT units (off in auto-zero)
xclz out_z 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xzo1z z_z out_z 0 vdda_z 0 rotaz_tg
xzo2z z_z out_z 0 vdda_z 0 rotaz_tg
xzo3z z_z out_z 0 vdda_z 0 rotaz_tg
xzo4z z_z out_z 0 vdda_z 0 rotaz_tg
* loop break: voltage injection in series, current injection into the OTA side
vprz ox_z out_z dc 0 ac 0
iinz 0 out_z dc 0 ac 0
* X switch: 4 units (on), and its dummy: 2 units with A = B = X (off)
xsx1z ox_z x_z vdda_z vdda_z 0 rotaz_tgx
xsx2z ox_z x_z vdda_z vdda_z 0 rotaz_tgx
xsx3z ox_z x_z vdda_z vdda_z 0 rotaz_tgx
xsx4z ox_z x_z vdda_z vdda_z 0 rotaz_tgx
xdx1z x_z x_z 0 vdda_z 0 rotaz_tgx
xdx2z x_z x_z 0 vdda_z 0 rotaz_tgx
cwxz x_z 0 20f
* Cs = 3.44 pF; its bottom plate B through 6 units (on) and R_src to INP = 0.85 V
xcsz x_z b_z sky130_fd_pr__cap_mim_m3_1 W=41.3 L=41.3 MF=1
xsb1z b_z s_z vdda_z vdda_z 0 rotaz_tg
xsb2z b_z s_z vdda_z vdda_z 0 rotaz_tg
xsb3z b_z s_z vdda_z vdda_z 0 rotaz_tg
xsb4z b_z s_z vdda_z vdda_z 0 rotaz_tg
xsb5z b_z s_z vdda_z vdda_z 0 rotaz_tg
xsb6z b_z s_z vdda_z vdda_z 0 rotaz_tg
rsrcz vin_z s_z {rsrc}
vinz vin_z 0 0.85
* Cf = 0.41 pF; Z through 2 units (on) and 1 kOhm to VREF = 0.4 V
xcfz x_z z_z sky130_fd_pr__cap_mim_m3_1 W=14.17 L=14.17 MF=1
xzr1z z_z r_z vdda_z vdda_z 0 rotaz_tg
xzr2z z_z r_z vdda_z vdda_z 0 rotaz_tg
rrefz vref_z r_z 1k
vrefz vref_z 0 0.4
* trim bank: bridge 34 fF X-Y, 1.07 pF Y-Z; Y reset to VREF by one unit (on in auto-zero)
xcbz x_z y_z sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xcyz y_z z_z sky130_fd_pr__cap_mim_m3_1 W=22.98 L=22.98 MF=1
xyr1z y_z r_z vdda_z vdda_z 0 rotaz_tg

* ================= amplify loop (suffix a): AZ low, X switch off, Z to OUT on =================
vdda vdda 0 {vdd}
rdda vdda vdda_a 0.5
xbiasa vdda_a 0 vdda_a vbn_a rotaz_bias
vcma cma 0 0.9
rcma cma inp_a 1k
xotaa vdda_a 0 inp_a x_a out_a vbn_a vdda_a 0 rotaz_ota
xcla out_a 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
* X switch (off) and its dummy
xsx1a out_a x_a 0 vdda_a 0 rotaz_tgx
xsx2a out_a x_a 0 vdda_a 0 rotaz_tgx
xsx3a out_a x_a 0 vdda_a 0 rotaz_tgx
xsx4a out_a x_a 0 vdda_a 0 rotaz_tgx
xdx1a x_a x_a 0 vdda_a 0 rotaz_tgx
xdx2a x_a x_a 0 vdda_a 0 rotaz_tgx
cwxa x_a 0 20f
* loop break before the Z switch
vpra oz_a out_a dc 0 ac 0
iina 0 out_a dc 0 ac 0
xzo1a z_a oz_a vdda_a vdda_a 0 rotaz_tg
xzo2a z_a oz_a vdda_a vdda_a 0 rotaz_tg
xzo3a z_a oz_a vdda_a vdda_a 0 rotaz_tg
xzo4a z_a oz_a vdda_a vdda_a 0 rotaz_tg
* X has no DC path in amplify: 1 GOhm from the load side of the break holds it (inside the broken loop;
* its corner with Cf is ~0.4 kHz, far below the crossover)
rdca oz_a x_a 1G
* Cs bottom plate through 6 units (on) and R_src to the INN source 0.85 V
xcsa x_a b_a sky130_fd_pr__cap_mim_m3_1 W=41.3 L=41.3 MF=1
xsb1a b_a s_a vdda_a vdda_a 0 rotaz_tg
xsb2a b_a s_a vdda_a vdda_a 0 rotaz_tg
xsb3a b_a s_a vdda_a vdda_a 0 rotaz_tg
xsb4a b_a s_a vdda_a vdda_a 0 rotaz_tg
xsb5a b_a s_a vdda_a vdda_a 0 rotaz_tg
xsb6a b_a s_a vdda_a vdda_a 0 rotaz_tg
rsrca vin_a s_a {rsrc}
vina vin_a 0 0.85
* Cf, Z to VREF (off), trim bank with Y reset off
xcfa x_a z_a sky130_fd_pr__cap_mim_m3_1 W=14.17 L=14.17 MF=1
xzr1a z_a r_a 0 vdda_a 0 rotaz_tg
xzr2a z_a r_a 0 vdda_a 0 rotaz_tg
rrefa vref_a r_a 1k
vrefa vref_a 0 0.4
xcba x_a y_a sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xcya y_a z_a sky130_fd_pr__cap_mim_m3_1 W=22.98 L=22.98 MF=1
xyr1a y_a r_a 0 vdda_a 0 rotaz_tg
rdcya y_a r_a 1G

* ================= gain 4's connection of both loops (suffixes z4 and a4) =================
* Cs in two halves: Cs_a (50 units) on B through 3 units (INP in auto-zero, INN in amplify) and R_src to the input
* source; Cs_b (50 units) on BB held on VREF through one NMOS unit (lvt W=1 L=0.15, gate at VDDA: G4 high), on the
* same VREF node behind its 1 kOhm source as Z's and Y's switches. BB's INP and INN units (3 + 3) are off. Each half
* is one square MIM of the 50 units' area with the kit's dw (4.15^2 x 50 = 29.35^2, so W = L = 29.2), as Cs above
* takes 41.3 for 100 units; the units' extra perimeter is left out as it is there. B and BB carry their wire and
* bottom-plate estimate of the core (35 fF each). Everything else is the gain-8 connection above.
vddz4 vddz4 0 {vdd}
rddz4 vddz4 vdda_z4 0.5
xbiasz4 vdda_z4 0 vdda_z4 vbn_z4 rotaz_bias
vcmz4 cmz4 0 0.9
rcmz4 cmz4 inp_z4 1k
xotaz4 vdda_z4 0 inp_z4 x_z4 out_z4 vbn_z4 vdda_z4 vdda_z4 rotaz_ota
xclz4 out_z4 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xzo1z4 z_z4 out_z4 0 vdda_z4 0 rotaz_tg
xzo2z4 z_z4 out_z4 0 vdda_z4 0 rotaz_tg
xzo3z4 z_z4 out_z4 0 vdda_z4 0 rotaz_tg
xzo4z4 z_z4 out_z4 0 vdda_z4 0 rotaz_tg
vprz4 ox_z4 out_z4 dc 0 ac 0
iinz4 0 out_z4 dc 0 ac 0
xsx1z4 ox_z4 x_z4 vdda_z4 vdda_z4 0 rotaz_tgx
xsx2z4 ox_z4 x_z4 vdda_z4 vdda_z4 0 rotaz_tgx
xsx3z4 ox_z4 x_z4 vdda_z4 vdda_z4 0 rotaz_tgx
xsx4z4 ox_z4 x_z4 vdda_z4 vdda_z4 0 rotaz_tgx
xdx1z4 x_z4 x_z4 0 vdda_z4 0 rotaz_tgx
xdx2z4 x_z4 x_z4 0 vdda_z4 0 rotaz_tgx
cwxz4 x_z4 0 20f
* Cs_a on B: 3 units (on) and R_src to INP = 0.85 V
xcsaz4 x_z4 b_z4 sky130_fd_pr__cap_mim_m3_1 W=29.2 L=29.2 MF=1
xsb1z4 b_z4 s_z4 vdda_z4 vdda_z4 0 rotaz_tg
xsb2z4 b_z4 s_z4 vdda_z4 vdda_z4 0 rotaz_tg
xsb3z4 b_z4 s_z4 vdda_z4 vdda_z4 0 rotaz_tg
rsrcz4 vin_z4 s_z4 {rsrc}
vinz4 vin_z4 0 0.85
cwbz4 b_z4 0 35f
* Cs_b on BB: the NMOS unit to VREF (on), BB's INP units (off, to INP's side of R_src) and INN units (off, to INN)
xcsbz4 x_z4 bb_z4 sky130_fd_pr__cap_mim_m3_1 W=29.2 L=29.2 MF=1
xmbbz4 bb_z4 vdda_z4 r_z4 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xpb1z4 s_z4 bb_z4 0 vdda_z4 0 rotaz_tg
xpb2z4 s_z4 bb_z4 0 vdda_z4 0 rotaz_tg
xpb3z4 s_z4 bb_z4 0 vdda_z4 0 rotaz_tg
xnb1z4 vin_z4 bb_z4 0 vdda_z4 0 rotaz_tg
xnb2z4 vin_z4 bb_z4 0 vdda_z4 0 rotaz_tg
xnb3z4 vin_z4 bb_z4 0 vdda_z4 0 rotaz_tg
cwbbz4 bb_z4 0 35f
xcfz4 x_z4 z_z4 sky130_fd_pr__cap_mim_m3_1 W=14.17 L=14.17 MF=1
xzr1z4 z_z4 r_z4 vdda_z4 vdda_z4 0 rotaz_tg
xzr2z4 z_z4 r_z4 vdda_z4 vdda_z4 0 rotaz_tg
rrefz4 vref_z4 r_z4 1k
vrefz4 vref_z4 0 0.4
xcbz4 x_z4 y_z4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xcyz4 y_z4 z_z4 sky130_fd_pr__cap_mim_m3_1 W=22.98 L=22.98 MF=1
xyr1z4 y_z4 r_z4 vdda_z4 vdda_z4 0 rotaz_tg

vdda4 vdda4 0 {vdd}
rdda4 vdda4 vdda_a4 0.5
xbiasa4 vdda_a4 0 vdda_a4 vbn_a4 rotaz_bias
vcma4 cma4 0 0.9
rcma4 cma4 inp_a4 1k
xotaa4 vdda_a4 0 inp_a4 x_a4 out_a4 vbn_a4 vdda_a4 0 rotaz_ota
xcla4 out_a4 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xsx1a4 out_a4 x_a4 0 vdda_a4 0 rotaz_tgx
xsx2a4 out_a4 x_a4 0 vdda_a4 0 rotaz_tgx
xsx3a4 out_a4 x_a4 0 vdda_a4 0 rotaz_tgx
xsx4a4 out_a4 x_a4 0 vdda_a4 0 rotaz_tgx
xdx1a4 x_a4 x_a4 0 vdda_a4 0 rotaz_tgx
xdx2a4 x_a4 x_a4 0 vdda_a4 0 rotaz_tgx
cwxa4 x_a4 0 20f
vpra4 oz_a4 out_a4 dc 0 ac 0
iina4 0 out_a4 dc 0 ac 0
xzo1a4 z_a4 oz_a4 vdda_a4 vdda_a4 0 rotaz_tg
xzo2a4 z_a4 oz_a4 vdda_a4 vdda_a4 0 rotaz_tg
xzo3a4 z_a4 oz_a4 vdda_a4 vdda_a4 0 rotaz_tg
xzo4a4 z_a4 oz_a4 vdda_a4 vdda_a4 0 rotaz_tg
rdca4 oz_a4 x_a4 1G
* Cs_a on B: 3 units (on) and R_src to INN = 0.85 V
xcsaa4 x_a4 b_a4 sky130_fd_pr__cap_mim_m3_1 W=29.2 L=29.2 MF=1
xsb1a4 b_a4 s_a4 vdda_a4 vdda_a4 0 rotaz_tg
xsb2a4 b_a4 s_a4 vdda_a4 vdda_a4 0 rotaz_tg
xsb3a4 b_a4 s_a4 vdda_a4 vdda_a4 0 rotaz_tg
rsrca4 vin_a4 s_a4 {rsrc}
vina4 vin_a4 0 0.85
cwba4 b_a4 0 35f
* Cs_b on BB: the NMOS unit to VREF (on), BB's INN units (off, to INN's side of R_src) and INP units (off, to INP)
xcsba4 x_a4 bb_a4 sky130_fd_pr__cap_mim_m3_1 W=29.2 L=29.2 MF=1
xmbba4 bb_a4 vdda_a4 r_a4 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xnb1a4 s_a4 bb_a4 0 vdda_a4 0 rotaz_tg
xnb2a4 s_a4 bb_a4 0 vdda_a4 0 rotaz_tg
xnb3a4 s_a4 bb_a4 0 vdda_a4 0 rotaz_tg
xpb1a4 vin_a4 bb_a4 0 vdda_a4 0 rotaz_tg
xpb2a4 vin_a4 bb_a4 0 vdda_a4 0 rotaz_tg
xpb3a4 vin_a4 bb_a4 0 vdda_a4 0 rotaz_tg
cwbba4 bb_a4 0 35f
xcfa4 x_a4 z_a4 sky130_fd_pr__cap_mim_m3_1 W=14.17 L=14.17 MF=1
xzr1a4 z_a4 r_a4 0 vdda_a4 0 rotaz_tg
xzr2a4 z_a4 r_a4 0 vdda_a4 0 rotaz_tg
rrefa4 vref_a4 r_a4 1k
vrefa4 vref_a4 0 0.4
xcba4 x_a4 y_a4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xcya4 y_a4 z_a4 sky130_fd_pr__cap_mim_m3_1 W=22.98 L=22.98 MF=1
xyr1a4 y_a4 r_a4 0 vdda_a4 0 rotaz_tg
rdcya4 y_a4 r_a4 1G

* ================= OTA open loop (suffix o): AZ low, 1 pF MIM load =================
* INP = 0.9 V through 1 kOhm carries the AC input; the DC level of OUT is forced by a very slow feedback
* to INN (1 GOhm into 1 F: corner 0.16 nHz), so INN is AC-grounded.
vddo vddo 0 {vdd}
rddo vddo vdda_o 0.5
xbiaso vdda_o 0 vdda_o vbn_o rotaz_bias
vino ino 0 dc 0.9 ac 1
rino ino inp_o 1k
xotao vdda_o 0 inp_o inn_o out_o vbn_o vdda_o 0 rotaz_ota
xclo out_o 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
vlev lev 0 0.9
bdc fb_o 0 v = 0.9 + v(out_o) - v(lev)
rdc fb_o inn_o 1G
cdc inn_o 0 1

.control
set num_threads=1
* Vectors live in the plot of their analysis: scalars are carried between analyses as variables.

* ---- open-loop gain at three output levels, then the open-loop crossover at OUT = 0.9 V
* prints a0_035_db, a0_040_db, a0_120_db (open-loop DC gain with OUT at 0.35, 0.4, 1.2 V), a0_db (the least)
* and gbw_mhz (open loop in amplify, 1 pF load)
alter vlev dc = 0.35
ac dec 10 1 10
let g = db(v(out_o) / v(inp_o))
meas ac a0 find g at=1
set a035 = "$&a0"
alter vlev dc = 0.4
ac dec 10 1 10
let g = db(v(out_o) / v(inp_o))
meas ac a0 find g at=1
set a040 = "$&a0"
alter vlev dc = 1.2
ac dec 10 1 10
let g = db(v(out_o) / v(inp_o))
meas ac a0 find g at=1
set a120 = "$&a0"
alter vlev dc = 0.9
ac dec 40 1k 1G
let g = db(v(out_o) / v(inp_o))
* GBW: the gain-bandwidth product |A| f read at 1 MHz, on the -20 dB/decade slope (second pole > 20 MHz),
* which sets the amplify crossover (beta GBW); the unity-gain crossing is printed as information.
let gl = mag(v(out_o) / v(inp_o)) * frequency / 1e6
meas ac gbw find gl at=1e6
meas ac fu when g=0 fall=1
let ugfol = fu / 1e6
let a0min = min(min($a035, $a040), $a120)
echo "a0_035_db = $a035"
echo "a0_040_db = $a040"
echo "a0_120_db = $a120"
echo "a0_db = $&a0min"
echo "gbw_mhz = $&gbw"
echo "info: open-loop unity-gain crossing $&ugfol MHz"

* ---- loop gains, R_src = 1 kOhm then 10 Ohm (both loops in each pair of runs)
* Tian's (Middlebrook's double-injection) method, the loop broken at the OTA output: T = (Tv Ti - 1) /
* (Tv + Ti + 2), Tv = -v(out)/v(load side), Ti = i(into OTA side)/i(into load side); PM = 180 deg + arg T
* where |T| = 1. Prints pm_deg (auto-zero loop, the worse of the two R_src; the row pm_az judges it), ugf_mhz
* (its crossover) and pm_amp_deg (amplify loop, the worse of the two R_src); then the same for gain 4's
* connection: pm_az4_deg (row pm_az4) and pm_amp4_deg. Both connections are in each AC run.
set pmz = 360
set pma = 360
set ugfz = 0
set pmz4 = 360
set pma4 = 360
foreach rs 1000 10
  alter rsrcz = $rs
  alter rsrca = $rs
  alter rsrcz4 = $rs
  alter rsrca4 = $rs
  alter @vprz[acmag] = 1
  alter @vpra[acmag] = 1
  alter @vprz4[acmag] = 1
  alter @vpra4[acmag] = 1
  alter @iinz[acmag] = 0
  alter @iina[acmag] = 0
  alter @iinz4[acmag] = 0
  alter @iina4[acmag] = 0
  ac dec 40 1k 1G
  set pv = $curplot
  alter @vprz[acmag] = 0
  alter @vpra[acmag] = 0
  alter @vprz4[acmag] = 0
  alter @vpra4[acmag] = 0
  alter @iinz[acmag] = 1
  alter @iina[acmag] = 1
  alter @iinz4[acmag] = 1
  alter @iina4[acmag] = 1
  ac dec 40 1k 1G
  let tvz = -{$pv}.v(out_z) / {$pv}.v(ox_z)
  let tva = -{$pv}.v(out_a) / {$pv}.v(oz_a)
  let tiz = (1 + i(vprz)) / (-i(vprz))
  let tia = (1 + i(vpra)) / (-i(vpra))
  let tz = (tvz * tiz - 1) / (tvz + tiz + 2)
  let ta = (tva * tia - 1) / (tva + tia + 2)
  let tzdb = db(tz)
  let tadb = db(ta)
  let tzph = 180 / pi * cph(tz)
  let taph = 180 / pi * cph(ta)
  * gain 4's connection, the same way
  let tvz4 = -{$pv}.v(out_z4) / {$pv}.v(ox_z4)
  let tva4 = -{$pv}.v(out_a4) / {$pv}.v(oz_a4)
  let tiz4 = (1 + i(vprz4)) / (-i(vprz4))
  let tia4 = (1 + i(vpra4)) / (-i(vpra4))
  let tz4 = (tvz4 * tiz4 - 1) / (tvz4 + tiz4 + 2)
  let ta4 = (tva4 * tia4 - 1) / (tva4 + tia4 + 2)
  let tz4db = db(tz4)
  let ta4db = db(ta4)
  let tz4ph = 180 / pi * cph(tz4)
  let ta4ph = 180 / pi * cph(ta4)
  * both loop gains at each R_src for the datasheet's plot: frequency and value pairs of |T| (dB) and the
  * continuous phase of T (deg), auto-zero then amplify (gain 8's connection)
  if $rs = 1000
    wrdata loop_gain_1k.txt tzdb tzph tadb taph
  end
  if $rs = 10
    wrdata loop_gain_10.txt tzdb tzph tadb taph
  end
  meas ac fcz when tzdb=0 fall=1
  meas ac phz find tzph at=fcz
  meas ac fca when tadb=0 fall=1
  meas ac pha find taph at=fca
  meas ac f180z when tzph=-180 fall=1
  meas ac gmz find tzdb at=f180z
  meas ac fcz4 when tz4db=0 fall=1
  meas ac phz4 find tz4ph at=fcz4
  meas ac fca4 when ta4db=0 fall=1
  meas ac pha4 find ta4ph at=fca4
  let pz = 180 + phz
  let pa = 180 + pha
  let pz4 = 180 + phz4
  let pa4 = 180 + pha4
  * a phase margin lies within (-180, 180] deg: since the OTA's VBNF resistor went to 7 to 98 MOhm, the
  * continuous phase of the amplify loop comes out 360 deg high at ss_cold (pha 259.7 deg, pm_amp_deg 360)
  if pz > 180
    let pz = pz - 360
  end
  if pa > 180
    let pa = pa - 360
  end
  if pz4 > 180
    let pz4 = pz4 - 360
  end
  if pa4 > 180
    let pa4 = pa4 - 360
  end
  let fczm = fcz / 1e6
  let fcam = fca / 1e6
  let fcz4m = fcz4 / 1e6
  let fca4m = fca4 / 1e6
  echo "info: R_src $rs: auto-zero PM $&pz deg at $&fczm MHz (|T| at -180 deg: $&gmz dB), amplify PM $&pa deg at $&fcam MHz"
  echo "info: R_src $rs, gain 4: auto-zero PM $&pz4 deg at $&fcz4m MHz, amplify PM $&pa4 deg at $&fca4m MHz"
  if pz < $pmz
    set pmz = "$&pz"
    set ugfz = "$&fczm"
  end
  if pa < $pma
    set pma = "$&pa"
  end
  if pz4 < $pmz4
    set pmz4 = "$&pz4"
  end
  if pa4 < $pma4
    set pma4 = "$&pa4"
  end
end
echo "pm_deg = $pmz"
echo "ugf_mhz = $ugfz"
echo "pm_amp_deg = $pma"
echo "pm_az4_deg = $pmz4"
echo "pm_amp4_deg = $pma4"
* CPU time of this run, for the table of each bench's CPU time
rusage everything
.endc
.end
