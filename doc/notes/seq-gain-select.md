# The sequencer's gain select: a latch on bias_en (issue 13, design review R16)

## The circuit

GAIN (0 = gain 8, 1 = gain 4) reaches the core as g4 through one kit latch, sky130_fd_sc_hd__dlxtn_1 u_g4 in
rtl/rotaz_seq.sv: D = gain, GATE_N = bias_en (the register that drives BIAS_EN). It is transparent while bias_en
is low, that is whenever the sequencer is off (EN low, RSTN low or not yet released, before a conversion's first
edge, and the one cycle an illegal state code spends going to OFF), and closes as bias_en rises at the
conversion's first edge, with its output already equal to its input. So g4 follows GAIN in power-down, with no
clock edge (the host may stop CLK), and holds the GAIN of the first edge to the end of the conversion; a change
while the conversion runs waits for EN to fall. Reviewed for this issue and kept as commit b25a500 made it.

**Why not a register sampled with TRIM.** The plan before R16 had g4 sampled with TRIM at OFF -> AZ and, like
every output register, cleared while EN is low. In gain 4 the core's BB then rests in gain 8's position (on INP,
as R16 found) in power-down and swings to VREF at the first edge, as the hold on X and OUT
releases: R16 estimated 60 to 200 mV kicks on X and OUT and 0.08 to 0.46 mV more auto-zero residual at gain 4's
input at ss_cold. With the latch, BB is already on VREF before EN rises, and nothing in the core moves at the
first edge but the bias. That slip is the planted fault tests/faults/seq_g4_cleared_in_off.patch.

## What checks it

- **seq bench** (rtl/tb/rotaz_seq_tb.sv against rtl/tb/rotaz_seq_model.sv, rows seq_bench and seq_reset): the model
  gives g4 = GAIN while off (k = 0) and the GAIN of the conversion's first edge after; g4 is in every comparison of
  both designs (product and short), in the unknown-output count, and a monitor fails any move of g4 while bias_en
  is high or within 0.5 ns before bias_en rises. Directed cases: RSTN low at power-up with GAIN high (g4 = 1 at once);
  the power-up scrambles now set GAIN against the latch's content while bias_en is unknown, so the latch is unknown
  too and the reset must clear it (the bench fails if the scramble leaves g4 known); GAIN changed together with EN
  rising (both ways: the first edge's value is held); GAIN changed mid-conversion in auto-zero, VALID, the expired
  window and before RSTN falls; GAIN changed with EN low and the clock stopped, with EN low and the clock running
  (37 ns into a cycle), and with EN high and the clock still stopped before the first edge (g4 follows: the
  sequencer is still off); GAIN changed before each forced illegal code (it waits until the code has gone to OFF,
  then passes). The random phase toggles GAIN (about one cycle in 12, half of EN's rises, half of the clock stops);
  the bench fails with fewer than 200 changes, 50 with EN low, 50 in a conversion, 5 with EN rising, 5 with the
  clock stopped, or 100 moves of g4 with bias_en low.
- **Mutations** on copies of the RTL (not kept): the planted fault, 40742 failures; GATE_N on EN instead of bias_en,
  26615 failures and 544 unknown outputs; g4 wired to GAIN with no latch, 47905 failures (the monitor's
  "g4 moved while bias_en is high" first).
- **scripts/seq_netlist.py** (make seq, make flow): every flop on the gated clock; the only latch allowed is the
  instance u_g4 of type sky130_fd_sc_hd__dlxtn_1, with D from port gain, Q to port g4 and GATE_N from the Q of the
  very flop that drives port bias_en, each through buffers only. Any other latch, or u_g4 on another enable
  (tried: the valid flop's Q, the gated clock) or another D (tried: en), or renamed, is refused. It does not demand
  the latch: what g4 does is the bench's.
- **seqcheck** (outside CI): the RTL in d_cosim beside the synthesised kit cells at transistor level, GAIN rising
  with EN low and falling mid-conversion.
- **modes** (outside CI, the macro with the routed sequencer): GAIN high for 0.4 us with EN low and the clock
  stopped before case B, and a rise mid auto-zero of case B that must wait.

## What STA times (flow/constraint.sdc)

GAIN has the same input delays as EN and TRIM_IN (max 30 ns, min 0 ns), but its only load is the latch, whose
enable is a register's output and not a clock. OpenSTA's check_setup on the routed block lists u_g4/GATE_N as an
unclocked latch pin and u_g4/D and port g4 as unconstrained endpoints: no path through the latch is timed, and
the flow puts no hold buffer on GAIN (it put dlygate4sd3_1 on EN and each TRIM_IN). What is timed is the bias_en
flop, as every flop. The latch closes 0.52 ns (ff_100C_1v95) to 1.48 ns (ss_n40C_1v60) after CLK at the first
edge, and GAIN reaches its D 0.05 to 0.12 ns after its pin (OpenSTA on build/flow's 6_final.odb, read with each
Liberty and the SDC's derates, 2026-12-26, this branch). A host that changes GAIN less than about 1.6 ns after the
first edge of a conversion may therefore have the new value taken, where the sequencer's rule says it waits: this
is a condition on the host (GAIN held at least 2 ns after each edge, or changed only with EN low), not checked by
STA. Open: a timed check (a data check of D against GATE_N with the right edges, or a minimum delay on GAIN to
the latch so that the flow repairs it), or the datasheet's statement of the condition.

## Runs

All on branch gain4-seq, 2026-12-26, commit 2bc450d's logic (the benches' own changes committed with this note):

| run | figures |
|---|---|
| `signoff sim signoff/rotaz.toml seq` (Icarus) | failures 0, unknown_outputs 0; 120244 compares; random phase 381 GAIN changes (119 with EN low, 217 in a conversion, 21 with EN rising, 16 with the clock stopped), 259 moves of g4 with bias_en low |
| `make seq-gatesim` (synthesised netlist, kit models) | failures 0, unknown_outputs 0; 381 GAIN changes, 216 moves of g4 with bias_en low |
| `make seq` | 86 cells, 23 flops, 1 latch, clock rule met |
| `make flow` (three runs; the last two, with the SDC as committed, alike) | 495 cells, 23 flops, 1 latch, clock rule met, 127 wire capacitors; the first run (SDC differing in comments only) gave 500 cells and setup 67.974 / hold 0.1809 ns |
| `signoff sim ... flow --corner tt` | flow_setup 67.9334 ns, flow_hold 0.183 ns, flow_route 0, flow_clock_bare 0: met (before: 67.966, 0.1801, 0, 0) |
| `signoff sim ... seqcheck --corner tt` (648 s of ngspice) | bias_en, ph, valid at 1151.3 / 1951.3 / 2451.3 ns (cosim), gates 0.08 to 0.10 ns earlier; trim 22 and 22; G4 rises 706.3 (cosim) and 705.9 ns (gates) after GAIN's 705 ns edge with EN low; G4 falls at 3056.4 and 3056.5 ns, after EN (3055 ns), not after GAIN's fall at 2005 ns; g4_states 14 and 14 (expected 14); idd_off_gates 81.8 nA, idd_leak_gates 1.36 nA |
| `signoff sim ... power --corner tt` (142 s) | active_mw 0.22209 (VDDA 115.84 uA, VDDD 7.5375 uA), vout_valid 1.1204 V; before 0.2220 mW |
| `signoff sim ... pdn --corner ff_hot` (318 s) | idd_ua 0.17613 (VDDA 0.040372, VDDD 0.13576), clock stopped 0.060465 uA; before 0.1692 uA (VDDA 0.0398, VDDD 0.1294) |
| pdn with GAIN high (a scratch copy of benches/pdn.sp with vgain at VDDD, under build/exp, not committed; 306 s) | idd_ua 0.17615 (VDDA 0.040522, VDDD 0.13563), clock stopped 0.060485 uA: the same as gain 8 within 0.02 nA |
| `signoff sim ... modes --corner tt` (521 s) | GAIN in power-down (EN low, clock stopped): G4 rises 1.05 ns and falls 1.10 ns after GAIN's source edges (1 ns edge and 1 kOhm included), G4 1.8 V between, BB 0.400 V (VREF) with G4 high; GAIN rising mid auto-zero of case B: G4's peak 1.2 mV to the end, and case B converts at gain 8: VALID at 5.5513 us, OUT 1.1204 V (90 mV in; power's vout_valid is 1.1204 V too on this core). Case A: VALID's and PH's peaks while EN is low 0.218 and 0.222 mV (before 0.16 mV and 0.37 uV at tt, commit e2432eb; PH's rise not traced, the GAIN edges in that window the likely cause), VDDA 9.3 nA and VDDD 2.2 nA with the clock stopped (before 7.6 and 2.1 nA; the core of b25a500 differs as well) |

Not run: seqcheck, modes and pdn with GAIN high at other corners; the seq bench's gate-level run has no illegal
codes or scrambles (it cannot force the netlist's registers), as before.
