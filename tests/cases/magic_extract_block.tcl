# The fault tests' extraction of a routed block (tests/faults.py writes the `set` preamble:
# cell_dirs, tlef, def_file, top): the DEF read and the hierarchical LVS extraction of
# stscl/flow/tcl/magic_block.tcl, without its GDS and DRC.
foreach d $cell_dirs { addpath $d }
lef read $tlef
def read $def_file
load $top
select top cell
expand
extract do local
extract all
ext2spice lvs
ext2spice -o ${top}_lvs.spice
puts MAGIC_DONE
