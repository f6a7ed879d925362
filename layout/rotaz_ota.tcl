# ROTAZ OTA layout
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rotaz_ota.tcl
# (from the project's root; `make layout` runs it) writes build/layout/rotaz_ota.gds.

set out build/layout
file mkdir $out
drc off
snap internal
load rotaz_ota -silent
box 0 0 0 0

# ---- helpers (coordinates in um; the cell's origin is its lower-left corner) ----------------------------
proc um {v} { return [format %.3fum $v] }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
# A generated device cell, placed with its origin at x y.
proc device {name gname x y {turn 0}} {
    getcell $gname $turn child 0 0 parent [um $x] [um $y]
    identify $name
}
# via1 at x y: the cut's square (0.26 in Magic, cut and its 0.055 enclosure) with met1 and met2 0.03 longer
# each way along dir, v or h: the one-direction enclosure of via.5a and met2.5.
proc via1 {x y {dir v}} {
    set a 0.13; set b 0.16
    if {$dir eq "v"} { set ex $a; set ey $b } else { set ex $b; set ey $a }
    rect m1 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    rect m2 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    rect via1 [expr {$x-$a}] [expr {$y-$a}] [expr {$x+$a}] [expr {$y+$a}]
}
# via2 at x y: square 0.28; met2 0.045 longer along dir (via2.4a); met3 0.025 all round (met3.4).
proc via2 {x y {dir h}} {
    set a 0.14; set b 0.185; set c 0.165
    if {$dir eq "v"} { set ex $a; set ey $b } else { set ex $b; set ey $a }
    rect m2 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    rect m3 [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
    rect via2 [expr {$x-$a}] [expr {$y-$a}] [expr {$x+$a}] [expr {$y+$a}]
}
# via3 at x y: square 0.32; met3 0.03 longer along dir (via3.5); met4 0.005 all round (met4.3).
proc via3 {x y {dir v}} {
    set a 0.16; set b 0.19; set c 0.165
    if {$dir eq "v"} { set ex $a; set ey $b } else { set ex $b; set ey $a }
    rect m3 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    rect m4 [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
    rect via3 [expr {$x-$a}] [expr {$y-$a}] [expr {$x+$a}] [expr {$y+$a}]
}
# Wires of 0.26 (met1) and 0.3 (met2): a horizontal or vertical line between two points on its axis.
proc hm1 {y x0 x1 {w 0.26}} { set h [expr {$w/2.0}]; rect m1 [expr {min($x0,$x1)-0.13}] [expr {$y-$h}] [expr {max($x0,$x1)+0.13}] [expr {$y+$h}] }
proc vm1 {x y0 y1 {w 0.26}} { set h [expr {$w/2.0}]; rect m1 [expr {$x-$h}] [expr {min($y0,$y1)-0.13}] [expr {$x+$h}] [expr {max($y0,$y1)+0.13}] }
proc hm2 {y x0 x1 {w 0.3}} { set h [expr {$w/2.0}]; rect m2 [expr {min($x0,$x1)-0.16}] [expr {$y-$h}] [expr {max($x0,$x1)+0.16}] [expr {$y+$h}] }
proc vm2 {x y0 y1 {w 0.3}} { set h [expr {$w/2.0}]; rect m2 [expr {$x-$h}] [expr {min($y0,$y1)-0.16}] [expr {$x+$h}] [expr {max($y0,$y1)+0.16}] }
# A port: a label on metal in this (the top) cell, numbered in the schematic's port order.
proc port_label {name x y layer index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}


# Generated devices with one finger (nf 1) and gate contacts on one side: their strips and gate pad, from
# their origin (read off the generators' GDS): strips (met1) at x -+(L/2+0.03 .. L/2+0.26); diffusion of
# height W, centred at y -0.155 (NMOS, pad on top), -0.18 (PMOS, pad on top) or +0.18 (PMOS, pad below);
# the gate pad (met1, 0.23 high) 0.16 (NMOS) or 0.205 (PMOS) beyond the diffusion, half-width
# max(L/2-0.02, 0.145). dev_place records each device's strips and pad: D(name,xs) left strip centre,
# (name,xd) right strip centre, (name,y0) (name,y1) strip ends, (name,px) (name,py) pad centre,
# (name,pw) pad half-width.
array set D {}
proc dev_place {name gname x y type W L {pad top} {turn 0}} {
    global D
    device $name $gname $x $y $turn
    set hs [expr {$L/2.0 + 0.145}]
    if {$type eq "n"} { set off 0.155; set pg 0.16 } else { set off 0.18; set pg 0.205 }
    if {$pad eq "top"} { set off [expr {-$off}] }
    set D($name,xs) [expr {$x - $hs}]
    set D($name,xd) [expr {$x + $hs}]
    set D($name,y0) [expr {$y + $off - $W/2.0}]
    set D($name,y1) [expr {$y + $off + $W/2.0}]
    set D($name,px) $x
    set D($name,pw) [expr {max($L/2.0 - 0.02, 0.145)}]
    if {$pad eq "top"} {
        set D($name,py) [expr {$D($name,y1) + $pg + 0.115}]
    } else {
        set D($name,py) [expr {$D($name,y0) - $pg - 0.115}]
    }
}
# A strip (s or d) taken to a met2 track at y: via1 on the strip if y lies on it, else met1 down (or up) to y.
proc strip_to {name side y} {
    global D
    set x $D($name,x$side)
    if {$y < $D($name,y0) + 0.16} {
        rect m1 [expr {$x-0.115}] [expr {$y}] [expr {$x+0.115}] [expr {$D($name,y0)+0.1}]
    } elseif {$y > $D($name,y1) - 0.16} {
        rect m1 [expr {$x-0.115}] [expr {$D($name,y1)-0.1}] [expr {$x+0.115}] [expr {$y}]
    }
    via1 $x $y
}
# The gate pad taken up (or down) on met1 to a met2 track at y, at x (default: the pad's centre).
proc pad_to {name y {x ""}} {
    global D
    if {$x eq ""} { set x $D($name,px) }
    set py $D($name,py)
    rect m1 [expr {$x-0.13}] [expr {min($y,$py)-0.1}] [expr {$x+0.13}] [expr {max($y,$py)+0.1}]
    via1 $x $y
}
# A tap ring (tap, li and met1 all round; contacts stop 0.34 short of each corner), outer edge x0 y0 x1 y1.
proc ring {tap ctype x0 y0 x1 y1} {
    set w 0.17; set c 0.34
    set xa [expr {$x0+$w}]; set xb [expr {$x1-$w}]; set ya [expr {$y0+$w}]; set yb [expr {$y1-$w}]
    foreach {a b e f} [list $x0 $y0 $x1 $ya  $x0 $yb $x1 $y1  $x0 $y0 $xa $y1  $xb $y0 $x1 $y1] {
        rect $tap $a $b $e $f
        rect li $a $b $e $f
        rect m1 [expr {$a-0.03}] [expr {$b-0.03}] [expr {$e+0.03}] [expr {$f+0.03}]
    }
    foreach {a b e f} [list \
            [expr {$x0+$c}] $y0 [expr {$x1-$c}] $ya  [expr {$x0+$c}] $yb [expr {$x1-$c}] $y1 \
            $x0 [expr {$y0+$c}] $xa [expr {$y1-$c}]  $xb [expr {$y0+$c}] $x1 [expr {$y1-$c}]] {
        rect $ctype $a $b $e $f
        rect mcon $a $b $e $f
    }
}
# A straight tap strip (tap, li, met1, contacts 0.34 short of its ends), x0 y0 x1 y1, 0.17 across.
proc tapbar {tap ctype x0 y0 x1 y1} {
    rect $tap $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 [expr {$x0-0.03}] [expr {$y0-0.03}] [expr {$x1+0.03}] [expr {$y1+0.03}]
    if {$x1 - $x0 > $y1 - $y0} {
        rect $ctype [expr {$x0+0.34}] $y0 [expr {$x1-0.34}] $y1
        rect mcon [expr {$x0+0.34}] $y0 [expr {$x1-0.34}] $y1
    } else {
        rect $ctype $x0 [expr {$y0+0.34}] $x1 [expr {$y1-0.34}]
        rect mcon $x0 [expr {$y0+0.34}] $x1 [expr {$y1-0.34}]
    }
}


# ---- device cells: each size once, so that repeated units are instances of one cell ---------------------
# w is per finger; pads "topc" on top, "botc" below.
set c_pair  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 8 l 1 nf 1 guard 0 topc 1 botc 0]
set c_casc  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 8 l 0.5 nf 1 guard 0 topc 1 botc 0]
set c_unitn [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 2 nf 1 guard 0 topc 1 botc 0]
set c_mir   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 12 l 4 nf 1 guard 0 topc 0 botc 1]
set c_m6    [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 10 l 2 nf 8 guard 0 topc 0 botc 1]
set c_msw   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 10 l 0.15 nf 4 guard 0 topc 0 botc 1]
set c_mpd   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
set c_mpdb  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1]
set c_mbd   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 2 l 2 nf 1 guard 0 topc 0 botc 1]
set c_mcb   [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 0.42 l 4 nf 1 guard 0 topc 1 botc 0]
set c_mbn   [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 2 nf 1 guard 0 topc 0 botc 1]
set c_lrp   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 0.42 l 20 nf 1 guard 0 topc 1 botc 0]
set c_n1    [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
set c_n1l   [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
set c_nmin  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
set c_midn  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 1 botc 0]
set c_mld   [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 0.84 l 0.5 nf 1 guard 0 topc 1 botc 0]
set c_midp  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 1 nf 1 guard 0 topc 0 botc 1]
set c_mcd   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 6.5 l 6.5 nf 1 guard 0 topc 0 botc 1]
set c_mcd2  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4.9 l 4.9 nf 1 guard 0 topc 0 botc 1]
set c_ms1n  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 nf 1 guard 0 topc 1 botc 0]
set c_ms1p  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 4 guard 0 topc 0 botc 1]
set c_ms2p  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1]
set c_mpa   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1]
set c_miap  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1.26 l 0.35 nf 1 guard 0 topc 0 botc 1]
set c_miep  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1]
# Rz and RAZ: 0.35 um res_high_po cells (Magic extracts them as sky130_fd_pr__res_high_po_0p35, l = the body).
set c_rz    [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 4 guard 0]
set c_raz   [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 3 guard 0]
set c_caz   [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20.6 l 20.6]
set c_cc    [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 24.3 l 24.3]
select clear

# ======================================================================================================
# Floorplan (x 0..117.3, y 0..66): Cc_AZ (4 x 3 units) and Cc over all but the lower right corner
# (x > 90.7, y < 40.9), which holds the switches, their logic, RAZ and Rz. Under the MIM only li, met1 and
# met2: met2 runs along x, met1 across; OUT comes up to the plate (met3) through via2 in the gaps
# between capm. Upper band (n-well): the PMOS mirror in its n-tap ring, M6 and its switch MSW, MPD1
# and MPD2. Lower band: the input pair and cascodes in a p-tap ring, below it the tail and sink row,
# right of it the cascode-bias branch (MCB, MBN, and MBD, MBP, MPD3 in an n-well island), then the
# VBN hold and start-up timer.
# ======================================================================================================

# ---- MIM: Cc_AZ (12 units, 4 columns x 3 rows) and Cc ---------------------------------------------------
# Unit cell 20.6: met3 (bottom plate) x -11.23..11.23, y -10.5..10.5; capm x -11.03..9.57, y -10.3..10.3; top
# plate met4 x -10.835..9.375, y -10.105..10.105; the bottom plate's own via3 and met4 strip at x 10.73..11.21.
# Pitch 22.6 across (the next top plate 0.55 from that strip) and 21.6 up (capm 1.0 apart).
set cazx {}; set cazy {}
for {set i 0} {$i < 4} {incr i} { lappend cazx [expr {11.63 + 22.6 * $i}] }
for {set j 0} {$j < 3} {incr j} { lappend cazy [expr {11.9 + 21.6 * $j}] }
set k 0
foreach cy $cazy {
    foreach cx $cazx {
        incr k
        device CAZ$k $c_caz $cx $cy
    }
}
# Cc: met3 x -13.08..13.08, y -12.35..12.35; capm x -12.88..11.42, y -12.15..12.15; top met4 -12.685..11.225,
# -11.955..11.955. Right of the array, its top aligned with the array's; its top plate 0.4 from the last
# column's bottom-plate strip (met4.5b, wide metal).
set ccx 103.80; set ccy 53.25
device CC $c_cc $ccx $ccy
# The bottom plates are all OUT: met3 fills the gaps, one plate under the array and Cc.
set xpl [expr {[lindex $cazx 3]+11.23}]
rect m3 0.40 1.40 $xpl [expr {[lindex $cazy 2]+10.5}]
rect m3 [expr {[lindex $cazx 3]}] [expr {$ccy-12.35}] [expr {$ccx+13.08}] [expr {$ccy+12.35}]
# NA (met4): each column's top plates joined down the column and out under the array's bottom edge, where
# a bar (0.46 clear of the bottom-plate strips) joins the columns and runs to the riser in the free corner.
foreach cx $cazx {
    rect m4 [expr {$cx-3.0}] 0.50 [expr {$cx+1.0}] [expr {[lindex $cazy 2]}]
}
rect m4 [expr {[lindex $cazx 0]-3.0}] 0.50 92.20 1.00
via3 92.0 0.75
# NC (Cc's top plate, met4) pulled down out of Cc to a riser 1.7 below its capm (capm.11, capm.2b).
rect m4 103.50 38.80 104.50 41.60
via3 104.0 39.2
via2 104.0 38.6 v
rect m3 103.835 38.43 104.165 39.39

# ======================================================================================================
# Upper band: PMOS mirror, M6, MSW, MPD1, MPD2 in one n-well
# ======================================================================================================
rect nwell 0.10 46.50 79.00 64.90
# ---- mirror: M3 (A) and M4 (B), lvt W=12 L=4 units, dummy A B B A A B B A dummy at a 5.0 um pitch ------
# Unit: diffusion x -2.29..2.29, y -5.82..6.18; strips x -+(2.03..2.26); gate pad below, y -6.255..-6.025.
# Both devices have two units on either side of the row's axis (x 26.1): common centroid. One orientation
# for all: source (VDDA) on the left strip, drain on the right.
set ym 57.5
set xm {}
for {set i 0} {$i < 10} {incr i} { lappend xm [expr {3.6 + 5.0 * $i}] }
set mnames {DM1 M3A M4A M4B M3B M3C M4C M4D M3D DM2}
foreach name $mnames x $xm { dev_place $name $c_mir $x $ym p 12 4 bottom }
ring nsd nsc 0.45 50.50 52.75 64.50
# gate bar (NM) under units 1..8, reaching unit 8's drain strip
rect m1 [expr {[lindex $xm 1]-1.98}] 51.245 45.90 51.475
# M3's drains joined to the gate bar (the diode), all four units
foreach i {1 4 5 8} {
    set x $D([lindex $mnames $i],xd)
    rect m1 [expr {$x-0.115}] 51.30 [expr {$x+0.115}] 51.80
}
# dummies: gate tied to the source strip; both strips VDDA
foreach i {0 9} {
    set x [lindex $xm $i]
    rect m1 [expr {$x-2.26}] 51.245 [expr {$x-1.80}] 51.80
}
# tracks over the row: N1 (M4 drains) 52.7, NM (M3 drains) 57.7, VDDA (sources, dummies' drains, ring) 62.3;
# every unit has the same three lines over it.
hm2 52.7 1.0 55.6
hm2 57.7 1.0 51.5
hm2 62.3 0.3 78.12
foreach name $mnames {
    strip_to $name s 62.3
}
foreach name {DM1 DM2} { strip_to $name d 62.3 }
foreach name {M4A M4B M4C M4D} { strip_to $name d 52.7 }
foreach name {M3A M3B M3C M3D} { strip_to $name d 57.7 }
via1 0.535 62.3
via1 52.665 62.3

# ---- M6 (lvt W=80 L=2, 8 fingers of 10) and MSW (W=40 L=0.15, 4 fingers of 10) ------------------------
# M6 strips at x 55.84 + 2.29 k (k = 0..8), y 52.68..62.68: even k source (S6), odd k drain (OUT); its gate
# pads below at y 52.245..52.475, joined by one bar (N1).
set x6 65.0
device M6 $c_m6 $x6 $ym
rect m1 55.45 52.245 74.0 52.475
via1 55.6 52.36 h
rect m2 55.44 52.23 55.76 52.85
hm2 53.5 58.13 71.87
hm2 55.5 55.84 77.48
for {set k 0} {$k < 9} {incr k} {
    set x [expr {55.84 + 2.29 * $k}]
    if {$k % 2} { via1 $x 53.5 } else { via1 $x 55.5 }
}
# OUT up to the plate where the drain strip k = 5 lies in the gap between two capm columns (x 66.4..68.4)
via2 67.29 53.5
# MSW: strips at x 76.04 .. 77.96 (pitch 0.48), y 52.5..62.5: 0, 2, 4 VDDA, 1, 3 S6. Gate pads alternate
# below (fingers 1, 3) and above (2, 4); a met1 loop round the right side joins them (ENB).
set xsw 77.0
device MSW $c_msw $xsw $ym
rect m1 76.135 52.065 78.60 52.295
rect m1 76.615 62.705 78.60 62.935
rect m1 78.34 52.065 78.60 62.935
foreach x {76.04 77.0 77.96} { via1 $x 62.3 }
foreach x {76.52 77.48} { via1 $x 55.5 }
# an n-tap over M6 and MSW (their diffusion is over 15 um from the mirror's ring: LU.3), on VDDA
tapbar nsd nsc 55.50 63.40 78.50 63.57
via1 66.0 63.485
vm2 66.0 62.3 63.485

# ---- MPD1 (N1) and MPD2 (NM) under the mirror ring: pfet W=1 L=0.15, gate pads on top (EN) -------------
dev_place MPD1 $c_mpd 18.0 48.1 p 1 0.15 top
dev_place MPD2 $c_mpd 19.3 48.1 p 1 0.15 top
rect m1 17.22 48.625 19.445 48.855
# EN down from the pads to the EN line at y 42.6
rect m1 17.22 42.6 17.48 48.855
via1 17.35 42.6
# sources VDDA (45.8), drains N1 (45.2) and NM (44.6)
hm2 45.8 17.78 40.1
hm2 45.2 14.0 18.22
hm2 44.6 19.52 38.0
strip_to MPD1 s 45.8
strip_to MPD2 s 45.8
strip_to MPD1 d 45.2
strip_to MPD2 d 44.6
# VDDA up to the mirror ring
via1 20.5 45.8
rect m1 20.37 45.8 20.63 50.60

# ======================================================================================================
# Lower band: input pair and cascodes in a p-tap ring (VSSA)
# ======================================================================================================
# Pair unit (lvt W=8 L=1): diffusion x -0.79..0.79, y -4.155..3.845; strips x -+(0.53..0.76); pad on top,
# x -0.48..0.48, y 4.005..4.235. Cascode unit (lvt W=8 L=0.5): strips x -+(0.28..0.51), pad x -0.23..0.23.
# Row 1: MC1 dummy M1 M2 M2 M1 dummy MC2; row 2: MC1 dummy M2 M1 M1 M2 dummy MC2 (ABBA over BAAB).
# MC1 and MC2 are each two W=8 units, one at each end of each row, beside their side's pair units.
# Row 2 is row 1's cell flipped top to bottom (the current still flows from the left strip to the right), so
# that both rows' gate pads face one channel between them. There INN runs on met1 under a wide INP met2
# strip, and the OUT plate above sees INP, never INN: a capacitance from INN (the summing node X) to OUT lies
# across Cf and carries the auto-zero level into the output (4.5 fF, with INN drawn on met2 under the plate,
# moved the offset by 0.6 mV).
set xpu {21.0 23.0 25.0 27.0 29.0 31.0}
set xc1 19.1; set xc2 32.9
set prow(1) {DA1 M1A M2A M2B M1B DA2}
set prow(2) {DB1 M2C M1C M1D M2D DB2}
set yr(1) 12.0; set yr(2) 21.4
set ych 16.7
foreach r {1 2} {
    set y $yr($r)
    if {$r == 1} { set pad top; set turn 0; set sg 1 } else { set pad bottom; set turn v; set sg -1 }
    foreach name $prow($r) x $xpu { dev_place $name $c_pair $x $y n 8 1 $pad $turn }
    dev_place MC1$r $c_casc $xc1 $y n 8 0.5 $pad $turn
    dev_place MC2$r $c_casc $xc2 $y n 8 0.5 $pad $turn
    # tracks over the row, measured from the row's pad side: TAIL 3.3, D1 1.8, D2 0.3 on the far side of the
    # centre, N1 (left) / NM (right) 1.2 on the near side
    set yt [expr {$y-$sg*3.3}]; set yd1 [expr {$y-$sg*1.8}]; set yd2 [expr {$y-$sg*0.3}]; set yn [expr {$y+$sg*1.2}]
    foreach name $prow($r) {
        strip_to $name s $yt
        set kind [string range $name 0 1]
        set x $D($name,px); set py $D($name,py)
        if {$kind eq "M1"} {
            strip_to $name d $yd1
            via1 $x $py h
        } elseif {$kind eq "M2"} {
            strip_to $name d $yd2
            rect m1 [expr {$x-0.13}] [expr {min($py,$ych)-0.13}] [expr {$x+0.13}] [expr {max($py,$ych)+0.13}]
        } else {
            # dummy: gate tied to its left strip; both strips TAIL
            strip_to $name d $yt
            if {$r == 1} {
                rect m1 [expr {$x-0.76}] [expr {$y+3.70}] [expr {$x-0.30}] [expr {$y+4.235}]
            } else {
                rect m1 [expr {$x-0.76}] [expr {$y-4.235}] [expr {$x-0.30}] [expr {$y-3.70}]
            }
        }
    }
    strip_to MC1$r s $yd1
    strip_to MC1$r d $yn
    strip_to MC2$r s $yd2
    strip_to MC2$r d $yn
    # TAIL, D1 and D2 1.2 wide and INP over the rest of the units (below): the plate sees almost no INN gate
    hm2 $yt [expr {$r == 1 ? 13.3 : 16.3}] [expr {$r == 1 ? 40.855 : 31.645}] 1.2
    hm2 $yd1 17.0 33.3 1.2
    hm2 $yd2 18.6 34.8 1.2
    hm2 $yn [expr {$r == 1 ? 15.6 : 14.0}] $D(MC1$r,xd)
    hm2 $yn $D(MC2$r,xd) [expr {$r == 1 ? 36.2 : 38.0}]
}
# the channel: INN (met1) joins the M2 pads of both rows; INP (met2 strip) over it joins the M1 pads and runs
# to the left edge; the cascode pads of the two rows are joined across it (VC).
rect m1 22.87 [expr {$ych-0.13}] 29.13 [expr {$ych+0.13}]
rect m2 16.84 15.96 32.50 17.56
rect m2 20.00 12.60 32.00 20.80
hm2 $ych 0.3 17.0
foreach x [list $xc1 $xc2] { rect m1 [expr {$x-0.13}] 16.005 [expr {$x+0.13}] 17.395 }
# VC: MC1 left to its link (17.7), MC2 right on met2 to its link (35.5); both links up to the VC line over
# row 2 (26.2), which runs out to the right
rect m1 17.57 [expr {$ych-0.13}] [expr {$xc1+0.13}] [expr {$ych+0.13}]
via1 $xc2 $ych h
hm2 $ych $xc2 35.5
hm2 26.2 17.7 39.4
# side links (met1) joining the rows: left N1 15.6, TAIL 16.3, D1 17.0, VC 17.7; right D2 34.8, VC 35.5,
# NM 36.2
foreach {x ya yb} [list 15.6 13.2 20.2  16.3 8.7 24.7  17.0 10.2 23.2  17.7 $ych 26.2 \
                        34.8 11.7 21.7  35.5 $ych 26.2  36.2 13.2 20.2] {
    if {$x != 17.7} { via1 $x $ya }
    via1 $x $yb
    vm1 $x $ya $yb
}
ring psd psc 14.80 7.20 36.90 27.30

# ---- tail (MT1..MT4) and sink (M7, six units) row: nfet W=4 L=2, gate bar VBNF -------------------------
# Unit: diffusion x -1.29..1.29, y -2.155..1.845; strips x -+(1.03..1.26); pad x -0.98..0.98, y 2.005..2.235.
set yt0 4.0
set tnames {MT1 MT2 MT3 MT4 M7A M7B M7C M7D M7E M7F}
set i 0
foreach name $tnames {
    dev_place $name $c_unitn [expr {19.5 + 3.0 * $i}] $yt0 n 4 2 top
    incr i
}
rect m1 18.52 6.005 47.93 6.235
# tracks: VSSA 5.2 (sources, to the left edge and on to the timer), TAIL 3.7, OUT 2.5
hm2 5.2 0.3 84.5
hm2 3.7 13.3 $D(MT4,xd)
hm2 2.5 $D(M7A,xd) $D(M7F,xd)
foreach name $tnames {
    strip_to $name s 5.2
    if {[string match MT* $name]} { strip_to $name d 3.7 } else { strip_to $name d 2.5 }
}
# OUT up to the plate in the gap between capm columns 1 and 2 (x 43.8..45.8)
via2 45.15 2.5
# TAIL from the pair's row-1 track down to this row
via1 13.3 3.7; via1 13.3 8.7
vm1 13.3 3.7 8.7
# VSSA: the track up to the pair's ring
via1 16.0 5.2
rect m1 15.87 5.2 16.13 7.30

# ---- cascode-bias branch: MCB (VC diode on TAIL), MBN (PB sink on VBNF), and MBD, MBP, MPD3 ----------
# MCB lvt W=0.42 L=4, pad on top: drain and gate VC, source TAIL (the row-1 TAIL track).
dev_place MCB $c_mcb 43.0 10.0 n 0.42 4 top
strip_to MCB s 8.7
rect m1 44.90 9.90 45.26 10.445
# VC from the pair's right side (39.4) down to MCB's pad and to MBP's line
via1 39.4 26.2; via1 39.4 23.2
rect m1 39.27 10.215 41.10 10.445
rect m1 39.27 10.215 39.53 26.36
# MBN nfet W=1 L=2, pad below (VBNF): drain PB up to the island, source to a p-tap.
dev_place MBN $c_mbn 43.0 14.0 n 1 2 bottom
rect m1 47.67 6.005 47.93 13.495
rect m1 43.90 13.265 47.93 13.495
rect m1 [expr {$D(MBN,xs)-0.115}] 14.5 [expr {$D(MBN,xs)+0.115}] 15.70
tapbar psd psc 41.40 15.60 42.90 15.77
# the tap joined with metal to the pair's ring (VSSA): met2 over the NM and VC links
via1 42.5 15.685 h
via1 36.815 15.685 h
hm2 15.685 36.815 42.5
# island (n-well): MBD (PB diode), MBP (VC), lvt W=2 L=2, and MPD3 (PB pull-up, EN), pads below
rect nwell 39.90 19.30 48.60 25.00
dev_place MBD $c_mbd 42.0 21.0 p 2 2 bottom
dev_place MBP $c_mbd 45.0 21.0 p 2 2 bottom
dev_place MPD3 $c_mpdb 47.5 21.0 p 1 0.15 bottom
rect m1 41.02 19.745 45.98 19.975
# PB: MBN's drain straight up to the bar; MBD's drain down to the bar (diode) and up to the PB line
rect m1 [expr {$D(MBN,xd)-0.115}] 14.60 [expr {$D(MBN,xd)+0.115}] 19.90
rect m1 [expr {$D(MBD,xd)-0.115}] 19.90 [expr {$D(MBD,xd)+0.115}] 20.30
# lines above the island: VDDA 22.6, VC 23.2, PB 23.8; n-tap 24.5
hm2 22.6 40.1 50.3
hm2 23.2 39.4 $D(MBP,xd)
hm2 23.8 $D(MBD,xd) $D(MPD3,xd)
foreach name {MBD MBP MPD3} { strip_to $name s 22.6 }
strip_to MBP d 23.2
strip_to MBD d 23.8
strip_to MPD3 d 23.8
tapbar nsd nsc 40.60 24.50 47.80 24.67
rect m1 39.97 24.47 40.60 24.70
# VDDA down from the SP row's line (45.8) to the island and on to the timer
via1 40.1 45.8; via1 40.1 22.6
rect m1 39.97 22.6 40.23 45.8
# EN (42.6) down to MPD3's pad
via1 48.3 42.6
rect m1 48.17 20.245 48.43 42.6
rect m1 $D(MPD3,px) 20.245 48.43 20.475
# NM from the pair's right side up to MPD2's line and the mirror's gate bar
via1 38.0 20.2; via1 38.0 44.6; via1 38.0 50.17
vm1 38.0 20.2 50.17
vm2 38.0 50.17 51.36
via1 38.0 51.36 h
# N1 from the pair's left side up to MPD1's line, the N1 line (41.9) and the mirror's N1 track
via1 14.0 20.2; via1 14.0 41.9; via1 14.0 45.2; via1 14.0 50.17
vm1 14.0 20.2 50.17
vm2 14.0 50.17 52.7

# ======================================================================================================
# VBN hold and start-up timer (under the array's columns 2 and 3, lower half)
# ======================================================================================================
# ---- MRF1, MRF2: PMOS lvt W=0.42 L=20 in series from VBN to VBNF, gates VSSA, in an n-well (VDDA) ----------
# Unit: diffusion x -10.29..10.29, y -0.39..0.03; strips x -+(10.03..10.26); gate pad y 0.235..0.465,
# x -9.98..9.98. The joint between the units runs 0.14 clear of the pads' ends. The n-well joins the timer's
# above it (its n-tap at y 13.1).
rect nwell 50.30 2.00 71.75 9.60
set i 0
foreach name {MRF1 MRF2} {
    dev_place $name $c_lrp 61.0 [expr {3.0 + 1.4 * $i}] p 0.42 20 top
    incr i
}
# RF1: the right strips joined
rect m1 71.12 2.70 71.38 4.40
# gates joined (VSSA), and down to the p-tap along the bottom
rect m1 60.87 0.20 61.13 4.865
# VBN: MRF1's left strip down to the VBN line (1.6); VBNF: MRF2's left strip out to the left, joining the
# VBNF line (4.0, through x 50.0) and the tail's gate bar (through x 47.8)
strip_to MRF1 s 1.6
via1 50.0 4.0
rect m1 49.87 4.05 50.97 4.40
rect m1 49.87 3.84 50.13 8.73
rect m1 47.67 8.47 50.13 8.73

# ---- MSTC (D) and MLU (LOWB): lvt PMOS W=0.42 L=20, gates ENB, sources VDDA; n-well with the timer's PMOS --
rect nwell 50.30 9.60 89.80 21.50
dev_place MSTC $c_lrp 61.0 10.5 p 0.42 20 top
dev_place MLU $c_lrp 61.0 12.0 p 0.42 20 top
rect m1 50.17 10.11 50.43 22.60
rect m1 50.17 10.11 50.97 10.53
rect m1 50.17 11.61 50.97 12.03
via1 50.3 22.6
via1 50.3 21.0
# gates (ENB) joined at the middle and down to the ENB line (8.2)
via1 61.0 8.2
rect m1 60.87 8.04 61.13 12.465
tapbar nsd nsc 51.00 13.10 72.30 13.27
rect m1 50.17 13.07 51.00 13.30
rect m1 72.30 13.07 72.43 13.30
strip_to MSTC d 10.3
strip_to MLU d 11.82

# ---- timer NMOS row (pads up): MLD MND1 MHT MSTR MSTR2 MIDN, with links between the two line sets --------
# Lines below the row: VBN 1.6, LOWB 2.2, ST 2.8, D 3.4, VBNF 4.0, VSSA 5.2; above it: ENB 8.2, ST 8.9,
# VBNF 9.6, D 10.3, LOWB 11.82.
dev_place MLD  $c_mld  74.4 6.5 n 0.84 0.5 top
dev_place MND1 $c_n1   76.4 6.5 n 1 0.15 top
dev_place MHT  $c_n1l  77.6 6.5 n 1 0.15 top
dev_place MSTR $c_nmin 79.5 6.5 n 0.42 0.15 top
dev_place MSTR2 $c_nmin 80.7 6.5 n 0.42 0.15 top
dev_place MIDN $c_midn 82.9 6.5 n 0.42 1 top
hm2 1.6 50.855 77.82
hm2 2.2 73.4 74.795
hm2 2.8 78.6 83.545
hm2 3.4 79.72 81.6
hm2 4.0 50.0 77.38
hm2 8.2 61.0 96.0
hm2 8.9 77.6 82.0
hm2 9.6 74.4 75.5
hm2 10.3 71.145 84.0
hm2 11.82 71.145 80.7
foreach {name s d g} {MLD 5.2 2.2 9.6  MND1 5.2 1.6 8.2  MHT 4.0 1.6 8.9  MSTR 5.2 3.4 8.2
                      MSTR2 5.2 3.4 11.82  MIDN 5.2 2.8 10.3} {
    strip_to $name s $s
    strip_to $name d $d
    pad_to $name $g
}
foreach {x ya yb} {73.4 2.2 11.82  75.5 4.0 9.6  78.6 2.8 8.9  81.6 3.4 10.3} {
    via1 $x $ya; via1 $x $yb
    vm1 $x $ya $yb
}
# ---- timer PMOS: MIDP (ST, pad below on D) and MCD, MCD2 (the timer capacitors, gate D, the rest VDDA) --
dev_place MIDP $c_midp 80.0 14.5 p 0.84 1 bottom
dev_place MCD $c_mcd 86.0 17.0 p 6.5 6.5 bottom
pad_to MIDP 10.3
pad_to MCD 10.3 84.0
strip_to MIDP s 21.0
strip_to MIDP d 16.0
hm2 16.0 $D(MIDP,xd) 82.0
via1 82.0 16.0; via1 82.0 8.9
vm1 82.0 8.9 16.0
strip_to MCD s 21.0
strip_to MCD d 21.0
# MCD2 (W=L=4.9), the second timer capacitor, in the free n-well left of MIDP: gate pad down to D (10.3),
# strips up to VDDA (21.0)
dev_place MCD2 $c_mcd2 74.0 17.0 p 4.9 4.9 bottom
pad_to MCD2 10.3
strip_to MCD2 s 21.0
strip_to MCD2 d 21.0
hm2 21.0 50.3 89.9
# an n-tap over MCD (its far strip is over 15 um from the MSTC/MLU tap: LU.3), joining its VDDA strips
tapbar nsd nsc 82.40 21.10 89.60 21.27
# VSSA: a p-tap along the bottom, up to the VSSA line (5.2) and on to the corner's (7.3)
tapbar psd psc 50.50 0.20 84.60 0.37
via1 84.5 5.2; via1 84.5 7.3
rect m1 84.37 0.20 84.63 7.46
# VBN port: the VBN line down to the cell's bottom edge
vm2 52.0 0.26 1.6

# ======================================================================================================
# Free corner (x > 90.7, y < 39.5): S1, S2, the AZE and ENB gates, RAZ, Rz; met3 links up and down
# ======================================================================================================
# NMOS row (pads up, diffusions from y 8.0): MS1N MS2N MNA1 MNA2 MIAN MIEN. PMOS row (pads below,
# diffusions up to y 19.5): MS1P MS2P MPA1 MPA2 MIAP MIEP. Lines below the NMOS row: NS 3.1, NA 3.7,
# OUT 4.3, AZEB 4.9, NX 5.5, AZE 6.1, ENB 6.7, VSSA 7.3; gate lines between the rows: AZE 13.0, AZEB 13.6,
# AZ 14.2, EN 14.8; lines above the PMOS row: VDDA 20.2, ENB 20.8, AZE 21.4, AZEB 22.0, OUT 22.6, NA 23.2,
# NS 23.8. Links on met3 at x 92.0 (NA), 92.8 (NS), 93.6 (OUT), 94.4 (AZEB), 95.2 (AZE), 96.0 (ENB).
foreach {name cell x W L} {MS1N c_ms1n 98.0 4 0.15  MS2N c_n1 99.6 1 0.15  MNA1 c_nmin 101.7 0.42 0.15
                           MNA2 c_nmin 103.0 0.42 0.15  MIAN c_nmin 104.5 0.42 0.15  MIEN c_nmin 106.0 0.42 0.15} {
    dev_place $name [set $cell] $x [expr {8.0 + $W/2.0 + 0.155}] n $W $L top
}
foreach {name cell x W L} {MS2P c_ms2p 100.5 2 0.15  MPA1 c_mpa 101.7 0.42 0.15  MPA2 c_mpa 103.0 0.42 0.15
                           MIAP c_miap 104.5 1.26 0.35  MIEP c_miep 106.0 0.84 0.15} {
    dev_place $name [set $cell] $x [expr {19.5 - $W/2.0 - 0.18}] p $W $L bottom
}
# MS1P: lvt W=16 L=1 as 4 fingers of 4: strips at x -2.58 -1.29 0 1.29 2.58 (0, 2, 4 NS; 1, 3 NA), y 15.5..19.5,
# left of MS2P; a pad below each finger (x -+0.645, -+1.935, half-width 0.48), joined by a bar (AZEB).
set xs1p 96.5
device MS1P $c_ms1p $xs1p 17.32
rect m1 [expr {$xs1p-2.415}] 15.065 [expr {$xs1p+2.415}] 15.295
set D(MS1P,px) $xs1p; set D(MS1P,py) 15.18
foreach k {0 1 2 3 4} {
    set x [expr {$xs1p - 2.58 + 1.29 * $k}]
    rect m1 [expr {$x-0.115}] 19.40 [expr {$x+0.115}] [expr {$k % 2 ? 23.2 : 23.8}]
    via1 $x [expr {$k % 2 ? 23.2 : 23.8}]
}

rect nwell 93.00 14.90 107.30 25.00
foreach {name s d g} {MS1N 3.1 3.7 13.0  MS2N 3.7 4.3 13.6  MNA1 5.5 4.9 14.2  MNA2 7.3 5.5 14.8
                      MIAN 7.3 6.1 13.6  MIEN 7.3 6.7 14.8
                      MS2P 23.2 22.6 13.0  MPA1 20.2 22.0 14.2  MPA2 20.2 22.0 14.8
                      MIAP 20.2 21.4 13.6  MIEP 20.2 20.8 14.8} {
    strip_to $name s $s
    strip_to $name d $d
    pad_to $name $g
}
pad_to MS1P 13.6
# lines
foreach {y x0 x1} {3.1 92.8 97.78  3.7 92.0 99.38  4.3 89.8 99.82  4.9 94.4 101.92  5.5 101.48 103.22
                   6.1 95.2 104.72  6.7 96.0 106.22  7.3 84.5 106.8
                   13.0 95.2 100.5  13.6 94.4 104.5  14.2 101.7 117.1  14.8 99.0 117.1
                   20.2 89.9 106.8  20.8 96.0 106.22  21.4 95.2 104.82  22.0 94.4 103.22  22.6 93.6 100.72
                   23.2 92.0 100.28  23.8 92.8 99.48} {
    hm2 $y $x0 $x1
}
# met3 links
foreach {x ys} {92.0 {3.7 23.2}  92.8 {3.1 23.8 32.0}  93.6 {4.3 22.6}  94.4 {4.9 13.6 22.0}
                95.2 {6.1 13.0 21.4}  96.0 {6.7 8.2 20.8 39.4}} {
    foreach y $ys { via2 $x $y }
    set y0 [lindex $ys 0]; set y1 [lindex $ys end]
    if {$x == 92.0} { set y0 0.75 }
    rect m3 [expr {$x-0.15}] [expr {$y0-0.165}] [expr {$x+0.15}] [expr {$y1+0.165}]
}
# OUT to the plate beside the last capm column (x 89.0..90.66)
via2 89.8 4.3
# VSSA: p-tap under the NMOS row; VDDA: n-tap over the PMOS row; both to their lines at x 106.8
tapbar psd psc 97.00 2.30 106.40 2.47
rect m1 106.40 2.27 106.93 2.50
via1 106.8 7.3
rect m1 106.67 2.27 106.93 7.46
tapbar nsd nsc 97.00 24.40 106.40 24.57
rect m1 106.40 24.37 106.93 24.60
via1 106.8 20.2
rect m1 106.67 20.04 106.93 24.60
# VDDA from the timer's line (21.0) down to this corner's (20.2)
via1 89.9 21.0; via1 89.9 20.2
vm1 89.9 20.2 21.0
# ENB up to its line under the arrays (41.2); EN down from its line (42.6) to the gate line (14.8)
vm2 96.0 39.4 41.2
vm2 99.0 38.0 42.6
via2 99.0 38.0; via2 99.0 14.8
rect m3 98.85 14.635 99.15 38.165
# ---- RAZ (N1 to NS) and Rz (N1 to NC): res_high_po 0.35 wide, bodies 3 and 4 long, upright ------------
# Contact heads (met1, 0.25 wide) at -+(1.445..3.55) (RAZ) and -+(1.945..4.05) (Rz) from the centre.
device RAZ $c_raz 100.5 33.6
device RZ $c_rz 104.0 33.6
# NS from its met3 link to RAZ's lower head
hm2 32.0 92.8 100.5
via1 100.5 32.0
# N1: its line (41.9) down at x 97.5 to y 36.7, to RAZ's upper head and Rz's lower head
vm2 97.5 36.7 41.9
hm2 36.7 97.5 102.5
via1 100.5 36.7
rect m1 100.375 36.0 100.625 36.86
via1 102.5 36.7
rect m1 102.37 29.87 102.63 36.86
rect m1 102.37 29.87 104.125 30.13
# NC: from the riser down to Rz's upper head
vm2 104.0 38.0 38.6
via1 104.0 38.0
rect m1 103.875 37.40 104.125 38.16

# ======================================================================================================
# Lines under the arrays from the left part to the corner: ENB 41.2, N1 41.9, EN 42.6
# ======================================================================================================
hm2 41.2 78.47 96.0
hm2 41.9 14.0 97.5
hm2 42.6 17.35 99.0
via1 78.47 41.2
rect m1 78.34 41.04 78.60 52.30

# ---- ports (on metal, where no contact lies under the label) --------------------------------------------
port_label VDDA 0.25 62.3 metal2 1
port_label VSSA 0.25 5.2 metal2 2
port_label INP 0.25 16.7 metal2 3
port_label INN 26.0 16.7 metal1 4
port_label OUT 44.8 22.7 metal3 5
port_label VBN 52.0 0.25 metal2 6
port_label EN 117.0 14.8 metal2 7
port_label AZ 117.0 14.2 metal2 8

gds write $out/rotaz_ota.gds
puts "rotaz_ota: wrote $out/rotaz_ota.gds"
quit -noprompt
