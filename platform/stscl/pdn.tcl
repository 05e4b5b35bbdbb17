# Power of the stscl platform: the 1.0 V STSCL supply VPWR/VGND (never hd's 1.8 V domain).
# met1 follow-pins on the cells' rails, met4 stripes (pitch half the core width, 20..50 um),
# block power pins on met4.  The caller runs pdngen (ORFS scripts/pdn.tcl; stscl/flow/tcl/openroad.tcl).
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
set core [[ord::get_db_block] getCoreArea]
set m4_pitch [expr {max(20.0, min(50.0, [$core dx] / 2000.0))}]
define_pdn_grid -name core -pins {met4}
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch [format %.2f $m4_pitch] -offset 5.0 -extend_to_core_ring
add_pdn_connect -grid core -layers {met1 met4}
