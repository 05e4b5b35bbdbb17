# affixbuffer-cells — STSCL standard cells for SKY130

Subthreshold source-coupled logic (STSCL) cells after Tajalli, Alioto and Leblebici,
"Improving Power-Delay Performance of Ultra-Low-Power Subthreshold SCL Circuits",
IEEE TCAS-II 2009 (see `../shared/references/README.md`), generated in Python for
sky130A and made to abut `sky130_fd_sc_hd` on 2.72 µm rows (0.46 µm site, shared
0.48 µm met1 rails, li1 pins, the kit's tap and fill cells).

## Set-up on a fresh machine

Needs `$PDK_ROOT` (with `sky130A`) and magic, netgen, klayout, ngspice on `PATH`.

```
make            # installs the Python deps (pyproject.toml) and builds every cell into build/
make test       # the whole check (what CI runs: .ci/run)
```

`make test-quick` runs the tests without the `slow` marker, for edits.

## Layout of the project

| path | what |
|---|---|
| `stscl/rules.py` | the one rule table: every sky130 value, under its rule name, cited |
| `stscl/celltable.py` | every cell described once: topology (BDD pairs) and sizes |
| `stscl/geom.py`, `stscl/mag.py` | rectangles, a cell under construction, the Magic `.mag` writer |
| `stscl/prims.py`, `stscl/frame.py` | device/contact primitives; the double-height row frame (rails, well stubs, implant bands) |
| `stscl/layout_scl.py` | the STSCL generator |
| `stscl/tools.py` | Magic / KLayout / netgen drivers |
| `stscl/context.py` | neighbour arrangements: between tap cells, abutment array |
| `stscl/build.py` | `python -m stscl.build [CELL…]`: .mag → Magic DRC, extraction, GDS, LEF → KLayout DRC → netgen LVS |
| `cdl/` | hand-written CDL: the LVS references (never generated from the layout) |
| `tests/` | pytest; inputs we write in `tests/cases/`, files from elsewhere in `tests/fixtures/` |

Generated views (GDS, LEF, extracted netlists, logs) go to `build/` and are never committed.

## Pins

Differential pairs are `A_P/A_N`, `B_P/B_N`, `S_P/S_N`, `X_P/X_N` (the `_N` suffix is the
complementary rail of a pair, not an active-low signal as elsewhere in sky130). `VBN` and `VBP`
are li1 signal pins driven by `scl_replica_bias`; they never touch a rail. `VPWR`/`VGND` are the
met1 rails, `VNB` the nfet body (pwell). There is no `VPB`: each pfet load sits in its own
n-well island with its bulk tied to its drain (an output), and the well stubs at the cell edges
are tapped to VPWR inside the cell.

## Cells are double height

The cells use `SITE unithddbl` (VGND–VPWR–VGND, 5.44 µm) as the kit's isolated-well cells do:
load islands straddle the VPWR rail, ≥ 1.27 µm (nwell.2a) from every other well, which a
single-height cell cannot guarantee next to a copy of itself flipped across VGND
(`../shared/notes/sky130-row-facts.md`, §3).
