# Routing tracks of the stscl platform (the sky130 hd pitches); also sourced by
# stscl/flow/tcl/openroad.tcl.  Extra met1 y patterns give the tight li1 pins of the
# cells more access candidates (offsets in nm, pitch 0.34; STSCL_EXTRA_M1_Y).
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
set extra_m1 [expr {[info exists ::env(STSCL_EXTRA_M1_Y)] ? $::env(STSCL_EXTRA_M1_Y) : {85 255}}]
if {[llength $extra_m1]} {
    set tg [[ord::get_db_block] findTrackGrid [[ord::get_db_tech] findLayer met1]]
    set die_top [[[ord::get_db_block] getDieArea] yMax]
    foreach off $extra_m1 { $tg addGridPatternY $off [expr {int($die_top / 340)}] 340 }
}
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
