# OTA layout: INN under the OUT plate moved the offset by 0.6 mV

**Seen.** With the OTA first drawn and extracted, the offset row failed at ff_hot: |mean| + 3 sigma 0.99 mV
against 0.6 mV (`signoff sim signoff/rotaz.toml offset --corner ss_cold,ff_hot --samples 10 -j 3`, 2026-12-25,
OTA and bias extracted; vos_mv 0.69 to 0.93 mV at ff_hot, 0.42 to 0.54 mV at ss_cold). On the schematic the same
bench gives -0.145 / 0.217 mV (mean -+ 3 sigma, 30 samples). The func bench read the gain at code 16 about 1 %
low (7.93 / 7.95 / 7.91 at tt / ss_cold / ff_hot, against 8.006 / 8.007 / 8.004 on the schematic), and OUT at
0 mV input sat 4 to 6 mV above VREF.

**Cause.** The Cc and Cc_AZ plates cover the whole OTA, and their bottom plate (met3) is OUT. The INN gate lines
of the input pair ran on met2 under that plate, and the INN line went on to the cell's left edge: Magic extracted
4.49 fF from INN to OUT. INN is the summing node X, so that capacitance lies across Cf (about 0.43 pF):

- the gain falls by C/Cf, about 1 %;
- in auto-zero it holds no charge (OUT = X), while Cf holds VREF - X. In amplify it adds to Cf's charge
  balance, so that at 0 V input OUT = VREF + (C / (Cf + C)) (X0 - VREF): with X0 - VREF = 0.5 V that is
  +5.2 mV at OUT, +0.65 mV at the input. It does not auto-zero, and it is the whole shift seen.

**Fix** (layout/rotaz_ota.tcl). Row 2 of the pair is row 1's cell flipped top to bottom (the current still flows
from the left strip to the right), so that both rows' gate pads face one channel between them. INN runs there on
met1, under a wide met2 strip of INP, which joins the M1 pads and runs to the left edge; INN goes no further than
the pair (its port label is on that met1 line). The TAIL, D1 and D2 tracks over the rows are 1.2 um wide and INP
covers the rest of each unit near the channel, so that the plate sees almost no INN gate either. INP sits at the
common-mode level in every phase, so its coupling to OUT (12.2 fF) adds nothing of the kind.

| layout | INN to OUT (fF, Magic, C only) | INP to OUT (fF) | offset at ff_hot, mean +3 sigma (mV, 10 samples) |
|---|---|---|---|
| first: INN on met2 under the plate, to the left edge | 4.49 | 4.44 | 0.99 |
| INN on met1 under an INP strip, link to row 2 bare | 1.17 | 7.56 | 0.42 |
| row 2 flipped, INN all under INP, wide tracks (committed) | 0.13 | 12.20 | see doc/notes/layout-ota.md |

Each remaining femtofarad from INN to OUT costs about 0.15 mV of input offset (62.5 mV / Cf per fF), so a
drawn X node must never run under OUT's plate unshielded.
