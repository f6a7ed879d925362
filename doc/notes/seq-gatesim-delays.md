# seq: gate-level bench failed at every edge with the kit's unit delays

**Met:** the bench on the synthesised netlist (`-DGATES`) gave 213 failures, each a sampled
output one step behind the model (e.g. ph still 0 at 0.5 ns after the edge that raises it).

**Cause:** compiled with `-DUNIT_DELAY=#1`, every kit primitive adds 1 ns: outputs move 1 to 3 ns
after an edge or an asynchronous clear, while the bench samples 0.5 ns after the 1 ns grid on
which inputs and edges lie (right for the RTL, whose only cell, the clock gate, has no delay).

**Fix:** the gate-level run compiles with `-DUNIT_DELAY=` (zero delay): 0 failures,
0 unknown outputs. Timing belongs to the flow's STA and to benches/seqcheck.sp at transistor
level, not to this functional check.

Source of the figures: `make -f rtl/seq.mk seq-gatesim` (Icarus, on the synthesised netlist with the kit's functional models), 2026-12-25.
