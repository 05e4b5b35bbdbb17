# Magic on the routed block (stscl/flow/signoff.py writes the `set` preamble):
# cell_dirs (folders of our cells' .mag), tlef, def_file, top, drc_script (the
# drc(full) count of stscl.verify.tools, evaluated on the flattened copy), antenna_script (Magic's
# antennacheck, stscl/flow/antenna.py), full (0: the DEF read and the extraction only, no GDS, no
# DRC and no antenna check: the fault tests' extraction again).
foreach d $cell_dirs { addpath $d }
set t0 [tcl::clock::milliseconds]
lef read $tlef
def read $def_file
load $top
select top cell
expand
save $top.mag
if {$full} {
    gds write $top.gds
    puts "GDS_WRITTEN"
}
# extraction (hierarchical: cells as subcircuits)
extract do local
extract all
ext2spice lvs
ext2spice -o ${top}_lvs.spice
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o ${top}_pex.spice
puts "EXTRACTED"
# antenna check on the extraction (stscl/flow/antenna.py: MAGIC_ANTENNA_TCL)
if {$full} {
    eval $antenna_script
}
# DRC on a flattened copy (subcell-alone errors that vanish in context are not counted twice)
if {$full} {
    flatten ${top}_flat
    load ${top}_flat
    select top cell
    eval $drc_script
}
puts "MAGIC_MS [expr {[tcl::clock::milliseconds] - $t0}]"
puts MAGIC_DONE
