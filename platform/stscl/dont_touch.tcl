# Keep resizers off the STSCL nets (sourced before floorplan by ORFS as PRE_FLOORPLAN_TCL):
# every net on a pin of a cell of this library (differential pairs, VBN/VBP bias nets, the CMOS
# nets of the converters) is dont_touch, so repair_design never buffers or splits them
# (without it RSZ-0038 put 105 hd buffers into VBN/VBP, ../shared/notes).  Instances are never
# dont_touch: global_connect would then skip them and leave VPWR/VGND open.
set stscl_nets {}
foreach inst [[ord::get_db_block] getInsts] {
    set m [[$inst getMaster] getName]
    if {![regexp {^(scl_|cmos2scl$|scl2cmos$)} $m]} continue
    foreach it [$inst getITerms] {
        set net [$it getNet]
        if {$net ne "NULL" && [$net getSigType] eq "SIGNAL"} { dict set stscl_nets [$net getName] 1 }
    }
}
if {[dict size $stscl_nets]} { set_dont_touch [get_nets [dict keys $stscl_nets]] }
puts "stscl: dont_touch on [dict size $stscl_nets] nets"
