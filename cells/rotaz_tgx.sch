v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rotaz_tgx: unit transmission gate of the X switch and its dummy, with its own clock inverter.
Conducts A-B while CK is high. The X switch is 4 units from OUT to X, its dummy 2 units with both ends on X.
In amplify X floats for the 100 us read window, and the off X switch sits between OUT (up to 1.2 V) and X
(0.9 V) with its PMOS gate only 0.4 to 0.5 V beyond off at a 1.62 V supply: the unit of rotaz_tg (PMOS lvt
W=4 L=0.35) leaked 1.85 pA a unit into X at the kit's fs, 1.62 V, 85 C, and the droop read -1.73 mV against
+-0.72 mV. This unit's PMOS has L=0.5: 0.12 pA a unit there besides its junction, and about the same
on-resistance at 0.9 V (8.2 kOhm at ss_cold, 2.2 kOhm at fs_cold, 1.8 kOhm at tt).} -300 -420 0 0 0.25 0.25 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=CK}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VSSA}
T {NMOS of the gate: minimum L for least charge; W=1 keeps its channel charge (~1 fC at tt) small,
since the PMOS carries the mid-rail signals of the X and VCM-hold switches.} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=MN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=A}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=B}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=VSSA}
T {PMOS of the gate: low-Vt so that it still conducts at 0.9 V with a 1.62 V supply at -40 C; L=0.5, not the
least 0.35, for 15 times less subthreshold leakage into X when off; W=8 to keep the on-resistance.} 300 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=A}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=CKB}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=B}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VDDA}
T {Clock inverter: rotaz_tg's (NMOS minimum, PMOS L=0.35 W=1.26), here loaded by ~35 fF of PMOS gate, so
CKB lags CK by a few tenths of a ns and the PMOS opens after the NMOS. Twice that inverter moved the offset
bench's mean (no mismatch) from -0.187 / -0.034 / -0.229 mV to -0.231 / -0.131 / -0.276 mV at tt / ff_hot /
sf_hot: the X switch's charge and its dummy's cancel better with the later PMOS edge.} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l9 lab=CKB}
C {lab_pin.sym} 80 0 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 120 30 0 0 {name=l11 lab=VSSA}
C {lab_pin.sym} 120 0 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI L=0.35 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=CKB}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VDDA}
C {capa.sym} 600 0 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=CKB}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=VSSA}
T {Cw1: estimated wire load of CKB (~10 um of met1 in the unit). Plain capacitor: the combined
kit library defines no usable metal-capacitance model.} 650 -20 0 0 0.2 0.2 {}
