# seqcheck: 13 minutes for one corner

**Met:** benches/seqcheck.sp with `.tran 0.1n 5.6u` took 13 min 11 s at tt (85 kit cells plus
16 buffers at transistor level, and d_cosim).

**Cause:** without a maximum step, ngspice caps the step at TSTEP, so 0.1 ns forced at least
56,000 points over 5.6 us, most of them in quiet stretches.

**Fix:** `.tran 0.5n 5.6u`. Crossing times are interpolated and source corners are breakpoints;
the edge times at tt agreed with the 0.1 ns run (see the lead's report for both).
