# droop: the bench read ngspice's gmin as leakage at X

**Seen.** At two crossings of the corners the droop bench missed its own row (+-0.72 mV over the 100 us read
window): 1.069 mV at ff_hot_lowv (ff, 1.62 V, 85 C) and 1.006 mV at ss_hot (ss, 1.62 V, 85 C); it also read
0.36 mV at ss_cold and 0.64 mV at ss_cold_rclow, at -40 C, where no junction leaks
(`signoff sim signoff/crossings/crossings.toml droop --corner NAME`, 2026-12-25, schematic OTA, extracted bias).

**Cause, found with ammeters on each group of devices at X** (a scratch copy of the core, not committed):

- Every group's current into X was steady over the window, and it was mostly gmin. ngspice puts gmin (default
  1e-12 S) across every pn junction: each NMOS junction on X (0.9 V to VSSA) then carries 0.9 pA out of X and each
  PMOS junction (VDD - 0.9 V to its n-well) carries (VDD - 0.9) pA into it. At 1.8 V they cancel, which is why tt
  read 0.0015 mV; at 1.62 V each NMOS-PMOS pair of junctions leaves 0.18 pA, and X has nine pairs (one in each of
  the X switch's 4 units, two in each of its dummy's 2 units with both ends on X, one in the power-down hold):
  1.6 pA, 0.38 mV at OUT over the window (Cf = 0.43 pF).
- With `.options gmin=1e-15` a .op of one rotaz_tg unit with both ends at 0.9 V (ss, 85 C, the kit's combined
  models as signoff loads them) gives 0.62 pA out of X: 1.08 pA from the NMOS (W=1 with its junction areas) less
  0.46 pA into X from the PMOS (W=4). That is the kit's own junction leakage, and it is what the bench must read.
  The same .op without the junction areas (ad, as, pd, ps) gives fA: the areas are needed, and the xschem
  netlists carry them.
- The rest of the drift is not leakage: the VBNF hold in the OTA is left 1 to 3 mV from VBN as VALID rises (the
  start-up timer falls while VBN still settles at the hot corners, and the OUT step of the amplify phase couples
  into VBNF through the sink's Cgd), and it settles through the MOS resistor (tau ~1.6 us) in the first 10 us of
  the window. The tail current moves with it, and so does the charge on the input pair's gate at X: 0.14 to
  0.37 mV at OUT (ss_hot, ff_hot_lowv).

**Fix** (benches/droop.sp): `.options gmin=1e-15` in the droop deck, with the reason beside it. No other bench
integrates a leakage over tens of microseconds; over a conversion (about 1.5 us) gmin moves OUT by a few uV.

| corner | droop_mv, gmin 1e-12 | droop_mv, gmin 1e-15 |
|---|---|---|
| ss_hot (ss, 1.62 V, 85 C) | 1.006 | 0.681 |
| ff_hot_lowv (ff, 1.62 V, 85 C, rc low) | 1.069 | 0.625 |

Both runs: `signoff sim signoff/crossings/crossings.toml droop --corner ss_hot,ff_hot_lowv -j 2`, 2026-12-25,
schematic OTA, extracted bias.

With both blocks extracted and the repaired deck, the first drawn OTA (main at 1ee413b) and the committed OTA
(branch v7 at 306d236, doc/notes/ota-vbnf-sink-coupling.md), 2026-12-25, `signoff sim signoff/rotaz.toml droop
--corner tt,ss_cold,ff_hot` and the crossings' command:

| corner | droop_mv, first drawn OTA | droop_mv, committed OTA |
|---|---|---|
| tt | -0.262 | -0.484 |
| ss_cold | -0.299 | -0.258 |
| ff_hot (ff, 1.98 V, 85 C) | 0.629 | 0.433 |
| ss_cold_hiv | -0.355 | -0.118 |
| ff_hot_lowv | 0.207 | -0.279 |
| ss_cold_rclow | -0.217 | **-0.504** |
| ff_hot_rchigh | 0.564 | 0.225 |
| ss_hot | 0.326 | 0.068 |

With gmin repaired the low supply is no longer the worst for leakage: the kit's junctions leak on balance more at
1.98 V. What is left is real: about 2.8 pA of junction leakage on X at 85 C (+0.65 mV over the window), and the
settling of the OTA's VBNF hold in the window, which with the committed OTA's slow hold is negative at every
corner (-0.48 mV at tt, where nothing leaks; doc/notes/ota-vbnf-sink-coupling.md). Every corner and crossing is
inside the row's 0.72 mV; the least margin is at ss_cold_rclow. A smaller X switch, or a hold that is still
when VALID rises, would give the window more margin; neither was tried here.
