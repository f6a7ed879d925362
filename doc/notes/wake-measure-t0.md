# Wake-up time read 0.3 us short

**Seen:** the first wake bench printed 0.705 us at tt, although OUT could not settle before amplify starts
(~0.84 us after EN).

**Cause:** rotaz.measure.settling_time already returns the time after t0; the wake post script subtracted EN's
time a second time.

**Fix:** the post script takes settling_time's answer as it is; wake_us is now 1.015 us at tt, which the record
confirms (OUT settles ~100 ns after PH rises, PH rising ~0.84 us after EN).

Source of the figures: schematic; `signoff sim signoff/rotaz.toml wake --corner tt` before and after the fix, 2026-12-25, with EN then rising at 310 ns (the deck now raises it at 260 ns; the CI run of 089144e gives 1.065 us at tt).
