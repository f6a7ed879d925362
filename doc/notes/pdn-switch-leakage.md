# Power-down current: the switches' clock inverters, not the output PMOS

Figures: schematic, pdn bench at ff_hot (`signoff sim signoff/rotaz.toml pdn --corner ff_hot`) and a copy of it with
an ammeter in each block's VDDA pin inside the core, 2026-12-25 (the copy is scratch, not kept).

- **Failure.** VDDA drew 0.595 uA with EN low at ff_hot (limit for the analog share 0.4 uA). It had been put down
  to the OTA's output PMOS M6 leaking into OUT.
- **Cause.** Split by block: OTA 74 nA (M6 ~37 nA, the AZB inverter's PMOS ~37 nA), hold switches 74 nA, X switch
  147 nA, other switches 295 nA, bias 2.7 nA, phase generator 1.6 nA. In power-down 14 rotaz_tg units are on
  (CK high: X switch, INP switches, Z to VREF, the two hold switches); in each, the clock inverter's PMOS
  (pfet_01v8 W=0.84 L=0.15, gate at VDDA) leaks 37 nA at ff_hot (a W=0.42 L=0.15 device leaks 3.7 nA, an L=0.35
  device a few pA).
- **Fix.** The unit's inverter PMOS is L=0.35 W=1.26 (about the same drive); the OTA's inverter PMOS whose gate
  is high in power-down likewise; M6 gets a plain-Vt switch in its source, off with EN low. VDDA 13 nA, VDDD
  0.103 uA, 0.116 uA in all at ff_hot. The phase generator's gaps stay 1.14 to 1.68 ns (phase bench, three
  corners) with the heavier clock inverter input.
