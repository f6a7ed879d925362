v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rotaz_phase: non-overlapping phases of ROTAZ from the sequencer's PH.
PH low: auto-zero, P1E = P1 = 1, P2 = 0. PH rising: P1E falls, then P1, then P2 rises.
PH falling: P2 falls, then P1E and P1 rise. P1B and P2B (the switches of the sampling capacitor's second half,
node BB) are copies of P1 and P2 while G4 is low (gain 8) and stay low while G4 is high (gain 4). Each gap comes from kit delay gates in the cross-coupled
NOR pair's feedback, not from clock half-cycles (a gap leaves the OTA open-loop, so it is kept short).
Kit standard cells at transistor level on VDDA; loads: P1E ~30 fF (X switch, Y reset), P1 ~50 fF,
P2 ~60 fF of switch gates plus wire.} -400 -560 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PH}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VDDA}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSSA}
C {opin.sym} -400 -210 0 0 {name=p4 lab=P1E}
C {opin.sym} -400 -180 0 0 {name=p5 lab=P1}
C {opin.sym} -400 -150 0 0 {name=p6 lab=P2}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=G4}
C {opin.sym} -400 -90 0 0 {name=p8 lab=P1B}
C {opin.sym} -400 -60 0 0 {name=p9 lab=P2B}
C {sky130_stdcells/inv_1.sym} 0 -300 0 0 {name=xinv VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 -300 0 0 {name=l1 lab=PH}
C {lab_pin.sym} 40 -300 0 0 {name=l2 lab=PHB}
T {NOR A: auto-zero request; high only when PH is low and P2's delayed copy has fallen.} 100 -230 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 -200 0 0 {name=xnora VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -220 0 0 {name=l3 lab=PH}
C {lab_pin.sym} -60 -180 0 0 {name=l4 lab=P2FB}
C {lab_pin.sym} 60 -200 0 0 {name=l5 lab=NA}
T {P1E driver: buf_4 for a sharp X-switch edge (bottom-plate sampling opens X first).} 400 -230 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 300 -200 0 0 {name=xbp1e VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 -200 0 0 {name=l6 lab=NA}
C {lab_pin.sym} 340 -200 0 0 {name=l7 lab=P1E}
T {Gap P1E -> P1: five kit delay gates (~0.2 to 0.4 ns each over the corners, measured by the phase bench);
four left the gap at 0.90 ns at ss, 1.98 V, -40 C, where the slow devices are fast at the high supply.} 100 -130 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 300 -100 0 0 {name=xbp1 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 -100 0 0 {name=l12 lab=DA5G}
C {lab_pin.sym} 340 -100 0 0 {name=l13 lab=P1}
T {Gap P1 -> P2: five more delay gates before P1's copy may release NOR B.} 100 -30 0 0 0.2 0.2 {}
T {NOR B: amplify request; high only when PH is high and P1's delayed copy has fallen.} 100 70 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 100 0 0 {name=xnorb VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 80 0 0 {name=l18 lab=PHB}
C {lab_pin.sym} -60 120 0 0 {name=l19 lab=P1FB}
C {lab_pin.sym} 60 100 0 0 {name=l20 lab=NB}
C {sky130_stdcells/buf_4.sym} 300 100 0 0 {name=xbp2 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 100 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 340 100 0 0 {name=l22 lab=P2}
T {Gap P2 -> P1E (PH falling): five delay gates before P2's copy may release NOR A.} 100 170 0 0 0.2 0.2 {}
C {capa.sym} 500 -200 0 0 {name=Cw1 m=1 value=15f}
C {lab_pin.sym} 500 -230 0 0 {name=l27 lab=P1E}
C {lab_pin.sym} 500 -170 0 0 {name=l28 lab=VSSA}
C {capa.sym} 600 -200 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} 600 -230 0 0 {name=l29 lab=P1}
C {lab_pin.sym} 600 -170 0 0 {name=l30 lab=VSSA}
C {capa.sym} 700 -200 0 0 {name=Cw3 m=1 value=20f}
C {lab_pin.sym} 700 -230 0 0 {name=l31 lab=P2}
C {lab_pin.sym} 700 -170 0 0 {name=l32 lab=VSSA}
T {Cw1..Cw3: estimated wire loads of the phase lines across the core (~80 to 100 um of met1/met2).
Plain capacitors: the combined kit library defines no usable metal-capacitance model.} 500 -120 0 0 0.2 0.2 {}

C {sky130_stdcells/dlygate4sd3_1.sym} 800 -100 0 0 {name=xda1 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 -100 0 0 {name=lda0a lab=NA}
C {lab_pin.sym} 840 -100 0 0 {name=lda0b lab=DA1}
C {sky130_stdcells/dlygate4sd3_1.sym} 950 -100 0 0 {name=xda2 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 -100 0 0 {name=lda1a lab=DA1}
C {lab_pin.sym} 990 -100 0 0 {name=lda1b lab=DA2}
C {sky130_stdcells/dlygate4sd3_1.sym} 1100 -100 0 0 {name=xda3 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1060 -100 0 0 {name=lda2a lab=DA2}
C {lab_pin.sym} 1140 -100 0 0 {name=lda2b lab=DA3}
C {sky130_stdcells/dlygate4sd3_1.sym} 1250 -100 0 0 {name=xda4 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1210 -100 0 0 {name=lda3a lab=DA3}
C {lab_pin.sym} 1290 -100 0 0 {name=lda3b lab=DA4}
C {sky130_stdcells/dlygate4sd3_1.sym} 800 0 0 0 {name=xda5 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 0 0 0 {name=ldb0a lab=DA5G}
C {lab_pin.sym} 840 0 0 0 {name=ldb0b lab=DA5}
C {sky130_stdcells/dlygate4sd3_1.sym} 950 0 0 0 {name=xda6 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 0 0 0 {name=ldb1a lab=DA5}
C {lab_pin.sym} 990 0 0 0 {name=ldb1b lab=DA6}
C {sky130_stdcells/dlygate4sd3_1.sym} 1100 0 0 0 {name=xda7 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1060 0 0 0 {name=ldb2a lab=DA6}
C {lab_pin.sym} 1140 0 0 0 {name=ldb2b lab=DA7}
C {sky130_stdcells/dlygate4sd3_1.sym} 1250 0 0 0 {name=xda8 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1210 0 0 0 {name=ldb3a lab=DA7}
C {lab_pin.sym} 1290 0 0 0 {name=ldb3b lab=DA8}
C {sky130_stdcells/dlygate4sd3_1.sym} 800 200 0 0 {name=xdb1 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 200 0 0 {name=ldc0a lab=NB}
C {lab_pin.sym} 840 200 0 0 {name=ldc0b lab=DB1}
C {sky130_stdcells/dlygate4sd3_1.sym} 950 200 0 0 {name=xdb2 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 200 0 0 {name=ldc1a lab=DB1}
C {lab_pin.sym} 990 200 0 0 {name=ldc1b lab=DB2}
C {sky130_stdcells/dlygate4sd3_1.sym} 1100 200 0 0 {name=xdb3 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1060 200 0 0 {name=ldc2a lab=DB2}
C {lab_pin.sym} 1140 200 0 0 {name=ldc2b lab=DB3}
C {sky130_stdcells/dlygate4sd3_1.sym} 1250 200 0 0 {name=xdb4 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1210 200 0 0 {name=ldc3a lab=DB3}
C {lab_pin.sym} 1290 200 0 0 {name=ldc3b lab=DB4}
C {sky130_stdcells/dlygate4sd3_1.sym} 1400 -100 0 0 {name=xda4b VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 -100 0 0 {name=lda4a lab=DA4}
C {lab_pin.sym} 1440 -100 0 0 {name=lda4b lab=DA5G}
C {sky130_stdcells/dlygate4sd3_1.sym} 1400 0 0 0 {name=xda8b VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 0 0 0 {name=ldb4a lab=DA8}
C {lab_pin.sym} 1440 0 0 0 {name=ldb4b lab=P1FB}
C {sky130_stdcells/dlygate4sd3_1.sym} 1400 200 0 0 {name=xdb4b VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 200 0 0 {name=ldc4a lab=DB4}
C {lab_pin.sym} 1440 200 0 0 {name=ldc4b lab=P2FB}
T {P1B and P2B: P1's and P2's own gate signals (DA5G, NB) ANDed with G4's inverse, so that they follow P1 and P2
after the non-overlap and in the same order (P1E opens X before either bottom node moves), and are low in gain 4.
and2_4 as P1's and P2's buf_4: each drives half of the input switches (3 units of INP, 3 of INN), as P1 and P2 now do.
G4 changes only in power-down (the sequencer freezes it through a conversion), so the gate adds no hazard.} 1600 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_4.sym} 1700 -100 0 0 {name=xbp1b VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 -120 0 0 {name=lg1 lab=DA5G}
C {lab_pin.sym} 1640 -80 0 0 {name=lg2 lab=G4B}
C {lab_pin.sym} 1760 -100 0 0 {name=lg3 lab=P1B}
C {sky130_stdcells/and2_4.sym} 1700 100 0 0 {name=xbp2b VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 80 0 0 {name=lg4 lab=NB}
C {lab_pin.sym} 1640 120 0 0 {name=lg5 lab=G4B}
C {lab_pin.sym} 1760 100 0 0 {name=lg6 lab=P2B}
T {G4's inverse on VDDA (G4 comes from the sequencer's buffer on VDDD, at the same level): a minimum inverter, since
G4 is static through a conversion.} 1600 220 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1700 300 0 0 {name=xinvg VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1660 300 0 0 {name=lg7 lab=G4}
C {lab_pin.sym} 1740 300 0 0 {name=lg8 lab=G4B}
C {capa.sym} 1900 -100 0 0 {name=Cw4 m=1 value=15f}
C {lab_pin.sym} 1900 -130 0 0 {name=lg9 lab=P1B}
C {lab_pin.sym} 1900 -70 0 0 {name=lg10 lab=VSSA}
C {capa.sym} 2000 -100 0 0 {name=Cw5 m=1 value=15f}
C {lab_pin.sym} 2000 -130 0 0 {name=lg11 lab=P2B}
C {lab_pin.sym} 2000 -70 0 0 {name=lg12 lab=VSSA}
T {Cw4, Cw5: estimated wire loads of P1B and P2B (~60 um of met1/met2 to the second half's switches).} 1850 -20 0 0 0.2 0.2 {}
