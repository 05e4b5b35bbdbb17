# After ORFS's CTS (sourced as POST_CTS_TCL): the constraints read back (cts_pre.tcl took the
# clocks out), so every later step and the written 4_cts.sdc time the design with its clock.
read_sdc $::env(RESULTS_DIR)/3_place.sdc
puts "stscl: constraints read back after CTS ([llength [all_clocks]] clocks)"
