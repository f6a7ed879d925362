v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rotaz_ota: two-stage Miller OTA of ROTAZ.
NMOS input pair (each side 4 repeated units for a common-centroid layout) with cascodes, PMOS mirror, PMOS
common-source second stage with a power-down switch in its source, NMOS sink, MIM Cc with a res_high_po nulling
resistor, and Cc_AZ switched in for the auto-zero loop, whose feedback passes the X switch and C_X.
Bias: VBN is the gate of the bias block's diode nfet W=4 L=2 (10 uA at tt). The tail, the sink and the cascode-bias
branch take VBNF instead: a copy of VBN that follows it while the OTA starts and is then held, tracking VBN only
through a MOS resistor of 7 to 98 MOhm, so that the bias block's noise above ~3 to 40 kHz reaches neither the
sink nor the tail (it was the larger part of the noise sampled at X).
Currents at tt: tail 40 uA (37.5 uA in the pair), cascode-bias branch 2.5 uA, second stage 60 uA, start-up
detector ~1 uA: ~102 uA from VDDA.
EN low: VBN and VBNF at VSSA; N1, NM and PB at VDDA; M6's source switch off; Cc_AZ parked empty on OUT.
No static current, and OUT is high-impedance for the core's VCM hold switch.} -600 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -580 0 0 {name=p5 lab=OUT}
C {ipin.sym} -600 -550 0 0 {name=p6 lab=VBN}
C {ipin.sym} -600 -520 0 0 {name=p7 lab=EN}
C {ipin.sym} -600 -490 0 0 {name=p8 lab=AZ}
T {Tail: four units equal to the bias diode (W=4 L=2) on VBNF, 4 x 10 uA = 40 uA; twice the first cut's, for
twice the pair's gm at the same noise-to-gm ratio (the amplify-phase noise scales as 1 / Cc at a fixed GBW).
L=2 for output resistance (CMRR) with Vdsat ~0.15 V, under the ~0.27 V left at ss_cold.} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MT1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 500 0 0 {name=l2 lab=VBNF}
C {lab_pin.sym} 20 530 0 0 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 500 0 0 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MT2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 500 0 0 {name=l6 lab=VBNF}
C {lab_pin.sym} 220 530 0 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 220 500 0 0 {name=l8 lab=VSSA}
T {Input pair, INP side (drain D1, through cascode MC1 to N1): 4 lvt units W=8 L=1 (W/L 32 a side) at
~4.7 uA each: weak-moderate inversion, gm1 ~0.36 mS a side at tt (GBW, |A| f at 1 MHz, 46 MHz with Cc 1.2 pF).
lvt keeps the tail at >= 0.27 V at ss_cold; L=1 keeps ~0.2 pF of gate on X (C_X ~4 pF); gds hidden by the cascode.} -40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M1A L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l9 lab=D1}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 20 280 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 250 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 250 0 0 {name=M1B L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l13 lab=D1}
C {lab_pin.sym} 180 250 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 220 280 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 220 250 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 250 0 0 {name=M1C L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l17 lab=D1}
C {lab_pin.sym} 380 250 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 420 280 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 420 250 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=M1D L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l21 lab=D1}
C {lab_pin.sym} 580 250 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 620 280 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 620 250 0 0 {name=l24 lab=VSSA}
T {Input pair, INN side (drain D2, through cascode MC2 to the mirror diode NM): the same 4 units,
interleaved with the INP side in the layout (ABBA BAAB).} 760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 250 0 0 {name=M2A L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l25 lab=D2}
C {lab_pin.sym} 780 250 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 820 280 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 820 250 0 0 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 250 0 0 {name=M2B L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l29 lab=D2}
C {lab_pin.sym} 980 250 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 1020 280 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 1020 250 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 250 0 0 {name=M2C L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l33 lab=D2}
C {lab_pin.sym} 1180 250 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 1220 280 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 1220 250 0 0 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 250 0 0 {name=M2D L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l37 lab=D2}
C {lab_pin.sym} 1380 250 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 1420 280 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 1420 250 0 0 {name=l40 lab=VSSA}
T {PMOS mirror: lvt W=48 L=4 (twice the first cut's W for twice the current, same Vsg).
lvt: with the plain pfet (|Vt| ~1 V) N1 fell to ~0.3 V at ss_cold. L=4: its gds sets the first-stage gain
behind the cascodes, for A0 >= 78 dB at OUT 0.35 and 1.2 V at ff_hot; strong inversion keeps gm3/gm1 ~0.38,
so the mirror adds about a third of the pair's noise power.} -40 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=M3 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} -20 -250 0 0 {name=l42 lab=NM}
C {lab_pin.sym} 20 -220 0 0 {name=l43 lab=NM}
C {lab_pin.sym} 20 -250 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=M4 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 180 -250 0 0 {name=l46 lab=NM}
C {lab_pin.sym} 220 -220 0 0 {name=l47 lab=N1}
C {lab_pin.sym} 220 -250 0 0 {name=l48 lab=VDDA}
T {Power-down pull-ups (EN low): N1, NM and PB to VDDA, so the mirror and the cascode-bias PMOS are off and
M6's gate sits at its source level; minimum L, W=1: they are on only in power-down; ~2 fF each.} 360 -400 0 0 0.2 0.2 {}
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
bias block's own pull-off is slow; it only ever pulls the way the bias does. VBNF follows through MHT.} 760 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MND1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 820 530 0 0 {name=l59 lab=VSSA}
C {lab_pin.sym} 820 500 0 0 {name=l60 lab=VSSA}
T {Second stage M6: lvt W=80 L=2 in 8 fingers, W/L 40 = 3.3x the mirror's, ~60 uA at the mirror's Vsg.
L=2 halves its gds against L=1 (A0). Vdsat ~0.24 V: OUT up to 1.2 V at 1.62 V.
MSW: its source switch, plain pfet W=40 L=0.15 in 4 fingers, on while EN is high (4 to 5 mV across it):
with EN low it and M6 are two off devices in series between VDDA and OUT, which the core holds at VCM.} 1560 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -250 0 0 {name=M6 L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l61 lab=S6}
C {lab_pin.sym} 1580 -250 0 0 {name=l62 lab=N1}
C {lab_pin.sym} 1620 -220 0 0 {name=l63 lab=OUT}
C {lab_pin.sym} 1620 -250 0 0 {name=l64 lab=VDDA}
T {Sink M7: 6 fingers equal to the bias diode (W=4 L=2 each) on VBNF, 60 uA: it sets the falling slew (15 to
20 V/us in the ota bench's follower); Vdsat ~0.18 V, so OUT down to 0.35 V keeps A0 >= 78 dB. Its channel noise, through 1/gm6 at OUT,
is still the largest single term sampled at X.} 1560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M7 L=2 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 1580 500 0 0 {name=l66 lab=VBNF}
C {lab_pin.sym} 1620 530 0 0 {name=l67 lab=VSSA}
C {lab_pin.sym} 1620 500 0 0 {name=l68 lab=VSSA}
T {Nulling resistor Rz: res_high_po W=0.35 L=4, ~4.6 kOhm (head ~0.7k + body ~12 sq x 325 Ohm), about
2x 1/gm6: the zero of Cc goes to the left half plane (~50 MHz with Cc 1.2 pF) for the amplify loop.} 1760 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -450 0 0 {name=RZ W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -480 0 0 {name=l69 lab=N1}
C {lab_pin.sym} 1800 -420 0 0 {name=l70 lab=NC}
C {lab_pin.sym} 1780 -450 0 0 {name=l71 lab=VSSA}
T {Cc: MIM 24.3 x 24.3 um, ~1.2 pF; top plate at NC, bottom plate (substrate parasitic) at the driven OUT.
GBW = gm1 / 2 pi Cc ~46 MHz in amplify (twice the first cut's Cc and gm1); SR = 37.5 uA / Cc ~30 V/us.} 1960 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -250 0 0 {name=CC model=cap_mim_m3_1 W=24.3 L=24.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -280 0 0 {name=l72 lab=NC}
C {lab_pin.sym} 2000 -220 0 0 {name=l73 lab=OUT}
T {Cc_AZ: 12 MIM units 20.6 x 20.6 um, ~10.3 pF (~8.6x Cc) from N1 through RAZ and S1 to OUT while AZ and EN
are high. It sets the auto-zero crossover (3.3 MHz at ss_cold, where auto-zero must settle in the ~0.5 us left
after start-up; 6 to 9 MHz at tt and ff_hot) and with it the OTA's share of the noise sampled at X. 16 units
gave 2.8 MHz at ss_cold, too slow to settle there; 8 units left more noise. Bottom plates at OUT.} 2160 -150 0 0 0.2 0.2 {}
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
T {S1: Cc_AZ switch, TG NS-NA, on while AZE (AZ and EN) is high. N1 sits at 0.68 to 1.48 V over the corners,
where neither device of a TG is fully on: NMOS lvt W=4 L=0.15 carries the low end (0.77 V at ss_cold); PMOS lvt
W=16 L=1 the high end (0.93 V at fs_cold, where the plain PMOS W=8 L=0.35, its body 0.69 V above its source,
gave 160 kOhm at -40 C, the lvt NMOS of the kit's slow-NMOS fs was off, and the loop kept 2 deg). L=1, not
0.35: the lvt PMOS at L=0.35 leaked 0.97 uA from N1 (VDDA) to OUT in power-down at ff_hot, at L=1 15 nA. S1 is
0.4 to 2.2 kOhm over the corners; RAZ (res_high_po W=0.35 L=3, 3.3 to 4.2 kOhm) sets the zero of Cc_AZ with it,
so that S1 is the smaller share: pm_az 65.8 to 84.1 deg over 24 corners.} 2360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 250 0 0 {name=MS1N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 220 0 0 {name=l82 lab=NS}
C {lab_pin.sym} 2380 250 0 0 {name=l83 lab=AZE}
C {lab_pin.sym} 2420 280 0 0 {name=l84 lab=NA}
C {lab_pin.sym} 2420 250 0 0 {name=l85 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 250 0 0 {name=MS1P L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 220 0 0 {name=l86 lab=NS}
C {lab_pin.sym} 2580 250 0 0 {name=l87 lab=AZEB}
C {lab_pin.sym} 2620 280 0 0 {name=l88 lab=NA}
C {lab_pin.sym} 2620 250 0 0 {name=l89 lab=VDDA}
T {S2: parks NA on OUT while AZE is low (plain TG, NMOS W=1, PMOS W=2, L=0.15): in amplify Cc_AZ holds no
charge and loads nothing; in power-down it stays empty, so when EN rises and S1 joins it, N1 (at VDDA) shares
its charge with ~10 pF at OUT's level and lands near its operating level: no long slew of N1 through Cc_AZ
(which made OUT dive at ss_cold). Plain devices: leakage in power-down.} 2760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 250 0 0 {name=MS2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 220 0 0 {name=l90 lab=NA}
C {lab_pin.sym} 2780 250 0 0 {name=l91 lab=AZEB}
C {lab_pin.sym} 2820 280 0 0 {name=l92 lab=OUT}
C {lab_pin.sym} 2820 250 0 0 {name=l93 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3000 250 0 0 {name=MS2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 220 0 0 {name=l94 lab=NA}
C {lab_pin.sym} 2980 250 0 0 {name=l95 lab=AZE}
C {lab_pin.sym} 3020 280 0 0 {name=l96 lab=OUT}
C {lab_pin.sym} 3020 250 0 0 {name=l97 lab=VDDA}
T {AZE = AZ and EN: NAND (minimum devices) and inverter; ENB: inverter. Minimum NMOS; the PMOS whose gate is
high in power-down (MIAP) is L=0.35: at L=0.15 it leaked 37 nA at ff_hot.} 2360 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MIAN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l98 lab=AZE}
C {lab_pin.sym} 2380 600 0 0 {name=l99 lab=AZEB}
C {lab_pin.sym} 2420 630 0 0 {name=l100 lab=VSSA}
C {lab_pin.sym} 2420 600 0 0 {name=l101 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=MIAP L=0.35 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l102 lab=VDDA}
C {lab_pin.sym} 2580 600 0 0 {name=l103 lab=AZEB}
C {lab_pin.sym} 2620 630 0 0 {name=l104 lab=AZE}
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
T {Cascodes of the input pair (lvt, W=16 L=0.5, ~19 uA, weak inversion): they lift the first stage's
output resistance to that of the mirror (A0 >= 78 dB over OUT 0.35 to 1.2 V, which the plain pair misses by ~8 dB:
lvt pair and mirror give gm/gds ~100). Gates share VC; drains stay >= 0.15 V above sources at ss_cold.} -40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MC1 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lc1_0 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=lc1_1 lab=VC}
C {lab_pin.sym} 20 30 0 0 {name=lc1_2 lab=D1}
C {lab_pin.sym} 20 0 0 0 {name=lc1_3 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MC2 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=lc2_0 lab=NM}
C {lab_pin.sym} 780 0 0 0 {name=lc2_1 lab=VC}
C {lab_pin.sym} 820 30 0 0 {name=lc2_2 lab=D2}
C {lab_pin.sym} 820 0 0 0 {name=lc2_3 lab=VSSA}
T {Cascode bias: VC = TAIL + Vgs of a long lvt diode (W=0.42 L=4, ~2.5 uA, strong inversion), so the
input devices keep Vds ~0.2 V at every corner and VC tracks the tail and input common mode.
Its current comes from a PMOS mirror of a VBNF branch (never zero, so no zero-current state),
and leaves the pair ~37.5 uA of the tail's 40 uA.} 960 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MCB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=lcb_0 lab=VC}
C {lab_pin.sym} 980 0 0 0 {name=lcb_1 lab=VC}
C {lab_pin.sym} 1020 30 0 0 {name=lcb_2 lab=TAIL}
C {lab_pin.sym} 1020 0 0 0 {name=lcb_3 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MBN L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=lbn_0 lab=PB}
C {lab_pin.sym} 1180 500 0 0 {name=lbn_1 lab=VBNF}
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
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MT3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=ln1 lab=TAIL}
C {lab_pin.sym} 380 500 0 0 {name=ln2 lab=VBNF}
C {lab_pin.sym} 420 530 0 0 {name=ln3 lab=VSSA}
C {lab_pin.sym} 420 500 0 0 {name=ln4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MT4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=ln5 lab=TAIL}
C {lab_pin.sym} 580 500 0 0 {name=ln6 lab=VBNF}
C {lab_pin.sym} 620 530 0 0 {name=ln7 lab=VSSA}
C {lab_pin.sym} 620 500 0 0 {name=ln8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=MSW L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 0 {name=ln9 lab=VDDA}
C {lab_pin.sym} 1780 -250 0 0 {name=ln10 lab=ENB}
C {lab_pin.sym} 1820 -220 0 0 {name=ln11 lab=S6}
C {lab_pin.sym} 1820 -250 0 0 {name=ln12 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -250 0 0 {name=CAZ5 model=cap_mim_m3_1 W=20.6 L=20.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -280 0 0 {name=ln13 lab=NA}
C {lab_pin.sym} 2600 -220 0 0 {name=ln14 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -250 0 0 {name=CAZ6 model=cap_mim_m3_1 W=20.6 L=20.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -280 0 0 {name=ln15 lab=NA}
C {lab_pin.sym} 2700 -220 0 0 {name=ln16 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -250 0 0 {name=CAZ7 model=cap_mim_m3_1 W=20.6 L=20.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -280 0 0 {name=ln17 lab=NA}
C {lab_pin.sym} 2800 -220 0 0 {name=ln18 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -250 0 0 {name=CAZ8 model=cap_mim_m3_1 W=20.6 L=20.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -280 0 0 {name=ln19 lab=NA}
C {lab_pin.sym} 2900 -220 0 0 {name=ln20 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -250 0 0 {name=CAZ9 model=cap_mim_m3_1 W=20.6 L=20.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -280 0 0 {name=ln21 lab=NA}
C {lab_pin.sym} 3000 -220 0 0 {name=ln22 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -250 0 0 {name=CAZ10 model=cap_mim_m3_1 W=20.6 L=20.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 -280 0 0 {name=ln23 lab=NA}
C {lab_pin.sym} 3100 -220 0 0 {name=ln24 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -250 0 0 {name=CAZ11 model=cap_mim_m3_1 W=20.6 L=20.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -280 0 0 {name=ln25 lab=NA}
C {lab_pin.sym} 3200 -220 0 0 {name=ln26 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -250 0 0 {name=CAZ12 model=cap_mim_m3_1 W=20.6 L=20.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -280 0 0 {name=ln27 lab=NA}
C {lab_pin.sym} 3300 -220 0 0 {name=ln28 lab=OUT}
C {sky130_fd_pr/res_high_po.sym} 2200 100 0 0 {name=RAZ W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 70 0 0 {name=ln29 lab=NS}
C {lab_pin.sym} 2200 130 0 0 {name=ln30 lab=N1}
C {lab_pin.sym} 2180 100 0 0 {name=ln31 lab=VSSA}
T {NAND of AZ and EN (AZEB); MIAN/MIAP above invert it to AZE.} 2360 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=ln32 lab=AZEB}
C {lab_pin.sym} 2380 800 0 0 {name=ln33 lab=AZ}
C {lab_pin.sym} 2420 830 0 0 {name=ln34 lab=NX}
C {lab_pin.sym} 2420 800 0 0 {name=ln35 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=ln36 lab=NX}
C {lab_pin.sym} 2380 900 0 0 {name=ln37 lab=EN}
C {lab_pin.sym} 2420 930 0 0 {name=ln38 lab=VSSA}
C {lab_pin.sym} 2420 900 0 0 {name=ln39 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2600 800 0 0 {name=MPA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=ln40 lab=VDDA}
C {lab_pin.sym} 2580 800 0 0 {name=ln41 lab=AZ}
C {lab_pin.sym} 2620 830 0 0 {name=ln42 lab=AZEB}
C {lab_pin.sym} 2620 800 0 0 {name=ln43 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=MPA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=ln44 lab=VDDA}
C {lab_pin.sym} 2780 800 0 0 {name=ln45 lab=EN}
C {lab_pin.sym} 2820 830 0 0 {name=ln46 lab=AZEB}
C {lab_pin.sym} 2820 800 0 0 {name=ln47 lab=VDDA}
T {VBNF hold. MHT (lvt W=1 L=0.15) ties VBNF to VBN while ST is high: in power-down and for ~0.3 to 0.5 us after EN
rises, so the tail and the sink start with the bias. Then VBNF holds; MRF1, MRF2 (PMOS lvt W=0.42 L=20 in series,
gates at VSSA, 7 to 98 MOhm over the corners) keep it on VBN at DC and, with the ~0.6 pF of gates on VBNF, filter
the bias noise above ~3 to 40 kHz. Held noise is a constant offset of the OTA over one conversion, which auto-zero
removes. The hold error left at ST's fall, and the ~1 % of OUT's start-up excursion that the sink's gate-drain
capacitance brings, now decay over 4 to 60 us, so that VBNF is still when auto-zero ends. The first cut's NMOS
resistor (1.4 to 3.1 MOhm, gates at VDDA) let it settle in ~1 us, across the end of auto-zero, and the Miller
current that the drift asked of the first stage left X up to 0.4 mV off at ff with high resistors. Two devices,
not four: a longer chain's own channel capacitance lags and drags VBNF after ST falls.} -40 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MHT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=ln48 lab=VBN}
C {lab_pin.sym} -20 1100 0 0 {name=ln49 lab=ST}
C {lab_pin.sym} 20 1130 0 0 {name=ln50 lab=VBNF}
C {lab_pin.sym} 20 1100 0 0 {name=ln51 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=MRF1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=ln52 lab=VBN}
C {lab_pin.sym} 180 1100 0 0 {name=ln53 lab=VSSA}
C {lab_pin.sym} 220 1130 0 0 {name=ln54 lab=RF1}
C {lab_pin.sym} 220 1100 0 0 {name=ln55 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1100 0 0 {name=MRF2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=ln56 lab=RF1}
C {lab_pin.sym} 380 1100 0 0 {name=ln57 lab=VSSA}
C {lab_pin.sym} 420 1130 0 0 {name=ln58 lab=VBNF}
C {lab_pin.sym} 420 1100 0 0 {name=ln59 lab=VDDA}
T {Start-up timer, ST high for 0.34 to 0.61 us after EN rises (ff_hot to ss_hot; the bias settles in 0.2 to 0.4 us).
MSTC (lvt W=0.42 L=20, on while EN is high) charges the MOS capacitors MCD and MCD2 (pfet W=L=6.5 and W=L=4.9,
~0.56 pF) on D; MIDN/MIDP (L=1) give ST = not D. MSTR empties D in power-down. An L=20 device with its gate at
VSSA moves less over the corners than the bias current does (2.3x), so ST falls after the bias's start and
>= 0.28 us before auto-zero ends. With MCD alone (0.26 us at ff) ST fell while VBN still rose and OUT still came back
from its start-up excursion, which M7's gate-drain capacitance brings into VBNF: held 6 mV short, VBNF then moved
OUT in the read window (droop 0.79 mV at ff, 1.98 V, 85 C, resistors high). MLU/MLD: while VBNF is below ~0.5 V
(bias not started, or a supply ramp with EN high) LOWB is high and MSTR2 keeps D empty, so VBNF is never held
before the bias runs; ~1 uA while EN is high.
MLD lvt W=0.84: a plain W=0.42 MLD (Vt ~0.8 V at ss, -40 C) could not hold LOWB low against MLU at 1.98 V with VBNF
at its normal 0.77 V, so the timer restarted 0.35 us after a supply ramp and VBNF stayed unfiltered.} 1160 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1100 0 0 {name=MSTC L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=ln68 lab=VDDA}
C {lab_pin.sym} 1180 1100 0 0 {name=ln69 lab=ENB}
C {lab_pin.sym} 1220 1130 0 0 {name=ln70 lab=D}
C {lab_pin.sym} 1220 1100 0 0 {name=ln71 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MCD L=6.5 W=6.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=ln72 lab=VDDA}
C {lab_pin.sym} 1380 1100 0 0 {name=ln73 lab=D}
C {lab_pin.sym} 1420 1130 0 0 {name=ln74 lab=VDDA}
C {lab_pin.sym} 1420 1100 0 0 {name=ln75 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1250 0 0 {name=MCD2 L=4.9 W=4.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1220 0 0 {name=ln100 lab=VDDA}
C {lab_pin.sym} 1380 1250 0 0 {name=ln101 lab=D}
C {lab_pin.sym} 1420 1280 0 0 {name=ln102 lab=VDDA}
C {lab_pin.sym} 1420 1250 0 0 {name=ln103 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MSTR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=ln76 lab=D}
C {lab_pin.sym} 1580 1100 0 0 {name=ln77 lab=ENB}
C {lab_pin.sym} 1620 1130 0 0 {name=ln78 lab=VSSA}
C {lab_pin.sym} 1620 1100 0 0 {name=ln79 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MSTR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=ln80 lab=D}
C {lab_pin.sym} 1780 1100 0 0 {name=ln81 lab=LOWB}
C {lab_pin.sym} 1820 1130 0 0 {name=ln82 lab=VSSA}
C {lab_pin.sym} 1820 1100 0 0 {name=ln83 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MIDN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=ln84 lab=ST}
C {lab_pin.sym} 1980 1100 0 0 {name=ln85 lab=D}
C {lab_pin.sym} 2020 1130 0 0 {name=ln86 lab=VSSA}
C {lab_pin.sym} 2020 1100 0 0 {name=ln87 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1100 0 0 {name=MIDP L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 0 {name=ln88 lab=VDDA}
C {lab_pin.sym} 2180 1100 0 0 {name=ln89 lab=D}
C {lab_pin.sym} 2220 1130 0 0 {name=ln90 lab=ST}
C {lab_pin.sym} 2220 1100 0 0 {name=ln91 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1100 0 0 {name=MLU L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=ln92 lab=VDDA}
C {lab_pin.sym} 2380 1100 0 0 {name=ln93 lab=ENB}
C {lab_pin.sym} 2420 1130 0 0 {name=ln94 lab=LOWB}
C {lab_pin.sym} 2420 1100 0 0 {name=ln95 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1100 0 0 {name=MLD L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1070 0 0 {name=ln96 lab=LOWB}
C {lab_pin.sym} 2580 1100 0 0 {name=ln97 lab=VBNF}
C {lab_pin.sym} 2620 1130 0 0 {name=ln98 lab=VSSA}
C {lab_pin.sym} 2620 1100 0 0 {name=ln99 lab=VSSA}
