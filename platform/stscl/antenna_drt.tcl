# After ORFS's detailed routing (sourced as POST_DETAIL_ROUTE_TCL; the platform sets
# SKIP_ANTENNA_REPAIR_POST_DRT so that ORFS's own loop, which routes a new diode before anything
# can turn it, does not run): the same repair as ORFS's, check_antennas, repair_antennas and
# detailed_route again at most MAX_REPAIR_ANTENNAS_ITER_DRT times, with every new diode turned
# to its row's orientation before it is routed (antenna_close.tcl); then dont_touch back.
set stscl_dir [file dirname [info script]]
set ::stscl_stage drt
source [file join $stscl_dir antenna_close.tcl]
set stscl_iter 0
while {[check_antennas] && $stscl_iter < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
    source [file join $stscl_dir antenna_open.tcl]
    repair_antennas
    stscl_orient_diodes
    detailed_route {*}$::all_args
    incr stscl_iter
    stscl_close
    source [file join $stscl_dir dont_touch.tcl]
}
puts "stscl: $stscl_iter antenna repair passes after detailed routing"
