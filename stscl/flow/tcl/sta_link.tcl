# OpenSTA: read the Liberty files and the netlist, link, count the instances with no Liberty
# cell (UNLINKED <instance> <cell> lines, UNLINKED_COUNT), read the SPEF when there is one.
# Parameters (the `set` preamble of stscl/flow/tclscript.py): libs, verilog, top, spef ("" for none).
foreach lib $libs { read_liberty $lib }
read_verilog $verilog
link_design $top
set n 0
foreach inst [get_cells *] {
    set ref [get_property $inst ref_name]
    if {[llength [get_lib_cells -quiet */$ref]] == 0} { puts "UNLINKED [get_name $inst] $ref"; incr n }
}
puts "UNLINKED_COUNT $n"
if {$spef ne ""} { read_spef $spef }
