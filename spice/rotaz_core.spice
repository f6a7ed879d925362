* ROTAZ core

* Capacitors: every sampling, feedback and trim capacitor is the same 4 x 4 um cap_mim_m3_1 unit (~34.4 fF).
* The kit's MIM model adds dw (0.15 um, and 0.095 um more or less at the high and low cap corners) to each side,
* so capacitors of different shapes change ratio between cap corners (a 41 um Cs against a 14 um Cf moves the
* gain by ~0.9% at cap_high). With one unit shape the gain ratio, and the trim step, follow no cap corner.
*   Cs = 100 units = 3.44 pF, as two halves of 50 (Cs_a on B, Cs_b on BB); Cf = 12 units = 0.413 pF; trim bank at code 16 adds 16 Cb Cu / (Cb + 31 Cu + C_Y)
*   ~ 17 fF, so Cf(16) ~ 0.430 pF and Cs / Cf(16) ~ 8.0. One trim step ~ 1.07 fF = 0.25% of the gain.
* Top plates (first terminal) on X; bottom plates (met3, substrate parasitic) on the driven nodes B and Z.
* Ten Cs units: a regular block, repeated ten times below (repeated instances, never m=).
.subckt rotaz_cs10 top bot
xc0 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc5 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc6 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc7 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc8 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc9 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends rotaz_cs10

* The switched-capacitor gain-8 / gain-4 stage around the OTA (hand-written SPICE; leaves from xschem: rotaz_bias,
* rotaz_ota, rotaz_tg, rotaz_tgx, rotaz_phase, rotaz_trim).
* Auto-zero (PH = 0: P1E = P1 = 1): OTA in unity gain through the X switch (X = OUT = VCM + Vos),
*   B (bottom of Cs) on INP, Z (bottom of Cf) and the trim bank on VREF, Y of the bank on VREF.
* Transition: P1E opens X first (bottom-plate sampling), then P1 opens B and Z and removes Cc_AZ,
*   then P2 closes B to INN and Z to OUT.
* Amplify (PH = 1: P2 = 1): OUT = VREF + (Cs / Cf) (INP - INN), Cs / Cf = 8 at trim code 16.
* Gain (G4, from the sequencer, static through a conversion): G4 = 0, gain 8: B and BB switch together (P1B, P2B
*   follow P1, P2), so Cs is all 100 units. G4 = 1, gain 4: BB sits on VREF through one NMOS unit for the whole
*   conversion, P1B and P2B stay low; Cs_b stays on X, so C_X and the loops' feedback factor are those of gain 8,
*   and OUT = VREF + (Cs_a / Cf) (INP - INN), Cs_a / Cf = 4 at the code that makes Cs / Cf = 8. BB never goes to
*   VCM, the OTA's non-inverting input, which X would then reach through Cs_b and VCM's source impedance, inside
*   both loops (design review R17).
* Power-down (BIAS_EN = 0): bias and OTA off; PH = 0 keeps the switches in the auto-zero position and PD holds
*   OUT and X at VCM, so that auto-zero starts near its final state.
.subckt rotaz_core VDDA VSSA INP INN VCM VREF OUT BIAS_EN PH G4 T0 T1 T2 T3 T4
* -- bias, OTA, phases ----------------------------------------------------------------------
xbias VDDA VSSA BIAS_EN VBN rotaz_bias
* OTA: non-inverting input on VCM, inverting input on the summing node X; Cc_AZ in while P1 is high.
xota VDDA VSSA VCM X OUT VBN BIAS_EN P1 rotaz_ota
xph PH VDDA VSSA P1E P1 P2 G4 P1B P2B rotaz_phase
* PD = not BIAS_EN, for the power-down hold switches (kit inverter on VDDA).
xpd BIAS_EN VSSA VSSA VDDA VDDA PD sky130_fd_sc_hd__inv_2

* -- sampling capacitor Cs: 100 units, top on X; Cs_a = 50 units on B, Cs_b = 50 units on BB (to be interleaved
*    unit by unit in the array, so that the gain-4 ratio Cs_a / Cs follows no gradient) ---------------------
xcs0 X B rotaz_cs10
xcs1 X B rotaz_cs10
xcs2 X B rotaz_cs10
xcs3 X B rotaz_cs10
xcs4 X B rotaz_cs10
xcs5 X BB rotaz_cs10
xcs6 X BB rotaz_cs10
xcs7 X BB rotaz_cs10
xcs8 X BB rotaz_cs10
xcs9 X BB rotaz_cs10

* -- feedback capacitor Cf: 12 units, top on X, bottom on Z ------------------------------------
xcf0 X Z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf1 X Z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf2 X Z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf3 X Z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf4 X Z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf5 X Z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf6 X Z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf7 X Z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf8 X Z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf9 X Z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf10 X Z sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcf11 X Z sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* -- trim bank: bridge on X, bottom plates to Z or VREF by T0..T4, Y reset on P1E ---------------
xtrim X Z VREF T0 T1 T2 T3 T4 P1E VDDA VSSA rotaz_trim

* -- input switches: 6 units each, 3 on each half (Ron <= 2 kOhm over 0.2 to 1.4 V at ss_cold for the 6, from
*    the tg bench): each half-node has half the capacitance and half the switch, so gain 8's time constant ------
xsp0 INP B P1 VDDA VSSA rotaz_tg
xsp1 INP B P1 VDDA VSSA rotaz_tg
xsp2 INP B P1 VDDA VSSA rotaz_tg
xspb0 INP BB P1B VDDA VSSA rotaz_tg
xspb1 INP BB P1B VDDA VSSA rotaz_tg
xspb2 INP BB P1B VDDA VSSA rotaz_tg
xsn0 INN B P2 VDDA VSSA rotaz_tg
xsn1 INN B P2 VDDA VSSA rotaz_tg
xsn2 INN B P2 VDDA VSSA rotaz_tg
xsnb0 INN BB P2B VDDA VSSA rotaz_tg
xsnb1 INN BB P2B VDDA VSSA rotaz_tg
xsnb2 INN BB P2B VDDA VSSA rotaz_tg
* -- BB to VREF in gain 4: one NMOS unit (rotaz_tg's NMOS, lvt W=1 L=0.15). VREF is 0.4 V, so its gate has
*    Vgs >= 1.2 V at every corner; it carries only BB's kicks at the phase edges. An NMOS alone: a gate's PMOS
*    would add channel charge and leakage at BB for nothing at 0.4 V. --------------------------------------------
xmbb BB G4 VREF VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* -- X switch: 4 units of rotaz_tgx (R_X ~2 kOhm at 0.9 V at ss_cold), opened first by P1E; their PMOS
*    leaks little into X while it floats through the read window ------------------------------------------
xsx0 OUT X P1E VDDA VSSA rotaz_tgx
xsx1 OUT X P1E VDDA VSSA rotaz_tgx
xsx2 OUT X P1E VDDA VSSA rotaz_tgx
xsx3 OUT X P1E VDDA VSSA rotaz_tgx
* Its half-size dummy: 2 units with both ends on X. It turns on with P2, once X floats, and then takes
* from X the channel charge that the X switch left there when it opened (X returns to the same level).
xsxd0 X X P2 VDDA VSSA rotaz_tgx
xsxd1 X X P2 VDDA VSSA rotaz_tgx

* -- Z switches: Cf bottom to VREF in auto-zero (2 units, 0.4 V), to OUT in amplify (4 units) ---
xszr0 Z VREF P1 VDDA VSSA rotaz_tg
xszr1 Z VREF P1 VDDA VSSA rotaz_tg
xszo0 Z OUT P2 VDDA VSSA rotaz_tg
xszo1 Z OUT P2 VDDA VSSA rotaz_tg
xszo2 Z OUT P2 VDDA VSSA rotaz_tg
xszo3 Z OUT P2 VDDA VSSA rotaz_tg

* -- power-down hold of OUT and X at VCM (one unit each; no speed needed) ------------------------
xsho OUT VCM PD VDDA VSSA rotaz_tg
xshx X VCM PD VDDA VSSA rotaz_tg

* -- estimated wire loads between blocks (plain capacitors: the combined kit library defines no
*    usable metal-capacitance model). X: ~150 um of met4 over the arrays; B and BB: the bottom plates of 50
*    units each (800 um2 of met3 at ~0.035 fF/um2) plus wire; Z: 12 units and wire; OUT: to the pin.
cwx X VSSA 40f
cwb B VSSA 35f
cwbb BB VSSA 35f
cwz Z VSSA 25f
cwo OUT VSSA 30f
cwvbn VBN VSSA 20f
.ends rotaz_core
