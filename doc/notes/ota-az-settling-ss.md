# OTA: auto-zero too slow at ss_cold with Cc_AZ at 16 units

Figures: schematic, offset bench with 10 mismatch samples at ss_cold (`signoff sim ... offset --corner ss_cold
--samples 10`) and the wake bench with X recorded, trial OTA netlists, 2026-12-25 (scratch runs, not kept).

- **Failure.** Cc_AZ 16 units (13.8 pF): offset at ss_cold |mean| + 3 sigma 0.41 mV over 10 samples (sigma 0.12 to
  0.14 mV), against 0.07 mV for the first circuit at N_AZ = 8. X was still moving by 0.1 to 0.18 mV in the last
  50 ns before P1E, by an amount that followed each sample's mismatch.
- **Cause.** The auto-zero crossover fell to 2.8 MHz at ss_cold (the pair's gm follows the bias current, lowest
  there), a time constant of ~57 ns; after the start-up the auto-zero phase leaves ~0.5 us, under the ~10 time
  constants that a 10 mV start needs to reach 10 uV. A larger RAZ (1.9 kOhm), which moves Cc_AZ's zero down and
  the crossover up, was worse (sigma 0.36 mV): the zero near the crossover adds a slow settling tail.
- **Fix.** Cc_AZ 12 units (10.3 pF): crossover 3.3 MHz at ss_cold, X settled to ~2 uV before P1E in four samples
  recorded; at the cost of ~4 uV more noise at ff_hot (total_q_uv 123.6 against 119.1 uV). N_AZ stays 8.
