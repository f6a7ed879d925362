# Clock gate beside the clock pin

# Sourced once the clock tree is built (POST_CTS_TCL): the tree builder moves the gate toward its flops.
# The host drives the net from pin clk to the gate at 10 MHz in power-down too, so it is kept short; the
# gate's output is gated, so the longer way to the tree's root costs only while EN is high.
set block [ord::get_db_block]
set pin [[$block findBTerm clk] getBBox]
set core [$block getCoreArea]
set gate [$block findInst u_cg]
set w [[$gate getMaster] getWidth]
set h [[$gate getMaster] getHeight]
# the core's nearest point to the pin,
set x [expr {([$pin xMin] + [$pin xMax] - $w) / 2}]
set y [expr {([$pin yMin] + [$pin yMax] - $h) / 2}]
set x [expr {min(max($x, [$core xMin]), [$core xMax] - $w)}]
set y [expr {min(max($y, [$core yMin]), [$core yMax] - $h)}]
$gate setLocation $x $y
# then the nearest free site.
detailed_placement
set at [$gate getLocation]
utl::info FLW 900 "clock gate u_cg placed at ([lindex $at 0], [lindex $at 1]) beside pin clk"
estimate_parasitics -placement
