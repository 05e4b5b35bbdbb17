"""Build a cell or a macro: .mag -> Magic views -> Magic DRC -> KLayout DRC -> netgen LVS.

    python -m stscl.build [CELL ...]      (default: every cell the generators know)

One pipeline (:func:`pipeline`) serves the library cells (:func:`build_cell`)
and the macros (``stscl.macros.ring.build_macro``); only their steps differ:

* a cell: Magic extraction (LVS + R/C), GDS and LEF of the cell; Magic DRC of
  the cell between tap cells and in its abutment array; KLayout DRC on the
  array; LVS against the hand-written CDL (:func:`cell_steps`);
* a macro of instances: one Magic session writes GDS and LEF, flattens the
  macro, runs DRC and extracts the flat copy; KLayout DRC on the GDS; LVS of
  the flat copy (:func:`macro_steps`).

Outputs go to build/<cell>/ (ignored by git).  A target is built in
<folder>.tmp and moved into place only when every step ran, so a failed run
never leaves a GDS/LEF that looks current.  Every check that finds something
(a DRC count above 0, an LVS mismatch) is a failure (:func:`failures`):
``main`` prints one line per failure, naming the cell, the check and its
report, and exits 1; an unknown cell, a missing tool or a missing kit is one
line and exit status 2 (:func:`cli`).
"""
from __future__ import annotations

import json
import os
import multiprocessing
from concurrent.futures import ProcessPoolExecutor, as_completed
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from stscl.cells import celltable
from stscl.layout import scl as layout_scl
from stscl.layout.geom import Cell
from stscl.layout.mag import write_mag
from stscl.tech import paths
from stscl.tech.paths import KitError
from stscl.tech.rules import r
from stscl.verify import context
from stscl.verify.tools import (MAGIC_DRC_TCL, DrcResult, MissingTool, ToolError, canonical_pex, klayout_drc, magic,
                                netgen_lvs, parse_magic_drc, pdk_root, tool)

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
TOOLS = ("magic", "klayout", "netgen")


class UnknownCell(KeyError):
    def __str__(self) -> str:  # KeyError would print the message in quotes
        return str(self.args[0])


def known(name: str) -> str:
    if name not in LAYOUT_CELLS:
        raise UnknownCell(f"unknown cell '{name}' (known: {', '.join(LAYOUT_CELLS)})")
    return name


def generate(name: str) -> Cell:
    """The layout of any cell: the STSCL template or a circuit's own generator, its ports
    numbered in the cell's port order (celltable.port_order: the hand CDL's order)."""
    if name in celltable.CELLS:
        return layout_scl.generate(name).order_ports(celltable.port_order(name))
    return layout_circuits.GENERATORS[known(name)](name).order_ports(celltable.port_order(name))


def log(msg: str) -> None:
    print(msg, flush=True)


# ---------------------------------------------------------------------------
# the pipeline


@dataclass
class Run:
    """One pipeline run: the working folder, the final folder, the results so far."""
    name: str
    d: Path  # where the steps write (final.tmp)
    final: Path  # where the folder goes when every step ran
    res: dict

    def file(self, fname: str) -> str:
        """Where a file the steps write will be once the run is in place."""
        return str(self.final / fname)


Step = tuple[str, Callable[[Run], None]]  # (label for the timings, step)


def pipeline(name: str, final: Path, cells: list[Cell], steps: list[Step], info: dict | None = None) -> dict:
    """Build `name` in final.tmp: write every cell's .mag (children before their
    parent), run the steps (each adds its results), write result.json and move
    the folder to `final`.  A step that cannot run raises (ToolError and kin);
    the old views are gone by then, the new ones never moved into place."""
    d = final.with_name(final.name + ".tmp")
    for p in (final, d):
        if p.exists():
            shutil.rmtree(p)  # never leave stale views that look current
    d.mkdir(parents=True)
    run = Run(name, d, final, {"name": name, **(info or {})})
    t0 = t = time.time()
    times = {}
    for c in cells:
        write_mag(c, d / f"{c.name}.mag")
    for label, step in [("write_mag", lambda _run: None)] + steps:
        step(run)
        now = time.time()
        times[label] = round(now - t, 2)
        t = now
    run.res["times_s"] = times
    run.res["build_s"] = round(time.time() - t0, 1)
    (d / "result.json").write_text(json.dumps(run.res, indent=1, sort_keys=True))
    d.rename(final)
    return run.res


def require(d: Path, files: list[str], what: str, log_file: Path) -> None:
    """Every view a Magic session should have written is there and not empty."""
    for f in files:
        if not (d / f).is_file() or (d / f).stat().st_size == 0:
            raise ToolError(f"{what}: Magic wrote no {f} (log {log_file})")


def drc_entry(res: DrcResult, file: str) -> dict:
    return {"count": res.count, "rules": res.rules, "summary": res.summary(), "file": file}


# names of the checks in result.json, for the failure lines
CHECKS = {"drc_taps": "Magic DRC between taps", "drc_array": "Magic DRC in the abutment array",
          "klayout_array": "KLayout DRC on the abutment array", "magic_drc": "Magic DRC (flattened)",
          "klayout_drc": "KLayout DRC"}


def klayout_step(key: str, gds: Callable[[Run], Path], top: str, what: str) -> Step:
    def step(run: Run) -> None:
        k = klayout_drc(gds(run), top, run.d, f"{run.name}: {what}")
        run.res[key] = drc_entry(k, run.file(f"{top}.lyrdb"))
    return key, step


def lvs_step(layout_cell: str, ref: Path, ref_cell: str) -> Step:
    def step(run: Run) -> None:
        if not ref.is_file():
            raise ToolError(f"{run.name}: no hand-written reference {ref}")
        lvs = netgen_lvs(run.d / f"{run.name}_lvs.spice", layout_cell, ref, ref_cell, run.d, f"{run.name}: netgen LVS")
        run.res["lvs"] = {"match": lvs.match, "log": run.file(lvs.log.name), "reasons": list(lvs.reasons)}
    return "netgen_lvs", step


def failures(res: dict) -> list[str]:
    """One line per failed check of a result: the cell, the check, what it found, its report."""
    out = []
    for key, check in CHECKS.items():
        c = res.get(key)
        if c and c["count"] > 0:
            out.append(f"{res['name']}: {check}: {c['count']} errors: {c['summary']} ({c.get('file', '?')})")
    if "lvs" in res and not res["lvs"]["match"]:
        why = "; ".join(res["lvs"].get("reasons") or ["the layout does not match the reference"])
        out.append(f"{res['name']}: LVS: {why} ({res['lvs']['log']})")
    return out


# ---------------------------------------------------------------------------
# steps of a library cell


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
    require(d, [f"{name}_lvs.spice", f"{name}_pex.spice", f"{name}.gds", f"{name}.lef"],
            f"{name}: Magic extraction/GDS/LEF", d / f"{name}_views.log")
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
    return drc_entry(parse_magic_drc(out), str(d / f"{top}.log"))


def context_drc_step(key: str, top: str, places) -> Step:
    def step(run: Run) -> None:
        run.res[key] = {**magic_context_drc(run.name, top, places, run.d), "file": run.file(f"{top}.log")}
    return key, step


def bulk_nets(spice: Path) -> list[tuple[str, str, str]]:
    """(diffusion 1, diffusion 2, bulk) of every pfet in a flat extracted netlist."""
    out = []
    for line in spice.read_text().splitlines():
        if line.startswith("X") and "pfet_01v8" in line:
            f = line.split()
            out.append((f[1], f[3], f[4]))
    return out


def cell_steps(name: str, cell: Cell, ref: Path) -> list[Step]:
    arr = context.abutment_array(name, cell.width, cell.height)

    def loads(run: Run) -> None:
        run.res["pfets"] = bulk_nets(run.d / f"{name}_lvs.spice")
        run.res["load"] = celltable.CELLS[name].load if name in celltable.CELLS else None

    return [
        ("magic_views", lambda run: magic_views(name, run.d)),
        context_drc_step("drc_taps", f"{name}_taps", context.tap_context(name, cell.width, cell.height)),
        context_drc_step("drc_array", f"{name}_array", arr),
        klayout_step("klayout_array", lambda run: context.klayout_gds(
            f"{name}_array", arr, {name: run.d / f"{name}.gds"}, run.d / f"{name}_array.gds"),
            f"{name}_array", "KLayout DRC on the abutment array"),
        lvs_step(name, ref, name),
        ("loads", loads),
    ]


def build_cell(name: str, cell: Cell | None = None, folder: Path | None = None) -> dict:
    """Build a library cell into build/<name>/ (or `folder`); `cell` replaces
    the generated layout (e.g. a damaged copy for the fault tests)."""
    known(name)
    pdk_root()
    cell = cell or generate(name)
    info = {"cell": name, "sites": cell.width // r("site.w"), "rows": cell.height // r("row.h"),
            "width_um": cell.width / 1000, "height_um": cell.height / 1000}
    return pipeline(name, folder or BUILD / name, [cell], cell_steps(name, cell, CDL / f"{name}.cdl"), info)


# ---------------------------------------------------------------------------
# steps of a macro (a top cell of instances)


def macro_steps(name: str, ref: Path, ref_cell: str) -> list[Step]:
    def views(run: Run) -> None:
        d = run.d
        extract = f"""
extract all
ext2spice lvs
ext2spice -o {name}_lvs.spice
ext2spice cthresh 0
ext2spice -o {name}_pex.spice
"""
        out = magic(f"""
load {name}
select top cell
gds write {name}.gds
lef write {name}.lef -hide
flatten {name}_flat
load {name}_flat
select top cell
""" + MAGIC_DRC_TCL.replace("puts MAGIC_DONE", extract + "puts MAGIC_DONE"), d, f"{name}_magic",
            f"{name}: Magic")
        require(d, [f"{name}_lvs.spice", f"{name}_pex.spice", f"{name}.gds", f"{name}.lef"],
                f"{name}: Magic", d / f"{name}_magic.log")
        canonical_pex(d / f"{name}_pex.spice")
        run.res["magic_drc"] = drc_entry(parse_magic_drc(out), run.file(f"{name}_magic.log"))

    return [
        ("magic", views),
        klayout_step("klayout_drc", lambda run: run.d / f"{name}.gds", name, "KLayout DRC"),
        lvs_step(f"{name}_flat", ref, ref_cell),
    ]


# ---------------------------------------------------------------------------
# command line


def result(name: str) -> dict:
    f = BUILD / name / "result.json"
    if not f.is_file():
        raise FileNotFoundError(f"{name}: not built ({f} missing): run `make` first")
    return json.loads(f.read_text())


def exception_line(name: str, e: BaseException) -> str:
    """A failure line from an exception: its first line, naming the cell (the
    tool drivers' messages already name the check and the log)."""
    line = str(e).splitlines()[0] if str(e) else type(e).__name__
    return line if line.startswith(f"{name}") else f"{name}: {line}"


def need_tools() -> None:
    """The kit and every tool, before any work (KitError / MissingTool)."""
    pdk_root()
    for t in TOOLS:
        tool(t)


def cli(main: Callable[[list[str]], int], argv: list[str]) -> int:
    """Run a main: an unknown cell, a missing tool or kit is one line on stderr and status 2."""
    try:
        return main(argv)
    except (UnknownCell, KitError, MissingTool) as e:
        print(f"error: {e}", file=sys.stderr, flush=True)
        return 2


JOBS = int(os.environ.get("STSCL_JOBS", "2"))  # cells built at once (CI has 2 cores)


def _build_one(n: str) -> tuple[dict | None, list[str], str]:
    """(result, failure lines, progress text) of one cell; any error is a failure of that cell."""
    try:
        res = build_cell(n)
    except MissingTool:
        raise
    except Exception as e:  # noqa: BLE001 -- a generator or tool error fails this cell, loudly, not the run
        return None, [exception_line(n, e)], f"FAILED: {e}"
    text = (f"{res['sites']} sites x {res['rows']} rows; Magic DRC taps "
            f"{res['drc_taps']['count']}, array {res['drc_array']['count']}; KLayout array "
            f"{res['klayout_array']['count']}; LVS {'match' if res['lvs']['match'] else 'MISMATCH'}; "
            f"times {res['times_s']}")
    return res, failures(res), text


def main(argv: list[str]) -> int:
    names = [known(n) for n in argv] or LAYOUT_CELLS  # unknown names stop here, before any work
    need_tools()
    t0 = time.time()
    failed: dict[str, list[str]] = {}  # cell -> failure lines
    # processes, not threads: the layout generators and their searches are Python (one GIL)
    with ProcessPoolExecutor(max_workers=max(1, JOBS), mp_context=multiprocessing.get_context("fork")) as ex:
        futs = {}
        for n in names:
            futs[ex.submit(_build_one, n)] = n
        log(f"building {len(names)} cells, {max(1, JOBS)} at a time (STSCL_JOBS)")
        for i, f in enumerate(as_completed(futs), 1):
            n = futs[f]
            _res, fails, text = f.result()
            log(f"[{i}/{len(names)}] {n}: {text} ({len(names) - i} left)")
            if fails:
                failed[n] = fails
    log(f"built {len(names) - len(failed)}/{len(names)} cells clean in {time.time() - t0:.1f} s")
    for n in names:  # table order, whatever order they finished in
        for line in failed.get(n, []):
            log(f"FAIL {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(cli(main, sys.argv[1:]))
