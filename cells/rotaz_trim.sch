v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rotaz_trim: 5-bit binary gain trim of ROTAZ, in parallel with the main feedback capacitor Cf.
X -- Cb -- Y -- 31 units Cu in groups 1, 2, 4, 8, 16 -- G0..G4 -- Z (bit 1) or VREF (bit 0).
Capacitance from X to Z: Cb n Cu / (Cb + 31 Cu + C_Y), n = code; with Cb = Cu = 34.4 fF (4 x 4 um, the least
unit the bank may use) one step is ~1.07 fF, 0.25% of Cf(code 16) ~ 0.43 pF.
Top plates on the floating nodes (X for Cb, Y for the units); bottom plates (met3, substrate parasitic) on
driven nodes. Y is reset to VREF while RST (= P1E) is high, so it starts every conversion at the same charge.
Switches are static: low-Vt so that Z's 0.4 to 1.2 V reaches the plates at ss_cold, minimum size since they
only set a DC level (Ron x load ~ 50 kOhm x 30 fF ~ 1.5 ns).} -200 -420 0 0 0.25 0.25 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=X}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=Z}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VREF}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=T0}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=T1}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=T2}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=T3}
C {ipin.sym} -300 -60 0 0 {name=p8 lab=T4}
C {ipin.sym} -300 -40 0 0 {name=p9 lab=RST}
C {iopin.sym} -300 -20 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -300 0 0 0 {name=p11 lab=VSSA}
T {Bridge Cb: one unit, so the bridge and the units match in shape.} 0 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=CB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=lcb1 lab=X}
C {lab_pin.sym} 100 -170 0 0 {name=lcb2 lab=Y}
T {Y reset: plain NMOS (VREF is 0.4 V, Vgs >= 1.2 V at every corner); minimum size: its charge reaches X
only through the bridge divider (Cb / C_X ~ 1%).} 250 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MRST L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=lr1 lab=VREF}
C {lab_pin.sym} 280 -200 0 0 {name=lr2 lab=RST}
C {lab_pin.sym} 320 -170 0 0 {name=lr3 lab=Y}
C {lab_pin.sym} 320 -200 0 0 {name=lr4 lab=VSSA}
C {capa.sym} 500 -200 0 0 {name=CwY m=1 value=5f}
C {lab_pin.sym} 500 -230 0 0 {name=lcwy1 lab=Y}
C {lab_pin.sym} 500 -170 0 0 {name=lcwy2 lab=VSSA}
T {Cw*: estimated wire loads (Y ~40 um, G nodes 10 to 40 um of met2). Plain capacitors: the combined kit
library defines no usable metal-capacitance model.} 550 -220 0 0 0.2 0.2 {}
T {Bit 0: 1 unit(s) of 4 x 4 um; bottom plates to Z when T0 = 1, to VREF when T0 = 0 (static: set at conversion start).} -200 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -100 100 0 0 {name=xinv0 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 100 0 0 {name=li0a lab=T0}
C {lab_pin.sym} -60 100 0 0 {name=li0b lab=TB0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MNZ0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=lnz0d lab=Z}
C {lab_pin.sym} 80 100 0 0 {name=lnz0g lab=T0}
C {lab_pin.sym} 120 130 0 0 {name=lnz0s lab=G0}
C {lab_pin.sym} 120 100 0 0 {name=lnz0b lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 100 0 0 {name=MPZ0 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=lpz0s lab=Z}
C {lab_pin.sym} 230 100 0 0 {name=lpz0g lab=TB0}
C {lab_pin.sym} 270 130 0 0 {name=lpz0d lab=G0}
C {lab_pin.sym} 270 100 0 0 {name=lpz0b lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MNR0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=lnr0d lab=VREF}
C {lab_pin.sym} 380 100 0 0 {name=lnr0g lab=TB0}
C {lab_pin.sym} 420 130 0 0 {name=lnr0s lab=G0}
C {lab_pin.sym} 420 100 0 0 {name=lnr0b lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 100 0 0 {name=MPR0 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 70 0 0 {name=lpr0s lab=VREF}
C {lab_pin.sym} 530 100 0 0 {name=lpr0g lab=T0}
C {lab_pin.sym} 570 130 0 0 {name=lpr0d lab=G0}
C {lab_pin.sym} 570 100 0 0 {name=lpr0b lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=CU0 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=lcu0t lab=Y}
C {lab_pin.sym} 700 130 0 0 {name=lcu0b lab=G0}
C {capa.sym} 800 100 0 0 {name=CwG0 m=1 value=2f}
C {lab_pin.sym} 800 70 0 0 {name=lcw0t lab=G0}
C {lab_pin.sym} 800 130 0 0 {name=lcw0b lab=VSSA}
T {Bit 1: 2 unit(s) of 4 x 4 um; bottom plates to Z when T1 = 1, to VREF when T1 = 0 (static: set at conversion start).} -200 240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -100 300 0 0 {name=xinv1 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 300 0 0 {name=li1a lab=T1}
C {lab_pin.sym} -60 300 0 0 {name=li1b lab=TB1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=MNZ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=lnz1d lab=Z}
C {lab_pin.sym} 80 300 0 0 {name=lnz1g lab=T1}
C {lab_pin.sym} 120 330 0 0 {name=lnz1s lab=G1}
C {lab_pin.sym} 120 300 0 0 {name=lnz1b lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 300 0 0 {name=MPZ1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 270 0 0 {name=lpz1s lab=Z}
C {lab_pin.sym} 230 300 0 0 {name=lpz1g lab=TB1}
C {lab_pin.sym} 270 330 0 0 {name=lpz1d lab=G1}
C {lab_pin.sym} 270 300 0 0 {name=lpz1b lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=lnr1d lab=VREF}
C {lab_pin.sym} 380 300 0 0 {name=lnr1g lab=TB1}
C {lab_pin.sym} 420 330 0 0 {name=lnr1s lab=G1}
C {lab_pin.sym} 420 300 0 0 {name=lnr1b lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 300 0 0 {name=MPR1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 270 0 0 {name=lpr1s lab=VREF}
C {lab_pin.sym} 530 300 0 0 {name=lpr1g lab=T1}
C {lab_pin.sym} 570 330 0 0 {name=lpr1d lab=G1}
C {lab_pin.sym} 570 300 0 0 {name=lpr1b lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=CU1[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=lcu1t lab=Y}
C {lab_pin.sym} 700 330 0 0 {name=lcu1b lab=G1}
C {capa.sym} 800 300 0 0 {name=CwG1 m=1 value=3f}
C {lab_pin.sym} 800 270 0 0 {name=lcw1t lab=G1}
C {lab_pin.sym} 800 330 0 0 {name=lcw1b lab=VSSA}
T {Bit 2: 4 unit(s) of 4 x 4 um; bottom plates to Z when T2 = 1, to VREF when T2 = 0 (static: set at conversion start).} -200 440 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -100 500 0 0 {name=xinv2 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 500 0 0 {name=li2a lab=T2}
C {lab_pin.sym} -60 500 0 0 {name=li2b lab=TB2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 500 0 0 {name=MNZ2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=lnz2d lab=Z}
C {lab_pin.sym} 80 500 0 0 {name=lnz2g lab=T2}
C {lab_pin.sym} 120 530 0 0 {name=lnz2s lab=G2}
C {lab_pin.sym} 120 500 0 0 {name=lnz2b lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 500 0 0 {name=MPZ2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=lpz2s lab=Z}
C {lab_pin.sym} 230 500 0 0 {name=lpz2g lab=TB2}
C {lab_pin.sym} 270 530 0 0 {name=lpz2d lab=G2}
C {lab_pin.sym} 270 500 0 0 {name=lpz2b lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=lnr2d lab=VREF}
C {lab_pin.sym} 380 500 0 0 {name=lnr2g lab=TB2}
C {lab_pin.sym} 420 530 0 0 {name=lnr2s lab=G2}
C {lab_pin.sym} 420 500 0 0 {name=lnr2b lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 500 0 0 {name=MPR2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 470 0 0 {name=lpr2s lab=VREF}
C {lab_pin.sym} 530 500 0 0 {name=lpr2g lab=T2}
C {lab_pin.sym} 570 530 0 0 {name=lpr2d lab=G2}
C {lab_pin.sym} 570 500 0 0 {name=lpr2b lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 500 0 0 {name=CU2[3:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=lcu2t lab=Y}
C {lab_pin.sym} 700 530 0 0 {name=lcu2b lab=G2}
C {capa.sym} 800 500 0 0 {name=CwG2 m=1 value=4f}
C {lab_pin.sym} 800 470 0 0 {name=lcw2t lab=G2}
C {lab_pin.sym} 800 530 0 0 {name=lcw2b lab=VSSA}
T {Bit 3: 8 unit(s) of 4 x 4 um; bottom plates to Z when T3 = 1, to VREF when T3 = 0 (static: set at conversion start).} -200 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -100 700 0 0 {name=xinv3 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 700 0 0 {name=li3a lab=T3}
C {lab_pin.sym} -60 700 0 0 {name=li3b lab=TB3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 700 0 0 {name=MNZ3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=lnz3d lab=Z}
C {lab_pin.sym} 80 700 0 0 {name=lnz3g lab=T3}
C {lab_pin.sym} 120 730 0 0 {name=lnz3s lab=G3}
C {lab_pin.sym} 120 700 0 0 {name=lnz3b lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 700 0 0 {name=MPZ3 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 670 0 0 {name=lpz3s lab=Z}
C {lab_pin.sym} 230 700 0 0 {name=lpz3g lab=TB3}
C {lab_pin.sym} 270 730 0 0 {name=lpz3d lab=G3}
C {lab_pin.sym} 270 700 0 0 {name=lpz3b lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MNR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=lnr3d lab=VREF}
C {lab_pin.sym} 380 700 0 0 {name=lnr3g lab=TB3}
C {lab_pin.sym} 420 730 0 0 {name=lnr3s lab=G3}
C {lab_pin.sym} 420 700 0 0 {name=lnr3b lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 700 0 0 {name=MPR3 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 670 0 0 {name=lpr3s lab=VREF}
C {lab_pin.sym} 530 700 0 0 {name=lpr3g lab=T3}
C {lab_pin.sym} 570 730 0 0 {name=lpr3d lab=G3}
C {lab_pin.sym} 570 700 0 0 {name=lpr3b lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=CU3[7:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=lcu3t lab=Y}
C {lab_pin.sym} 700 730 0 0 {name=lcu3b lab=G3}
C {capa.sym} 800 700 0 0 {name=CwG3 m=1 value=5f}
C {lab_pin.sym} 800 670 0 0 {name=lcw3t lab=G3}
C {lab_pin.sym} 800 730 0 0 {name=lcw3b lab=VSSA}
T {Bit 4: 16 unit(s) of 4 x 4 um; bottom plates to Z when T4 = 1, to VREF when T4 = 0 (static: set at conversion start).} -200 840 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -100 900 0 0 {name=xinv4 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 900 0 0 {name=li4a lab=T4}
C {lab_pin.sym} -60 900 0 0 {name=li4b lab=TB4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 900 0 0 {name=MNZ4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 870 0 0 {name=lnz4d lab=Z}
C {lab_pin.sym} 80 900 0 0 {name=lnz4g lab=T4}
C {lab_pin.sym} 120 930 0 0 {name=lnz4s lab=G4}
C {lab_pin.sym} 120 900 0 0 {name=lnz4b lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 900 0 0 {name=MPZ4 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 870 0 0 {name=lpz4s lab=Z}
C {lab_pin.sym} 230 900 0 0 {name=lpz4g lab=TB4}
C {lab_pin.sym} 270 930 0 0 {name=lpz4d lab=G4}
C {lab_pin.sym} 270 900 0 0 {name=lpz4b lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=MNR4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=lnr4d lab=VREF}
C {lab_pin.sym} 380 900 0 0 {name=lnr4g lab=TB4}
C {lab_pin.sym} 420 930 0 0 {name=lnr4s lab=G4}
C {lab_pin.sym} 420 900 0 0 {name=lnr4b lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 900 0 0 {name=MPR4 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 870 0 0 {name=lpr4s lab=VREF}
C {lab_pin.sym} 530 900 0 0 {name=lpr4g lab=T4}
C {lab_pin.sym} 570 930 0 0 {name=lpr4d lab=G4}
C {lab_pin.sym} 570 900 0 0 {name=lpr4b lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=CU4[15:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=lcu4t lab=Y}
C {lab_pin.sym} 700 930 0 0 {name=lcu4b lab=G4}
C {capa.sym} 800 900 0 0 {name=CwG4 m=1 value=6f}
C {lab_pin.sym} 800 870 0 0 {name=lcw4t lab=G4}
C {lab_pin.sym} 800 930 0 0 {name=lcw4b lab=VSSA}
