# Review finding R1: the auto-zero loop in the time domain (run outside CI)

benches/azstep.sp: the core alone, held in auto-zero with the real bias, VCM stepped by 10 mV through 1 kOhm at
2 us; overshoot of X, and the part of the step still missing 100 ns and 300 ns after it.

## On the redesigned OTA (S1 lvt PMOS W=16 L=1, RAZ L=3), OTA and bias extracted

Run: `signoff sim signoff/rotaz.toml azstep --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 2` on commit e2432eb
(branch crossings), 2026-12-26; the OTA and the bias extracted by signoff from build/layout, the other cells
schematic. Beside it, the same command in a copy of commit de68729 (the OTA before S1's redesign, also
extracted; `git archive de68729` into build/probe/de68729, `make netlists seq layout` there), the same day.

| corner | overshoot of X | missing after 100 ns | after 300 ns | slow part's time constant | de68729: overshoot, 100 ns, 300 ns |
|---|---|---|---|---|---|
| tt | 0.0 % | 7.45 % | 0.194 % | 54 ns | 0.0 %, 10.63 %, 0.619 % |
| ss_cold | 0.0 % | **11.35 %** | **0.854 %** | 77 ns | 0.44 %, 8.24 %, -0.044 % |
| ff_hot | 0.0 % | 3.63 % | 0.024 % | 40 ns | 3.4 %, -0.80 %, 0.010 % |
| fs_cold | 0.0 % | 5.64 % | 0.084 % | 48 ns | **65.8 %**, -13.3 %, 5.24 % |
| sf_hot | 0.0 % | 3.22 % | 0.010 % | 35 ns | 9.2 %, -6.02 %, 0.007 % |

(The time constant is 200 ns / ln of the ratio of the two residuals.) X does not overshoot at any of the five
corners with the redesigned OTA; on de68729 it overshot by 65.8 % and rang at fs_cold (pm_az 2.2 deg there) and by
9.2 % at sf_hot, which S1's redesign removed.

The step settles more slowly than in the first circuit's record below (tt 7.45 % against 0.21 % after 100 ns),
and the redesign did not cause it: de68729 is as slow at tt. The slow part follows the zero of Cc_AZ: a probe of
the tt run with RAZ halved (L=1.5 in a scratch copy of the run's netlist, build/probe/azstep_tt_raz15, not a
design change) left 0.61 % after 100 ns and 0.004 % after 300 ns. RAZ plus S1 (3.7 to 6.4 kOhm over the corners,
doc/notes/ota-caz-switch-skew.md) with Cc_AZ (~10.3 pF) puts that zero at 2.4 to 4.2 MHz, just under the 4 to
8 MHz crossover, and its pole-zero pair leaves a tail of 35 to 77 ns. It slows
auto-zero but does not ring: ss_cold, the slowest, leaves 0.85 % of a step after 300 ns; the offset at ss_cold
with N_AZ = 6, 8 and 10 on this OTA is in doc/notes/r4-auto-zero-residual.md.

## The first circuit's record (schematic)

Run: `signoff sim signoff/rotaz.toml azstep --corner ss_cold,tt,ff_hot -j 3` (schematic), 2026-12-25, on the first
circuit, before the noise redesign, the drawn blocks and S1's redesign.

| corner | overshoot of X | part of the step missing after 100 ns | after 300 ns |
|---|---|---|---|
| ss_cold | 0.0% | 4.97% | 0.033% |
| tt | 0.0% | 0.21% | 0.00002% |
| ff_hot | 2.2% | -0.10% | 0.0000% |

No ringing at any corner, as the loop bench's auto-zero margins (66 to 83 deg) said. ss_cold was the slowest
(~33 ns time constant, from the 5.1 MHz crossover), which is why auto-zero needed its whole 8 cycles there when it
also had to recover from the OTA's turn-on.
