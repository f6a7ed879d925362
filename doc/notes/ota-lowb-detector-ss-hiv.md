# OTA start-up detector misread VBNF at ss, 1.98 V, -40 C

**Seen:** the crossing row bias_start_hiv (bias bench at ss_cold with the supply at 1.98 V) failed at 0.527 us,
against 0.5 us, once the OTA with its VBN hold was merged (`signoff sim signoff/rotaz.toml bias phase --corner
tt,ss_cold,ff_hot -j 3`, 2026-12-25, the merge of the OTA's noise work, 2892ebf; schematic OTA,
extracted bias). The late part was the supply ramp with EN high (start_ramp_us 0.527, start_en_us 0.203).

**Cause:** the detector MLU/MLD that keeps the OTA's start-up timer reset while VBNF is low. With VBNF at its normal
0.77 to 0.80 V, the plain nfet MLD (W=0.42 L=0.5, Vt ~0.8 V at ss and -40 C) could not sink MLU's current once the
supply passed ~1.9 V: LOWB rose, the timer restarted 0.35 us after the ramp's end, the tracking switch closed on a
VBNF that the hold had left 30 mV above VBN, and the kick moved the bias current by 3.8%. LOWB then stayed high,
so VBNF was never held again at that crossing (the bias noise unfiltered).

**Fix:** MLD lvt, W=0.84 (cells/rotaz_ota.sch). Bias bench at every locked corner and crossing (`signoff sim
signoff/crossings/crossings.toml bias --corner ss_cold_hiv,ff_hot_lowv,ss_cold_rclow,ff_hot_rchigh,ss_hot,tt,ss_cold,ff_hot
-j 3`): start_us 0.196 to 0.368 us, ramp part at most 0.021 us (table in doc/notes/crossings.md). The noise bench
(total_q_uv 106.0 / 72.5 / 127.5 uV at tt / ss_cold / ff_hot) and the wake bench (1.040 / 1.156 / 1.026 us) are
unchanged by it.
