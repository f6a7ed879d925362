v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rotaz_bias: the bias generator of ROTAZ.
Beta multiplier (constant gm): M1, the VBN diode (nfet_01v8 W=4 L=2, one device), against M2A..M2D
(K = 4 repeated units of M1) with R1 (res_high_po) in their source; PMOS mirror M3 (diode) / M4 (1:1).
Both branches carry (strong inversion) I = 2 (1 - 1/sqrt(K))^2 / (mu Cox (W/L)1 R^2): 10 uA each at tt, 20 uA in all.
Start-up: MS pulls VPB low through MSEN while its gate X is high; X is precharged by MPX while EN is low and
coupled up by C1 during a supply ramp; MD (gate VBN) discharges X once current flows, so MS is off and the
start-up draws no current once started. EN low: MNOFF pulls VBN to VSSA, MPOFF pulls VPB to VDDA, MSEN
cuts the start-up path: every branch is cut. Wire capacitance comes from the extracted layout.} -300 -820 0 0 0.25 0.25 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -470 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -410 0 0 {name=p4 lab=VBN}
T {M3, M4: PMOS 1:1 mirror, low-Vt: the plain pfet_01v8 needs Vsg ~1.3 V at 10 uA (1.34 V at ss_cold),
which left M2 only 0.22 V of Vds at 1.62 V; lvt gives Vsg ~0.8 V (0.9 V at ss_cold), M2 Vds ~0.66 V there,
and balances the Vds of M1/M2 and M3/M4. L=2 for output resistance and matching; W=8 for Vov ~0.2 V.
Cost: ~2.6 nA of leakage at ff_hot with EN low.} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -450 0 0 {name=M3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -480 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 -450 0 0 {name=l2 lab=VPB}
C {lab_pin.sym} 120 -420 0 0 {name=l3 lab=VPB}
C {lab_pin.sym} 120 -450 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -450 0 0 {name=M4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -480 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 380 -450 0 0 {name=l6 lab=VPB}
C {lab_pin.sym} 420 -420 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 420 -450 0 0 {name=l8 lab=VDDA}
T {M1: the VBN diode, the OTA's unit (nfet_01v8 W=4 L=2, one device), 10 uA at tt; the OTA mirrors it.} 300 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 380 -250 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 420 -220 0 0 {name=l11 lab=VSSA}
C {lab_pin.sym} 420 -250 0 0 {name=l12 lab=VSSA}
T {M2A..M2D: K = 4 repeated units of M1 (not m=, so each has its own mismatch draw and they can be
placed around M1 in common centroid). K = 4: gm1 R = 2 (1 - 1/sqrt(K)) = 1 in strong inversion, the usual
compromise between loop gain (settling) and the size of R.} -300 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -250 0 0 {name=M2A L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -280 0 0 {name=l13 lab=VPB}
C {lab_pin.sym} -220 -250 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} -180 -220 0 0 {name=l15 lab=NR}
C {lab_pin.sym} -180 -250 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} -50 -250 0 0 {name=M2B L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 -280 0 0 {name=l17 lab=VPB}
C {lab_pin.sym} -70 -250 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} -30 -220 0 0 {name=l19 lab=NR}
C {lab_pin.sym} -30 -250 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=M2C L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l21 lab=VPB}
C {lab_pin.sym} 80 -250 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 120 -220 0 0 {name=l23 lab=NR}
C {lab_pin.sym} 120 -250 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 250 -250 0 0 {name=M2D L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -280 0 0 {name=l25 lab=VPB}
C {lab_pin.sym} 230 -250 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 270 -220 0 0 {name=l27 lab=NR}
C {lab_pin.sym} 270 -250 0 0 {name=l28 lab=VSSA}
T {R1: res_high_po (not xhigh), ~317 Ohm/sq body + heads: W=0.69 L=18, ~9 kOhm (88 mV at 9.8 uA), sets 10 uA at tt
(I ~ 1/(mu Cox R^2)). 0.69 um rather than 0.35 um: the 0.35 um body loses ~7% of its width to the
narrow-width term of the model and matches worse; 26 squares is still short.} -300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -50 0 0 {name=R1 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -80 0 0 {name=l29 lab=NR}
C {lab_pin.sym} -200 -20 0 0 {name=l30 lab=VSSA}
C {lab_pin.sym} -220 -50 0 0 {name=l31 lab=VSSA}
T {Start-up. MSEN (gate EN) and MS (gate X) in series pull VPB low: W=0.42 L=1 each limits the kick to
tens of uA, so VBN (1.5 pF of OTA gates) rises in tens of ns without a large overshoot.
MD (gate VBN, W=8 L=0.5) discharges X within ~5 ns once VBN passes Vt, then sits at Vds = 0 (no current);
with W=2 the kick outlived VBN's rise and overshot the current by 86% at tt (start 0.19 us); W=6..12 all
start within 0.18 us at every corner, W=8 gives the least worst case.
MPX (gate EN) precharges X to VDDA while EN is low (no current: MSEN is off, MD's gate is at VSSA).
C1 (MIM 8 x 8 um, ~140 fF) couples X to VDDA so that a supply ramp with EN high starts the bias too;
it is ~7x the other capacitance on X (MS gate, junctions, wire).} 600 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -600 0 0 {name=MSEN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -630 0 0 {name=l32 lab=VPB}
C {lab_pin.sym} 680 -600 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 720 -570 0 0 {name=l34 lab=NSU}
C {lab_pin.sym} 720 -600 0 0 {name=l35 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 700 -450 0 0 {name=MS L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -480 0 0 {name=l36 lab=NSU}
C {lab_pin.sym} 680 -450 0 0 {name=l37 lab=X}
C {lab_pin.sym} 720 -420 0 0 {name=l38 lab=VSSA}
C {lab_pin.sym} 720 -450 0 0 {name=l39 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 -450 0 0 {name=MD L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -480 0 0 {name=l40 lab=X}
C {lab_pin.sym} 880 -450 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 920 -420 0 0 {name=l42 lab=VSSA}
C {lab_pin.sym} 920 -450 0 0 {name=l43 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MPX L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 0 {name=l44 lab=VDDA}
C {lab_pin.sym} 1080 -600 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 1120 -570 0 0 {name=l46 lab=X}
C {lab_pin.sym} 1120 -600 0 0 {name=l47 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -450 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -480 0 0 {name=l48 lab=X}
C {lab_pin.sym} 1100 -420 0 0 {name=l49 lab=VDDA}
T {EN pull-offs. EN low: MNOFF (gate ENB) holds VBN and the OTA's mirrors at VSSA (1.5 pF in ~5 ns);
MPOFF (gate EN) holds VPB at VDDA. Both W=1 L=0.5: strong enough, longer than minimum for leakage at ff_hot.
INV (MPI/MNI): minimum-size inverter for ENB; at logic levels it draws only leakage.} 600 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=MNOFF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 680 -150 0 0 {name=l51 lab=ENB}
C {lab_pin.sym} 720 -120 0 0 {name=l52 lab=VSSA}
C {lab_pin.sym} 720 -150 0 0 {name=l53 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MPOFF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 880 -150 0 0 {name=l55 lab=EN}
C {lab_pin.sym} 920 -120 0 0 {name=l56 lab=VPB}
C {lab_pin.sym} 920 -150 0 0 {name=l57 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 1080 -200 0 0 {name=l59 lab=EN}
C {lab_pin.sym} 1120 -170 0 0 {name=l60 lab=ENB}
C {lab_pin.sym} 1120 -200 0 0 {name=l61 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 1080 -50 0 0 {name=l63 lab=EN}
C {lab_pin.sym} 1120 -20 0 0 {name=l64 lab=VSSA}
C {lab_pin.sym} 1120 -50 0 0 {name=l65 lab=VSSA}
