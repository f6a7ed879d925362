# layout: the bias block in Magic (how it was drawn, what failed, the traps)

The bias (cells/rotaz_bias.sch) is drawn by one Magic script, layout/rotaz_bias.tcl, which places the kit's
devices with Magic's sky130 generators and wires them with explicit rectangles. `make layout` runs it and
writes build/layout/rotaz_bias.gds. If you draw the OTA the same way, this note is what you need from the
bias: the floorplan choices, each DRC and LVS failure met with its fix, and the tool traps.

## The cell

| item | value |
|---|---|
| size | 35.45 x 14.58 um, 516.7 um2 (signoff figure rotaz_bias.area_um2; the GDS bounding box) |
| wiring capacitance | 88.0 fF (signoff figure rotaz_bias.wiring_fF, capacitance only) |
| devices drawn | 24: 17 of the schematic, with M3, M4 and MD each in two parallel parts, and 4 shorted dummies |
| ports | VDDA, VSSA, EN on met2, VBN on met3, labelled in the top cell |

The floorplan, lower half a p-tap ring (VSSA), upper half an n-well with an n-tap ring (VDDA), both rings
split by a divider at x = 24.25 um:

| part | content |
|---|---|
| lower left | the matched row Dn M2A M2B M1 M2C M2D Dn (W=4 L=2 units, pitch 3.3 um), M1 on the row's axis (x = 12.36 um); R1 (res_high_po 0.69 x 18) along the row beneath it, centred on the same axis |
| upper left | the PMOS mirror Dp M3a M4a M4b M3b Dp (lvt W=4 L=2 units, ABBA, centred on the same axis) |
| lower right | MD (two fingers of W=4 around the drain X), MS below MSEN, MNOFF below MNI |
| upper right | MPX, MPOFF, MPI (all gates EN) |
| over the right half | C1 (MIM 8 x 8, top plate X, bottom plate VDDA); only met1 and met2 run under it |

How the matching was handled:
- Every unit of a row is an instance of one generated cell, and all have their source on the left strip and
  their drain on the right (one orientation). M2's four units sit two on either side of M1, so their
  centroid is M1's; M3 and M4 are ABBA about the same axis.
- Dummies at both ends of both rows give the end units the inner units' neighbours; they are tied off
  (gate, drain and source to their rail), and signoff's LVS drops them as shorted dummies.
- The three met2 lines over the NMOS row (VSSA, VBN, VPB) run over every unit, and the PMOS VBN bus is
  symmetric about the axis, so that each unit of a pair has the same metal above its channel.
- Routing layers: met1 within a device's reach, met2 along the rows, met3 across them. The rings' met1 is
  closed, so nothing leaves a ring on met1.

## DRC and LVS failures met, and their fixes

| check | what it said | cause | fix |
|---|---|---|---|
| LVS (`signoff extract`) | cap_mim_m3_1: 0 in the layout, 1 in the schematic; port VDDA has MD's drain and MPX's drain | the met2 from MPX's drain to the X riser overlapped the end of the PMOS VDDA met2 bus at the divider: X and VDDA one net, so C1 had both plates on VDDA and was dropped | VDDA bus moved 0.3 um down (y 10.1 to 10.5) |
| KLayout li.5, m1.5; Magic licon.7, li.5, met1.5 (8 and 16 places) | tap, li or met1 enclosure of the contact short at the ring corners and the divider's T-junctions | the contact stripes ran into the corners, so no tap, li or met1 lay beyond their ends | tap, li and met1 run all round; licon and mcon stop 0.34 um short of every corner and junction (proc `ring`) |
| KLayout capm.2b_a (1.2 um met3 to the bottom plate), m3.3cd; Magic capm.11 (1.34 um met3 to capm), met3.3d | met3 too near C1 | the X riser was 0.3 um from the bottom plate (the plain met3 spacing), and the VBN met3 line under the row 1.2 um from it with its via pad nearer | X riser moved to x = 23.65 um (1.26 um from the bottom plate); C1 moved 0.15 um up |
| KLayout m1.2, Magic met1.2 | met1 spacing under 0.14 um at (29.8, 4.7) | a 0.04 um notch between two EN met1 rectangles and a via pad | one rectangle out to the via pad's far edge |

After these: 0 DRC errors in the kit's KLayout deck and in Magic's full rules, LVS 17 devices and 4 ports
matched (`signoff run signoff/rotaz_bias.toml`, 2026-12-25).

## Tool traps

- **Placing a generator cell.** `magic::gencell sky130::DEVICE NAME params` puts the cell's lower-left
  corner (of Magic's box, which leaves out the implants) at the box. It is easier to make the cell once
  with `set g [magic::gencell_makecell sky130::DEVICE params]` and place each instance by its origin:
  `getcell $g child 0 0 parent Xum Yum` (add an orientation after $g, e.g. `90`), then `identify NAME`.
  Repeated units are then instances of one cell, which the LVS merges as parallel devices.
- **w is per finger.** `w 4 nf 2` is W = 8 in all; Magic extracts the two fingers as two devices of w = 4.
- **Gate contacts on one side shift the origin.** With `topc 1 botc 0` the W=4 L=2 NMOS unit's diffusion
  is at y -2.155..1.845, not centred. Before wiring, place each device alone, write GDS and list its
  shapes with klayout.db (poly 66/20, diffusion 65/20, met1 68/20): the script's comments give the
  offsets used for each size.
- **Gate pads block the strips.** A generated device's gate pad ends 0.05 um beside its source and drain
  strips, so a strip cannot be continued past the pad on met1; leave the other way, jog sideways first
  (NSU here), or go up a via.
- **Magic's contact types include their enclosure.** Paint via1 0.26, via2 0.28, via3 0.32, mcon 0.17
  squares; then the one-direction enclosures still need met1 +0.03 (via1), met2 +0.03 (via1) and +0.045
  (via2), met3 +0.03 (via3), met1 +0.06 (mcon). met3 and met4 need 0.24 um2 of area, so a lone via pad
  fails; pads sit on lines.
- **Per-device wells.** Each generated PMOS brings its own n-well with 0.36 um between neighbours at this
  pitch; paint one n-well over the whole PMOS part.
- **The resistor.** The generator is per width (`sky130_fd_pr__res_high_po_0p69`, `l` the body length).
  Magic extracts it as `sky130_fd_pr__res_high_po_0p69 l=18`, without w. signoff's LVS reads that name as
  res_high_po with W = 0.69, so the schematic's `res_high_po W=0.69 L=18` matches it and stays unchanged.
  The two names are different model files: the fixed-width one has 491.4 Ohm per um of body and one
  389.9 Ohm end term, the generic one 317.4 Ohm per square of body and a head term. The schematic simulates
  the one, the extracted netlist the other; with everything drawn the diode current is 9.89 uA at tt against
  9.93 uA on the schematic (table below). In one trial in a scratch cell, Magic's own hierarchical `extract all` gave the
  resistor's body as a bare node and no device; signoff's flat extraction found it every time.
- **Labels.** A label dropped on met1 over an mcon is moved to the mcon layer ("Moving label ... to
  viali"), which is not metal: label where no contact lies under the point (met2 and met3 here).
- **MIM rules.** Other met3 must stay 1.2 um from the bottom plate (capm.2b) and 1.34 um from the capm
  (capm.11), far more than the plain met3 spacing. The top plate is reached by pulling its met4 out of
  the cell to a via3 on a met3 riser outside that keep-out; the bottom plate by via2 beside the capm
  (capm.8: 0.1 um).
- **Magic exits 0 after a Tcl error** in a batch script (it then reads standard input). The Makefile runs
  it with `</dev/null`, deletes the GDS first and checks the script's last line, `rotaz_bias: wrote ...`.
- **Picture.** `klayout -zz -r layout/plot_rotaz_bias.py` (pya.LayoutView with the kit's sky130A.lyp)
  draws doc/layout_rotaz_bias.png from the GDS.

## Results, extracted (bias layout as now committed)

Bias bench, `signoff sim signoff/rotaz_bias.toml bias --corner tt,ss_cold,ff_hot -j 2`, 2026-12-25. The
schematic columns are the same command with `--schematic`, without the removed wire-load capacitors Cw1..Cw6;
"with Cw" is the schematic before this change.

| corner | start_us extracted | start_us schematic | start_us schematic with Cw | ibias_ua extracted / schematic | ioff_na extracted / schematic | overshoot_pct extracted / schematic |
|---|---|---|---|---|---|---|
| tt | 0.139 | 0.113 | 0.125 | 9.89 / 9.93 | 0.038 / 0.025 | 43 / 31 |
| ss_cold | 0.149 | 0.143 | 0.126 | 6.52 / 6.52 | 0.017 / 0.014 | 87 / 68 |
| ff_hot | 0.106 | 0.060 | 0.058 | 14.80 / 14.84 | 4.69 / 2.71 | 19 / 10 |

The row bias_start (at most 0.5 us, bias extracted) holds at all three corners: worst 0.149 us at ss_cold
(`signoff run signoff/rotaz_bias.toml -j 2`, 2026-12-25). The extracted netlist with its wiring capacitors
removed (a diagnostic run in a scratch copy, not a committed configuration) gives overshoot 39 / 81 / 14 %
and start 0.129 / 0.123 / 0.068 us: most of the rise in overshoot comes with the drawn devices, the rest
with the wiring. The off current at ff_hot, 4.69 nA against 2.71, comes from M3 and M4 drawn as W = 4 lvt
units: the same netlist with each written as one W = 8 device gives 2.71 nA.

The macro with the extracted bias (rotaz.toml gives rotaz_bias its layout; OTA, switches and the rest
schematic), 2026-12-25:

| run | corner | figure | extracted bias | schematic bias (without Cw, `--schematic`) |
|---|---|---|---|---|
| `signoff sim signoff/rotaz.toml loop --corner tt,ss_cold,ff_hot -j 2` | tt / ss_cold / ff_hot | pm_deg | 72.68 / 83.02 / 66.15 | 72.69 / 83.02 / 66.16 |
| same | tt / ss_cold / ff_hot | pm_amp_deg | 67.05 / 78.00 / 60.90 | 67.02 / 77.99 / 60.87 |
| `signoff sim signoff/rotaz.toml wake --corner ss_cold` | ss_cold | wake_us | 1.1344 | 1.1345 |

## Planted fault

tests/faults/bias_mirror_abab_diode.patch moves the PMOS mirror's diode links to units 1 and 3, the M3
places of an ABAB row, in this ABBA row: M3b's drain floats and VBN joins VPB. DRC stays clean; the
[[fault]] in signoff/rotaz_bias.toml (build `make layout`) is caught by lvs:rotaz_bias in the whole
`signoff run signoff/rotaz_bias.toml`.

## Commands

    make layout                                        # build/layout/rotaz_bias.gds
    signoff extract signoff/rotaz_bias.toml rotaz_bias # LVS match in seconds, build/extracted/rotaz_bias.spice
    signoff run signoff/rotaz_bias.toml --only drc,lvs # both DRC decks and LVS, about 10 s
    signoff run signoff/rotaz_bias.toml -j 2           # everything, with the bias bench at three corners and the fault
    make layout-png                                    # doc/layout_rotaz_bias.png
