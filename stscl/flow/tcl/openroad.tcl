# Place and route of a generated STSCL block with plain OpenROAD.
# stscl/flow/pnr.py writes the run's flow.tcl: a preamble of `set` lines (the
# parameters below) followed by this file; run as `openroad -exit -no_init flow.tcl`.
# Each stage prints "STAGE <name> <seconds>" for the report.
#
# Parameters: threads, tlef, hd_lef, our_lef, hd_lib, our_lib, verilog, top,
# dont_touch (nets), die_area, core_area (um boxes), extra_m1_y (nm offsets),
# preplace ({inst x y} in DBU), tap_pitch (um), platform_dir (platform/stscl: tracks,
# taps, power), density, reassign_bias (0/1), moves ({inst flip sites}), grt_adjust
# ({layer adjustment}), drt_iters, out (run folder), tcl_dir (this folder).

proc stage {name} {
    global t0
    set t [expr {[clock milliseconds] / 1000.0}]
    puts [format "STAGE %s %.1f" $name [expr {$t - $t0}]]
    set t0 $t
}
set t0 [expr {[clock milliseconds] / 1000.0}]
set_thread_count $threads

read_lef $tlef
read_lef $hd_lef
read_lef $our_lef
read_liberty $hd_lib
read_liberty $our_lib
read_verilog $verilog
link_design $top

# differential and bias nets stay as drawn: no buffers, no resizing
# (never dont_touch instances: global_connect would skip them)
set_dont_touch [get_nets $dont_touch]

initialize_floorplan -site unithd -additional_sites unithddbl \
    -die_area $die_area -core_area $core_area
# tracks, taps (bias cells pre-placed FIRM first) and power: the ORFS platform's scripts
set ::env(STSCL_EXTRA_M1_Y) $extra_m1_y
source [file join $platform_dir make_tracks.tcl]
set stscl_preplace $preplace
set stscl_tap_pitch $tap_pitch
set ::env(TAP_CELL_NAME) sky130_fd_sc_hd__tapvpwrvgnd_1
source [file join $platform_dir tapcell.tcl]
stage floorplan

source [file join $platform_dir pdn.tcl]
pdngen
stage pdn

place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 1
global_placement -density $density -pad_left 1 -pad_right 1
stage global_place

if {$reassign_bias} { source [file join $tcl_dir bias.tcl] }

detailed_placement
optimize_mirroring
check_placement -verbose
source [file join $tcl_dir pa_repair.tcl]
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
check_placement
write_db $out/place.odb
stage detailed_place

set_routing_layers -signal met1-met4
foreach {layer adjustment} $grt_adjust { set_global_routing_layer_adjustment $layer $adjustment }
global_route -congestion_iterations 50 -allow_congestion -verbose
stage global_route

# pin access runs once, inside the router: a pin without an access point ends the run here
# (PA_RETRY: stscl/flow/pnr.py moves its instance and runs the flow again, pa_repair.tcl)
utl::teeStringBegin
set drt_failed [catch {detailed_route \
    -output_drc $out/route_drc.rpt -droute_end_iter $drt_iters -verbose 1} drt_msg]
set s [utl::teeStringEnd]
set f [lsort -unique [regexp -all -inline {No access point for \S+} $s]]
puts "PA_FAILS [llength $f] [lmap x $f {lindex $x end}]"
if {[llength $f]} { puts PA_RETRY; exit 0 }
if {$drt_failed} { error $drt_msg }
stage detailed_route

set nviol [detailed_route_num_drvs]
puts "ROUTE_VIOLATIONS $nviol"
report_design_area
set block [ord::get_db_block]
set die [$block getDieArea]
puts [format "DIE_UM %.2f %.2f" [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}]]
set core [$block getCoreArea]
puts [format "CORE_UM %.2f %.2f" [expr {[$core dx] / 1000.0}] [expr {[$core dy] / 1000.0}]]

write_def $out/$top.def
write_db $out/$top.odb
write_verilog $out/${top}_route.v
write_verilog -include_pwr_gnd $out/${top}_pg.v
stage write
puts FLOW_DONE
