# OTA: the sink's held gate (VBNF) moves with OUT, and the offset misses at ff with high resistors

**Seen.** At the crossing ff_hot_rchigh (ff, 1.98 V, 85 C, resistors and capacitors high) the offset row missed:
|mean| + 3 sigma 0.617 mV against 0.6 mV over 5 samples, vos_mv 0.39 to 0.52 mV (`signoff sim
signoff/crossings/crossings.toml offset --corner ss_cold_hiv,ff_hot_lowv,ss_cold_rclow,ff_hot_rchigh,ss_hot
--samples 5 -j 4`, 2026-12-25, main after the merge of the drawn OTA, OTA and bias extracted). The func bench
there reads OUT 3.7 mV above VREF at 0 V in, with no mismatch at all. Every other corner and crossing has
|mean| + 3 sigma of 0.35 mV or less. The schematic OTA gives 0.473 mV at the same crossing (5 samples).

**Cause, from probes of X, OUT, VBN, VBNF and ST** (a scratch copy of the offset deck that records them, 1.8 us,
schematic OTA, `signoff sim` at the crossing; not committed):

- At ff_hot_rchigh, X is still creeping up by 50 uV per 50 ns when P1E opens, while the other corners are
  steady. X follows VBNF, which still settles towards VBN: 5 mV short of it 100 ns before P1E.
- VBNF is not short because the bias is slow. When the start-up timer ST falls (0.26 us after EN at ff), VBN is
  3.8 mV from its final value and VBNF takes 1 mV from MHT's channel charge. VBNF then falls by a further 5 mV
  in the next 100 ns, because OUT is still coming back from its start-up excursion (1.2 V to 0.9 V) and the
  sink M7 (W=24 L=2, drain on OUT, gate on VBNF) couples about 1 % of OUT's movement into the held node through
  its gate-drain capacitance. The MOS resistor brings VBNF back with a time constant of about 1 us, which spans
  the end of auto-zero.
- The same coupling acts at the phase transition: OUT steps from 0.9 V to the result (to 0.4 V at 0 V in) and
  VBNF steps by about 1 % of that. It then settles during amplify and the read window, and moves OUT with it:
  this is the part of the droop that is not leakage (doc/notes/droop-gmin.md), -0.30 mV at ss_cold where
  nothing leaks.
- It is the sink's gate that matters, not the tail's. With the tail units and the cascode-bias sink MBN on
  VBN directly and M7 alone on VBNF, OUT at 0 V in was unchanged (2.72 mV above VREF against 2.64 mV). With M7
  alone on VBN, X was steady at the end of auto-zero and the input offset fell from +0.328 mV to -0.057 mV.

**Attempts (trial netlists of the OTA, schematic, not committed).**

| trial | offset at ff_hot_rchigh, no mismatch (mV) | noise total_uv at ff_hot (uV) | verdict |
|---|---|---|---|
| committed: tail, MBN and M7 on VBNF | +0.328 | 174.7 | misses the crossing with mismatch |
| tail and MBN on VBN, M7 on VBNF | +0.34 (OUT 2.72 mV above VREF) | 203.4 | no help, more noise |
| M7 on VBN, the rest on VBNF | -0.057 | 349.0 | the offset is mended, but the bias's noise reaches OUT through the sink (R11) |
| M7 on its own RC from VBN (50 kOhm, 2 pF, ideal elements) | not read: the bias did not start in the transient (VBN 0.27 V) | 184.1 | the 2 pF on VBN's path stops the start-up |

So the sink needs a filtered gate, as R11 found, and that gate must not move with OUT. What would do it, not
tried here: a cascode on M7, so that OUT no longer reaches its gate (it costs output swing at 0.35 to 0.4 V,
where the loop bench reads A0); or a larger held capacitance on M7's gate, charged by a start-up that does not
load VBN (the 0.85 pF tried in the noise work already made bias_start 0.41 us). The crossing stays listed in
signoff/pending (offset_rchigh) with its figure until one of them is built.
