# Before ORFS's global routing (sourced as PRE_GLOBAL_ROUTE_TCL): the nets are opened to the
# antenna repair that follows it (antenna_drt.tcl opens them the same way for its own repair).
# OpenROAD's repair_antennas first hops layers (jumpers, no new cell) and then connects the kit's antenna diode
# (sky130_fd_sc_hd__diode_2, the tech LEF's ANTENNACELL) to a net still over its ratio; on a
# dont_touch net that connection stops it (ODB-0373).  In this step nothing else may change the
# netlist: the incremental repair after global routing and the power recovery are off (checked
# here), so no buffer or resized cell can enter an STSCL net while it is open.  antenna_close.tcl
# puts dont_touch back after it.
# (after detailed routing ORFS has erased both variables: nothing there resizes; antenna_drt.tcl
# sets stscl_stage to drt before it sources this file)
if {!([info exists ::stscl_stage] && $::stscl_stage eq "drt")
    && ($::env(SKIP_INCREMENTAL_REPAIR) != 1 || $::env(RECOVER_POWER) != 0)} {
    error "stscl: antenna_open.tcl needs SKIP_INCREMENTAL_REPAIR=1 and RECOVER_POWER=0 (the platform's\
           config.mk): with either on, a resizer could buffer an STSCL net while dont_touch is off"
}
# the nets opened, by name, for antenna_close.tcl (the same OpenROAD process) to close again:
# dont_touch.tcl's nets and any other ORFS marked
set ::stscl_opened {}
foreach net [[ord::get_db_block] getNets] {
    if {[$net isDoNotTouch]} { $net setDoNotTouch 0; lappend ::stscl_opened [$net getName] }
}
puts "stscl: dont_touch off on [llength $::stscl_opened] nets for the antenna repair"
