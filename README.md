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
Further targets (after `make`): `make views` (Liberty from ngspice on the extracted cells +
Verilog models), `make block` (the OpenROAD block, reports/block.md), `make block-big`
(200-gate bias-distribution block, outside CI), `make ring` (ring-oscillator macros,
measurements and reports/datasheet.md, ~20 min).
The committed Liberty must equal the regenerated one character for character: the build
sorts the capacitors of each extracted netlist and rounds them to 3 significant digits
(Magic writes them in hash order and moves their 5th digit between runs, which moved the 4th
digit of some table entries), and ngspice runs single-threaded.
Characterisation takes ~15 min on 2 cores: ngspice runs one thread per deck (its default of
two threads oversubscribed the two workers, up to 5x slower), transient decks use the KLU
solver, every deck loads a cut-down copy of the kit's corner section (only the four FETs the
cells and the hd comparison cells use; same results to the last digit, 0.4 s instead of 8 s
to load), and the step limit is a quarter of the fastest edge, checked after each run
(`stscl/characterize/charlib.py`).
`python3 -m stscl.build scl_mux2` rebuilds one cell (progress and DRC/LVS counts printed; every
failed check is a `FAIL <cell>: <check>: … (<report>)` line and exit status 1; an unknown cell, a
missing tool or `$PDK_ROOT` one `error:` line and status 2);
`python3 -m stscl.views.library` merges the LEF, checks the library abutment array and rewrites
`reports/cells.md`.

## Layout of the project

One package, one room per stage; tests are grouped the same way (`tests/<room>/`).

```
stscl/
  tech/         rules.py     the one rule table: every sky130 value under its rule name, cited; GRID, snap, ceil_to
                oppoint.py   the one operating point: VDD, IREF/ISS, VSW, temperature, corners, corner names
                paths.py     project folders and kit files ($PDK_ROOT; KitError when it is wrong)
  cells/        celltable.py every cell once: BDD pairs, sizes, nearest hd cell; ring-only variants; circuits
                logic.py     the one evaluator of cell functions; unateness, sensitising states, Liberty `when`
                hd.py        the nearest sky130_fd_sc_hd cells (area, netlist) read from the kit
  layout/       geom.py, mag.py   rectangles, ports, instances, labels; the Magic .mag writer (with `use`)
                prims.py, frame.py, pins.py, route.py   devices/contacts, the double-height row frame,
                             pins on met1 tracks, the cell-internal li1/met1 router
                scl/         the one STSCL generator: plan.py (a Plan dataclass) -> place.py -> draw.py
                circuits/    bias cell and converters (context, device groups, bias.py, converters.py)
  build.py      python -m stscl.build [CELL...]: the one pipeline for cells, macros and damaged copies:
                .mag -> Magic views -> Magic DRC (taps, array) -> KLayout DRC -> netgen LVS; fails loudly
  verify/       tools.py (Magic/KLayout/netgen drivers), context.py (tap and abutment arrangements),
                lefcheck.py, pinaccess.py, xorcheck.py (no kit copy), damage.py (planted faults)
  characterize/ spice.py (ngspice runner), design.py (schematic benches -> reports/circuit.md),
                netlists.py, arcs.py, liberty.py, charlib.py (Liberty from the extracted cells),
                pexcheck.py (post-extraction logic check), cellbench.py (ours vs hd), libparse.py
  views/        library.py (library LEF, library abutment array, reports/cells.md), verilog.py (models)
  flow/         block.py (generated blocks), run.py, pnr.py (OpenROAD), timing.py (OpenSTA),
                signoff.py (Magic/KLayout DRC, LVS, bias reach), postroute.py (ngspice), report.py,
                sta.py (OpenSTA reads the Liberty), tcl/*.tcl (every Tcl script of the flow)
  macros/       ring.py, ringpins.py, capcell.py (ring oscillators and load capacitors),
                ringsim.py (measurements), datasheet.py, pngplot.py
cdl/            hand-written CDL: the LVS references (never generated from the layout)
views/          committed LEF, Liberty (tt, ss) and Verilog; compared with the regenerated ones by the tests
reports/        cells.md, circuit.md, block.md, datasheet.md (written by the tools), unmet.md (by hand)
tests/          pytest by room; inputs we write in tests/cases/, files from elsewhere in tests/fixtures/
```

Generated views (GDS, extracted netlists, logs, routed blocks) go to `build/` and are never
committed. Plots are written with `stscl/macros/pngplot.py` (numpy + zlib) because matplotlib
is not installed here.

## One operating point

`stscl/tech/oppoint.py` holds VDD = 1.0 V, IREF = ISS = 10 nA, VSW = 200 mV, 25 °C and the
corners tt and ss.  It also holds IREF_BIAS_MIN, the lowest IREF at which the replica bias keeps
its swing at those corners (2.5 nA for the first-release bias cell, checked by
`tests/macros/test_ringgain.py`); the ring macros never bias a tail unit below it. Every bench, the Liberty header (`tt_025C_1v00`), the post-extraction check,
the block flow, the ring measurements and the datasheet read them there; the characterisation
functions take them as parameters so other corners can be run.

## Adding a gate

A new STSCL gate is one row of `_LOGIC` in `stscl/cells/celltable.py` (name, function on the P
rails, inputs, BDD pairs, nearest hd cell) and one hand-written CDL each for the plain and the
SFB x1 cell in `cdl/`. The layout, LEF, Liberty, Verilog, benches, datasheet rows and the block
read the table. `tests/cells/` checks a row alone (the BDD computes the function, the CDL has the
table's pins); `make` and `make views` do the rest. `scl_and3` and `scl_maj3` were added this way.

Latches and flip-flops are rows too (`seq`, `clock` and `output` name their roles, as CharLib's
pin roles; `function` is the state taken).  `scl_dlatch` is one mux BDD: the CLK pair at the
bottom, the D pair on its CLK-high side and, on its CLK-low side, a pair gated by the cell's own
outputs Q, oriented to hold (`celltable.latch_pairs`); the generator routes a gate on a core's
output to that output.  `scl_dff` and `scl_dffr` are two such cores (master M with the CLK rails
swapped, slave Q): the connected parts of the pair list (`logic.cores`).  The generator draws
each core as a section, as it draws a one-core cell, abuts the sections in one row pair and routes
the cell together, the nets of several sections (CLK, M, VBN, VBP) on met2 bars
(`stscl/layout/scl/sections.py`).  `scl_dffr` has a synchronous reset (a RESET pair in the
master's track branch: one pair level, in the master only; D & !RESET is taken at the rising
edge).  Their Liberty comes from the sequential procedure (`stscl/characterize/sequential.py`:
clock-to-Q tables, one deck per clock slew; `seqsearch.py`: setup/hold/min pulse width by a
k-section search on a 10 % clock-to-Q push-out, from a bracket of ± (clock-to-Q + data ramp)
whose far end is checked against the tables, to 8 ns; settling windows short first, checked
and rerun long when Q has not settled) and their post-extraction check clocks a vector sequence
in against the Verilog model (`pexcheck.seq_check`; a latch drawn with its hold pair's gates
swapped fails it, `tests/verify/test_damage.py`).  One clock-to-Q arc per latch / flip-flop is
re-simulated against the committed tables (`charlib.resimulate_seq`, within 10 %), and the
datasheet rows come from one clocked bench for ours and the hd cells (`cellbench.seq_bench`;
`python -m stscl.macros.datasheet seq` prints them alone).  The wake block clocks a register
stage (scl_dff, scl_dffr, scl_dlatch on a CMOS clock): its schematic and post-route checks apply
vectors between clock edges and compare the outputs with the block's model stepped the same way
(`stscl/flow/clocked.py`).

## Unmet figures and releases

`reports/unmet.md` is the one list of every figure the project states, or an issue asks for,
that is not met yet (figure, target, measured, where measured). `.ci/run` prints it at the end
of every run. No release (git tag `v*`) is cut while it holds a row; `tests/tech/test_unmet.py`
fails if one is.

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
