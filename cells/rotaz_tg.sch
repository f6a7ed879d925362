v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rotaz_tg: unit transmission gate of ROTAZ, with its own clock inverter.
Conducts A-B while CK is high. Every switch of the core is a number of these units in parallel
(repeated instances, no m=): xschem writes no parameters on a top-level .subckt line, so a
switch's width is set by its count of units.
Unit Ron (PMOS lvt + NMOS in parallel), sized at ss_cold, where it is highest:
~10.6 kOhm at 0.8 V, ~6.4 kOhm at 0.9 V; 6 units make each input switch. The X switch and its dummy
are units of rotaz_tgx, whose PMOS leaks less into the floating X.} -300 -420 0 0 0.25 0.25 {}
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
T {PMOS of the gate: low-Vt so that it still conducts at 0.9 V with a 1.62 V supply at -40 C
(ss |Vt| of the plain device leaves under 0.2 V of overdrive there); W=4 for ~6 kOhm a unit at 0.9 V at ss_cold.} 300 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=A}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=CKB}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=B}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VDDA}
T {Clock inverter: it drives only the unit's PMOS gate (~12 fF), so its edge stays within ~0.1 ns of CK
and the NMOS and PMOS turn off together. NMOS minimum; PMOS L=0.35 W=1.26: at L=0.15 the off PMOS of an on
unit (CK high) leaked 37 nA at ff_hot, and 14 units are on in power-down; at L=0.35 it leaks a few pA.} 0 -100 0 0 0.2 0.2 {}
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
