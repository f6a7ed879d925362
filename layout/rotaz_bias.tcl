# ROTAZ bias layout
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rotaz_bias.tcl
# (from the project's root; `make layout` runs it) writes build/layout/rotaz_bias.gds.

set out build/layout
file mkdir $out
drc off
snap internal
load rotaz_bias -silent
box 0 0 0 0

# ---- helpers (coordinates in um; the cell's origin is its lower-left corner) ----------------------------
proc um {v} { return [format %.3fum $v] }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
# A generated device cell, placed with its origin at x y (the generators draw each device centred on its
# origin, but a device with gate contacts on one side only is off-centre in y: see each unit's comment).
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
# A tap ring with one divider: tap, li and met1 (0.03 wider each side, met1.4) run all round, 0.17 wide, as
# the generators draw their guard rings. The contacts (licon, mcon) stop 0.34 short of every corner and
# junction, so that tap, li and met1 reach past each contact's end (licon.7 0.12, li.5 0.08, met1.5 0.06)
# and no two contact stripes meet. x0 y0 x1 y1: the ring's outer edge; xdiv: the divider's left edge.
proc ring {tap ctype x0 y0 x1 y1 xdiv} {
    set w 0.17; set c 0.34
    set xa [expr {$x0+$w}]; set xb [expr {$x1-$w}]; set ya [expr {$y0+$w}]; set yb [expr {$y1-$w}]
    set xd [expr {$xdiv+$w}]
    foreach {a b e f} [list $x0 $y0 $x1 $ya  $x0 $yb $x1 $y1  $x0 $y0 $xa $y1  $xb $y0 $x1 $y1 \
                            $xdiv $y0 $xd $y1] {
        rect $tap $a $b $e $f
        rect li $a $b $e $f
        rect m1 [expr {$a-0.03}] [expr {$b-0.03}] [expr {$e+0.03}] [expr {$f+0.03}]
    }
    foreach {a b e f} [list \
            [expr {$x0+$c}] $y0 [expr {$xdiv-$c+$w}] $ya  [expr {$xd+$c-$w}] $y0 [expr {$x1-$c}] $ya \
            [expr {$x0+$c}] $yb [expr {$xdiv-$c+$w}] $y1  [expr {$xd+$c-$w}] $yb [expr {$x1-$c}] $y1 \
            $x0 [expr {$y0+$c}] $xa [expr {$y1-$c}]  $xb [expr {$y0+$c}] $x1 [expr {$y1-$c}] \
            $xdiv [expr {$y0+$c}] $xd [expr {$y1-$c}]] {
        rect $ctype $a $b $e $f
        rect mcon $a $b $e $f
    }
}
# A port: a label on metal in this (the top) cell, numbered in the schematic's port order.
proc port_label {name x y layer index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}
# Left (source) and right (drain) strip of a W=4 L=2 unit: x +-(1.03..1.26) from its origin.
proc lstrip {x} { return [expr {$x - 1.145}] }
proc rstrip {x} { return [expr {$x + 1.145}] }

# ---- device cells: each size once, so that repeated units are instances of one cell ---------------------
# Magic's generators take w per finger. The matched units have gate contacts on one side only (top for the
# NMOS row, bottom for the PMOS row), so that their source and drain strips run free to the other side;
# the small devices have theirs on top, and their sources run down to the ring.
set unit_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 2 nf 1 guard 0 topc 1 botc 0]
set unit_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 4 l 2 nf 1 guard 0 topc 0 botc 1]
# MD, W = 8 as two fingers of 4 on one shared drain: X carries half the junction of a single 8 um strip.
set md    [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 2 guard 0 topc 1 botc 0]
set n_su  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 1 botc 0]
set n_off [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 guard 0 topc 1 botc 0]
set n_inv [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
set p_x   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0]
set p_off [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.5 nf 1 guard 0 topc 1 botc 0]
set p_inv [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0]
# R1: the 0.69 um res_high_po cell (Magic extracts it as sky130_fd_pr__res_high_po_0p69, l = the body, 18).
set r1    [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 18 guard 0]
set c1    [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 8 l 8]
select clear

# ---- NMOS block (y 0.3 to 7.92): the matched row and R1 in a p-tap ring (VSSA) --------------------------
# W=4 L=2 unit, gate contacts on top: diffusion y -2.155..1.845 from its origin, gate bar y 2.005..2.235.
# Row: dummy, M2A, M2B, M1, M2C, M2D, dummy at a 3.3 um pitch. M1 sits on the row's axis with two units of
# M2 on either side (M2's centroid is M1's); the dummies give the end units the inner units' neighbours.
# Every unit has its source on the left strip and its drain on the right: one orientation for all.
set pitch 3.3
set yn 5.0
set xn {}
for {set i 0} {$i < 7} {incr i} { lappend xn [expr {2.46 + $pitch * $i}] }
foreach name {DN1 M2A M2B M1 M2C M2D DN2} x $xn { device $name $unit_n $x $yn }
set axis [lindex $xn 3]
# R1 lies along the row beneath it, centred on the axis, 0.9 um below the row's diffusion (poly.9 asks
# 0.48): its left end is VSSA, its right end NR.
device R1 $r1 $axis 1.6 90
# The ring's divider at x 24.25 closes a ring round the matched row and R1 alone; the start-up and
# pull-off devices sit in the right part.
ring psd psc 0.30 0.30 35.37 7.92 24.25

# NR (met1): the sources of M2A..M2D down to a line between the row and R1, and on to R1's right end.
foreach i {1 2 4 5} {
    set x [lstrip [lindex $xn $i]]
    rect m1 [expr {$x-0.115}] 2.35 [expr {$x+0.115}] 2.85
}
rect m1 [expr {[lstrip [lindex $xn 1]]-0.115}] 2.35 22.30 2.60
rect m1 21.90 1.80 22.30 2.60
# R1's left end to the ring.
rect m1 0.40 1.40 1.50 1.80
# Gate line (VBN, met1, at the height of the gate bars) from M2A to M2D; M1's drain joins it (the diode).
rect m1 [expr {[lindex $xn 1]-0.98}] 7.005 [expr {[lindex $xn 5]+0.98}] 7.235
rect m1 [expr {[rstrip $axis]-0.115}] 6.80 [expr {[rstrip $axis]+0.115}] 7.10
# Dummies: gate tied to the left strip; both strips go to VSSA on the bus below.
foreach i {0 6} {
    set x [lindex $xn $i]
    rect m1 [expr {$x-1.26}] 6.80 [expr {$x-0.70}] 7.235
}
# VSSA bus (met2): the ring's left side, the dummies, M1's source, the divider.
rect m2 0.10 3.90 24.50 4.30
foreach x [list 0.385 [lstrip [lindex $xn 0]] [rstrip [lindex $xn 0]] [lstrip $axis] \
               [lstrip [lindex $xn 6]] [rstrip [lindex $xn 6]] 24.335] {
    via1 $x 4.10
}
# The three met2 lines over the row (VSSA, VBN, VPB) run over every unit, so that each unit has the same
# metal above its channel.
# VPB bus (met2): the drains of M2A..M2D, running on to MSEN's drain in the right part.
rect m2 0.75 5.75 28.975 6.15
foreach i {1 2 4 5} { via1 [rstrip [lindex $xn $i]] 5.95 }
# VBN riser (met3) on the axis: from the gate line up to the PMOS row, with met2 to MD's gate and met3
# under the row to MNOFF's drain.
via1 $axis 7.12 h
via2 $axis 7.12 h
rect m3 [expr {$axis-0.15}] 2.10 [expr {$axis+0.15}] 12.80
via2 $axis 5.32 h
rect m2 0.75 5.19 26.06 5.45
rect m3 [expr {$axis-0.15}] 2.10 32.07 2.40

# ---- NMOS right part: start-up (MD, MS, MSEN) and EN pull-off (MNOFF, MNI) ------------------------------
# MD: strips at x -0.79 (VSSA), 0 (X), +0.79 (VSSA), y -2.155..1.845; a gate pad per finger on top.
set xmd 25.90; set ymd 3.20
device MD $md $xmd $ymd
foreach dx {-0.79 0.79} {
    rect m1 [expr {$xmd+$dx-0.115}] 0.40 [expr {$xmd+$dx+0.115}] [expr {$ymd-2.155}]
}
rect m1 [expr {$xmd-0.625}] [expr {$ymd+2.005}] [expr {$xmd+0.625}] [expr {$ymd+2.235}]
via1 $xmd [expr {$ymd+2.12}] h
via1 $xmd 2.93
# MS (gate X, drain NSU, source VSSA) below MSEN (gate EN, source NSU, drain VPB). Small unit: strips at
# x +-(0.53..0.76), y -0.365..0.055; gate pad x +-0.48, y 0.215..0.445.
set xs 28.20; set yms 2.60; set ymsen 4.40
device MS $n_su $xs $yms
device MSEN $n_su $xs $ymsen
rect m1 [expr {$xs+0.53}] 0.40 [expr {$xs+0.76}] [expr {$yms+0.055}]
# NSU: both left strips, widened to the left and joined there, 0.19 um clear of MS's gate pad.
rect m1 [expr {$xs-0.90}] [expr {$yms-0.365}] [expr {$xs-0.53}] [expr {$yms+0.055}]
rect m1 [expr {$xs-0.90}] [expr {$ymsen-0.365}] [expr {$xs-0.53}] [expr {$ymsen+0.055}]
rect m1 [expr {$xs-0.90}] [expr {$yms-0.365}] [expr {$xs-0.67}] [expr {$ymsen+0.055}]
# X (met2) from MD's drain to MS's gate, and left to the X riser.
via1 $xs [expr {$yms+0.33}] h
rect m2 23.50 2.80 [expr {$xs+0.16}] 3.06
# VPB down to MSEN's drain.
via1 [expr {$xs+0.645}] [expr {$ymsen-0.155}]
rect m2 [expr {$xs+0.515}] [expr {$ymsen-0.155}] [expr {$xs+0.775}] 5.95
# EN (met1): MSEN's gate pad out to the right, on to MNI's gate pad (a step higher, clear of MNI's source).
rect m1 [expr {$xs+0.48}] [expr {$ymsen+0.215}] 30.16 [expr {$ymsen+0.445}]
# MNOFF (gate ENB, drain VBN, source VSSA) below MNI (gate EN, drain ENB, source VSSA).
set xoff 31.52; set yoff 2.60
device MNOFF $n_off $xoff $yoff
rect m1 [expr {$xoff-0.51}] 0.40 [expr {$xoff-0.28}] [expr {$yoff+0.345}]
via1 [expr {$xoff+0.395}] 2.30
via2 [expr {$xoff+0.395}] 2.30 v
rect m3 [expr {$xoff+0.23}] 2.10 [expr {$xoff+0.55}] 2.47
set xni 31.30; set yni 4.60
device MNI $n_inv $xni $yni
# MNI's source joins MNOFF's source, round the left of MNOFF's gate pad.
rect m1 30.50 [expr {$yni-0.365}] [expr {$xni-0.105}] [expr {$yni+0.055}]
rect m1 30.50 2.60 30.73 [expr {$yni+0.055}]
rect m1 30.50 2.60 [expr {$xoff-0.28}] [expr {$yoff+0.345}]
rect m1 29.60 [expr {$yni+0.215}] [expr {$xni+0.145}] [expr {$yni+0.445}]
via1 30.00 [expr {$yni+0.33}] h
# ENB (met2): MNOFF's gate and MNI's drain, up to MPI's drain.
via1 $xoff [expr {$yoff+0.62}] h
via1 [expr {$xni+0.22}] [expr {$yni-0.155}]
rect m2 [expr {$xoff-0.13}] [expr {$yoff+0.62}] [expr {$xoff+0.13}] 10.82

# ---- PMOS block (y 8.82 to 14.75): the mirror in an n-well with an n-tap ring (VDDA) --------------------
# W=4 L=2 lvt unit, gate contacts at the bottom: diffusion y -1.82..2.18, gate bar y -2.255..-2.025.
# Row: dummy, M3a, M4a, M4b, M3b, dummy, centred on the NMOS row's axis: M3 and M4 each have one unit on
# either side of it (common centroid, ABBA).
set yp 11.65
set xp {}
for {set i 0} {$i < 6} {incr i} { lappend xp [expr {$axis - 2.5 * $pitch + $pitch * $i}] }
foreach name {DP1 M3A M4A M4B M3B DP2} x $xp { device $name $unit_p $x $yp }
# One n-well over all PMOS (the generators' own wells would leave 0.36 um gaps; nwell.2a asks 1.27).
rect nwell 0.12 8.82 35.55 14.75
ring nsd nsc 0.30 9.00 35.37 14.57 24.25
# Gate line (VPB, met1) from M3a to M3b's drain; the drains of M3a and M3b (units 1 and 4) join it.
rect m1 [expr {[lindex $xp 1]-0.98}] 9.395 [expr {[rstrip [lindex $xp 4]]+0.115}] 9.625
foreach i {1 4} {
    set x [rstrip [lindex $xp $i]]
    rect m1 [expr {$x-0.115}] 9.45 [expr {$x+0.115}] 9.85
}
# Dummies: gate tied to the left strip.
foreach i {0 5} {
    set x [lindex $xp $i]
    rect m1 [expr {$x-1.26}] 9.395 [expr {$x-0.76}] 9.85
}
# VDDA bus (met2): the ring's left side, the divider, every source and the dummies' drains.
rect m2 0.10 10.10 24.50 10.50
set vdda_x [list 0.385 24.335 [rstrip [lindex $xp 0]] [rstrip [lindex $xp 5]]]
foreach x $xp { lappend vdda_x [lstrip $x] }
foreach x $vdda_x { via1 $x 10.30 }
# VBN bus (met2): the drains of M4a and M4b, met3 riser from the NMOS block; symmetric about the axis, so
# that it covers both M4 units alike (and neither M3 unit).
set xe [expr {[rstrip [lindex $xp 3]]+0.16}]
rect m2 [expr {2*$axis-$xe}] 12.40 $xe 12.80
foreach i {2 3} { via1 [rstrip [lindex $xp $i]] 12.60 }
via2 $axis 12.60 h
# VPB riser (met3) at M3a: NMOS VPB bus to the PMOS gate line; then met2 along the gate line to MPOFF.
set xv [lindex $xp 1]
via2 $xv 5.95 h
rect m3 [expr {$xv-0.15}] 5.80 [expr {$xv+0.15}] 9.66
via1 $xv 9.51 h
via2 $xv 9.51 h
rect m2 [expr {$xv-0.16}] 9.38 29.375 9.64

# ---- PMOS right part: MPX, MPOFF, MPI (all gates EN) -----------------------------------------------------
set yq 11.0
set xpx 26.20; set xpoff 28.85; set xpi 31.30
device MPX $p_x $xpx $yq
device MPOFF $p_off $xpoff $yq
device MPI $p_inv $xpi $yq
# Sources (left strips) down to the ring.
rect m1 [expr {$xpx-0.51}] 9.10 [expr {$xpx-0.28}] [expr {$yq+0.03}]
rect m1 [expr {$xpoff-0.51}] 9.10 [expr {$xpoff-0.28}] [expr {$yq+0.32}]
rect m1 [expr {$xpi-0.335}] 9.10 [expr {$xpi-0.105}] [expr {$yq+0.24}]
# EN (met1) over the three gate pads, and met2 down to the NMOS part's EN.
rect m1 [expr {$xpx-0.23}] [expr {$yq+0.235}] [expr {$xpx+0.23}] [expr {$yq+0.755}]
rect m1 [expr {$xpx-0.23}] [expr {$yq+0.525}] [expr {$xpi+0.145}] [expr {$yq+0.755}]
via1 30.00 [expr {$yq+0.64}] h
rect m2 29.87 [expr {$yni+0.33}] 30.13 [expr {$yq+0.64}]
# Drains (met2): X from MPX to the X riser, VPB to MPOFF, ENB from MPI.
via1 [expr {$xpx+0.395}] [expr {$yq-0.18}]
rect m2 23.50 [expr {$yq-0.31}] [expr {$xpx+0.525}] [expr {$yq-0.05}]
via1 [expr {$xpoff+0.395}] [expr {$yq-0.18}]
rect m2 [expr {$xpoff+0.265}] 9.51 [expr {$xpoff+0.525}] [expr {$yq-0.18}]
via1 [expr {$xpi+0.22}] [expr {$yq-0.18}]
rect m2 [expr {$xoff-0.13}] [expr {$yq-0.31}] [expr {$xpi+0.35}] [expr {$yq-0.05}]

# ---- C1 (MIM 8 x 8) over the right parts: top plate X, bottom plate VDDA ---------------------------------
# Generator cell: met3 bottom plate x -4.93..4.93, y -4.2..4.2; capm x -4.73..3.27, y -4..4; met4 top plate
# x -4.535..3.075; the bottom plate comes up to a met4 strip at x 4.43..4.91. Only met1 and met2 run under it.
# The bottom plate's substrate capacitance lands on VDDA, a supply, and the top plate on X.
set xc 30.03; set yc 7.95
device C1 $c1 $xc $yc
# X riser (met3), at least 1.2 um clear of the bottom plate (capm.2b) and 1.34 um of the capm (capm.11): the
# met2 of MD's and MPX's drains reach it, and the top plate's met4 is pulled out over it.
set xx 23.65
via2 $xx 2.93 h
via2 $xx [expr {$yq-0.18}] h
rect m3 [expr {$xx-0.15}] 2.78 [expr {$xx+0.15}] [expr {$yq-0.02}]
via3 $xx $yc
rect m4 [expr {$xx-0.165}] [expr {$yc-0.8}] [expr {$xc-4.4}] [expr {$yc+0.8}]
# VDDA: the bottom plate down to met2 beside the capm (0.2 um clear; capm.8 asks 0.1) and on to the ring's
# right side.
foreach y {9.8 10.5 11.2} {
    via2 33.64 $y v
    rect m2 33.50 [expr {$y-0.13}] 35.45 [expr {$y+0.13}]
    via1 35.285 $y h
}

# ---- ports (met2/met3, where no contact lies under the label) -------------------------------------------
port_label VDDA 5.00 10.30 metal2 1
port_label VSSA 5.00 4.10 metal2 2
port_label EN 30.00 8.40 metal2 3
port_label VBN $axis 8.40 metal3 4

gds write $out/rotaz_bias.gds
puts "rotaz_bias: wrote $out/rotaz_bias.gds"
quit -noprompt
