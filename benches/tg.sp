* ROTAZ unit switch resistance
.param vdd=1.8
vdd vdda 0 {vdd}
vck ck 0 {vdd}
* One unit, A driven by a DC source at the test level, B held 10 mV lower: Ron = 10 mV / I.
xu a b ck vdda 0 rotaz_tg
va a 0 0.9
vb b 0 0.89
* Characterisation (no row): prints ron_MV (ohm) for one unit at 200 to 1400 mV.
.control
set num_threads=1
foreach mv 200 400 800 900 1200 1400
  alter va dc = $mv / 1000
  alter vb dc = $mv / 1000 - 0.01
  op
  let r = 0.01 / (-i(va))
  echo "ron_$mv = $&r"
end
.endc
.end
