# Phase gaps under 1 ns at ff_hot

**Seen:** with two kit delay gates (sky130_fd_sc_hd__dlygate4sd3_1) in each feedback path of the non-overlap
generator, the phase bench gave gaps of 0.80 to 0.88 ns at tt, 0.64 to 0.87 ns at ss_cold and 0.58 to 0.64 ns at
ff_hot, under the plan's 1 to 5 ns.

**Cause:** a delay gate gives only ~0.3 to 0.4 ns into a light load at these corners; ss_cold (slow but cold)
was no slower than tt.

**Fix:** four delay gates per segment. Gaps now 1.55 to 1.64 ns (tt), 1.19 to 1.54 ns (ss_cold), 1.13 to
1.19 ns (ff_hot) (`signoff sim signoff/rotaz.toml phase --corner tt,ss_cold,ff_hot`). The margin at ff_hot is
thin (1.13 ns); the crossings of the corners have not been run on this block yet.

All figures schematic (kit cells and devices, no layout).
