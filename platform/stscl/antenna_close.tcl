# After ORFS's global routing (sourced as POST_GLOBAL_ROUTE_TCL), and by antenna_drt.tcl after
# detailed routing: every antenna diode the repair placed turned to its row's orientation, then
# dont_touch back on every net antenna_open.tcl opened and on every net of a cell of this library
# (dont_touch.tcl).
# OpenROAD's repair_antennas placed every diode of ORFS's gcd MX in an R0 single-height row (the
# double-height row of our cells at the same y is MX): upside down in its row, its n-well over the
# row's p-well (5 diodes: KLayout nwell.2a/nwell.1/hvtp.1/psdm.2, Magic diff/tap.9, LVS failed on
# the three port nets that had one).  A diode is symmetric left to right, so it is turned to its
# single-height row's orientation at the same place.
proc stscl_orient_diodes {} {
    set block [ord::get_db_block]
    # rows by site height and y: the double-height rows of our cells (unithddbl) start at the same
    # y as a single-height row (unithd) with their own orientation
    set rows {}
    foreach row [$block getRows] {
        dict set rows "[[$row getSite] getHeight] [lindex [$row getOrigin] 1]" [$row getOrient]
    }
    set turned 0
    set n 0
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getType] ne "CORE_ANTENNACELL"} continue
        incr n
        set loc [$inst getLocation]
        set y [lindex $loc 1]
        set key "[[$inst getMaster] getHeight] $y"
        if {![dict exists $rows $key]} { error "stscl: antenna diode [$inst getName] at $loc stands on no row" }
        set want [dict get $rows $key]
        if {[$inst getOrient] ne $want} {
            $inst setOrient $want
            $inst setLocation [lindex $loc 0] $y
            incr turned
        }
    }
    puts "stscl: $n antenna diodes in the block, $turned turned to their row's orientation"
    return $turned
}
proc stscl_close {} {
    # every net antenna_open.tcl opened, then dont_touch.tcl's (which also holds the nets a diode joined)
    if {[info exists ::stscl_opened]} {
        set block [ord::get_db_block]
        foreach name $::stscl_opened {
            set net [$block findNet $name]
            if {$net ne "NULL"} { $net setDoNotTouch 1 }
        }
        puts "stscl: dont_touch back on the [llength $::stscl_opened] nets opened"
        unset ::stscl_opened
    }
}
stscl_orient_diodes
stscl_close
source [file join [file dirname [info script]] dont_touch.tcl]
