* ROTAZ core

* Capacitors: every sampling, feedback and trim capacitor is the same 4 x 4 um cap_mim_m3_1 unit (~34.4 fF).
* The kit's MIM model adds dw (0.15 um, and 0.095 um more or less at the high and low cap corners) to each side,
* so capacitors of different shapes change ratio between cap corners (a 41 um Cs against a 14 um Cf moves the
* gain by ~0.9% at cap_high). With one unit shape the gain ratio, and the trim step, follow no cap corner.
*   Cs = 100 units = 3.44 pF; Cf = 12 units = 0.413 pF; trim bank at code 16 adds 16 Cb Cu / (Cb + 31 Cu + C_Y)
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

* The switched-capacitor gain-8 stage around the OTA (hand-written SPICE; leaves from xschem: rotaz_bias,
* rotaz_ota, rotaz_tg, rotaz_tgx, rotaz_phase, rotaz_trim).
* Auto-zero (PH = 0: P1E = P1 = 1): OTA in unity gain through the X switch (X = OUT = VCM + Vos),
*   B (bottom of Cs) on INP, Z (bottom of Cf) and the trim bank on VREF, Y of the bank on VREF.
* Transition: P1E opens X first (bottom-plate sampling), then P1 opens B and Z and removes Cc_AZ,
*   then P2 closes B to INN and Z to OUT.
* Amplify (PH = 1: P2 = 1): OUT = VREF + (Cs / Cf) (INP - INN), Cs / Cf = 8 at trim code 16.
* Power-down (BIAS_EN = 0): bias and OTA off; PH = 0 keeps the switches in the auto-zero position and PD holds
*   OUT and X at VCM, so that auto-zero starts near its final state.
.subckt rotaz_core VDDA VSSA INP INN VCM VREF OUT BIAS_EN PH T0 T1 T2 T3 T4
* -- bias, OTA, phases ----------------------------------------------------------------------
xbias VDDA VSSA BIAS_EN VBN rotaz_bias
* OTA: non-inverting input on VCM, inverting input on the summing node X; Cc_AZ in while P1 is high.
xota VDDA VSSA VCM X OUT VBN BIAS_EN P1 rotaz_ota
xph PH VDDA VSSA P1E P1 P2 rotaz_phase
* PD = not BIAS_EN, for the power-down hold switches (kit inverter on VDDA).
xpd BIAS_EN VSSA VSSA VDDA VDDA PD sky130_fd_sc_hd__inv_2

* -- sampling capacitor Cs: 100 units, top on X, bottom on B -----------------------------------
xcs0 X B rotaz_cs10
xcs1 X B rotaz_cs10
xcs2 X B rotaz_cs10
xcs3 X B rotaz_cs10
xcs4 X B rotaz_cs10
xcs5 X B rotaz_cs10
xcs6 X B rotaz_cs10
xcs7 X B rotaz_cs10
xcs8 X B rotaz_cs10
xcs9 X B rotaz_cs10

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

* -- input switches: 6 units each (Ron <= 2 kOhm over 0.2 to 1.4 V at ss_cold, from the tg bench) --
xsp0 INP B P1 VDDA VSSA rotaz_tg
xsp1 INP B P1 VDDA VSSA rotaz_tg
xsp2 INP B P1 VDDA VSSA rotaz_tg
xsp3 INP B P1 VDDA VSSA rotaz_tg
xsp4 INP B P1 VDDA VSSA rotaz_tg
xsp5 INP B P1 VDDA VSSA rotaz_tg
xsn0 INN B P2 VDDA VSSA rotaz_tg
xsn1 INN B P2 VDDA VSSA rotaz_tg
xsn2 INN B P2 VDDA VSSA rotaz_tg
xsn3 INN B P2 VDDA VSSA rotaz_tg
xsn4 INN B P2 VDDA VSSA rotaz_tg
xsn5 INN B P2 VDDA VSSA rotaz_tg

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
*    usable metal-capacitance model). X: ~150 um of met4 over the arrays; B: the bottom plates of 100
*    units (1,600 um2 of met3 at ~0.035 fF/um2) plus wire; Z: 12 units and wire; OUT: to the pin.
cwx X VSSA 40f
cwb B VSSA 70f
cwz Z VSSA 25f
cwo OUT VSSA 30f
cwvbn VBN VSSA 20f
.ends rotaz_core
