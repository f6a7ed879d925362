# Bias bench: trapezoidal ringing read as a slow start

**Seen:** at the crossing ss, 1.98 V, -40 C (res and cap high), the bias bench gave start_us = 0.58 us, over the
0.5 us of the row bias_start, with an overshoot of 153% (`signoff sim signoff/crossings/crossings.toml bias
--corner ss_cold_hiv`, 2026-12-25, commit 6b3317b, schematic).

**Cause:** not the circuit. After start-up the mirror current alternated between 7.23 and 7.01 uA from one 2 ns
time step to the next, decaying over microseconds, while VBN was steady to about 1 uV: the point-to-point
ringing of ngspice's default trapezoidal integration. The settling measure takes the last sample outside a +-1%
band, and the alternation (+-1.6% about the mean of 7.12 uA) kept crossing it until 0.58 us.

**Fix:** the bias deck runs with `.options method=gear`, which damps that ringing. The same corner then gives
start_us = 0.105 us, the same final current (7.12 uA) and the same overshoot (148%). The other corners moved by
at most 0.03 us (tt 0.125 to 0.096 us, ss_cold 0.126 to 0.120 us, ff_hot 0.058 to 0.062 us). The case is kept as
the row bias_start_hiv of the project's configuration.
