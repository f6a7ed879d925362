# CI of f02a378: two planted faults refused

`.ci/run` on a clean clone of f02a378 (2026-12-26) met every row of signoff/rotaz.toml (spec: 21 of 21 items
passed, 1504 s) but failed its faults check: 2 of 4 items passed.

| fault | what signoff said | cause | fix |
|---|---|---|---|
| core_az_on_ph | "tests/faults/core_az_on_ph.patch must say in its first lines that it is a deliberate test bug" | the patch was regenerated for the restyled core netlist by a shell line that read its header from the same file it was writing (`{ head -6 F; cat body; } > F`): the redirection emptied F first, so the header was lost | the six header lines put back from the patch as the model's branch wrote it (7abbcf2); `git apply --check` passes |
| flow_clk_port_buffer | "no item of spec:flow_setup went from pass to fail (error flow_setup: 1 of 1 runs gave no value: ... the command of bench flow exited with 1)" | the flow bench refused a cell on the ungated clock net by exiting 1; signoff counts a bench that exits non-zero as an error, and a fault must turn a row from pass to fail | the bench prints flow.clk_port_cells and exits 0 for it; the own row flow_clock_bare (at most 0) judges it, and the fault names that row. The bench still exits 1 on a missing report, key or netlist, and when the clock net has nothing on it |

Checked on a copy of the tree with the CI's build/flow, 2026-12-26: without the patch the bench printed
clk_port_cells = 0 and `signoff sim signoff/rotaz.toml flow` met all four flow rows; with it (`make flow-route`,
80 s) clk_port_cells = 1, the clock gate no longer on net clk, and the row flow_clock_bare "missed: 1 (at most 0)"
while the slack and route rows were met.

The way to regenerate a fault patch without this slip: write the new patch to a separate file and move it over the
old one only after it is whole (copy the header from the old file first).

## The model bench's Cs cross-check turned the noise fault into an error (2026-12-26)

**Seen.** With the model's new terms (doc/notes/model-skew.md) the model bench compared Cs read at the sampling
instant (AC) with its 100 counted units and exited 1 when they differed by more than 0.1 %. With the planted
fault core_az_on_ph applied to a copy (`signoff sim signoff/rotaz.toml model --corner tt,fs_cold`, commit 67c7490)
the AC reading was 0.76 % low at tt: the bench stopped there, and signoff would count the row as not measured, an
error, not the fail that the fault must cause (the note above).

**Cause.** The cross-check reads the auto-zero connection at 100 kHz; with Cc_AZ left out the loop answers there
and biases the reading. Cs itself is the counted units in the model, whatever the reading.

**Fix (bench).** The reading's deviation is a printed figure (model.cs_ac_dev_pct) with a warning beyond 0.1 %,
and the rows judge what it does: with the fault, noise 205.2 / 286.6 uV and err_mv 18.3 / 39.7 mV at tt / ff_hot
(same command on the fixed bench, both corners): caught.
