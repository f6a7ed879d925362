* ROTAZ noise: sampled noise by phase
.param vdd=1.8
.param vcm_v=0.9 vref_v=0.4 vin_v=0.85
* Sparse 1.3, the solver here by default: KLU gives wrong .noise results.
.options sparse
* Neighbours of the OTA from their own netlists: signoff supplies them itself in rotaz.toml and drops these copies.
.include ../build/netlists/rotaz_bias.spice
.include ../build/netlists/rotaz_tg.spice
.include ../build/netlists/rotaz_tgx.spice
.include ../build/netlists/rotaz_trim.spice
* rotaz_cs10, the ten-unit block of Cs, as the core has it (the core's own subcircuit is not instantiated here)
.include ../spice/rotaz_core.spice

* The corner's temperature, as the devices see it (for kT/C and 4kTR)
btemp tdeg 0 v = temper

* ngspice has no periodic noise analysis and its devices are silent in transient: each phase is frozen in its
* own connection (switches as rotaz_tg units held on or off, the bias block enabled) and run in .noise, so every
* figure is an estimate. Sources as the harness gives them (INP, INN, VCM, VREF through 1 kOhm, counted: a
* source's resistance is part of each connection; supplies through 0.5 Ohm; 1 pF MIM, the ADC, on OUT); the
* core's capacitors (Cs 100 units in two halves of 50 on B and BB, Cf 12 units, the trim bank at code
* 16) and estimated wire loads. Gain 8 first; then the auto-zero and amplify connections are moved to gain 4
* (G4 = 1, P1B = P2B = 0: BB on VREF through its NMOS unit) for the gain-4 terms.

* ============ 1. Auto-zero connection (suffix z): PH = 0, P1E = P1 = AZ = 1, P2 = 0 ====================
* The OTA in unity gain through the X switch: OUT drives X; B takes INP, Z and Y take VREF; Cc_AZ in.
vddz vddz 0 {vdd}
rddz vddz vdda_z 0.5
xbiasz vdda_z 0 vdda_z vbn_z rotaz_bias
cwvbnz vbn_z 0 20f
vcmz cmz 0 dc {vcm_v} ac 0
rcmz cmz vcm_z 1k
xotaz vdda_z 0 vcm_z x_z out_z vbn_z vdda_z vdda_z rotaz_ota
* OUT: the ADC's 1 pF, the wire, the power-down hold switch (off)
xclz out_z 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
cwoz out_z 0 30f
xshoz out_z vcm_z 0 vdda_z 0 rotaz_tg
* X switch: 4 units on (P1E); dummy: 2 units on X, off (P2); X's hold switch off; X wire.
* vsxz senses the current through the X switch, the only conducting path into X: its integral is the charge
* that X holds when P1E opens (hqz gives it as a voltage, 1 V per A, for .noise).
vsxz out_z oxs_z 0
hqz qz 0 vsxz 1
xsx0z oxs_z x_z vdda_z vdda_z 0 rotaz_tgx
xsx1z oxs_z x_z vdda_z vdda_z 0 rotaz_tgx
xsx2z oxs_z x_z vdda_z vdda_z 0 rotaz_tgx
xsx3z oxs_z x_z vdda_z vdda_z 0 rotaz_tgx
xsxd0z x_z x_z 0 vdda_z 0 rotaz_tgx
xsxd1z x_z x_z 0 vdda_z 0 rotaz_tgx
xshxz x_z vcm_z 0 vdda_z 0 rotaz_tg
cwxz x_z 0 40f
* Cs: 50 units X to B and 50 X to BB. B to INP through 3 units (on, P1), to INN through 3 (off, P2); BB likewise
* through P1B (a source: on in gain 8, off in gain 4) and P2B (off), and to VREF through the NMOS unit (G4, a
* source: off in gain 8, on in gain 4)
xcs0z x_z b_z rotaz_cs10
xcs1z x_z b_z rotaz_cs10
xcs2z x_z b_z rotaz_cs10
xcs3z x_z b_z rotaz_cs10
xcs4z x_z b_z rotaz_cs10
xcs5z x_z bb_z rotaz_cs10
xcs6z x_z bb_z rotaz_cs10
xcs7z x_z bb_z rotaz_cs10
xcs8z x_z bb_z rotaz_cs10
xcs9z x_z bb_z rotaz_cs10
cwbz b_z 0 35f
cwbbz bb_z 0 35f
xsp0z inp_z b_z vdda_z vdda_z 0 rotaz_tg
xsp1z inp_z b_z vdda_z vdda_z 0 rotaz_tg
xsp2z inp_z b_z vdda_z vdda_z 0 rotaz_tg
xspb0z inp_z bb_z p1b_z vdda_z 0 rotaz_tg
xspb1z inp_z bb_z p1b_z vdda_z 0 rotaz_tg
xspb2z inp_z bb_z p1b_z vdda_z 0 rotaz_tg
xsn0z inn_z b_z 0 vdda_z 0 rotaz_tg
xsn1z inn_z b_z 0 vdda_z 0 rotaz_tg
xsn2z inn_z b_z 0 vdda_z 0 rotaz_tg
xsnb0z inn_z bb_z 0 vdda_z 0 rotaz_tg
xsnb1z inn_z bb_z 0 vdda_z 0 rotaz_tg
xsnb2z inn_z bb_z 0 vdda_z 0 rotaz_tg
xmbbz bb_z g4_z vref_z 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vp1bz p1b_z 0 {vdd}
vg4z g4_z 0 0
vinpz inpsz 0 {vin_v}
rinpz inpsz inp_z 1k
vinnz innsz 0 {vin_v}
rinnz innsz inn_z 1k
* Cf: X to Z; Z to VREF through 2 units (on, P1), to OUT through 4 units (off, P2)
xcf0z x_z z_z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf1z x_z z_z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf2z x_z z_z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf3z x_z z_z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf4z x_z z_z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf5z x_z z_z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf6z x_z z_z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf7z x_z z_z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf8z x_z z_z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf9z x_z z_z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf10z x_z z_z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf11z x_z z_z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cwzz z_z 0 25f
xszr0z z_z vref_z vdda_z vdda_z 0 rotaz_tg
xszr1z z_z vref_z vdda_z vdda_z 0 rotaz_tg
xszo0z z_z out_z 0 vdda_z 0 rotaz_tg
xszo1z z_z out_z 0 vdda_z 0 rotaz_tg
xszo2z z_z out_z 0 vdda_z 0 rotaz_tg
xszo3z z_z out_z 0 vdda_z 0 rotaz_tg
vrefz vrefsz 0 {vref_v}
rrefz vrefsz vref_z 1k
* trim bank at code 16 (T4 high), Y reset on (P1E)
xtrimz x_z z_z vref_z 0 0 0 0 vdda_z vdda_z vdda_z 0 rotaz_trim

* ============ 2. Amplify connection (suffix a): PH = 1, P2 = 1, P1E = P1 = AZ = 0 ======================
* X floats and the loop closes through Cf (and the bank) from OUT; B takes INN; the dummy is on.
vdda vdda 0 {vdd}
rdda vdda vdda_a 0.5
xbiasa vdda_a 0 vdda_a vbn_a rotaz_bias
cwvbna vbn_a 0 20f
vcma cma 0 dc {vcm_v} ac 0
rcma cma vcm_a 1k
xotaa vdda_a 0 vcm_a x_a out_a vbn_a vdda_a 0 rotaz_ota
xcla out_a 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
cwoa out_a 0 30f
xshoa out_a vcm_a 0 vdda_a 0 rotaz_tg
xsx0a out_a x_a 0 vdda_a 0 rotaz_tgx
xsx1a out_a x_a 0 vdda_a 0 rotaz_tgx
xsx2a out_a x_a 0 vdda_a 0 rotaz_tgx
xsx3a out_a x_a 0 vdda_a 0 rotaz_tgx
xsxd0a x_a x_a vdda_a vdda_a 0 rotaz_tgx
xsxd1a x_a x_a vdda_a vdda_a 0 rotaz_tgx
xshxa x_a vcm_a 0 vdda_a 0 rotaz_tg
cwxa x_a 0 40f
* X's DC level (in the circuit, the charge left by auto-zero): a noiseless 1 GOhm from OUT, a bench device whose
* corner with Cf (~0.4 kHz) lies far below the band
rdca out_a x_a 1G noisy=0
* Cs in its halves: B to INN through 3 units (on, P2), BB to INN through 3 units on P2B (a source: on in gain 8,
* off in gain 4), BB to VREF through the NMOS unit (G4: off in gain 8, on in gain 4); the INP units off
xcs0a x_a b_a rotaz_cs10
xcs1a x_a b_a rotaz_cs10
xcs2a x_a b_a rotaz_cs10
xcs3a x_a b_a rotaz_cs10
xcs4a x_a b_a rotaz_cs10
xcs5a x_a bb_a rotaz_cs10
xcs6a x_a bb_a rotaz_cs10
xcs7a x_a bb_a rotaz_cs10
xcs8a x_a bb_a rotaz_cs10
xcs9a x_a bb_a rotaz_cs10
cwba b_a 0 35f
cwbba bb_a 0 35f
xsp0a inp_a b_a 0 vdda_a 0 rotaz_tg
xsp1a inp_a b_a 0 vdda_a 0 rotaz_tg
xsp2a inp_a b_a 0 vdda_a 0 rotaz_tg
xspb0a inp_a bb_a 0 vdda_a 0 rotaz_tg
xspb1a inp_a bb_a 0 vdda_a 0 rotaz_tg
xspb2a inp_a bb_a 0 vdda_a 0 rotaz_tg
xsn0a inn_a b_a vdda_a vdda_a 0 rotaz_tg
xsn1a inn_a b_a vdda_a vdda_a 0 rotaz_tg
xsn2a inn_a b_a vdda_a vdda_a 0 rotaz_tg
xsnb0a inn_a bb_a p2b_a vdda_a 0 rotaz_tg
xsnb1a inn_a bb_a p2b_a vdda_a 0 rotaz_tg
xsnb2a inn_a bb_a p2b_a vdda_a 0 rotaz_tg
xmbba bb_a g4_a vref_a 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vp2ba p2b_a 0 {vdd}
vg4a g4_a 0 0
vinpa inpsa 0 {vin_v}
rinpa inpsa inp_a 1k
vinna innsa 0 {vin_v}
rinna innsa inn_a 1k
xcf0a x_a z_a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf1a x_a z_a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf2a x_a z_a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf3a x_a z_a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf4a x_a z_a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf5a x_a z_a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf6a x_a z_a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf7a x_a z_a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf8a x_a z_a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf9a x_a z_a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf10a x_a z_a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf11a x_a z_a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cwza z_a 0 25f
xszr0a z_a vref_a 0 vdda_a 0 rotaz_tg
xszr1a z_a vref_a 0 vdda_a 0 rotaz_tg
xszo0a z_a out_a vdda_a vdda_a 0 rotaz_tg
xszo1a z_a out_a vdda_a vdda_a 0 rotaz_tg
xszo2a z_a out_a vdda_a vdda_a 0 rotaz_tg
xszo3a z_a out_a vdda_a vdda_a 0 rotaz_tg
vrefa vrefsa 0 {vref_v}
rrefa vrefsa vref_a 1k
* trim bank at code 16, Y reset off; Y keeps the level that auto-zero left (noiseless 1 GOhm to VREF)
xtrima x_a z_a vref_a 0 0 0 0 vdda_a 0 vdda_a 0 rotaz_trim
rdcya xtrima.y vref_a 1G noisy=0

* ============ 3. The sampling instant (suffix c): P1E = 0, P1 = AZ = 1, P2 = 0 =========================
* X has just been opened: C_X is all that hangs on X then. An AC current into X gives C_X; an AC step on the
* INP source, through B, gives v(X) / v(B) = Cs / C_X. X is held at DC by a noiseless 1 TOhm from OUT (so the
* OTA sits in unity gain at DC, as in auto-zero; through 1 GOhm its gain at 100 kHz would read as ~3 % of C_X).
vddc vddc 0 {vdd}
rddc vddc vdda_c 0.5
xbiasc vdda_c 0 vdda_c vbn_c rotaz_bias
cwvbnc vbn_c 0 20f
vcmc cmc 0 {vcm_v}
rcmc cmc vcm_c 1k
xotac vdda_c 0 vcm_c x_c out_c vbn_c vdda_c vdda_c rotaz_ota
xclc out_c 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
cwoc out_c 0 30f
xshoc out_c vcm_c 0 vdda_c 0 rotaz_tg
xsx0c out_c x_c 0 vdda_c 0 rotaz_tgx
xsx1c out_c x_c 0 vdda_c 0 rotaz_tgx
xsx2c out_c x_c 0 vdda_c 0 rotaz_tgx
xsx3c out_c x_c 0 vdda_c 0 rotaz_tgx
xsxd0c x_c x_c 0 vdda_c 0 rotaz_tgx
xsxd1c x_c x_c 0 vdda_c 0 rotaz_tgx
xshxc x_c vcm_c 0 vdda_c 0 rotaz_tg
cwxc x_c 0 40f
rdcc out_c x_c 1T noisy=0
iinc 0 x_c dc 0 ac 0
* Cs in its halves, gain 8: B and BB to INP through 3 units each (on), to INN (off); BB's NMOS unit off
xcs0c x_c b_c rotaz_cs10
xcs1c x_c b_c rotaz_cs10
xcs2c x_c b_c rotaz_cs10
xcs3c x_c b_c rotaz_cs10
xcs4c x_c b_c rotaz_cs10
xcs5c x_c bb_c rotaz_cs10
xcs6c x_c bb_c rotaz_cs10
xcs7c x_c bb_c rotaz_cs10
xcs8c x_c bb_c rotaz_cs10
xcs9c x_c bb_c rotaz_cs10
cwbc b_c 0 35f
cwbbc bb_c 0 35f
xsp0c inp_c b_c vdda_c vdda_c 0 rotaz_tg
xsp1c inp_c b_c vdda_c vdda_c 0 rotaz_tg
xsp2c inp_c b_c vdda_c vdda_c 0 rotaz_tg
xspb0c inp_c bb_c vdda_c vdda_c 0 rotaz_tg
xspb1c inp_c bb_c vdda_c vdda_c 0 rotaz_tg
xspb2c inp_c bb_c vdda_c vdda_c 0 rotaz_tg
xsn0c inn_c b_c 0 vdda_c 0 rotaz_tg
xsn1c inn_c b_c 0 vdda_c 0 rotaz_tg
xsn2c inn_c b_c 0 vdda_c 0 rotaz_tg
xsnb0c inn_c bb_c 0 vdda_c 0 rotaz_tg
xsnb1c inn_c bb_c 0 vdda_c 0 rotaz_tg
xsnb2c inn_c bb_c 0 vdda_c 0 rotaz_tg
xmbbc bb_c 0 vref_c 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vinpc inpsc 0 dc {vin_v} ac 0
rinpc inpsc inp_c 1k
vinnc innsc 0 {vin_v}
rinnc innsc inn_c 1k
xcf0c x_c z_c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf1c x_c z_c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf2c x_c z_c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf3c x_c z_c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf4c x_c z_c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf5c x_c z_c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf6c x_c z_c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf7c x_c z_c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf8c x_c z_c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf9c x_c z_c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf10c x_c z_c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf11c x_c z_c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cwzc z_c 0 25f
xszr0c z_c vref_c vdda_c vdda_c 0 rotaz_tg
xszr1c z_c vref_c vdda_c vdda_c 0 rotaz_tg
xszo0c z_c out_c 0 vdda_c 0 rotaz_tg
xszo1c z_c out_c 0 vdda_c 0 rotaz_tg
xszo2c z_c out_c 0 vdda_c 0 rotaz_tg
xszo3c z_c out_c 0 vdda_c 0 rotaz_tg
vrefc vrefsc 0 {vref_v}
rrefc vrefsc vref_c 1k
* trim bank at code 16, Y reset just opened (P1E low); Y's level from the reset (noiseless 1 GOhm to VREF)
xtrimc x_c z_c vref_c 0 0 0 0 vdda_c 0 vdda_c 0 rotaz_trim
rdcyc xtrimc.y vref_c 1G noisy=0

* ============ 4. Check: a res_high_po makes 4kTR of noise (suffix r) ====================================
* The bias block's resistor (W=0.69 L=18, ~9 kOhm) alone from node r_r to ground; its value from the DC drop
* of 1 uA, its noise density at 1 to 10 kHz (far below its parasitic capacitance's corner) against 4kTR.
xrr vrr 0 0 sky130_fd_pr__res_high_po W=0.69 L=18
irr 0 vrr dc 1u ac 0

.control
set num_threads=1
* Scalars are carried between analyses as variables: each analysis makes its own plot.
op
let tk = v(tdeg) + 273.15
let rr = v(vrr) / 1e-6
set tk = "$&tk"
set rr = "$&rr"
* the supply as simulated, for gain 4's gate levels below
let vgd = v(vddz)
set vgd = "$&vgd"
echo "info: temperature $tk K; res_high_po W=0.69 L=18: $rr Ohm"

* ---- 4. the resistor's noise against 4kTR: the run fails when it is off by more than 2%
noise v(vrr) irr dec 10 1k 10k
setplot previous
let ratio = mean(onoise_spectrum) / sqrt(4 * 1.380649e-23 * $tk * $rr)
set ratio = "$&ratio"
echo "res_noise_ratio = $ratio"
if abs($ratio - 1) > 0.02
  echo "error: the res_high_po's .noise is $ratio of 4kTR: resistors do not make their noise here, so no noise figure of this deck holds"
  quit 1
end

* ---- 3. C_X and Cs at the sampling instant, at 100 kHz (the switches' time constants with C_X are ns)
alter @iinc[acmag] = 1
alter @vinpc[acmag] = 0
ac lin 1 100k 100k
let cx = imag(1 / v(x_c)) / (2 * pi * frequency)
set cx = "$&cx"
alter @iinc[acmag] = 0
alter @vinpc[acmag] = 1
ac lin 1 100k 100k
let rxs = mag(v(b_c) / v(x_c))
set rxs = "$&rxs"
let cs = $cx / $rxs
set cs = "$&cs"
let cxpf = $cx * 1e12
let cspf = $cs * 1e12
echo "cx_pf = $&cxpf"
echo "cs_pf = $&cspf"
echo "cx_over_cs = $rxs"
if ($rxs < 1) or ($rxs > 1.5)
  echo "error: C_X / Cs = $rxs is not physical (Cs is most of C_X): the sampling-instant connection is wrong"
  quit 1
end

* ---- 1. auto-zero: noise at X, 300 kHz to 2 GHz
noise v(x_z) vcmz dec 40 300k 2G
let azx = onoise_total * 1e6
set azx = "$&azx"
setplot previous
let dens = onoise_spectrum * 1e9
let pk = vecmax(dens)
let n = length(dens)
let k = 0
let kpk = 0
while k < n
  if dens[k] = pk
    let kpk = k
  end
  let k = k + 1
end
let fpk = frequency[kpk] / 1e6
let d0 = dens[0]
echo "info: auto-zero at X: $&d0 nV/rtHz at 300 kHz, peak $&pk nV/rtHz at $&fpk MHz"

* ---- 1b. auto-zero: the charge noise that X holds when P1E opens, 300 kHz to 2 GHz: the current through the
*      X switch over j 2 pi f, integrated (trapezoids in f); referred to the input by 1 / Cs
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
let azq = sqrt(acc) / $cs * 1e6
set azq = "$&azq"

* ---- 2. amplify: noise at OUT, 300 kHz to 2 GHz
noise v(out_a) vcma dec 40 300k 2G
let ampo = onoise_total * 1e6
set ampo = "$&ampo"

* ---- the terms, input-referred (uV rms). az_x_uv: X in auto-zero; auto-zero takes away what lies below
*      ~300 kHz, which is in both phases. az_in_uv: the charge C_X v_x frozen on X leaves Cf as (C_X / Cf) v_x,
*      against a signal gain Cs / Cf. amp_in_uv: OUT in amplify over the gain. ktc_inp_uv, ktc_inn_uv:
*      sqrt(kT / Cs) of the Cs connection to INP (sampled when P1 opens) and to INN (held when the ADC samples).
*      total_uv: root-sum-square of the four.
let azin = $azx * $rxs
let ampin = $ampo / 8
let ktc = sqrt(1.380649e-23 * $tk / $cs) * 1e6
let total = sqrt(azin^2 + ampin^2 + 2 * ktc^2)
echo "info: amplify at OUT: $ampo uV rms"
echo "az_x_uv = $azx"
echo "az_in_uv = $&azin"
echo "amp_in_uv = $&ampin"
echo "ktc_inp_uv = $&ktc"
echo "ktc_inn_uv = $&ktc"
echo "total_uv = $&total"
* total_uv counts some noise twice: the INP connection's (1 kOhm source, B switches) moves X and B together
* through Cs, so it is in az_x_uv but leaves no charge on X, and it is in ktc_inp_uv again; the INN
* connection's is in amp_in_uv and again in ktc_inn_uv. az_q_in_uv (the charge X holds at P1E, over Cs) and
* amp_in_uv count each once; on a passive network az_q_in_uv is sqrt(kT C_X) / Cs.
let totq = sqrt($azq^2 + ampin^2)
echo "az_q_in_uv = $azq"
echo "total_q_uv = $&totq"

* ---- gain 4: G4 = 1, P1B = P2B = 0 in the auto-zero and amplify connections (BB on VREF through its NMOS unit
*      in both phases, B's three units alone on INP or INN). The charge at X when P1E opens over Cs_a (50 of Cs's
*      100 units), the noise at OUT in amplify over 4; each holds BB's noise at its own sample, once.
alter vg4z dc = $vgd
alter vp1bz dc = 0
alter vg4a dc = $vgd
alter vp2ba dc = 0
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
let azq4 = sqrt(acc) / ($cs / 2) * 1e6
set azq4 = "$&azq4"
noise v(out_a) vcma dec 40 300k 2G
let ampo4 = onoise_total * 1e6
let ampin4 = ampo4 / 4
let totq4 = sqrt($azq4^2 + ampin4^2)
echo "az_q_in4_uv = $azq4"
echo "amp_in4_uv = $&ampin4"
echo "total_q4_uv = $&totq4"
* CPU time of this run
rusage everything
.endc
.end
