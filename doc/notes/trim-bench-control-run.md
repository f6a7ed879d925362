# trim bench: a `run` in .control ran the transient twice

**Failure.** The first trim bench decks printed the mismatch fingerprint from a `.control`
block that began with `run`. In batch mode (`ngspice -b`) ngspice ran the deck's `.tran`
once from `run` and then once more as the batch analysis. The second run found the
sequencer's Icarus process already finished ("This VVP simulation has already run and can not
be reused"; d_cosim then reported 8/0 input and output counts), VALID never rose, and
`.meas vout_1 find ... when v(valid)=...` failed: "Error: measure vout_1 find(AT): out of
interval". The bench exited non-zero, as it must.

**Cause.** A `.control` block under `-b` is executed before the batch analysis, not instead
of it; an explicit `run` adds a second analysis, and a d_cosim model can't be run twice in one
ngspice session.

**Fix.** The `.control` block holds only `let` and `print` of the device parameters (a
capacitor's `[capacitance]` is known once the circuit is loaded), and the batch analysis runs
the transient once. Seen in `signoff sim signoff/rotaz.toml trim --corner tt` (mismatch
samples), fixed before any figure was taken.
