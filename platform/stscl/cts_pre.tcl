# Before ORFS's CTS (sourced as PRE_CTS_TCL): the clock's tree is the library's own, built by
# `make synth` (stscl/synth/fanout.py: the clock port's cmos2scl repeated, one per group of
# flip-flops).  TritonCTS would buffer the CMOS clock net with hd clock buffers (1.8 V cells; the
# net is dont_touch, so it stops with ODB-0372), so the clocks are taken out for the CTS step and
# read back from the same SDC after it (cts_post.tcl).
set stscl_clocks [llength [all_clocks]]
if {$stscl_clocks} {
    foreach clk [all_clocks] { delete_clock $clk }
}
puts "stscl: CTS left to the library's own tree ($stscl_clocks clocks out of the CTS step)"
