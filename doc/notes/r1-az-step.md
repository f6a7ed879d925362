# Review finding R1: the auto-zero loop in the time domain (run outside CI)

Run: `signoff sim signoff/rotaz.toml azstep --corner ss_cold,tt,ff_hot -j 3` (benches/azstep.sp: the core alone,
held in auto-zero with the real bias, VCM stepped by 10 mV through 1 kOhm; schematic), 2026-12-25.

| corner | overshoot of X | part of the step missing after 100 ns | after 300 ns |
|---|---|---|---|
| ss_cold | 0.0% | 4.97% | 0.033% |
| tt | 0.0% | 0.21% | 0.00002% |
| ff_hot | 2.2% | -0.10% | 0.0000% |

No ringing at any corner, as the loop bench's auto-zero margins (66 to 83 deg) say. ss_cold is the slowest
(~33 ns time constant, from the 5.1 MHz crossover), which is why auto-zero needs its whole 8 cycles there when it
also has to recover from the OTA's turn-on (doc/notes/r4-auto-zero-residual.md).
