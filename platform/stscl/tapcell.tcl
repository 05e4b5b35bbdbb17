# Taps of the stscl platform: tapvpwrvgnd_1 in aligned columns (every row at the same x), so a
# double-height cell has a window of pitch - 0.46 um in both its rows (checkerboard taps leave
# only distance - 0.46) and every point of a window is within pitch/2 of a tap (LU.2, 15 um);
# both ends of every row are tapped too.  The pitch (um) is stscl_tap_pitch or
# $STSCL_TAP_PITCH, which stscl/flow/taps.py derives from the cells used and checks cell by cell
# for LU.2; without either, it is derived here the same way (the widest unplaced cell plus a
# tap, on the site grid).  The bias cells are placed first (FIRM, R0 double rows, spread over
# the core on a grid); a column they cover gives way to taps flush against both their sides.  Also sourced by stscl/flow/tcl/openroad.tcl
# (which sets stscl_preplace to {inst x y ...} in DBU; here the grid is computed).
set block [ord::get_db_block]
if {![info exists stscl_preplace]} {
    set biases {}
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] eq "scl_replica_bias"} { lappend biases $inst }
    }
    set stscl_preplace {}
    set n [llength $biases]
    if {$n} {
        set core [$block getCoreArea]
        set row_h 2720; set site 460
        set bw [[[lindex $biases 0] getMaster] getWidth]
        set cw [$core dx]; set ch [$core dy]
        set rows2 [expr {int($ch / (2 * $row_h))}]
        # as square as the core, but never more columns than bias cells fit side by side
        # (the same grid as stscl/flow/pnr.py bias_sites)
        set ncol [expr {max(1, min(int(round(sqrt($n * double($cw) / $ch))), int($cw / ($bw + 2 * $site))))}]
        set nrow [expr {int(ceil(double($n) / $ncol))}]
        if {$nrow > $rows2} { error "stscl: $n bias cells do not fit in $rows2 double rows" }
        for {set k 0} {$k < $n} {incr k} {
            set i [expr {$k % $ncol}]; set j [expr {$k / $ncol}]
            set x [expr {($i + 0.5) * $cw / $ncol - $bw / 2.0}]
            set x [expr {max(0, min(round($x / $site), round(($cw - $bw) / double($site)) - 1)) * $site}]
            set r [expr {min($rows2 - 1, int(($j + 0.5) * $rows2 / $nrow))}]
            lappend stscl_preplace [[lindex $biases $k] getName] [expr {int([$core xMin] + $x)}] \
                [expr {[$core yMin] + $r * 2 * $row_h}]
        }
    }
}
foreach {n x y} $stscl_preplace {
    set i [$block findInst $n]
    $i setOrient R0
    $i setLocation $x $y
    $i setPlacementStatus FIRM
}
set tap_master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
set tap_w [$tap_master getWidth]
set site_w [[[lindex [$block getRows] 0] getSite] getWidth]
if {[info exists stscl_tap_pitch]} {
    set pitch [expr {round($stscl_tap_pitch * 1000)}]
} elseif {[info exists ::env(STSCL_TAP_PITCH)] && $::env(STSCL_TAP_PITCH) ne ""} {
    set pitch [expr {round($::env(STSCL_TAP_PITCH) * 1000)}]
} else {
    set widest 0
    foreach inst [$block getInsts] {
        if {![$inst isPlaced] && [[$inst getMaster] isCore]} {
            set widest [expr {max($widest, [[$inst getMaster] getWidth])}]
        }
    }
    set pitch [expr {int(ceil(double($widest + $tap_w) / $site_w)) * $site_w}]
}
if {$pitch % $site_w} { error "stscl: tap pitch [expr {$pitch / 1000.0}] um is not a whole number of sites" }
puts [format "STSCL_TAP_PITCH %.2f" [expr {$pitch / 1000.0}]]
set core [$block getCoreArea]
set cols {}
for {set x [$core xMin]} {$x + $tap_w <= [$core xMax]} {incr x $pitch} { lappend cols $x }
lappend cols [expr {[$core xMax] - $tap_w}]
set placed {}
foreach inst [$block getInsts] {
    if {[$inst isPlaced]} { lappend placed [$inst getBBox] }
}
set ntap 0
foreach row [$block getRows] {
    # the single-height rows (the double-height site's rows lie over them)
    if {[[$row getSite] getHeight] != [$tap_master getHeight]} { continue }
    set rb [$row getBBox]
    set xs $cols
    set blocks {}
    foreach b $placed {
        if {[$b yMin] < [$rb yMax] && [$b yMax] > [$rb yMin]} {
            lappend blocks $b
            lappend xs [expr {[$b xMin] - $tap_w}] [$b xMax]
        }
    }
    set last -1
    foreach x [lsort -integer -unique $xs] {
        if {$x < [$rb xMin] || $x + $tap_w > [$rb xMax] || $x < $last} { continue }
        set free 1
        foreach b $blocks {
            if {$x < [$b xMax] && $x + $tap_w > [$b xMin]} { set free 0; break }
        }
        if {!$free} { continue }
        set t [odb::dbInst_create $block $tap_master "TAP_$ntap"]
        $t setOrient [$row getOrient]
        $t setLocation $x [$rb yMin]
        $t setPlacementStatus LOCKED
        incr ntap
        set last [expr {$x + $tap_w}]
    }
}
puts "STSCL_TAPS $ntap"
