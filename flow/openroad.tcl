# Place and route of a generated STSCL block with plain OpenROAD.
# Filled in by stscl/flow.py (the fields in at-signs); run as `openroad -exit -no_init flow.tcl`.
# Each stage prints "STAGE <name> <seconds>" for the report.

proc stage {name} {
    global t0
    set t [expr {[clock milliseconds] / 1000.0}]
    puts [format "STAGE %s %.1f" $name [expr {$t - $t0}]]
    set t0 $t
}
set t0 [expr {[clock milliseconds] / 1000.0}]
set_thread_count @THREADS@

read_lef @TLEF@
read_lef @HDLEF@
read_lef @OURLEF@
read_liberty @HDLIB@
read_liberty @OURLIB@
read_verilog @VERILOG@
link_design @TOP@

# differential and bias nets stay as drawn: no buffers, no resizing
# (never dont_touch instances: global_connect would skip them)
set_dont_touch [get_nets {@DONT_TOUCH@}]

initialize_floorplan -site unithd -additional_sites unithddbl \
    -die_area {@DIE@} -core_area {@CORE@}
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
@EXTRA_TRACKS@
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

@PREPLACE@

tapcell -distance @TAPDIST@ -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1
stage floorplan

# power: met1 follow-pins on the rails, met4 stripes, block pins on met4
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins {met4}
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch @M4PITCH@ -offset @M4OFFSET@ -extend_to_core_ring
add_pdn_connect -grid core -layers {met1 met4}
pdngen
stage pdn

place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 1
global_placement -density @DENSITY@ -pad_left 1 -pad_right 1
stage global_place

@POSTGPL@

detailed_placement
optimize_mirroring
check_placement -verbose
@PA_REPAIR@
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
check_placement
write_db @OUT@/place.odb
stage detailed_place

set_routing_layers -signal met1-met4
@GRT_ADJUST@
global_route -congestion_iterations 50 -allow_congestion -verbose
stage global_route

detailed_route \
    -output_drc @OUT@/route_drc.rpt -droute_end_iter @DRT_ITERS@ -verbose 1
stage detailed_route

set nviol [detailed_route_num_drvs]
puts "ROUTE_VIOLATIONS $nviol"
report_design_area
set block [ord::get_db_block]
set die [$block getDieArea]
puts [format "DIE_UM %.2f %.2f" [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}]]
set core [$block getCoreArea]
puts [format "CORE_UM %.2f %.2f" [expr {[$core dx] / 1000.0}] [expr {[$core dy] / 1000.0}]]

write_def @OUT@/@TOP@.def
write_db @OUT@/@TOP@.odb
write_verilog @OUT@/@TOP@_route.v
write_verilog -include_pwr_gnd @OUT@/@TOP@_pg.v
stage write
puts FLOW_DONE
