# Tool: a .control block with `run` evaluates .meas param lines twice

**Seen:** a deck with `.meas tran x param='...'` lines and a `.control` block holding `run` printed each
param-measure once correctly and then `insertnumber: fails` and `x = failed`; signoff then voided the run
("the measure ... found nothing, and other figures rest on it").

**Cause:** in batch mode ngspice evaluates the .meas lines after the `run` of the control block and again at the
end; the second substitution of a param-measure fails.

**Fix:** decks with .meas lines have no .control block (signoff sets one thread through its .spiceinit); decks
that must write data (wake) keep .control but compute in their post script. Also: `let` in .control cannot read
a .meas result by name in this setting (the phase bench's first form).
