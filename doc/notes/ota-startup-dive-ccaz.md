# OTA: start-up dive with the larger Cc_AZ

Figures: schematic, wake bench (`signoff sim ... wake`) with trial OTA netlists, internal nodes recorded by a
copy of the deck, 2026-12-25 (scratch runs, not kept).

- **Failure.** With Cc_AZ at 12 to 16 units (10 to 14 pF) on N1, OUT dived from the VCM-held 0.9 V to 0.25 V at
  ss_cold after EN and was still 0.5 V low when auto-zero ended; OUT at VALID was wrong (1.61 V against 1.12 V).
- **Cause.** In power-down Cc_AZ sat across N1 (pulled to VDDA) and OUT (held at VCM), ~0.7 V; in auto-zero it
  holds N1 - OUT ~ -0.1 to +0.5 V. The first stage had to slew that difference through Cc_AZ on its tail current
  (~1.7 V/us at ss_cold), and OUT followed N1 down through the same capacitor until M6 turned on.
- **Fix.** Cc_AZ joins only while AZ and EN are both high (AZE); in power-down S2 parks it empty on OUT. When EN
  rises, N1 (at VDDA, ~2 pF) shares its charge with the empty ~10 pF and lands within ~0.1 to 0.3 V of its
  operating level: the dive at ss_cold is 0.14 V and over by ~0.3 us after EN; at ff_hot OUT bumps up by ~0.4 V
  instead and is back within ~0.25 us. Wake 1.025 to 1.146 us on the committed design.
- **Side effect fixed with it.** S1 then sits open between N1 (VDDA) and NA (OUT's level) in power-down: its lvt
  PMOS leaked ~0.6 uA from VDDA into OUT at ff_hot (OTA alone). S1's PMOS is now a plain device (W=8 L=0.35) and
  its NMOS lvt W=4 carries the auto-zero current at ss_cold, where N1 sits at ~0.77 V.
