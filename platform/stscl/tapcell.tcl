# Taps of the stscl platform.  scl_replica_bias (39.56 um) does not fit between checkerboard
# taps 22.08 um apart, so the bias cells are placed first (FIRM, R0 double rows, spread over
# the core on a grid) and the taps go around them.  Also sourced by stscl/flow/tcl/openroad.tcl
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
        set ncol [expr {max(1, int(round(sqrt($n * double($cw) / $ch))))}]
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
set tap_distance [expr {[info exists ::env(STSCL_TAP_DISTANCE)] ? $::env(STSCL_TAP_DISTANCE) : $tap_distance}]
# the tap also closes every row at both ends (-endcap_master): the first interior column sits one
# tap distance in, and an n-diff near the core edge was 15.3 um from it (Magic LU.2, synth_alu)
tapcell -distance $tap_distance -tapcell_master $::env(TAP_CELL_NAME) -endcap_master $::env(TAP_CELL_NAME)
