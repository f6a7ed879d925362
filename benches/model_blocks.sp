* ROTAZ model: block runs
* A template: rotaz.model_bench fills the marked fields and runs it in $SIGNOFF_DIR. The connections use
* rotaz_core_s, the core of spice/rotaz_core.spice as it stands with its phase lines made ports (held at the
* phase's levels), the X switch's current sensed (QX) and X brought out; the OTA and bias are the cells that
* signoff supplies (extracted once drawn). Ports: VDDA VSSA INP INN VCM VREF OUT BIAS_EN PH G4 T0..T4, then
* P1E P1 P2 P1B P2B QX X. Gain 8 (G4 = 0): P1B = P1, P2B = P2. The auto-zero and amplify connections take
* G4, P1B and P2B from sources that the control block moves to gain 4 (G4 = 1, P1B = P2B = 0: BB on VREF
* through its NMOS unit, B's three units alone on INP or INN) for gain 4's noise runs, after gain 8's. Sources as
* the harness gives them: INP, INN, VCM, VREF through 1 kOhm, supplies through 0.5 Ohm, the ADC's 1 pF MIM on OUT.
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @CORE@
.param vcm_v=0.9 vref_v=0.4 vicm=@VICM@
* Sparse 1.3: KLU gives wrong .noise results.
.options sparse
btemp tdeg 0 v = temper

* ============ auto-zero connection (z): PH = 0, P1E = P1 = 1, P2 = 0 ==================================
vddz vddz 0 {vdd}
rddz vddz vdda_z 0.5
vcmz cmz 0 dc {vcm_v} ac 0
rcmz cmz vcm_z 1k
vrefz vrefsz 0 {vref_v}
rrefz vrefsz vref_z 1k
vinpz inpsz 0 {vicm}
rinpz inpsz inp_z 1k
vinnz innsz 0 {vicm}
rinnz innsz inn_z 1k
xclz out_z 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
vg4z g4_z 0 0
vp1bz p1b_z 0 {vdd}
xcz vdda_z 0 inp_z inn_z vcm_z vref_z out_z vdda_z 0 g4_z @TZ@ vdda_z vdda_z 0 p1b_z 0 qz x_z rotaz_core_s

* ============ amplify connection (a): PH = 1, P2 = 1, P1E = P1 = 0 ====================================
* X has no DC path in amplify (the charge that auto-zero left holds it): a noiseless 1 GOhm from OUT gives it
* its level, its corner with Cf (~0.4 kHz) far below the band; Y of the bank likewise to VREF.
vdda vdda 0 {vdd}
rdda vdda vdda_a 0.5
vcma cma 0 dc {vcm_v} ac 0
rcma cma vcm_a 1k
vrefa vrefsa 0 {vref_v}
rrefa vrefsa vref_a 1k
vinpa inpsa 0 {vicm}
rinpa inpsa inp_a 1k
vinna innsa 0 dc {vicm} ac 0
rinna innsa inn_a 1k
xcla out_a 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
vg4a g4_a 0 0
vp2ba p2b_a 0 {vdd}
xca vdda_a 0 inp_a inn_a vcm_a vref_a out_a vdda_a vdda_a g4_a @TA@ 0 0 vdda_a 0 p2b_a qa x_a rotaz_core_s
rdca out_a x_a 1G noisy=0
rdcya xca.xtrim.y vref_a 1G noisy=0

* ============ the sampling instant (c): P1E = 0, P1 = 1, P2 = 0 ========================================
* X has just opened: an AC current into X gives C_X; an AC step on INP, through B, gives v(X) / v(B) = Cs / C_X.
* X held at DC by a noiseless 1 TOhm from OUT (the OTA then sits in unity gain at DC, as in auto-zero).
vddc vddc 0 {vdd}
rddc vddc vdda_c 0.5
vcmc cmc 0 {vcm_v}
rcmc cmc vcm_c 1k
vrefc vrefsc 0 {vref_v}
rrefc vrefsc vref_c 1k
vinpc inpsc 0 dc {vicm} ac 0
rinpc inpsc inp_c 1k
vinnc innsc 0 {vicm}
rinnc innsc inn_c 1k
xclc out_c 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcc vdda_c 0 inp_c inn_c vcm_c vref_c out_c vdda_c 0 0 @TC@ 0 vdda_c 0 vdda_c 0 qc x_c rotaz_core_s
rdcc out_c x_c 1T noisy=0
iinc 0 x_c dc 0 ac 0
rdcyc xcc.xtrim.y vref_c 1G noisy=0

* ============ check: a res_high_po makes 4kTR of noise (r) ============================================
xrr vrr 0 0 sky130_fd_pr__res_high_po W=0.69 L=18
irr 0 vrr dc 1u ac 0

.control
set num_threads=1
op
let tk = v(tdeg) + 273.15
let rr = v(vrr) / 1e-6
set tk = "$&tk"
set rr = "$&rr"
echo "blk_temp_k = $tk"
* X and OUT in auto-zero as their deviation from 0.9 V (printed to 6 significant digits: sub-nV)
let xaz = v(x_z)
let xazd = v(x_z) - 0.9
let oazd = v(out_z) - 0.9
echo "blk_x_az_dev_v = $&xazd"
echo "blk_out_az_dev_v = $&oazd"
* operating point of the OTA in auto-zero: gm of the inverting input's pair units and of the mirror's diode
* units, the tail current (device names from the netlist)
@OPLINES@

* ---- the resistor's noise against 4kTR: the run fails when it is off by more than 2 %
noise v(vrr) irr dec 10 1k 10k
setplot previous
let ratio = mean(onoise_spectrum) / sqrt(4 * 1.380649e-23 * $tk * $rr)
set ratio = "$&ratio"
echo "blk_res_noise_ratio = $ratio"
if abs($ratio - 1) > 0.02
  echo "error: the res_high_po's .noise is $ratio of 4kTR: resistors do not make their noise here"
  quit 1
end

* ---- C_X and Cs at the sampling instant, at 100 kHz
alter @iinc[acmag] = 1
alter @vinpc[acmag] = 0
ac lin 1 100k 100k
let cx = imag(1 / v(x_c)) / (2 * pi * frequency)
set cx = "$&cx"
alter @iinc[acmag] = 0
alter @vinpc[acmag] = 1
ac lin 1 100k 100k
let rxs = mag(v(inp_c) / v(x_c))
let rxb = mag(v(xcc.b) / v(x_c))
echo "blk_cx_f = $cx"
echo "blk_cx_over_cs = $&rxb"
echo "info: v(INP) / v(X) = $&rxs (the 1 kOhm and the B switches settle well below 100 kHz)"
alter @vinpc[acmag] = 0

* ---- auto-zero loop: X follows VCM; its -3 dB frequency
alter @vcmz[acmag] = 1
ac dec 40 100k 1G
let hz = mag(v(x_z) / v(cmz))
meas ac faz when hz=0.70710678 fall=1
echo "blk_f_az_hz = $&faz"
alter @vcmz[acmag] = 0

* ---- amplify loop: OUT against the INN source; the gain on its plateau (100 kHz) and the -3 dB frequency
alter @vinna[acmag] = 1
ac dec 40 10k 1G
let ha = mag(v(out_a) / v(innsa))
meas ac gpl find ha at=100k
let hn = ha / gpl
meas ac famp when hn=0.70710678 fall=1
echo "blk_g_ac = $&gpl"
echo "blk_f_amp_hz = $&famp"
alter @vinna[acmag] = 0

* ---- auto-zero: noise at X, 300 kHz to 2 GHz
noise v(x_z) vcmz dec 40 300k 2G
let azx = onoise_total
echo "blk_az_x_v = $&azx"

* ---- auto-zero: the charge that X holds when P1E opens: the X switch's current over j 2 pi f, integrated
noise v(qz) vcmz dec 40 300k 2G
setplot previous
let sq = (onoise_spectrum / (2 * pi * frequency))^2
let n = length(sq)
let k = 1
let acc = 0
while k < n
  let acc = acc + 0.5 * (sq[k] + sq[k-1]) * (frequency[k] - frequency[k-1])
  let k = k + 1
end
let azq = sqrt(acc)
echo "blk_az_q_c = $&azq"

* ---- amplify: noise at OUT, 300 kHz to 2 GHz
noise v(out_a) vcma dec 40 300k 2G
let ampo = onoise_total
echo "blk_amp_out_v = $&ampo"

* ---- gain 4: G4 = 1, P1B = P2B = 0 in the auto-zero and amplify connections; the charge at X when P1E opens
*      and the noise at OUT again (each now holds BB's noise on VREF through its NMOS unit at its sample)
alter vg4z dc = @VDD@
alter vp1bz dc = 0
alter vg4a dc = @VDD@
alter vp2ba dc = 0
op
let bbz = v(xcz.bb) - v(vref_z)
let bba = v(xca.bb) - v(vref_a)
echo "info: gain 4: BB less VREF $&bbz V (auto-zero), $&bba V (amplify)"
noise v(qz) vcmz dec 40 300k 2G
setplot previous
let sq = (onoise_spectrum / (2 * pi * frequency))^2
let n = length(sq)
let k = 1
let acc = 0
while k < n
  let acc = acc + 0.5 * (sq[k] + sq[k-1]) * (frequency[k] - frequency[k-1])
  let k = k + 1
end
let azq4 = sqrt(acc)
echo "blk_az_q4_c = $&azq4"
noise v(out_a) vcma dec 40 300k 2G
let ampo4 = onoise_total
echo "blk_amp_out4_v = $&ampo4"
rusage everything
.endc
.end
