# OTA: holding VBN inside the OTA, and its start-up

Figures: schematic, `signoff sim` of the wake, bias and loop benches with trial OTA netlists in place of the cell's,
2026-12-25 (run folders were scratch and are not kept).

The bias block's noise reached X through the sink M7, the tail and the cascode-bias branch (~190 uV of the 240 uV at
X at ff_hot). The fix holds VBN in the OTA (VBNF): a switch ties VBNF to VBN while the OTA starts, then VBNF keeps
its value and tracks VBN only through ~1 MOhm of MOS resistor. Four failures on the way:

| failure | cause | fix |
|---|---|---|
| With a plain RC on VBNF and no switch, a corner low enough to filter (~0.1 MHz) left the tail and sink 5 us behind the bias at wake-up | the filter's own time constant | a switch bypasses the resistor while the OTA starts (ST) |
| With the switch alone (no resistor), the loop and noise benches found the OTA dead (no tail current) | in an operating point a held node has no value: gmin pulls it to VSSA; a subthreshold keeper (lvt, Vgs = 0) still left VBNF 71 to 293 mV low | keep the MOS resistor (4 lvt W=0.42 L=20 in series, gates at VDDA) in parallel with the switch: it defines VBNF at DC |
| ST timed by the bias current (a bias-mirrored PMOS charging a capacitor): wake 1.85 us at ff_hot | the timer ran 2.3x faster at ff_hot than at ss_cold; at ff_hot it held VBNF 14 mV short of VBN, which then crept back through the resistor during amplify and moved OUT by 1.2 mV after VALID | the timer current from an L=20 lvt PMOS with its gate at VSSA (spread ~1.5x): ST falls 0.34 to 0.52 us after EN, after the bias has settled; wake 1.02 to 1.18 us |
| Supply ramp with EN high (bias bench): bias_start 0.83 us at ss_cold | EN high from the start, so the timer ran out during the ramp before the bias ran; VBNF was never tied to VBN and the resistor's current, pulling VBNF up after the ramp, disturbed VBN | a detector (MLU/MLD) keeps the timer empty while VBNF is below ~0.5 V; bias_start 0.21 to 0.34 us, start_ramp_us 0 |

The OTA still loads VBN more while ST is high than the first circuit did (four tail units instead of two and the MOS
resistor's gate capacitance): bias_start with the OTA as load went from 0.126 us to 0.341 us at ss_cold (limit
0.5 us). A 0.85 pF MOS capacitor on VBNF, which lowered the noise by ~3 uV at ff_hot, made it 0.41 us and was
left out.

A class-AB variant (M7's gate AC-coupled to N1, its DC from VBN through 200 kOhm) collapsed the bias: when N1
slewed, the coupling capacitor pulled VBN itself down through the resistor and the tail current fell away. Its DC
must come from the OTA's own held node or a local replica, never from VBN directly (doc/notes/noise-redesign.md,
attempt 3).

Later: the NMOS resistor let VBNF settle in ~1 us, across the end of auto-zero, and the offset missed at the
crossing ff_hot_rchigh; it is now two PMOS lvt W=0.42 L=20 with gates at VSSA, 7 to 98 MOhm
(doc/notes/ota-vbnf-sink-coupling.md).
