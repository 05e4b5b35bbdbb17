# Pin access.  Some li1 pins of the library offer the detailed router a single,
# tight access window (see reports/block.md); whether an mcon fits depends on
# where the routing tracks fall over the cell.  stscl/flow/pnr.py re-runs the
# placement with the instances whose pins had no access point mirrored or moved
# ($moves: {inst flip sites ...}, sourced by openroad.tcl), until every pin has one.
set block [ord::get_db_block]
set flipd {R0 MY MY R0 MX R180 R180 MX}
foreach {n flip dx} $moves {
    set i [$block findInst $n]
    if {$flip} { $i setOrient [dict get $flipd [$i getOrient]] }
    set loc [$i getLocation]
    $i setLocation [expr {[lindex $loc 0] + $dx * 460}] [lindex $loc 1]
}
if {[llength $moves]} { detailed_placement }
set_routing_layers -signal met1-met4
utl::teeStringBegin
catch {pin_access} e
set s [utl::teeStringEnd]
set f [lsort -unique [regexp -all -inline {No access point for \S+} $s]]
puts "PA_FAILS [llength $f] [lmap x $f {lindex $x end}]"
if {[llength $f]} { puts PA_RETRY; exit 0 }
