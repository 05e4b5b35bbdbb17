# Magic: the cells' LEF without -hide (real li1/met1 obstructions), one file per
# cell (stscl/flow/views.py writes the `set` preamble): cells ({name folder ...}),
# lef_dir (where the LEF files go).
foreach {c dir} $cells {
    addpath $dir
    load $c
    select top cell
    lef write $lef_dir/$c.lef
}
puts MAGIC_DONE
