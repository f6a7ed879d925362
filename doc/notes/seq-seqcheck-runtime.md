# seqcheck: 13 minutes for one corner, and a step-sensitive power-down current

**Met:** benches/seqcheck.sp with `.tran 0.1n 5.6u` took 13 min 11 s at tt (85 kit cells plus
16 buffers at transistor level, and d_cosim).

**Cause:** without a maximum step, ngspice caps the step at TSTEP, so 0.1 ns forced at least
56,000 points; the run time is spread over the transistor-level cells, not d_cosim.

**Fix:** `.tran 0.2n 6u`, about 12 min a corner (two corners at a time with -j 2). Edge times
agree within 0.1 ns across 0.1, 0.2 and 0.5 ns steps. The clock-running power-down current at tt
read 72, 81.7 and 80.5 nA with 0.1, 0.2 and 0.5 ns (the 0.1 ns run also had a window 25 ns
later): treat idd_off_gates_na as +-10%, and give the pdn bench a charge integral over whole
clock periods with a step no coarser than 0.2 ns.

Source of the figures: schematic; runs of `signoff sim signoff/rotaz.toml seqcheck` while writing the deck, 2026-12-25; their run folders were scratch and are not kept.
