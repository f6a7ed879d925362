# seq: reference model missed asynchronous clears (bench fault, not the RTL)

**Met:** first runs of the seq bench gave 2522, then 266 failures: the model kept bias_en, ph,
valid high after EN fell with the clock stopped, and after RSTN fell mid-conversion, while the
RTL cleared at once.

**Cause:** the model's clear tested derived wires (`running = en && released`, and `released`
from a counter written with a non-blocking assignment). On `negedge en` or `negedge rst_n` the
always block ran before the continuous assignment or the non-blocking update had settled, so it
saw the old value and did not clear; nothing woke it again until the next clock edge.

**Fix:** the model's clear tests the inputs themselves: `if (!rst_n || !en || !released)`.
Mutation runs (AZ one cycle long, TRIM not held, no clear on EN, illegal code kept, no clock
gating, gate on EN alone, one-flop synchroniser, no window expiry, VALID held in HOLD, TRIM not
cleared) each give thousands of failures; the unmodified RTL gives 0.

Source of the figures: runs of the seq bench (`signoff sim signoff/rotaz.toml seq`, Icarus) while writing the model, 2026-12-25.
