# Bias clusters (sourced by openroad.tcl after global placement when reassign_bias is set):
# reconnect every gate's VBN/VBP to the nearest scl_replica_bias.
set block [ord::get_db_block]
# bias nets are dont_touch (no buffering); lift it while the gates are re-wired
set bias_nets [get_nets -quiet {vbn_* vbp_*}]
if {[llength $bias_nets]} { unset_dont_touch $bias_nets }
set biases {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "scl_replica_bias"} {
        set bb [$inst getBBox]
        lappend biases [list [expr {([$bb xMin] + [$bb xMax]) / 2}] [expr {([$bb yMin] + [$bb yMax]) / 2}] \
            [[$inst findITerm VBN] getNet] [[$inst findITerm VBP] getNet] [$inst getName]]
    }
}
set moved 0
foreach inst [$block getInsts] {
    set m [[$inst getMaster] getName]
    if {$m eq "scl_replica_bias"} continue
    set vbn [$inst findITerm VBN]
    if {$vbn eq "NULL"} continue
    set bb [$inst getBBox]
    set cx [expr {([$bb xMin] + [$bb xMax]) / 2}]
    set cy [expr {([$bb yMin] + [$bb yMax]) / 2}]
    set best ""; set bd 1e30
    foreach b $biases {
        set d [expr {abs($cx - [lindex $b 0]) + abs($cy - [lindex $b 1])}]
        if {$d < $bd} { set bd $d; set best $b }
    }
    foreach {pin k} {VBN 2 VBP 3} {
        set it [$inst findITerm $pin]
        if {$it eq "NULL"} continue
        set want [lindex $best $k]
        if {[$it getNet] ne $want} {
            $it disconnect
            $it connect $want
            incr moved
        }
    }
}
puts "BIAS_REASSIGNED $moved"
if {[llength $bias_nets]} { set_dont_touch $bias_nets }
foreach b $biases {
    puts "BIAS_FANOUT [lindex $b 4] [[lindex $b 2] getITermCount]"
}
