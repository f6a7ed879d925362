v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rotaz_ota: two-stage Miller OTA of ROTAZ (the ROTAZ plan, sections 2 and 3; design review R1 to R3).
NMOS input pair (each side 4 repeated units for a common-centroid layout) with cascodes, PMOS mirror, PMOS
common-source second stage, NMOS sink, MIM Cc with a res_high_po nulling resistor, and Cc_AZ (kit MIM)
switched in parallel with Cc while AZ is high, for the auto-zero loop, whose feedback passes the X switch and C_X.
Bias: VBN is the gate of the bias block's diode nfet W=4 L=2 at 10 uA; every NMOS current here mirrors it at L=2.
Currents at tt: tail 20 uA (17.5 uA in the pair, 2.5 uA in the cascode-bias diode), cascode-bias branch 2.5 uA,
second stage 60 uA: ~92 uA from VDDA.
EN low: VBN pulled to VSSA, first-stage output, mirror gate and PB pulled to VDDA, so no static current
and OUT is high-impedance (both output devices off) for the core's VCM hold switch.
Cc_AZ parking: while AZ is low its free plate NA is tied to OUT, so Cc_AZ holds no charge and adds no
load; it leaves on the falling AZ (X already floats) without kicking OUT.} -600 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -580 0 0 {name=p5 lab=OUT}
C {ipin.sym} -600 -550 0 0 {name=p6 lab=VBN}
C {ipin.sym} -600 -520 0 0 {name=p7 lab=EN}
C {ipin.sym} -600 -490 0 0 {name=p8 lab=AZ}
T {Tail: two units equal to the bias diode (W=4 L=2), 2 x 10 uA = 20 uA;
L=2 for output resistance (CMRR) with Vdsat ~0.15 V, under the ~0.27 V left at ss_cold.} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MT1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 500 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 530 0 0 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 500 0 0 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MT2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 500 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 220 530 0 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 220 500 0 0 {name=l8 lab=VSSA}
T {Input pair, INP side (drain D1, through cascode MC1 to N1): 4 lvt units W=4 L=1 (W/L 16 a side) at
~8.75 uA: moderate inversion, gm1 ~0.18 mS (GBW = gm1 / 2 pi Cc ~45 MHz). lvt keeps the tail at >= 0.27 V
at ss_cold; L=1 keeps ~0.1 pF of gate on X (C_X ~3.9 pF); its gds is hidden behind the cascode.} -40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M1A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l9 lab=D1}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 20 280 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 250 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 250 0 0 {name=M1B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l13 lab=D1}
C {lab_pin.sym} 180 250 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 220 280 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 220 250 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 250 0 0 {name=M1C L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l17 lab=D1}
C {lab_pin.sym} 380 250 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 420 280 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 420 250 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=M1D L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l21 lab=D1}
C {lab_pin.sym} 580 250 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 620 280 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 620 250 0 0 {name=l24 lab=VSSA}
T {Input pair, INN side (drain D2, through cascode MC2 to the mirror diode NM): the same 4 units,
interleaved with the INP side in the layout (ABBA BAAB).} 760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 250 0 0 {name=M2A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l25 lab=D2}
C {lab_pin.sym} 780 250 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 820 280 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 820 250 0 0 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 250 0 0 {name=M2B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l29 lab=D2}
C {lab_pin.sym} 980 250 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 1020 280 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 1020 250 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 250 0 0 {name=M2C L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l33 lab=D2}
C {lab_pin.sym} 1180 250 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 1220 280 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 1220 250 0 0 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 250 0 0 {name=M2D L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l37 lab=D2}
C {lab_pin.sym} 1380 250 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 1420 280 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 1420 250 0 0 {name=l40 lab=VSSA}
T {PMOS mirror: lvt W=24 L=4. lvt: with the plain pfet (|Vt| ~1 V) N1 fell to ~0.3 V at ss_cold.
L=4: its gds sets the first-stage gain (~53 dB) behind the cascodes, for A0 >= 80 dB at OUT 0.35 and 1.2 V
at ff_hot (R3); the mirror pole (~20 MHz) costs ~5 deg in the auto-zero loop. Moderate inversion
(gm3/gm1 ~0.4) keeps the sampled-noise factor (1 + gm3/gm1) low (R2).} -40 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=M3 L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} -20 -250 0 0 {name=l42 lab=NM}
C {lab_pin.sym} 20 -220 0 0 {name=l43 lab=NM}
C {lab_pin.sym} 20 -250 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=M4 L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 180 -250 0 0 {name=l46 lab=NM}
C {lab_pin.sym} 220 -220 0 0 {name=l47 lab=N1}
C {lab_pin.sym} 220 -250 0 0 {name=l48 lab=VDDA}
T {Power-down pull-ups (EN low): N1, NM and PB to VDDA, so M6, the mirror and the cascode-bias
PMOS are off; minimum L, W=1: only leakage matters; they add ~2 fF each.} 360 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 380 -250 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 420 -220 0 0 {name=l51 lab=N1}
C {lab_pin.sym} 420 -250 0 0 {name=l52 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MPD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 580 -250 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 620 -220 0 0 {name=l55 lab=NM}
C {lab_pin.sym} 620 -250 0 0 {name=l56 lab=VDDA}
T {Power-down pull-down of VBN (EN low, ENB high): keeps the tail and the sink off even if the
bias block's own pull-off is slow; it only ever pulls the way the bias does.} 760 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MND1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 820 530 0 0 {name=l59 lab=VSSA}
C {lab_pin.sym} 820 500 0 0 {name=l60 lab=VSSA}
T {Second stage M6: lvt W=80 L=2 in 8 fingers, W/L 40 = 6.7x the mirror's, ~60 uA at the mirror's Vsg.
L=2 halves its gds against L=1 (A0); its fT puts the second pole at ~20 to 30 MHz, so the open-loop
unity-gain crossing is ~25 to 30 MHz while GBW on the -20 dB/decade slope is ~45 MHz. Both loops cross
at 5 to 8 MHz. Vdsat ~0.24 V: OUT up to 1.2 V at 1.62 V.} 1560 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -250 0 0 {name=M6 L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 1580 -250 0 0 {name=l62 lab=N1}
C {lab_pin.sym} 1620 -220 0 0 {name=l63 lab=OUT}
C {lab_pin.sym} 1620 -250 0 0 {name=l64 lab=VDDA}
T {Sink M7: 6 fingers equal to the bias diode (W=4 L=2 each), 60 uA: falling slew ~40 V/us into
1.4 pF; Vdsat ~0.18 V, so OUT down to 0.35 V keeps A0 >= 80 dB (R3).} 1560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M7 L=2 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 1580 500 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 1620 530 0 0 {name=l67 lab=VSSA}
C {lab_pin.sym} 1620 500 0 0 {name=l68 lab=VSSA}
T {Nulling resistor Rz: res_high_po W=0.35 L=4, ~4.6 kOhm (head ~0.7k + body ~12 sq x 325 Ohm), about
2x 1/gm6 (~2.4 kOhm): the Miller zero goes to the left half plane, ~20 MHz with Cc + Cc_AZ, and returns
the phase that the X pole takes in the auto-zero loop (pm_deg 62 at ff_hot, where Rz is lowest).} 1760 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -450 0 0 {name=RZ W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -480 0 0 {name=l69 lab=N1}
C {lab_pin.sym} 1800 -420 0 0 {name=l70 lab=NC}
C {lab_pin.sym} 1780 -450 0 0 {name=l71 lab=VSSA}
T {Cc: MIM 17 x 17 um, ~0.59 pF; top plate at NC, bottom plate (substrate parasitic) at the driven OUT.
GBW = gm1 / 2 pi Cc ~45 MHz in amplify; SR = 17.5 uA / Cc ~30 V/us (23 to 27 V/us measured).} 1960 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -250 0 0 {name=CC model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -280 0 0 {name=l72 lab=NC}
C {lab_pin.sym} 2000 -220 0 0 {name=l73 lab=OUT}
T {Cc_AZ: 4 MIM units 20.6 x 20.6 um, ~3.44 pF (~5.8x Cc) in parallel with Cc while AZ is high:
auto-zero crossover gm1 / 2 pi (Cc + Cc_AZ) ~6 to 8 MHz, under a third of the X pole at ss_cold (R1), and
sampled noise 2 gamma (1 + gm3/gm1) kT / Cc_AZ ~55 uV (R2). Bottom plates at OUT.} 2160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -250 0 0 {name=CAZ1 model=cap_mim_m3_1 W=20.6 L=20.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -280 0 0 {name=l74 lab=NA}
C {lab_pin.sym} 2200 -220 0 0 {name=l75 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -250 0 0 {name=CAZ2 model=cap_mim_m3_1 W=20.6 L=20.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 -280 0 0 {name=l76 lab=NA}
C {lab_pin.sym} 2300 -220 0 0 {name=l77 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -250 0 0 {name=CAZ3 model=cap_mim_m3_1 W=20.6 L=20.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -280 0 0 {name=l78 lab=NA}
C {lab_pin.sym} 2400 -220 0 0 {name=l79 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -250 0 0 {name=CAZ4 model=cap_mim_m3_1 W=20.6 L=20.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -280 0 0 {name=l80 lab=NA}
C {lab_pin.sym} 2500 -220 0 0 {name=l81 lab=OUT}
T {S1: Cc_AZ switch, TG NC-NA, on while AZ is high; lvt (NMOS W=2 L=0.15, PMOS W=4 L=0.35), since NC
sits at 0.73 V at ss_cold, where a plain TG was off and Cc_AZ never joined. ~1 kOhm in series with
Cc_AZ only.} 2360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 250 0 0 {name=MS1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 220 0 0 {name=l82 lab=NC}
C {lab_pin.sym} 2380 250 0 0 {name=l83 lab=AZ}
C {lab_pin.sym} 2420 280 0 0 {name=l84 lab=NA}
C {lab_pin.sym} 2420 250 0 0 {name=l85 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 250 0 0 {name=MS1P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 220 0 0 {name=l86 lab=NC}
C {lab_pin.sym} 2580 250 0 0 {name=l87 lab=AZB}
C {lab_pin.sym} 2620 280 0 0 {name=l88 lab=NA}
C {lab_pin.sym} 2620 250 0 0 {name=l89 lab=VDDA}
T {S2: parks NA on OUT while AZ is low (plain TG, NMOS W=1, PMOS W=2, L=0.15): Cc_AZ then holds no
charge and loads nothing; at the falling AZ its charge goes back between its own plates, not onto OUT or
N1. Plain devices: an lvt S2 leaked ~0.45 uA from N1 (at VDDA) to OUT in power-down at ff_hot; the park
is not timing-critical.} 2760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 250 0 0 {name=MS2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 220 0 0 {name=l90 lab=NA}
C {lab_pin.sym} 2780 250 0 0 {name=l91 lab=AZB}
C {lab_pin.sym} 2820 280 0 0 {name=l92 lab=OUT}
C {lab_pin.sym} 2820 250 0 0 {name=l93 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3000 250 0 0 {name=MS2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 220 0 0 {name=l94 lab=NA}
C {lab_pin.sym} 2980 250 0 0 {name=l95 lab=AZ}
C {lab_pin.sym} 3020 280 0 0 {name=l96 lab=OUT}
C {lab_pin.sym} 3020 250 0 0 {name=l97 lab=VDDA}
T {Inverters for AZB and ENB: minimum sizes; each drives under 10 fF of gates.} 2360 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MIAN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l98 lab=AZB}
C {lab_pin.sym} 2380 600 0 0 {name=l99 lab=AZ}
C {lab_pin.sym} 2420 630 0 0 {name=l100 lab=VSSA}
C {lab_pin.sym} 2420 600 0 0 {name=l101 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=MIAP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l102 lab=VDDA}
C {lab_pin.sym} 2580 600 0 0 {name=l103 lab=AZ}
C {lab_pin.sym} 2620 630 0 0 {name=l104 lab=AZB}
C {lab_pin.sym} 2620 600 0 0 {name=l105 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MIEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l106 lab=ENB}
C {lab_pin.sym} 2780 600 0 0 {name=l107 lab=EN}
C {lab_pin.sym} 2820 630 0 0 {name=l108 lab=VSSA}
C {lab_pin.sym} 2820 600 0 0 {name=l109 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MIEP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l110 lab=VDDA}
C {lab_pin.sym} 2980 600 0 0 {name=l111 lab=EN}
C {lab_pin.sym} 3020 630 0 0 {name=l112 lab=ENB}
C {lab_pin.sym} 3020 600 0 0 {name=l113 lab=VDDA}
T {Cw1 to Cw9: estimated wire loads (plain capacitors: the combined kit library has no usable
metal-capacitance model). Cw4 on OUT holds the substrate parasitic of the MIM bottom plates
(~1900 um2 of met3, ~40 fF) plus the OUT wire; the rest are a few um of met1/met2 each.} 3360 -150 0 0 0.2 0.2 {}
C {capa.sym} 3400 0 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 3400 -30 0 0 {name=l114 lab=N1}
C {lab_pin.sym} 3400 30 0 0 {name=l115 lab=VSSA}
C {capa.sym} 3500 0 0 0 {name=Cw2 m=1 value=4f}
C {lab_pin.sym} 3500 -30 0 0 {name=l116 lab=NM}
C {lab_pin.sym} 3500 30 0 0 {name=l117 lab=VSSA}
C {capa.sym} 3600 0 0 0 {name=Cw3 m=1 value=4f}
C {lab_pin.sym} 3600 -30 0 0 {name=l118 lab=TAIL}
C {lab_pin.sym} 3600 30 0 0 {name=l119 lab=VSSA}
C {capa.sym} 3700 0 0 0 {name=Cw4 m=1 value=45f}
C {lab_pin.sym} 3700 -30 0 0 {name=l120 lab=OUT}
C {lab_pin.sym} 3700 30 0 0 {name=l121 lab=VSSA}
C {capa.sym} 3800 0 0 0 {name=Cw5 m=1 value=3f}
C {lab_pin.sym} 3800 -30 0 0 {name=l122 lab=NC}
C {lab_pin.sym} 3800 30 0 0 {name=l123 lab=VSSA}
C {capa.sym} 3900 0 0 0 {name=Cw6 m=1 value=8f}
C {lab_pin.sym} 3900 -30 0 0 {name=l124 lab=NA}
C {lab_pin.sym} 3900 30 0 0 {name=l125 lab=VSSA}
C {capa.sym} 4000 0 0 0 {name=Cw7 m=1 value=3f}
C {lab_pin.sym} 4000 -30 0 0 {name=l126 lab=INN}
C {lab_pin.sym} 4000 30 0 0 {name=l127 lab=VSSA}
C {capa.sym} 4100 0 0 0 {name=Cw8 m=1 value=3f}
C {lab_pin.sym} 4100 -30 0 0 {name=l128 lab=INP}
C {lab_pin.sym} 4100 30 0 0 {name=l129 lab=VSSA}
C {capa.sym} 4200 0 0 0 {name=Cw9 m=1 value=3f}
C {lab_pin.sym} 4200 -30 0 0 {name=l130 lab=VBN}
C {lab_pin.sym} 4200 30 0 0 {name=l131 lab=VSSA}
T {Cascodes of the input pair (lvt, W=8 L=0.5, ~9 uA, weak inversion): they lift the first stage's
output resistance to that of the mirror (A0 >= 80 dB over OUT 0.35 to 1.2 V, R3, which the plain pair
misses by ~8 dB: lvt pair and mirror give gm/gds ~100). Their gates share VC; their drains stay >= 0.15 V
above their sources at ss_cold (N1 ~0.75 V).} -40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MC1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lc1_0 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=lc1_1 lab=VC}
C {lab_pin.sym} 20 30 0 0 {name=lc1_2 lab=D1}
C {lab_pin.sym} 20 0 0 0 {name=lc1_3 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MC2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=lc2_0 lab=NM}
C {lab_pin.sym} 780 0 0 0 {name=lc2_1 lab=VC}
C {lab_pin.sym} 820 30 0 0 {name=lc2_2 lab=D2}
C {lab_pin.sym} 820 0 0 0 {name=lc2_3 lab=VSSA}
T {Cascode bias: VC = TAIL + Vgs of a long lvt diode (W=0.42 L=4, ~2.5 uA, strong inversion), so the
input devices keep Vds ~0.2 V at every corner and VC tracks the tail and input common mode.
Its current comes from a PMOS mirror of a VBN branch (never zero, so no zero-current state),
and leaves the pair ~17.5 uA of the tail's 20 uA.} 960 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MCB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=lcb_0 lab=VC}
C {lab_pin.sym} 980 0 0 0 {name=lcb_1 lab=VC}
C {lab_pin.sym} 1020 30 0 0 {name=lcb_2 lab=TAIL}
C {lab_pin.sym} 1020 0 0 0 {name=lcb_3 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MBN L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=lbn_0 lab=PB}
C {lab_pin.sym} 1180 500 0 0 {name=lbn_1 lab=VBN}
C {lab_pin.sym} 1220 530 0 0 {name=lbn_2 lab=VSSA}
C {lab_pin.sym} 1220 500 0 0 {name=lbn_3 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -250 0 0 {name=MBD L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=lbd_0 lab=VDDA}
C {lab_pin.sym} 980 -250 0 0 {name=lbd_1 lab=PB}
C {lab_pin.sym} 1020 -220 0 0 {name=lbd_2 lab=PB}
C {lab_pin.sym} 1020 -250 0 0 {name=lbd_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -250 0 0 {name=MBP L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=lbp_0 lab=VDDA}
C {lab_pin.sym} 1180 -250 0 0 {name=lbp_1 lab=PB}
C {lab_pin.sym} 1220 -220 0 0 {name=lbp_2 lab=VC}
C {lab_pin.sym} 1220 -250 0 0 {name=lbp_3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -250 0 0 {name=MPD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 0 {name=lpd3_0 lab=VDDA}
C {lab_pin.sym} 1380 -250 0 0 {name=lpd3_1 lab=EN}
C {lab_pin.sym} 1420 -220 0 0 {name=lpd3_2 lab=PB}
C {lab_pin.sym} 1420 -250 0 0 {name=lpd3_3 lab=VDDA}
C {capa.sym} 4300 0 0 0 {name=Cw10 m=1 value=3f}
C {lab_pin.sym} 4300 -30 0 0 {name=lw10a lab=VC}
C {lab_pin.sym} 4300 30 0 0 {name=lw10b lab=VSSA}
C {capa.sym} 4400 0 0 0 {name=Cw11 m=1 value=2f}
C {lab_pin.sym} 4400 -30 0 0 {name=lw11a lab=D1}
C {lab_pin.sym} 4400 30 0 0 {name=lw11b lab=VSSA}
C {capa.sym} 4500 0 0 0 {name=Cw12 m=1 value=2f}
C {lab_pin.sym} 4500 -30 0 0 {name=lw12a lab=D2}
C {lab_pin.sym} 4500 30 0 0 {name=lw12b lab=VSSA}
C {capa.sym} 4600 0 0 0 {name=Cw13 m=1 value=2f}
C {lab_pin.sym} 4600 -30 0 0 {name=lw13a lab=PB}
C {lab_pin.sym} 4600 30 0 0 {name=lw13b lab=VSSA}
