"""reports/operating_range.md, the plots in build/range/ and the rows for reports/unmet.md, from
the results of :mod:`.rangerun` (build/range/results.json).

Unmet rows name a grid deck as ``operating grid: <cell> @ <corner> (issue 12)`` and every failing
point in it by :func:`stscl.characterize.oprange.point_tag`; a Monte-Carlo group as
``Monte-Carlo: <cell> with its bias cell, <variant> mismatched, tt 1 V <IREF> (issue 12)``.  The CI
test finds the rows of reports/unmet.md by these names (:func:`unmet_index`).
"""
from __future__ import annotations

import math
import os
import re
from pathlib import Path

import numpy as np

from stscl.characterize import oprange, spice
from stscl.characterize.rangerun import OUT, mc_summaries
from stscl.macros import pngplot
from stscl.tech import paths
from stscl.tech.oppoint import (GRID_IREFS, GRID_TEMPS, GRID_VDDS, MC_CORNER, MC_VDD, MC_YIELD, PROCESS_CORNERS,
                                VDD_RIPPLE_PP, VDD_STEP, VSW)

REPORT = paths.REPORTS / "operating_range.md"
UNMET = paths.REPORTS / "unmet.md"
UNMET_ROWS = OUT / "unmet_rows.md"
WHERE = "`make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF)"
TARGET_GRID = "≥ 200 mV and the right logic in every input state at each point"


def grid_key(cell: str, corner: str) -> str:
    return f"operating grid: {cell} @ {corner} (issue 12)"


def mc_key(cell: str, variant: str, iref_key: str) -> str:
    return (f"Monte-Carlo: {cell} with its bias cell, {variant} mismatched, {MC_CORNER} {MC_VDD:g} V "
            f"{float(iref_key) * 1e9:g} nA (issue 12)")


def _mv(x) -> str:
    return "n/c" if x is None or (isinstance(x, float) and not math.isfinite(x)) else f"{1e3 * x:.0f}"


def _point_text(p: dict) -> str:
    if p.get("error") and p.get("gmin_retry"):
        return (f"no DC solution at gmin {spice.GMIN:g} S; at {p['gmin_retry']:g} S {_mv(p['min_swing'])} mV"
                + (" wrong logic" if p["wrong"] else "") + f", cell {p['idd'] * 1e9:.2g} nA")
    if p.get("error"):
        return "no solution (" + re.sub(r"\s+", " ", p["error"])[:60].replace("|", "/") + ")"
    return f"{_mv(p['min_swing'])} mV" + (" wrong logic" if p["wrong"] else "")


# --------------------------------------------------------------------------
# unmet rows
# --------------------------------------------------------------------------
def unmet_rows(res: dict) -> list[str]:
    """Markdown rows (figure | target | measured | where) of every failing grid point (one row per
    cell and corner), Monte-Carlo group and disturbance bench."""
    rows = []
    reach = _reach_index(res)
    for r in sorted(res["grid"], key=lambda r: (oprange.GRID_CELLS.index(r["cell"]),
                                                 PROCESS_CORNERS.index(r["corner"]))):
        bad = [p for p in r["points"] if not p["ok"]]
        if not bad:
            continue
        meas = (f"passes {len(r['points']) - len(bad)} of {len(r['points'])}; fails: "
                + "; ".join(f"{oprange.point_tag(p['vdd'], p['temp'], p['iref'])}: {_point_text(p)}"
                            + _reach_text(reach.get((r["cell"], r["corner"], p["vdd"], p["temp"], p["iref"])))
                            for p in bad))
        rows.append(f"| {grid_key(r['cell'], r['corner'])} | {TARGET_GRID} | {meas} | {WHERE} |")
    for key, st in mc_summaries(res).items():
        cell, variant, ik, _ = key.split()
        if st["pass"] >= MC_YIELD * st["n"] and st["wrong"] == 0:
            continue
        rows.append(f"| {mc_key(cell, variant, ik)} | ≥ {MC_YIELD:.0%} of samples ≥ 200 mV, 0 wrong logic | "
                    f"{st['pass']} of {st['n']} ≥ 200 mV, {st['wrong']} wrong logic (mean {_mv(st['mean'])} mV, "
                    f"σ {_mv(st['sigma'])} mV, min {_mv(st['min'])} mV) | {WHERE} |")
    for bench, target in (("powerup", "settles to the DC point with ≥ 200 mV"),
                          ("step", f"{VDD_STEP * 1e3:.0f} mV VDD step: settles, never a wrong output"),
                          ("ripple", f"{VDD_RIPPLE_PP * 1e3:.0f} mV p-p ripple: every edge, swing ≥ 200 mV")):
        bad = sorted((d for d in res["disturb"] if d["bench"] == bench and not d["ok"]),
                     key=lambda d: (PROCESS_CORNERS.index(d["corner"]), d["vdd"], -d["iref"]))
        bad += [f for f in res.get("failed_jobs", []) if f["kind"] == "disturb" and f["key"].startswith(bench)]
        if bad:
            rows.append(f"| {bench} of scl_replica_bias + scl_buf (issue 12) | {target} | "
                        + "; ".join(_disturb_text(d) for d in bad) + f" | {WHERE} |")
    for f in res.get("failed_jobs", []):
        if f["kind"] != "disturb":
            rows.append(f"| {f['kind']} job {f['key']} (issue 12) | runs | "
                        f"{f['error'][:150].replace('|', '/')} | {WHERE} |")
    return rows


def _reach_index(res: dict) -> dict:
    return {(r["cell"], r["corner"], p["vdd"], p["temp"], p["iref"]): p for r in res.get("reach", []) for p in r["points"]}


def _reach_text(q: dict | None) -> str:
    """' (any VBP: best 199 mV, out of reach)' for a point the reach bench measured."""
    if q is None:
        return ""
    if q.get("error") or q["best"] is None:
        return " (any VBP: no solution)"
    if q.get("gmin_retry"):  # no verdict: the figures depend on gmin there
        return (f" (any VBP 0…VDD: no DC solution at gmin {spice.GMIN:g} S; at {q['gmin_retry']:g} S best "
                f"{_mv(q['best'])} mV at {q['vbp']:.2f} V)")
    return (f" (any VBP 0…VDD: best {_mv(q['best'])} mV at {q['vbp']:.2f} V"
            + (", out of reach" if q["best"] < VSW else "") + ")")


def _reach_section(res: dict) -> list[str]:
    """Best swing with an ideal VBP at the points the cells themselves limit (oprange.reach_job)."""
    if not res.get("reach"):
        return []
    grid = {(r["cell"], r["corner"], p["vdd"], p["temp"], p["iref"]): p for r in res["grid"] for p in r["points"]}
    L = ["## What any VBP gives", "",
         "The same extracted cell with VBN from the extracted bias cell and VBP from an ideal source swept from 0 to "
         f"VDD in {oprange.REACH_STEP * 1e3:.0f} mV steps (`oprange.reach_job`): the best smallest signed swing over "
         "the input states.  Below 200 mV no bias cell can make the point pass: at 125 °C 1 nA the loads' p+ "
         "source / n-well junction, forward biased by the swing, carries the tail by itself near 0.2 V; at 0.7 V "
         "−40 °C 10 nA the pfet_01v8 load cannot carry the tail with VSG ≤ VDD (VBP = 0 is its best).  "
         "scl_buf_sfb_1 (driven by scl_buf_sfb_1, both on the swept VBP): at 0.7 V 10 nA the follower's V_GS, "
         "the driven pair's V_GS and the tail's saturation do not fit under VDD for any VBP; where its best lies "
         "above 200 mV (1 V −40 °C, 0.7 V 1 nA) the replica's VBP, set for the plain load, is below the one the "
         f"SFB core needs.  Points marked gmin {oprange.GMIN_RETRY:g} S had no DC solution at the bench's "
         f"{spice.GMIN:g} S.", "",
         "| cell | corner | point | with scl_replica_bias (mV) | best with any VBP (mV) | at VBP (V) |",
         "|---|---|---|---|---|---|"]
    for r in sorted(res["reach"], key=lambda r: (r["cell"], PROCESS_CORNERS.index(r["corner"]))):
        for q in r["points"]:
            g = grid.get((r["cell"], r["corner"], q["vdd"], q["temp"], q["iref"]))
            L.append(f"| {r['cell']} | {r['corner']} | {oprange.point_tag(q['vdd'], q['temp'], q['iref'])} | "
                     f"{_point_text(g) if g else 'n/c'} | "
                     + ("no solution" if q["best"] is None else _mv(q["best"]) + ("" if q["best"] >= VSW else " ✗")
                        + (f" (gmin {q['gmin_retry']:g} S)" if q.get("gmin_retry") else ""))
                     + f" | {'n/c' if q['vbp'] is None else format(q['vbp'], '.2f')} |")
    return L + [""]


def _disturb_text(d: dict) -> str:
    if "key" in d:
        return f"{d['key']}: job failed"
    tag = f"{d['corner']} {d['vdd']:g} V {d['iref'] * 1e9:g} nA"
    if d.get("error"):
        return f"{tag}: no solution"
    if d["bench"] == "powerup":
        return (f"{tag}: {_settle_text(d)}, {_mv(d['swing_after'])} mV after, "
                f"{1e3 * d['op_dev']:.1f} mV from the DC point")
    if d["bench"] == "step":
        return (f"{tag}: min {_mv(d['min_swing'])} mV, levels {'/'.join(_mv(x) for x in d['swing_levels'])} mV"
                + ("" if d["settled"] else f", {_settle_text(d)}"))
    return f"{tag}: min swing {_mv(d['min_swing'])} mV, {d['edges']} of {d['n_edges']} edges"


def _settle_text(d: dict) -> str:
    if d["settled"]:
        return "settles"
    return f"not settled in {d['t_stop'] * 1e6:.0f} µs (output still rings {_mv(d['ring_pp'])} mV p-p)"


GENERATED = re.compile(r"^\| (operating grid: |Monte-Carlo: |(powerup|step|ripple) of scl_replica_bias \+ scl_buf "
                       r"|(grid|sweep|mc|disturb) job ).*\(issue 12\) \|")


def replace_unmet_rows(pattern: re.Pattern, rows: list[str], path: Path = UNMET) -> int:
    """Replace the rows of the unmet table in ``path`` that ``pattern`` matches by ``rows``, in
    place of the first of them (else at the end of the table); other rows stay as they are."""
    lines = path.read_text().splitlines()
    head = lines.index("| figure | target | measured | where measured |")
    end = head + 2
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    table = lines[head + 2:end]
    at = next((k for k, ln in enumerate(table) if pattern.match(ln)), len(table))
    kept = [ln for ln in table if not pattern.match(ln)]
    _atomic(path, "\n".join(lines[:head + 2] + kept[:at] + rows + kept[at:] + lines[end:]) + "\n")
    return len(rows)


def install_unmet_rows(res: dict, path: Path = UNMET) -> int:
    """The rows this module writes (:data:`GENERATED`) replaced by those of ``res``."""
    return replace_unmet_rows(GENERATED, unmet_rows(res), path)


def unmet_index(text: str) -> dict:
    """{figure: measured} of the rows of an unmet table (reports/unmet.md)."""
    out = {}
    for ln in text.splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if ln.startswith("|") and len(cells) == 4:
            out[cells[0]] = cells[2]
    return out


# --------------------------------------------------------------------------
# plots
# --------------------------------------------------------------------------
def _sweep_plot(res: dict, kind: str, path: Path) -> list:
    series = []
    for r in sorted((r for r in res["sweep"] if r["sweep"] == kind), key=lambda r: (r["cell"], r["corner"])):
        xk = {"vdd": "vdd", "temp": "temp", "iref": "iref"}[kind]
        pts = [p for p in r["points"] if not p.get("error")]
        x = [p[xk] * (1e9 if kind == "iref" else 1) for p in pts]
        y = [1e3 * p["min_swing"] for p in pts]
        if not x:
            continue
        series.append({"x": x, "y": y, "label": f"{r['cell'].replace('scl_', '')} {r['corner']}",
                       "color": PROCESS_CORNERS.index(r["corner"]), "style": "dash" if "sfb" in r["cell"] else "line"})
    if series:
        xl = {"vdd": "VDD (V)", "temp": "TEMPERATURE (C)", "iref": "IREF (NA)"}[kind]
        pngplot.plot(path, series, xl, "MIN SWING (MV)", f"SWING VS {kind.upper()}", xlog=kind == "iref",
                     hline=1e3 * VSW, h=760)
    return series


def _hist_plot(res: dict, path: Path) -> bool:
    groups: dict = {}
    for r in res["mc"]:
        if r["variant"] == "both":
            groups.setdefault(r["cell"], []).extend(r["samples"])
    series = []
    for ci, (cell, samples) in enumerate(sorted(groups.items())):
        for ik in samples[0]["irefs"]:
            sw = np.array([1e3 * s["irefs"][ik]["min_swing"] for s in samples])
            edges = np.arange(math.floor(sw.min() / 10) * 10, sw.max() + 10, 10.0)
            cnt, _ = np.histogram(sw, edges)
            x = np.repeat(edges, 2)[1:-1]
            y = np.repeat(cnt, 2)
            series.append({"x": list(x), "y": list(y), "label": f"{cell.replace('scl_', '')} {float(ik) * 1e9:g}NA",
                           "color": ci * 2 + (1 if float(ik) < 5e-9 else 0), "style": "line"})
    if series:
        top = max(max(s_["y"]) for s_ in series)
        series.append({"x": [1e3 * VSW, 1e3 * VSW], "y": [0, top], "label": "200 MV", "color": 0, "style": "dash"})
        pngplot.plot(path, series, "MIN SWING (MV)", "SAMPLES PER 10 MV", "MONTE-CARLO TT 1V", xlog=False,
                     hline=None)
    return bool(series)


# --------------------------------------------------------------------------
# the report
# --------------------------------------------------------------------------
def _grid_table(jobs: list) -> list[str]:
    """One cell: a row per (corner, VDD), a column per (temperature, IREF)."""
    cols = [(t, i) for t in GRID_TEMPS for i in GRID_IREFS]
    out = ["| corner | VDD | " + " | ".join(f"{t:g} °C {i * 1e9:g} nA" for t, i in cols) + " |",
           "|---|---|" + "---|" * len(cols)]
    for r in sorted(jobs, key=lambda r: PROCESS_CORNERS.index(r["corner"])):
        by = {(p["vdd"], p["temp"], p["iref"]): p for p in r["points"]}
        for v in GRID_VDDS:
            cells = []
            for t, i in cols:
                p = by.get((v, t, i))
                cells.append("" if p is None else (_mv(p["min_swing"]) if p["ok"] else f"✗ {_point_text(p)[:-3]}"
                                                   if not p["wrong"] and not p["error"] else f"✗ {_point_text(p)}"))
            out.append(f"| {r['corner']} | {v:g} V | " + " | ".join(cells) + " |")
    return out


def _limits(res: dict) -> list[str]:
    """Where the swing holds in the sweeps: highest VDD, temperature window, lowest IREF."""
    out = ["| cell | corner | VDD window (27 °C, 10 nA) | temperature window (1 V, 10 nA) | lowest IREF (1 V, 27 °C) |",
           "|---|---|---|---|---|"]
    by = {(r["sweep"], r["cell"], r["corner"]): r["points"] for r in res["sweep"]}
    for cell in sorted({r["cell"] for r in res["sweep"]}):
        for c in PROCESS_CORNERS:
            row = []
            for kind, key, unit, sc in (("vdd", "vdd", "V", 1), ("temp", "temp", "°C", 1), ("iref", "iref", "nA", 1e9)):
                ok = [p[key] * sc for p in by.get((kind, cell, c), []) if p["ok"]]
                if not ok:
                    row.append("none")
                elif kind == "iref":
                    row.append(f"≥ {min(ok):g} {unit}")
                else:
                    row.append(f"{min(ok):g} … {max(ok):g} {unit}")
            out.append(f"| {cell} | {c} | " + " | ".join(row) + " |")
    return out


def write_report(res: dict, path: Path = REPORT) -> Path:
    OUT.mkdir(parents=True, exist_ok=True)
    L = ["# Operating range of the extracted cells (issue 12)", "",
         "Written by `make range` (`python -m stscl.characterize.rangerun`); do not edit.  Every deck simulates "
         "`build/<cell>/<cell>_pex.spice` biased by the extracted `scl_replica_bias` fed by an ideal IREF. "
         f"Grid: corners {', '.join(PROCESS_CORNERS)} × VDD {'/'.join(f'{v:g}' for v in GRID_VDDS)} V × "
         f"{'/'.join(f'{t:g}' for t in GRID_TEMPS)} °C × IREF {'/'.join(f'{i * 1e9:g}' for i in GRID_IREFS)} nA "
         "(`stscl/tech/oppoint.py`).  Inputs: plain cells and scl2cmos at VDD and VDD − 200 mV, SFB cells through an "
         "extracted scl_buf_sfb_1 per input, cmos2scl at 0/VDD.  A point passes when every input state gives the "
         "right logic with |X_P − X_N| ≥ 200 mV (scl2cmos: X < 10 % / > 90 % of VDD).  Figures in mV are the "
         "smallest signed swing over the input states (scl2cmos: lowest high level minus highest low level).",
         "", "Run time " + "; ".join(f"{r['seconds']:.0f} s on {r['workers']} workers ({', '.join(r['parts'])})"
                                      for r in res["runs"]) + ".", ""]
    L += _summary(res)
    L += ["", "## Grid, cell by cell", "", "✗ marks a failing point; figures in mV.", ""]
    for cell in oprange.GRID_CELLS:
        jobs = [r for r in res["grid"] if r["cell"] == cell]
        if jobs:
            L += [f"### {cell}", ""] + _grid_table(jobs) + [""]
    L += _bias_section(res)
    L += _sweep_section(res)
    L += _mc_section(res)
    L += _disturb_section(res)
    L += _reach_section(res)
    rows = unmet_rows(res)
    block = ["| figure | target | measured | where measured |", "|---|---|---|---|"] + rows
    L += ["", "## Rows for reports/unmet.md", "",
          f"{len(rows)} rows (also in `build/range/unmet_rows.md`); paste them into the table of reports/unmet.md. "
          "`tests/characterize/test_range.py` allows a CI point to fail only when it is listed there.", ""] + block
    _atomic(UNMET_ROWS, "\n".join(block) + "\n")
    _atomic(path, "\n".join(L) + "\n")
    return path


def _atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + f".{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def _summary(res: dict) -> list[str]:
    per: dict = {}
    for r in res["grid"]:
        per.setdefault(r["cell"], []).extend(r["points"])
    L = ["## Summary", "", "| cell | points passing | worst swing (mV) | wrong-logic points | cell current at 10 nA "
         "(nA) | at 1 nA (nA) |", "|---|---|---|---|---|---|"]
    for cell in [c for c in oprange.GRID_CELLS if c in per]:
        pts = per[cell]
        pts_dc = [p for p in pts if not p.get("error")]  # points solved at the bench's own gmin
        sw = [p["min_swing"] for p in pts_dc]
        cur = {i: [p["idd"] * 1e9 for p in pts_dc if p["iref"] == i] for i in GRID_IREFS}
        L.append(f"| {cell} | {sum(p['ok'] for p in pts)} of {len(pts)} | {_mv(min(sw)) if sw else 'n/c'} | "
                 f"{sum(1 for p in pts if p['wrong'] or p['error'])} | "
                 + " | ".join(f"{min(cur[i]):.2g} … {max(cur[i]):.2g}" if cur[i] else "n/c" for i in sorted(GRID_IREFS, reverse=True))
                 + " |")
    def count(cells):
        pts = [p for c in cells for p in per.get(c, [])]
        return f"{sum(p['ok'] for p in pts)} of {len(pts)}"
    L += ["", f"scl_buf and scl_and2: {count(('scl_buf', 'scl_and2'))} points pass; with their SFB cells "
          f"(scl_buf, scl_buf_sfb_1, scl_and2, scl_and2_sfb_1): {count(('scl_buf', 'scl_buf_sfb_1', 'scl_and2', 'scl_and2_sfb_1'))}; "
          f"every grid cell: {count(list(per))}."]
    return L


def _bias_section(res: dict) -> list[str]:
    r = {x["corner"]: x for x in res["grid"] if x["cell"] == "scl_buf"}
    if not r:
        return []
    L = ["## scl_replica_bias over the grid", "", "VBN / VBP (V) and the bias cell's supply current (nA, IREF "
         "included), from the scl_buf decks.", "", "| corner | VDD | " + " | ".join(
             f"{t:g} °C {i * 1e9:g} nA" for t in GRID_TEMPS for i in GRID_IREFS) + " |", "|---|---|" + "---|" * 6]
    for c in PROCESS_CORNERS:
        if c not in r:
            continue
        by = {(p["vdd"], p["temp"], p["iref"]): p for p in r[c]["points"]}
        for v in GRID_VDDS:
            cells = []
            for t in GRID_TEMPS:
                for i in GRID_IREFS:
                    p = by.get((v, t, i))
                    cells.append("n/c" if p is None or p["vbn"] is None else
                                 f"{p['vbn']:.2f} / {p['vbp']:.2f} / {p['ibias'] * 1e9:.3g}")
            L.append(f"| {c} | {v:g} V | " + " | ".join(cells) + " |")
    return L + [""]


def _sweep_section(res: dict) -> list[str]:
    if not res["sweep"]:
        return []
    L = ["## Swing against VDD, temperature and IREF", "",
         "Smallest swing of scl_buf (line) and scl_buf_sfb_1 (dashed) per corner: "
         "`build/range/swing_vs_vdd.png`, `build/range/swing_vs_temp.png`, `build/range/swing_vs_iref.png`. "
         "Where it stays ≥ 200 mV with the right logic (on the sweep points):", ""]
    for kind in ("vdd", "temp", "iref"):
        _sweep_plot(res, kind, OUT / f"swing_vs_{kind}.png")
    return L + _limits(res) + [""]


def _mc_section(res: dict) -> list[str]:
    sums = mc_summaries(res)
    if not sums:
        return []
    L = ["## Monte-Carlo", "", f"The kit's `{MC_CORNER}_mm` section (Vt mismatch per device instance), {MC_CORNER} "
         f"{MC_VDD:g} V 27 °C; sample k = `.option seed=k`.  `both`: gate and bias cell mismatched; `bias`/`gate`: "
         "only that one (same draws).  Swing: smallest signed |X_P − X_N| over the input states (inputs at "
         "VDD / VDD − 200 mV); offset: input-referred, first input.  Histogram of `both`: "
         "`build/range/mc_hist.png`.", "",
         "| cell | mismatched | IREF | samples | ≥ 200 mV | wrong logic | mean (mV) | σ (mV) | min (mV) | "
         "offset σ (mV) | max abs offset (mV) | offset beyond ±200 mV | no solution |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for key, st in sums.items():
        cell, variant, ik, _ = key.split()
        L.append(f"| {cell} | {variant} | {float(ik) * 1e9:g} nA | {st['n']} | {st['pass']} | {st['wrong']} | "
                 f"{_mv(st['mean'])} | {_mv(st['sigma'])} | {_mv(st['min'])} | {_mv(st['offset_sigma'])} | "
                 f"{_mv(st['offset_max'])} | {st['offset_none']} | {st['no_solution']} |")
    _hist_plot(res, OUT / "mc_hist.png")
    return L + [""]


def _disturb_section(res: dict) -> list[str]:
    d = res["disturb"]
    if not d:
        return []
    L = ["## Power-up, VDD step, supply ripple", "", "Extracted scl_replica_bias + scl_buf (A = 1), one supply, "
         "27 °C.  Power-up: VDD 0 → VDD in 10 µs; settling = last time VBN, VBP or the output is > 2 mV from its "
         f"final value.  Step: {VDD_STEP * 1e3:.0f} mV (down at 1.8 V) and back.  Ripple: {VDD_RIPPLE_PP * 1e3:.0f} "
         "mV p-p sine (100 kHz at 10 nA, 10 kHz at 1 nA) on driver scl_buf → scl_buf with 10 fF per output, against "
         "a clean copy in the same deck.", "",
         "| bench | corner | VDD | IREF | result | figures |", "|---|---|---|---|---|---|"]
    for x in sorted(d, key=lambda x: (x["bench"], PROCESS_CORNERS.index(x["corner"]), x["vdd"], x["iref"])):
        if x.get("error"):
            fig = "no solution: " + x["error"][:80].replace("|", "/")
        elif x["bench"] == "powerup":
            fig = (f"{'settles in %.1f µs' % (x['t_settle'] * 1e6) if x['settled'] else _settle_text(x)}; "
                   f"{_mv(x['swing_after'])} mV then, {_mv(x['swing_final'])} "
                   f"final; VBN {x['vbn']:.3f} V, VBP {x['vbp']:.3f} V; {1e3 * x['op_dev']:.2f} mV from the DC point")
        elif x["bench"] == "step":
            fig = (f"min {_mv(x['min_swing'])} mV; levels {'/'.join(_mv(v) for v in x['swing_levels'])} mV; "
                   + (f"settles in {x['settle_1'] * 1e6:.1f} / {x['settle_2'] * 1e6:.1f} µs" if x["settled"]
                      else _settle_text(x)))
        else:
            fig = (f"delay {x['delay_clean'] * 1e9:.0f} ns clean, {x['delay_dev_min']:+.1%} … {x['delay_dev_max']:+.1%} "
                   f"with ripple; swing {_mv(x['swing_clean'])} mV, {x['swing_dev_min']:+.1%} … "
                   f"{x['swing_dev_max']:+.1%}; {x['edges']} of {x['n_edges']} edges")
        L.append(f"| {x['bench']} | {x['corner']} | {x['vdd']:g} V | {x['iref'] * 1e9:g} nA | "
                 f"{'ok' if x['ok'] else '✗'} | {fig} |")
    return L + [""]
