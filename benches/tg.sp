* ROTAZ unit switch resistance and the X switch's leakage
.param vdd=1.8
vdd vdda 0 {vdd}
vck ck 0 {vdd}
* One unit of each, A driven by a DC source at the test level, B held 10 mV lower: Ron = 10 mV / I.
xu a b ck vdda 0 rotaz_tg
va a 0 0.9
vb b 0 0.89
xux ax bx ck vdda 0 rotaz_tgx
vax ax 0 0.9
vbx bx 0 0.89
* The core's VREF-to-BB unit in gain 4 (xmbb: NMOS lvt W=1 L=0.15 alone, gate on G4 = VDDA), at VREF = 0.4 V with
* BB 10 mV lower.
xmbb bbb ck abb 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vabb abb 0 0.4
vbbb bbb 0 0.39
* One rotaz_tgx unit off, as the X switch in amplify: A on OUT at the top of its range (1.2 V), B on X (0.9 V).
* Its current into X over the 100 us read window and Cf (~0.43 pF) is what it adds to the droop.
vck0 ck0 0 0
xoff ao bo ck0 vdda 0 rotaz_tgx
vao ao 0 1.2
vbo bo 0 0.9
* ngspice's gmin across each junction would be read as leakage: 1e-15 S leaves it to the kit's junction model.
.options gmin=1e-15
* Characterisation (no row): prints ron_MV and ronx_MV (ohm) for one unit of rotaz_tg and of rotaz_tgx at 200
* to 1400 mV, ileakx_pa, the off rotaz_tgx unit's current into X (pA; positive into X), and ron_bb_kohm, the
* VREF-to-BB NMOS unit's on-resistance at 0.4 V (kOhm).
.control
set num_threads=1
foreach mv 200 400 800 900 1200 1400
  alter va dc = $mv / 1000
  alter vb dc = $mv / 1000 - 0.01
  alter vax dc = $mv / 1000
  alter vbx dc = $mv / 1000 - 0.01
  op
  let r = 0.01 / (-i(va))
  let rx = 0.01 / (-i(vax))
  echo "ron_$mv = $&r"
  echo "ronx_$mv = $&rx"
end
let il = i(vbo) * 1e12
echo "ileakx_pa = $&il"
let rbb = 0.01 / (-i(vabb)) / 1000
echo "ron_bb_kohm = $&rbb"
.endc
.end
