# seqcheck: signoff refused the deck for not using {vdd}

**Met:** `signoff sim signoff/rotaz.toml seqcheck` over all corners stopped with "the deck of
bench seqcheck never uses {vdd}" (a run at tt alone had passed).

**Cause:** the deck drove everything from `vddd`, the sequencer's supply parameter; signoff
requires each deck to use the corner's `vdd`.

**Fix:** the host-side inputs (CLK, RSTN, EN, TRIM) swing to {vdd}, as the macro's pins do; the
two forms still run on {vddd}, which equals vdd at every corner of the limits file.
