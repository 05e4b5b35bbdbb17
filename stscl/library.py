"""Library-level views and checks, after every cell is built:

* views/lef/stscl.lef: the cells' LEF (Magic `lef write -hide`) merged;
* the library abutment array: every cell beside hd cells and beside each
  other, mirrored, with flipped rows above and below: Magic drc(full) on a
  flattened copy and the kit's KLayout deck;
* reports/cells.md: size, device count and check results of every cell.

    python -m stscl.library
"""
from __future__ import annotations

import json
import os
import re
import sys
import tempfile
import time
from pathlib import Path

from . import build, context
from .rules import r
from .tools import ToolError, klayout_drc

ROOT = build.ROOT
LEF = ROOT / "views" / "lef" / "stscl.lef"
REPORT = ROOT / "reports" / "cells.md"
LIB_DIR = build.BUILD / "library"

# nearest sky130_fd_sc_hd cell (name, width x height um), for the area ratio
HD_NEAREST = {"buf": ("buf_1", 1.38), "and2": ("and2_1", 2.30), "mux2": ("mux2_1", 4.14),
              "xor2": ("xor2_1", 3.22)}


def atomic_write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def merged_lef(names: list[str]) -> str:
    """One LEF of all cells: the header of the first, every MACRO, END LIBRARY."""
    head, macros = None, []
    for n in names:
        f = build.BUILD / n / f"{n}.lef"
        if not f.is_file():
            raise ToolError(f"{n}: no LEF {f}: build the cell first")
        text = f.read_text()
        i, j = text.find("MACRO "), text.rfind("END LIBRARY")
        if i < 0 or j < 0:
            raise ToolError(f"{n}: {f} has no MACRO or END LIBRARY")
        head = head or text[:i]
        macros.append(text[i:j].rstrip() + "\n")
    return head + "\n".join(macros) + "END LIBRARY\n"


def library_array(names: list[str], sizes: dict[str, tuple[int, int]]) -> list[context.Place]:
    """Bottom band: hd | every cell, alternate ones mirrored | hd; above it the
    cells again in reverse order, flipped across the shared VGND; an hd row
    flipped below all of it."""
    site, rh = r("site.w"), r("row.h")
    side = 4
    h = 2 * rh
    total = sum(sizes[n][0] for n in names)
    out = context.hd_row(0, -rh, 2 * side + total // site, True)
    out += context.hd_dbl(0, 0, side) + context.hd_dbl(side * site + total, 0, side)
    out += context.hd_dbl(0, h, side) + context.hd_dbl(side * site + total, h, side)
    x = side * site
    for k, n in enumerate(names):
        w = sizes[n][0]
        out.append(context.Place(n, x, 0, w, h, mirror_x=bool(k % 2)))
        x += w
    x = side * site
    for k, n in enumerate(reversed(names)):
        w = sizes[n][0]
        out.append(context.Place(n, x, h, w, h, flip_y=True, mirror_x=bool(k % 2)))
        x += w
    return out


def check_array(names: list[str]) -> dict:
    d = LIB_DIR
    d.mkdir(parents=True, exist_ok=True)
    sizes = {}
    for n in names:
        res = build.result(n)
        sizes[n] = (round(res["width_um"] * 1000), round(res["height_um"] * 1000))
        # the array needs every cell's .mag beside it for Magic's getcell
        src = build.BUILD / n / f"{n}.mag"
        (d / f"{n}.mag").write_text(src.read_text())
    places = library_array(names, sizes)
    t = time.time()
    mres = build.magic_context_drc("library", "stscl_array", places, d, after="""
extract all
ext2spice lvs
ext2spice -o stscl_array_flat.spice""")
    gds = context.klayout_gds("stscl_array", places, {n: build.BUILD / n / f"{n}.gds" for n in names},
                              d / "stscl_array.gds")
    k = klayout_drc(gds, "stscl_array", d, "library: KLayout DRC on the abutment array")
    out = {"cells": names, "magic": mres, "klayout": {"count": k.count, "rules": k.rules, "summary": k.summary()},
           "wells": array_wells(d), "seconds": round(time.time() - t, 1)}
    (d / "result.json").write_text(json.dumps(out, indent=1, sort_keys=True))
    return out


def array_wells(d: Path) -> dict:
    """From the extracted flattened library array (written by the DRC session):
    every island load keeps its own bulk net (touching wells would merge
    silently, DRC cannot see it)."""
    bulks, merged = [], []
    for line in (d / "stscl_array_flat.spice").read_text().splitlines():
        f = line.split()
        # our loads are sky130_fd_pr__pfet_01v8 (hd uses _hvt); bulk-to-VPWR loads are not islands
        if line.startswith("X") and len(f) > 5 and f[5] == "sky130_fd_pr__pfet_01v8" and not f[4].endswith(("VPWR", "VPB")):
            bulks.append(f[4])
            if f[4] not in (f[1], f[3]):
                merged.append(line.strip())
    dup = sorted({b for b in bulks if bulks.count(b) > 1})
    return {"islands": len(bulks), "shared": dup, "bulk_not_terminal": merged[:10]}


def device_count(name: str) -> int:
    f = build.BUILD / name / f"{name}_lvs.spice"
    return sum(1 for line in f.read_text().splitlines() if line.startswith("X"))


def report(names: list[str], arr: dict) -> str:
    rows = ["# Cells: size and checks", "",
            "Written by `python -m stscl.library` from the build (build/<cell>/result.json); do not edit.",
            "Area ratio: our cell / the nearest sky130_fd_sc_hd cell (2.72 um row).", "",
            "| cell | sites x rows | W x H (um) | area (um^2) | nearest hd | ratio | devices | "
            "Magic taps | Magic array | KLayout array | LVS |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in names:
        res = build.result(n)
        area = res["width_um"] * res["height_um"]
        base = n.removeprefix("scl_").split("_")[0]
        hd = HD_NEAREST.get(base)
        near, ratio = ("-", "-") if hd is None else (hd[0], f"{area / (hd[1] * 2.72):.1f}")
        rows.append(f"| {n} | {res['sites']} x {res['rows']} | {res['width_um']:.2f} x {res['height_um']:.2f} | "
                    f"{area:.2f} | {near} | {ratio} | {device_count(n)} | {res['drc_taps']['count']} | "
                    f"{res['drc_array']['count']} | {res['klayout_array']['count']} | "
                    f"{'match' if res['lvs']['match'] else 'MISMATCH'} |")
    rows += ["", f"Library abutment array (all {len(names)} cells beside hd cells and each other, mirrored, "
             "flipped rows above and below): Magic drc(full) "
             f"{arr['magic']['count']}, KLayout sky130A_mr.drc {arr['klayout']['count']}.", ""]
    return "\n".join(rows)


def main(argv: list[str]) -> int:
    names = build.LAYOUT_CELLS
    atomic_write(LEF, merged_lef(names))
    print(f"library: wrote {LEF.relative_to(ROOT)} ({len(names)} macros)", flush=True)
    print(f"library: abutment array of {len(names)} cells: Magic drc(full) + KLayout ...", flush=True)
    arr = check_array(names)
    print(f"library: array Magic {arr['magic']['count']}, KLayout {arr['klayout']['count']} "
          f"({arr['seconds']} s)", flush=True)
    atomic_write(REPORT, report(names, arr))
    print(f"library: wrote {REPORT.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
