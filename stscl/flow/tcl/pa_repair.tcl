# Pin access.  Some li1 pins of the library offer the detailed router a single,
# tight access window (see reports/block.md); whether an mcon fits depends on
# where the routing tracks fall over the cell.  The detailed router's own pin access
# (openroad.tcl) names every pin without an access point; stscl/flow/pnr.py then re-runs the
# placement with those instances mirrored or moved ($moves: {inst flip sites ...}, applied
# here), until every pin has one.
set block [ord::get_db_block]
set flipd {R0 MY MY R0 MX R180 R180 MX}
foreach {n flip dx} $moves {
    set i [$block findInst $n]
    if {$flip} { $i setOrient [dict get $flipd [$i getOrient]] }
    set loc [$i getLocation]
    $i setLocation [expr {[lindex $loc 0] + $dx * 460}] [lindex $loc 1]
}
if {[llength $moves]} { detailed_placement }
