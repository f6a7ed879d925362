# OTA: Cc_AZ's switch at the skewed processes

**Seen.** The loop bench of the signed-off design (OTA and bias extracted) gave pm_az 2.2 deg at fs_cold (fs, 1.62 V,
-40 C, res and cap low) and 56.5 deg at sf_hot (sf, 1.62 V, 85 C, low); at the crossings 9.4 deg at fs, 1.62 V,
-40 C with res and cap high, and 50.7 deg at sf, 1.62 V, -40 C, low (`signoff sim signoff/rotaz.toml loop --corner
tt,ss_cold,ff_hot,fs_cold,sf_hot -j 4`, and `signoff sim signoff/crossings/crossings.toml loop --corner ... -j 4`
on the 14 skewed crossings, commit de68729, 2026-12-26).

**Cause.** The zero of Cc_AZ rests on RAZ (res_high_po L=1, about 1.3 kOhm) plus S1, the switch that joins Cc_AZ
while AZ is high. S1's channel sits at N1, the first stage's output, 0.68 to 1.48 V over the corners. Its plain
PMOS W=8 L=0.35 had 160 kOhm at fs_cold (-40 C, 0.93 V of gate drive less its body effect: its body at VDDA
sits 0.69 V above its source), and its lvt NMOS, slow at the kit's fs (which is slow NMOS and fast PMOS, whatever
the lock's comment says; doc/notes/crossings.md), is off at that level with 0.69 V of drive; Cc_AZ dropped out
above a few MHz and the crossover moved onto the X pole (16.7 MHz).

**Attempts** (scratch copies of the loop bench's decks with the extracted OTA's S1 and RAZ replaced; build/exp,
not committed; on-resistance and power-down leakage from an operating point of S1 alone at each corner's N1 level,
the leakage with N1 at VDDA and NA at OUT's hold level 0.9 V):

| attempt | S1 | RAZ | pm_az, worst of 19 corners | S1 leakage in power-down, ff_hot |
|---|---|---|---|---|
| 0 (signed off) | plain PMOS W=8 L=0.35, lvt NMOS W=4 | L=1 | 2.2 deg (fs_cold) | 0 |
| 1 | the same | L=3 | 2.2 deg (fs_cold); 9.4 at fs_lv_cold_rchigh, 46.7 at fs_lv_hot_rclow | 0 |
| 2 | lvt PMOS W=8 L=0.35 (body VDDA), lvt NMOS W=4 | L=3 | 66.0 deg (fs_lv_hot_rclow) | 0.97 uA (1.6 uA at fs_lv_hot_rclow) |
| 2b | the same, PMOS body on NS | L=3 | 66.2 deg | 0.97 uA |
| 2c | lvt PMOS W=8 L=0.35, lvt NMOS W=4 | L=2 / L=4 | 61.0 / 64.9 deg | 0.97 uA |
| 3 | lvt PMOS W=16 L=1 (body VDDA), lvt NMOS W=4 | L=3 | 65.9 deg (fs_lv_hot_rclow) | 15 nA (51 nA at fs_hv_hot_rclow) |
| 3b | lvt PMOS W=24 L=1 | L=2 / L=3 | 60.0 / 65.7 deg | 22 nA |

Attempt 1 shows that the resistor alone does not help while the switch opens. Attempt 2 holds the loop but the lvt
PMOS at L=0.35 leaks from N1 (held at VDDA in power-down) into OUT: the pdn row's 1 uA would go. A fixed resistor
in place of S1 (the issue's own sweep) put the optimum of RAZ plus S1 near 3 to 4 kOhm; attempt 3's S1 is 0.4 to
2.2 kOhm over the corners (2.2 kOhm at fs_cold, 1.9 kOhm at ss_cold where its NMOS carries it), and RAZ at L=3 is
3.3 to 4.2 kOhm, so the spread of S1 moves the zero by less than half.

**Fix.** Attempt 3: S1's PMOS lvt W=16 L=1, drawn as four fingers of 4 left of S2 in the switch corner (the corner's
n-well widened to hold it); RAZ L=3. The amplify loop is untouched (Cc_AZ is out). With the OTA redrawn and
extracted, commit 9d2d72d: pm_az 75.2 / 82.7 / 69.0 / 67.2 / 70.4 deg at tt / ss_cold / ff_hot / fs_cold /
sf_hot (`signoff sim signoff/rotaz.toml loop --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 5`). The sampled noise
of the auto-zero connection did not move (noise bench, az_q_in_uv at ff_hot 106.0 against 105.4 uV); at fs_cold
it fell from 199 to 82 uV, since the loop no longer peaks. The planted fault ota_cc_az_swapped was regenerated
against the new schematic and layout: pm_az -0.48 deg at fs_cold with it.

**Side effect: bias_start at tt.** The bias bench (its load is the OTA in auto-zero) read bias_start 0.350 us at tt
after the change, against 0.095 us before (`signoff sim signoff/rotaz_bias.toml bias --corner
tt,ss_cold,ff_hot,fs_cold,sf_hot -j 3`, commit 9d2d72d; row 0.5 us). A scratch run of the same deck with the old
and the new extracted OTA, the mirror current recorded: both dip when the start-up timer ST falls (0.35 us after
EN at tt) and MHT's channel charge leaves VBN, by -0.988 % with the old OTA and -1.005 % with the new one; the row's
1 % band reads the later dip as the start. The dip is the same event in both and lasts about 25 ns; nothing but
the bench's sense units reads VBN at that moment (the OTA's VBNF is held from then on). The other corners read
0.13 to 0.30 us, bias_start_hiv 0.380 us (unchanged), and the five earlier crossings 0.12 to 0.38 us
(`signoff sim signoff/crossings/crossings.toml bias --corner ss_cold_hiv,ff_hot_lowv,ss_cold_rclow,ff_hot_rchigh,ss_hot -j 2`).
