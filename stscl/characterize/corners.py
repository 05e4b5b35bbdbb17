"""Liberty files over supply, temperature, process and tail current (the request's next release): ``make corners``.

    python -m stscl.characterize.corners [--jobs N] [--only NAME ...] [--list] [--report-only]

Each point of :data:`POINTS` is one Liberty file, named in the kit's style with the tail current
in the library name where it is not the nominal 10 nA (``stscl__tt_025C_0v70.lib``,
``stscl_1na__tt_025C_1v00.lib``): :func:`stscl.characterize.charlib.run` at that (process
corner, temperature, VPWR, IREF), so the replica bias cell is re-solved there and every row
cell is characterised on its extracted netlist, on the same slew/load grid as the nominal
files (STA interpolates between them).  At 1 nA every settling window is 10x longer
(:attr:`Netlists.tscale`).  The nominal tt/ss files at 25 C, 1.00 V, 10 nA are the
characterisation's own (``python -m stscl.characterize.charlib``; CI regenerates them); they
are not in :data:`POINTS`.

At every point every output must reach VSW (200 mV) and exceed 4 n UT, n from the project's
own subthreshold sweep of the pair device at that corner and temperature
(:func:`stscl.characterize.design.subthreshold`).  A cell that fails there (swing, logic, no DC
solution) is left out of that file and named in its header with the figure; the header's
``corner summary`` line gives the smallest swing and 4 n UT; the file is never dropped.
:func:`report` writes ``reports/corners.md`` from the committed files and
:func:`unmet_rows` the rows for ``reports/unmet.md``.

Points run in parallel processes (``--jobs`` cores, 2 ngspice workers each), each printing
its progress (point, cell, how many left).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stscl.tech import paths
from stscl.tech.oppoint import IREF, TEMP, VDD, VSW, corner_name

REPORT = paths.REPORTS / "corners.md"
WORKERS_PER_POINT = 2
# the cell whose arc CI re-simulates in every corner file (tests/views/test_corners.py): the
# first of these the file holds
SPOT_CELLS = ("scl_buf", "scl_and2", "scl_buf_sfb_1", "cmos2scl")


def spot_cell(lib) -> str:
    for n in SPOT_CELLS:
        if lib.find("cell", n):
            return n
    raise KeyError(f"{lib.args[0]}: none of {', '.join(SPOT_CELLS)} characterised")


@dataclass(frozen=True)
class Point:
    corner: str  # process corner section of the kit's library
    temp: float  # degC
    vdd: float  # V
    iref: float  # A

    @property
    def name(self) -> str:
        from stscl.characterize.liberty import library_name
        return f"{library_name(self.iref)}__{corner_name(self.corner, self.temp, self.vdd)}"

    @property
    def path(self) -> Path:
        from stscl.characterize.liberty import lib_path
        return lib_path(self.corner, self.temp, self.vdd, self.iref)


# The request's next release (a 1 nA tail, 0.7 V and 1.8 V supplies, a temperature sweep): tt at 0.70/1.00/1.80 V x 10 and 1 nA at 25 C; tt 1.00 V at
# -40/25/85/125 C; ss and ff at 0.70/1.00/1.80 V, 25 C; ss_n40C_0v70 and ff_125C_1v80.
POINTS = (
    Point("tt", TEMP, 0.70, IREF), Point("tt", TEMP, 1.80, IREF),
    Point("tt", TEMP, 0.70, 1e-9), Point("tt", TEMP, 1.00, 1e-9), Point("tt", TEMP, 1.80, 1e-9),
    Point("tt", -40.0, 1.00, IREF), Point("tt", 85.0, 1.00, IREF), Point("tt", 125.0, 1.00, IREF),
    Point("ss", TEMP, 0.70, IREF), Point("ss", TEMP, 1.80, IREF),
    Point("ff", TEMP, 0.70, IREF), Point("ff", TEMP, 1.00, IREF), Point("ff", TEMP, 1.80, IREF),
    Point("ss", -40.0, 0.70, IREF), Point("ff", 125.0, 1.80, IREF),
)
NOMINAL = (Point("tt", TEMP, VDD, IREF), Point("ss", TEMP, VDD, IREF))  # charlib's own files


def point_named(name: str) -> Point:
    for p in POINTS + NOMINAL:
        if p.name == name or p.path.name == name:
            return p
    raise KeyError(f"unknown corner {name!r} (known: {', '.join(p.name for p in POINTS)})")


_SUMMARY = re.compile(r"corner summary: min swing ([\d.]+) mV \((\w+)\), 4 n UT ([\d.]+) mV \(n ([\d.]+)\), "
                      r"VSW ([\d.]+) mV: (pass|FAIL)")


def swing_notes(p: Point):
    """notes(corner, results, failed) for charlib.run: the header's corner summary line."""
    from stscl.cells.logic import ccell
    from stscl.characterize.design import subthreshold

    def notes(corner, results, failed):
        st = subthreshold(corner, temp=p.temp)
        sw = []
        for n, r in results.items():  # the static states of every differential output
            if "static" in r and ccell(n).out_diff:
                sw += [(abs(row["out"]), n) for row in r["static"]]
        low, cell = min(sw) if sw else (float("nan"), "-")
        ok = bool(sw) and low >= VSW and low > st["4nUT"] and not failed
        return [f"corner summary: min swing {1e3 * low:.1f} mV ({cell}), 4 n UT {1e3 * st['4nUT']:.1f} mV "
                f"(n {st['n']:.3f}), VSW {1e3 * VSW:.0f} mV: {'pass' if ok else 'FAIL'}"]
    return notes


def run_point(p: Point, workers: int = WORKERS_PER_POINT, out_dir: Path | None = None) -> dict:
    from stscl.characterize import charlib
    t0 = time.time()

    def log(*a, **k):
        print(f"[{p.name}]", *a, flush=True)

    r = charlib.run(corners=(p.corner,), workers=workers, out_dir=out_dir, log=log, vdd=p.vdd, iref=p.iref,
                    temp=p.temp, keep_going=True, notes=swing_notes(p))
    return {"name": p.name, "seconds": time.time() - t0, "cpu_s": r["cpu_s"], "work": r["counts"]["total"],
            "failed": r["failed"][p.corner], "cells": len(r["results"][p.corner])}


def summary_of(path: Path) -> dict | None:
    """The corner summary and the failing cells written in a file's header."""
    if not path.is_file():
        return None
    head = path.read_text().split("library (", 1)[0]
    m = _SUMMARY.search(" ".join(head.split()))
    fails = re.findall(r"FAILS at this corner, left out of this file: (\w+): (.*)", head)
    if not m:
        return {"fails": fails}
    return {"swing_mv": float(m.group(1)), "cell": m.group(2), "4nut_mv": float(m.group(3)), "n": float(m.group(4)),
            "pass": m.group(6) == "pass", "fails": fails}


def _delay(lib, cell: str, related: str = "A_P", pin: str = "X_P") -> float | None:
    from stscl.characterize import libparse
    from stscl.characterize.arcs import REF_LOAD_PF, REF_SLEW_NS
    try:
        t = libparse.arc(lib, cell, pin, related)
    except KeyError:
        return None
    return max(libparse.lookup(t.one(k), REF_SLEW_NS, REF_LOAD_PF) for k in ("cell_rise", "cell_fall"))


def _leak_na(lib, cell: str, vdd: float) -> float | None:
    try:
        c = lib.one("cell", cell)
    except KeyError:
        return None
    v = [float(g.attrs["value"]) for g in c.find("leakage_power")]
    return max(v) / vdd if v else None  # nW / V = nA


def report() -> str:
    """reports/corners.md from the committed Liberty files."""
    from stscl.characterize import libparse
    from stscl.characterize.arcs import REF_LOAD_PF, REF_SLEW_NS
    L = ["# Liberty corners", "",
         "Written by `make corners` (stscl/characterize/corners.py) from the committed files in views/lib/: each",
         "file's header holds its corner summary (smallest |X_P - X_N| of any cell in any input state, and 4 n UT",
         "with n from the pair's subthreshold sweep at that corner and temperature).  Delay: the worse of",
         f"cell_rise / cell_fall at {REF_SLEW_NS:g} ns input slew and {REF_LOAD_PF * 1e3:g} fF; current: the",
         "largest static current of the cell over its input states (leakage / VPWR).", "",
         "| file | min swing (mV) | 4 n UT (mV) | scl_buf delay (ns) | scl_and2 delay (ns) | scl_buf_sfb_1 delay (ns) "
         "| scl_dff clock-to-Q (ns) | scl_buf current (nA) | verdict |",
         "|---|---|---|---|---|---|---|---|---|"]
    for p in NOMINAL + POINTS:
        s = summary_of(p.path)
        if s is None:
            L.append(f"| {p.path.name} | not written | | | | | | | missing |")
            continue
        lib = libparse.read(p.path)

        def f(x, d=1):
            return "-" if x is None else f"{x:.{d}f}"
        c2q = None
        try:
            t = libparse.arc(lib, "scl_dff", "Q_P", "CLK_P")
            c2q = max(libparse.lookup(t.one(k), REF_SLEW_NS, REF_LOAD_PF) for k in ("cell_rise", "cell_fall"))
        except KeyError:
            pass
        if "swing_mv" in s:
            verdict = "pass" if s["pass"] else "FAIL: " + ("; ".join(f"{n}" for n, _ in s["fails"]) or
                                                          f"swing {s['swing_mv']:.1f} mV")
            sw, nut = f"{s['swing_mv']:.1f} ({s['cell']})", f"{s['4nut_mv']:.1f}"
        else:  # the nominal files carry no summary line (their cells all pass, or charlib stops)
            verdict, sw, nut = "pass (charlib: every cell >= 200 mV)", "≥ 200", "-"
        L.append(f"| {p.path.name} | {sw} | {nut} | {f(_delay(lib, 'scl_buf'))} | {f(_delay(lib, 'scl_and2'))} | "
                 f"{f(_delay(lib, 'scl_buf_sfb_1'))} | {f(c2q)} | {f(_leak_na(lib, 'scl_buf', p.vdd), 2)} | {verdict} |")
    return "\n".join(L) + "\n"


def _why(cell: str, msg: str) -> str:
    """A failing cell's figure in a few words: its swing, else the bench's message."""
    m = re.search(r"(state \{[^}]*\}): \|X_P-X_N\| = ([\d.]+) mV", msg)
    if m:
        return f"{cell} {m.group(2)} mV"
    return f"{cell}: {' '.join(msg.split()).split(': ', 1)[-1][:200]}"


def unmet_rows() -> list[str]:
    """A row of reports/unmet.md for every corner file that fails (or is missing)."""
    rows = []
    for p in POINTS:
        s = summary_of(p.path)
        where = f"`make corners`, {p.path.relative_to(paths.ROOT)}"
        if s is None:
            rows.append(f"| Liberty corner {p.name} | the file, every output >= 200 mV and > 4 n UT (request, \"How we will know it works\") | "
                        f"not written | {where} |")
        elif not s.get("pass", False):
            why = "; ".join(_why(n, m) for n, m in sorted(s["fails"])).replace("|", "/")
            sw = f"min swing {s['swing_mv']:.1f} mV ({s['cell']}), 4 n UT {s['4nut_mv']:.1f} mV" if "swing_mv" in s else ""
            rows.append(f"| Liberty corner {p.name} | every output >= 200 mV and > 4 n UT (request, \"How we will know it works\") | "
                        f"{'; '.join(x for x in (sw, why) if x)} | {where} |")
    return rows


def _negatives(group: str, tables: tuple, scale: float, strict: bool) -> list[tuple]:
    """(file, cell, pin, related pin, table, slew index, load index, value x scale) of every entry
    below 0 (``strict`` False: also = 0) in the ``tables`` of ``group`` of the corner files."""
    from stscl.characterize import libparse
    out = []
    for p in POINTS:
        if not p.path.is_file():
            continue
        lib = libparse.read(p.path)
        for cell in lib.find("cell"):
            for pin in cell.find("pin"):
                for t in pin.find(group):
                    for k in tables:
                        if not t.find(k):
                            continue
                        _, _, v = t.one(k).table()
                        for (a, b), x in np.ndenumerate(v):
                            if x < 0 or (x == 0 and not strict):
                                out.append((p.path.name, cell.args[0], pin.args[0], t.attrs.get("related_pin"), k,
                                            a, b, float(x) * scale))
    return out


def negative_delays() -> list[tuple]:
    """(file, cell, pin, related pin, table, slew index, load index, ns) of every delay below 0
    in the corner files (a follower's or a transparent latch's output crossing before the input
    on the slowest ramps)."""
    return _negatives("timing", ("cell_rise", "cell_fall"), 1.0, strict=False)


def negative_power() -> list[tuple]:
    """As :func:`negative_delays` for internal power below 0 (fJ)."""
    return _negatives("internal_power", ("rise_power", "fall_power"), 1e3, strict=True)


def negative_row() -> list[str]:
    rows = []
    neg = negative_delays()
    if neg:
        worst = min(neg, key=lambda e: e[-1])
        files = sorted({e[0] for e in neg})
        rows.append(
            f"| Liberty corner delays | every delay > 0 in every corner file | {len(neg)} entries <= 0 in "
            f"{len(files)} files ({', '.join(f.removesuffix('.lib') for f in files)}); corner delay min {-worst[-1]:.3f} ns "
            f"below 0 ({worst[0]} {worst[1]} {worst[2]} from {worst[3]} {worst[4]}, slew index {worst[5]}, load index "
            f"{worst[6]}): the output crosses before the input's midpoint on the slowest ramp (the nominal files have none) "
            f"| `make corners`, views/lib/ |")
    neg = negative_power()
    if neg:
        worst = min(neg, key=lambda e: e[-1])
        files = sorted({e[0] for e in neg})
        cells = sorted({e[1] for e in neg})
        rows.append(
            f"| Liberty corner internal power | no internal power below 0 in any corner file | "
            f"{len(neg)} entries < 0 in {len(files)} files, {len(cells)} cells ({', '.join(cells)}); corner internal "
            f"power min {-worst[-1]:.3f} fJ below 0 ({worst[0]} {worst[1]} {worst[2]} from {worst[3]} {worst[4]}, "
            f"slew index {worst[5]}, load index {worst[6]}); the cause as in the row 'Liberty views a flow eats' "
            f"| `make corners`, views/lib/ |")
    return rows


ROW = re.compile(r"^\| Liberty corner (stscl\S*|delays|internal power) \|")


def install_unmet(path: Path = paths.REPORTS / "unmet.md") -> int:
    """Replace the corner rows of reports/unmet.md (:data:`ROW`) by :func:`unmet_rows` and
    :func:`negative_row` (stscl.characterize.rangedoc.replace_unmet_rows)."""
    from stscl.characterize.rangedoc import replace_unmet_rows
    return replace_unmet_rows(ROW, unmet_rows() + negative_row(), path)


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m stscl.characterize.corners", description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="cores to use (2 ngspice workers a point)")
    ap.add_argument("--only", nargs="*", default=None, help="point names (e.g. stscl_1na__tt_025C_1v00)")
    ap.add_argument("--list", action="store_true")
    ap.add_argument("--report-only", action="store_true")
    a = ap.parse_args(argv)
    if a.list:
        for p in POINTS:
            print(p.name)
        return 0
    paths.pdk_root()  # the kit first, before any work or write (KitError: one line, exit 2)
    try:
        todo = [point_named(n) for n in a.only] if a.only else list(POINTS)
    except KeyError as e:
        print(f"error: {e.args[0]}", file=sys.stderr)
        return 2
    if not a.report_only:
        t0 = time.time()
        par = max(1, a.jobs // WORKERS_PER_POINT)
        print(f"corners: {len(todo)} Liberty files, {par} at a time, {WORKERS_PER_POINT} workers each", flush=True)
        bad = []
        with ProcessPoolExecutor(max_workers=par) as ex:
            # the 1 nA points (windows 10x longer) first, for an even finish
            fut = {ex.submit(run_point, p): p for p in sorted(todo, key=lambda p: p.iref)}
            left = len(fut)
            for f in as_completed(fut):
                p = fut[f]
                left -= 1
                try:
                    r = f.result()
                except Exception as e:  # noqa: BLE001 - named and counted, the others go on
                    bad.append(p.name)
                    print(f"corners: {p.name} STOPPED ({left} left): {e}", flush=True)
                    continue
                print(f"corners: {p.name} written in {r['seconds']:.0f} s, cpu {r['cpu_s']:.0f} s, "
                      f"ngspice work {r['work']} (Newton iterations x equations), {r['cells']} cells, "
                      f"failing: {', '.join(r['failed']) or 'none'} ({left} left)", flush=True)
        print(f"corners: {len(todo) - len(bad)} of {len(todo)} files in {time.time() - t0:.0f} s", flush=True)
        if bad:
            print(f"corners: not written: {', '.join(bad)}", file=sys.stderr)
    REPORT.write_text(report())
    n = install_unmet()
    print(f"corners: {REPORT.relative_to(paths.ROOT)} written; {n} corner row(s) in reports/unmet.md", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
