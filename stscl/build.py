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
<folder>.tmp and replaces <folder> only when every step ran and every check
passed; a run that failed (a check that found something, or a step that could
not run) is kept as <folder>.failed for its reports, and the last good
<folder> stays as it was.  Every check that finds something (a DRC count
above 0, an LVS mismatch) is a failure (:func:`failures`): ``main`` prints one
line per failure, naming the cell, the check, the instances of the
arrangement its markers lie in, and its report, and exits 1.  The kit's files
and the tools are looked for before any work (:func:`need_tools`): an unknown
cell, a missing tool or kit file is one ``error:`` line and exit status 2
(:func:`cli`).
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

from stscl import InputError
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

from stscl.layout import circuits as layout_circuits  # the bias cell's and the converters' generators

STSCL_CELLS = list(celltable.CELLS)
CIRCUIT_CELLS = list(celltable.CIRCUITS)
LAYOUT_CELLS = list(celltable.LAYOUT_CELLS)
TOOLS = ("magic", "klayout", "netgen")


class UnknownCell(InputError, KeyError):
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
    final: Path  # where the folder goes when every check passed
    res: dict

    def file(self, fname: str) -> str:
        """A file the steps write, in the working folder (moved with it at the end: :func:`moved`)."""
        return str(self.d / fname)


def moved(value, old: Path, new: Path):
    """``value`` (a result, or any part of it) with every path under folder ``old`` put under ``new``."""
    a, b = str(old) + "/", str(new) + "/"
    if isinstance(value, str):
        return b + value[len(a):] if value.startswith(a) else value
    if isinstance(value, dict):
        return {k: moved(v, old, new) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return type(value)(moved(v, old, new) for v in value)
    return value


Step = tuple[str, Callable[[Run], None]]  # (label for the timings, step)


def pipeline(name: str, final: Path, cells: list[Cell], steps: list[Step], info: dict | None = None) -> dict:
    """Build `name` in final.tmp: write every cell's .mag (children before their
    parent), run the steps (each adds its results) and write result.json.  When
    every check passed (:func:`failures` finds none), the folder replaces `final`;
    otherwise it becomes final.failed, the result's paths name the files there, and
    the last good `final` stays untouched.  A step that cannot run raises (ToolError
    and kin): the folder becomes final.failed too, the error names its files there."""
    d = final.with_name(final.name + ".tmp")
    failed = final.with_name(final.name + ".failed")
    for p in (d, failed):
        if p.exists():
            shutil.rmtree(p)  # a failed or cut-short run before this one; `final` is kept
    d.mkdir(parents=True)
    run = Run(name, d, final, {"name": name, **(info or {})})
    t0 = t = time.time()
    times = {}
    try:
        for c in cells:
            write_mag(c, d / f"{c.name}.mag")
        for label, step in [("write_mag", lambda _run: None)] + steps:
            step(run)
            now = time.time()
            times[label] = round(now - t, 2)
            t = now
    except InputError:
        d.rename(failed)
        raise  # a missing tool or kit file: its own one line, no folder to name
    except Exception as e:
        d.rename(failed)
        text = str(e).replace(str(d) + "/", str(failed) + "/")
        raise ToolError(text) from e
    run.res["times_s"] = times
    run.res["build_s"] = round(time.time() - t0, 1)
    dest = failed if failures(run.res) else final
    res = moved(run.res, d, dest)
    (d / "result.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    if dest == final and final.exists():
        old = final.with_name(final.name + ".old")
        if old.exists():
            shutil.rmtree(old)
        final.rename(old)  # the good folder is away only between these two renames
        d.rename(final)
        shutil.rmtree(old)
    else:
        d.rename(dest)
    return res


def require(d: Path, files: list[str], what: str, log_file: Path) -> None:
    """Every view a Magic session should have written is there and not empty."""
    for f in files:
        if not (d / f).is_file() or (d / f).stat().st_size == 0:
            raise ToolError(f"{what}: Magic wrote no {f} (log {log_file})")


def drc_entry(res: DrcResult, file: str, top: str = "", places=None) -> dict:
    """A DRC result as result.json keeps it; with the arrangement's ``places``, also "where":
    {instance label: markers} (context.where), so a failure names the instance it lies in."""
    e = {"count": res.count, "rules": res.rules, "summary": res.summary(), "file": file}
    if places is not None:
        e["where"] = context.where(res.marks, top, places)
    return e


# names of the checks in result.json, for the failure lines
CHECKS = {"drc_taps": "Magic DRC between taps", "drc_array": "Magic DRC in the abutment array",
          "klayout_array": "KLayout DRC on the abutment array", "magic_drc": "Magic DRC (flattened)",
          "klayout_drc": "KLayout DRC"}


def klayout_step(key: str, gds: Callable[[Run], Path], top: str, what: str, places=None) -> Step:
    def step(run: Run) -> None:
        k = klayout_drc(gds(run), top, run.d, f"{run.name}: {what}")
        run.res[key] = drc_entry(k, run.file(f"{top}.lyrdb"), top, places)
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
            at = "; ".join(f"{lb}: {n}" for lb, n in sorted(c.get("where", {}).items()))
            at = f"; in {at}" if at else ""
            out.append(f"{res['name']}: {check}: {c['count']} errors: {c['summary']}{at} ({c.get('file', '?')})")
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
    what = f"{name}: Magic drc(full) on {top}"
    return drc_entry(parse_magic_drc(out, what, d / f"{top}.log"), str(d / f"{top}.log"), top, places)


def context_drc_step(key: str, top: str, places) -> Step:
    def step(run: Run) -> None:
        run.res[key] = {**magic_context_drc(run.name, top, places, run.d), "file": run.file(f"{top}.log")}
    return key, step


def array_drc(name: str, places, cells: list[Cell], d: Path) -> dict:
    """Magic drc(full) and KLayout's deck on an arrangement of ``places`` whose own cells are
    ``cells`` (geom.Cells, e.g. a damaged copy under another name beside the undamaged cell),
    in folder ``d``: {"drc_array": entry, "klayout_array": entry}, each entry naming the
    instances its markers lie in ("where")."""
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    top = f"{name}_array"
    for c in cells:
        write_mag(c, d / f"{c.name}.mag")
    magic("\n".join(f"load {c.name}\ngds write {c.name}.gds" for c in cells) + "\nputs MAGIC_DONE", d,
          f"{top}_gds", f"{name}: Magic GDS of the array's cells")
    require(d, [f"{c.name}.gds" for c in cells], f"{name}: Magic GDS of the array's cells", d / f"{top}_gds.log")
    gds = context.klayout_gds(top, places, {c.name: d / f"{c.name}.gds" for c in cells}, d / f"{top}.gds")
    k = klayout_drc(gds, top, d, f"{name}: KLayout DRC on the abutment array")
    return {"drc_array": magic_context_drc(name, top, places, d),
            "klayout_array": drc_entry(k, str(d / f"{top}.lyrdb"), top, places)}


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
            f"{name}_array", "KLayout DRC on the abutment array", arr),
        lvs_step(name, ref, name),
        ("loads", loads),
    ]


def build_cell(name: str, cell: Cell | None = None, folder: Path | None = None) -> dict:
    """Build a library cell into build/<name>/ (or `folder`); `cell` replaces
    the generated layout (e.g. a damaged copy for the fault tests)."""
    known(name)
    need_kit()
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
        run.res["magic_drc"] = drc_entry(parse_magic_drc(out, f"{name}: Magic DRC", d / f"{name}_magic.log"),
                                         run.file(f"{name}_magic.log"))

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


# the kit's files a build reads (Magic's start-up file and tech file, KLayout's deck, netgen's set-up,
# the hd cells' layouts beside ours): each is looked for before any work, so an empty or partial kit
# is one line and never a half-made build
KIT_FILES = ("libs.tech/magic/sky130A.magicrc", "libs.tech/magic/sky130A.tech",
             "libs.tech/klayout/drc/sky130A_mr.drc", "libs.tech/netgen/sky130A_setup.tcl",
             paths.HD_GDS,
             "libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__tapvpwrvgnd_1.mag")


def need_kit() -> None:
    """Every kit file of :data:`KIT_FILES` (KitError naming the first one missing)."""
    for rel in KIT_FILES:
        paths.kit(rel)


def need_tools() -> None:
    """The kit and every tool, before any work (KitError / MissingTool)."""
    need_kit()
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
    kept = f"; the last good {BUILD / n} kept" if (BUILD / n / "result.json").is_file() else ""
    try:
        res = build_cell(n)
    except MissingTool:
        raise
    except Exception as e:  # noqa: BLE001 -- a generator or tool error fails this cell, loudly, not the run
        return None, [exception_line(n, e)], f"FAILED: {str(e).splitlines()[0] if str(e) else type(e).__name__}{kept}"
    text = (f"{res['sites']} sites x {res['rows']} rows; Magic DRC taps "
            f"{res['drc_taps']['count']}, array {res['drc_array']['count']}; KLayout array "
            f"{res['klayout_array']['count']}; LVS {'match' if res['lvs']['match'] else 'MISMATCH'}; "
            f"times {res['times_s']}")
    fails = failures(res)
    return res, fails, text + (kept if fails else "")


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
