# seq: Yosys re-encoded the state machine, losing the illegal-code recovery

**Met:** the first synthesis gave 25 flops (24 dfrtp, 1 dfstp) for an RTL with 23.

**Cause:** `synth` runs Yosys's fsm pass, which extracted the 3-bit state register and re-encoded
it one-hot (5 flops, OFF as a set flop). The RTL's recovery (codes 5..7 go to OFF, the ROTAZ plan,
section 2) is written for its own code; in a re-encoded register the unreachable codes are
different ones and their recovery is whatever the pass chose, so the gate netlist would no
longer be what the bench's forced-illegal-code cases checked.

**Fix:** `synth -nofsm` in scripts/synth_seq.ys: 23 flops, the hand-chosen code kept. The
gate-level run of the bench (`make -f rtl/seq.mk seq-gatesim`) passes with 0 failures, but it
cannot force registers in a netlist, so the illegal codes are checked on the RTL only.

Source of the figures: Yosys runs of scripts/synth_seq.ys and `make -f rtl/seq.mk seq-gatesim` (Icarus), 2026-12-25.
