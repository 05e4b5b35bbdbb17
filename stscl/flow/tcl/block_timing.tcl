# OpenSTA timing verdict of a routed block (stscl/flow/blocktiming.py writes the `set` preamble),
# after sta_link.tcl (libs: our Liberty of the corner; verilog: the routed netlist without
# tap/fill; top; spef, or empty) and with sdc (the block's constraints).  Prints KEY value lines
# and the check-type report.
read_sdc $sdc
set_propagated_clock [all_clocks]
proc worst {delay args} {
    set p [lindex [find_timing_paths -path_delay $delay -sort_by_slack {*}$args] 0]
    if {$p eq ""} { return none }
    return [get_property $p slack]
}
set regs_ck [all_registers -clock_pins]
set regs_d [all_registers -data_pins]
if {[llength $regs_ck] && [llength $regs_d]} {
    set ff [find_timing_paths -path_delay max -from $regs_ck -to $regs_d -group_path_count 100000]
    puts "FF_PATHS [llength $ff]"
    puts "SETUP_FF [worst max -from $regs_ck -to $regs_d]"
    puts "HOLD_FF [worst min -from $regs_ck -to $regs_d]"
} else {
    puts "FF_PATHS 0"
    puts "SETUP_FF none"
    puts "HOLD_FF none"
}
puts "SETUP_ALL [worst max]"
puts "HOLD_ALL [worst min]"
# clock insertion delay (arrival at the register clock pins, the clock launched at 0) and skew
set lmin {}
set lmax {}
foreach pin $regs_ck {
    set a [get_property $pin arrival_min_rise]
    set b [get_property $pin arrival_max_rise]
    if {[string is double -strict $a] && [string is double -strict $b]} { lappend lmin $a; lappend lmax $b }
}
if {[llength $lmin]} {
    set lo [lindex [lsort -real $lmin] 0]
    set hi [lindex [lsort -real $lmax] end]
    puts "LATENCY_MIN $lo"
    puts "LATENCY_MAX $hi"
    puts "SKEW [expr {$hi - $lo}]"
} else {
    puts "LATENCY_MIN none"
    puts "LATENCY_MAX none"
    puts "SKEW none"
}
# the worst slew at a register clock pin (the clock tree's figure beside the check-type report)
set ws -1
set wp none
foreach pin $regs_ck {
    foreach q {slew_max_rise slew_max_fall} {
        set v [get_property $pin $q]
        if {[string is double -strict $v] && $v > $ws} { set ws $v; set wp [get_full_name $pin] }
    }
}
puts "CLOCK_SLEW [expr {$ws < 0 ? "none" : $ws}] $wp"
# the worst slew at any differential input pin of a cell of this library (the figure the fan-out
# trees are sized for, beside the check-type report's worst slack)
set ws -1
set wp none
foreach inst [get_cells *] {
    if {![regexp {^(scl_|cmos2scl$|scl2cmos$)} [get_property $inst ref_name]]} continue
    foreach pin [get_pins -of_objects $inst -filter "direction == input"] {
        if {![regexp {_[PN]$} [get_property $pin lib_pin_name]]} continue
        foreach q {slew_max_rise slew_max_fall} {
            set v [get_property $pin $q]
            if {[string is double -strict $v] && $v > $ws} { set ws $v; set wp [get_full_name $pin] }
        }
    }
}
puts "STSCL_SLEW [expr {$ws < 0 ? "none" : $ws}] $wp"
report_checks -path_delay max -digits 1
report_checks -path_delay min -digits 1
puts CHECKS_WORST
report_check_types -max_slew -max_capacitance -max_fanout -digits 3
puts CHECKS_VIOLATORS
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3
puts CHECKS_END
puts TIMING_DONE
exit
