"""Build a cell: .mag -> Magic (DRC, extraction, GDS, LEF) -> contexts -> KLayout DRC -> netgen LVS.

    python -m stscl.build [CELL ...]      (default: every cell the generators know)

Outputs go to build/<cell>/ (ignored by git).  A cell is built in
build/<cell>.tmp and moved into place only when every step ran, so a failed
run never leaves a GDS/LEF that looks current.
"""
from __future__ import annotations

import json
import re
import shutil
import sys
import time
from pathlib import Path

from stscl.tech import paths
from stscl.cells import celltable
from stscl.verify import context
from stscl.layout import scl as layout_scl
from stscl.layout.mag import write_mag
from stscl.verify.tools import ToolError, canonical_pex, klayout_drc, magic, MAGIC_DRC_TCL, netgen_lvs, parse_magic_drc, pdk_root

BUILD = paths.BUILD
CDL = paths.CDL

STSCL_CELLS = list(celltable.CELLS)
try:  # layouts of the non-STSCL cells (bias cell, converters), where a generator exists
    from stscl.layout import circuits as layout_circuits
    CIRCUIT_CELLS = [n for n in celltable.CIRCUITS if n in layout_circuits.GENERATORS]
except ImportError:
    layout_circuits = None
    CIRCUIT_CELLS = []
LAYOUT_CELLS = STSCL_CELLS + CIRCUIT_CELLS


def generate(name: str):
    """The layout of any cell: the STSCL template or a circuit's own generator."""
    if name in celltable.CELLS:
        return layout_scl.generate(name)
    if name in CIRCUIT_CELLS:
        return layout_circuits.GENERATORS[name](name)
    raise KeyError(f"unknown cell '{name}' (known: {', '.join(LAYOUT_CELLS)})")


def log(msg: str) -> None:
    print(msg, flush=True)


def magic_views(name: str, d: Path) -> None:
    """Extraction (LVS + R/C), GDS and LEF of one cell, in its folder."""
    magic(f"""
load {name}
select top cell
extract all
ext2spice lvs
ext2spice -o {name}_lvs.spice
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {name}_pex.spice
gds write {name}.gds
lef write {name}.lef
puts MAGIC_DONE""", d, f"{name}_views", f"{name}: Magic extraction/GDS/LEF")
    for f in (f"{name}_lvs.spice", f"{name}_pex.spice", f"{name}.gds", f"{name}.lef"):
        if not (d / f).is_file() or (d / f).stat().st_size == 0:
            raise ToolError(f"{name}: Magic wrote no {f} (log {d / (name + '_views.log')})")
    canonical_pex(d / f"{name}_pex.spice")


def magic_context_drc(name: str, top: str, places, d: Path, after: str = "") -> dict:
    """Magic drc(full) on a flattened copy of the arrangement; `after` is more
    Tcl run on the flattened copy in the same session (e.g. an extraction)."""
    out = magic(context.magic_tcl(top, places) + f"""
select top cell
flatten {top}_flat
load {top}_flat
select top cell
""" + MAGIC_DRC_TCL.replace("puts MAGIC_DONE", after + "\nputs MAGIC_DONE"), d, top,
                f"{name}: Magic drc(full) on {top}")
    res = parse_magic_drc(out)
    return {"count": res.count, "rules": res.rules, "summary": res.summary()}


def bulk_nets(spice: Path) -> list[tuple[str, str, str]]:
    """(diffusion 1, diffusion 2, bulk) of every pfet in a flat extracted netlist."""
    out = []
    for line in spice.read_text().splitlines():
        if line.startswith("X") and "pfet_01v8" in line:
            f = line.split()
            out.append((f[1], f[3], f[4]))
    return out


def build_cell(name: str) -> dict:
    if name not in LAYOUT_CELLS:
        raise KeyError(f"unknown cell '{name}' (known: {', '.join(LAYOUT_CELLS)})")
    pdk_root()
    final, d = BUILD / name, BUILD / f"{name}.tmp"
    if final.exists():
        shutil.rmtree(final)  # never leave stale views that look current
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    t, times = time.time(), {}

    def step(label):
        nonlocal t
        now = time.time()
        times[label] = round(now - t, 2)
        t = now

    cell = generate(name)
    write_mag(cell, d / f"{name}.mag")
    step("generate")
    magic_views(name, d)
    step("magic_views")
    res = {"cell": name, "sites": cell.width // 460, "rows": cell.height // 2720,
           "width_um": cell.width / 1000, "height_um": cell.height / 1000}
    res["drc_taps"] = magic_context_drc(name, f"{name}_taps", context.tap_context(name, cell.width, cell.height), d)
    step("magic_drc_taps")
    arr = context.abutment_array(name, cell.width, cell.height)
    res["drc_array"] = magic_context_drc(name, f"{name}_array", arr, d)
    step("magic_drc_array")
    gds = context.klayout_gds(f"{name}_array", arr, {name: d / f"{name}.gds"}, d / f"{name}_array.gds")
    k = klayout_drc(gds, f"{name}_array", d, f"{name}: KLayout DRC on the abutment array")
    res["klayout_array"] = {"count": k.count, "rules": k.rules, "summary": k.summary()}
    step("klayout_array")
    ref = CDL / f"{name}.cdl"
    if not ref.is_file():
        raise ToolError(f"{name}: no hand-written reference {ref}")
    lvs = netgen_lvs(d / f"{name}_lvs.spice", name, ref, name, d, f"{name}: netgen LVS")
    res["lvs"] = {"match": lvs.match, "log": str(final / lvs.log.name)}
    step("netgen_lvs")
    res["pfets"] = bulk_nets(d / f"{name}_lvs.spice")
    res["load"] = celltable.CELLS[name].load if name in celltable.CELLS else None
    res["times_s"] = times
    (d / "result.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    d.rename(final)
    return res


def result(name: str) -> dict:
    f = BUILD / name / "result.json"
    if not f.is_file():
        raise FileNotFoundError(f"{name}: not built ({f} missing): run `make` first")
    return json.loads(f.read_text())


def main(argv: list[str]) -> int:
    names = argv or LAYOUT_CELLS
    for n in names:
        if n not in LAYOUT_CELLS:  # unknown names stop here, before any work
            raise KeyError(f"unknown cell '{n}' (known: {', '.join(LAYOUT_CELLS)})")
    t0 = time.time()
    failed = []
    for i, n in enumerate(names, 1):
        log(f"[{i}/{len(names)}] {n}: building ({len(names) - i} left)")
        try:
            res = build_cell(n)
        except (ToolError, ValueError, KeyError, NotImplementedError) as e:
            log(f"[{i}/{len(names)}] {n}: FAILED: {e}")
            failed.append(n)
            continue
        log(f"[{i}/{len(names)}] {n}: {res['sites']} sites x {res['rows']} rows; Magic DRC taps "
            f"{res['drc_taps']['count']}, array {res['drc_array']['count']}; KLayout array "
            f"{res['klayout_array']['count']}; LVS {'match' if res['lvs']['match'] else 'MISMATCH'}; "
            f"times {res['times_s']}")
    log(f"built {len(names) - len(failed)}/{len(names)} cells in {time.time() - t0:.1f} s")
    if failed:
        log("failed: " + ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
