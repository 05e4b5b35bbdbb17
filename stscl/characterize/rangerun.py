"""`make range`: every operating-range bench of issue 12 on the extracted cells, in parallel,
with progress, then reports/operating_range.md and the plots in build/range/.

    python -m stscl.characterize.rangerun [--workers 2] [--mc-samples 200] [--parts grid,sweep,mc,disturb]
    python -m stscl.characterize.rangerun --report-only       # re-write the report from build/range/results.json
    python -m stscl.characterize.rangerun --expect            # CI subset -> tests/cases/range_expect.json
    python -m stscl.characterize.rangerun --install-unmet     # its rows in reports/unmet.md, replacing the old

Parts: ``grid`` (:mod:`.oprange`, every grid cell x corner), ``sweep`` (scl_buf and scl_buf_sfb_1
swing against VDD, temperature and IREF, for the plots), ``mc`` (:mod:`.montecarlo`), ``disturb``
(:mod:`.disturb`), ``reach`` (:func:`.oprange.reach_job`: the best swing any VBP gives at the grid
points the cells themselves limit).  Every job is one or a few ngspice decks; ``workers`` run at once (one ngspice
thread each).  A job that fails outright is reported by name and counted as failing, never
skipped silently.

The CI subset (:func:`ci_jobs`, ``tests/characterize/test_range.py``): every corner at VDD 0.7/1.8 V,
-40/125 degC and both IREFs for scl_buf, scl_buf_sfb_1 and both converters, plus a
``MC_SAMPLES_CI`` Monte-Carlo of scl_buf at tt.  ``--expect`` writes which of its points pass (and
the Monte-Carlo counts) into tests/cases/range_expect.json: the test fails when a point that passed
there fails now, or when a failing point has no row in reports/unmet.md.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from stscl.characterize import disturb, montecarlo, oprange
from stscl.characterize.netlists import CharError, wait_for_rebuilds
from stscl.tech import paths
from stscl.tech.oppoint import (GRID_IREFS, GRID_TEMP_NOM, MC_SAMPLES, MC_SAMPLES_CI, PROCESS_CORNERS)

OUT = paths.BUILD / "range"
RESULTS = OUT / "results.json"
EXPECT = paths.CASES / "range_expect.json"
PARTS = ("grid", "sweep", "mc", "disturb", "reach")

SWEEP_CELLS = ("scl_buf", "scl_buf_sfb_1")
SWEEP_VDDS = tuple(round(0.6 + 0.05 * k, 2) for k in range(25))  # 0.6 .. 1.8 V
SWEEP_TEMPS = tuple(float(t) for t in range(-40, 126, 15))  # -40 .. 125 degC
SWEEP_IREFS = (1e-9, 1.5e-9, 2e-9, 3e-9, 5e-9, 7e-9, 10e-9)

CI_CELLS = ("scl_buf", "scl_buf_sfb_1", "cmos2scl", "scl2cmos")
CI_VDDS, CI_TEMPS = (0.7, 1.8), (-40.0, 125.0)


def sweep_points(kind: str) -> list:
    if kind == "vdd":
        return [(v, GRID_TEMP_NOM, 10e-9) for v in SWEEP_VDDS]
    if kind == "temp":
        return [(1.0, t, 10e-9) for t in SWEEP_TEMPS]
    return [(1.0, GRID_TEMP_NOM, i) for i in SWEEP_IREFS]


# --------------------------------------------------------------------------
# jobs: (kind, key, callable, args); every result is JSON-ready
# --------------------------------------------------------------------------
def grid_jobs(cells=oprange.GRID_CELLS, corners=PROCESS_CORNERS, points=None) -> list:
    return [("grid", f"{n} @ {c}", oprange.grid_job, (n, c, points)) for n, c in oprange.grid_jobs(cells, corners)]


def sweep_jobs(corners=PROCESS_CORNERS) -> list:
    out = []
    for kind in ("vdd", "temp", "iref"):
        for n in SWEEP_CELLS:
            for c in corners:
                out.append(("sweep", f"{kind} {n} @ {c}", _sweep, (kind, n, c)))
    return out


def _sweep(kind: str, name: str, corner: str) -> dict:
    r = oprange.grid_job(name, corner, sweep_points(kind))
    r["sweep"] = kind
    return r


def mc_jobs(n: int, cells=montecarlo.MC_CELLS, variants=tuple(montecarlo.VARIANTS)) -> list:
    return [("mc", f"{cell} {variant} seeds {s[0]}-{s[-1]}", montecarlo.mc_job, (cell, variant, s))
            for cell, variant, s in montecarlo.mc_jobs(n, cells, variants)]


def disturb_jobs(corners=PROCESS_CORNERS) -> list:
    return [("disturb", f"{j[0]} {j[1]} {j[2]:g} V {j[3] * 1e9:g} nA", disturb.run_job, (j,))
            for j in disturb.disturb_jobs(corners)]


def reach_jobs(cells=oprange.REACH_CELLS, corners=PROCESS_CORNERS) -> list:
    return [("reach", f"{n} @ {c}", oprange.reach_job, (n, c)) for n in cells for c in corners]


def ci_jobs() -> list:
    pts = oprange.grid_points(CI_VDDS, CI_TEMPS, GRID_IREFS)
    return grid_jobs(CI_CELLS, PROCESS_CORNERS, pts) + mc_jobs(MC_SAMPLES_CI, cells=("scl_buf",), variants=("both",))


def _describe(kind: str, r: dict) -> str:
    if kind in ("grid", "sweep"):
        ok = sum(p["ok"] for p in r["points"])
        return f"{ok} of {len(r['points'])} points pass"
    if kind == "reach":
        return "best swing with any VBP: " + ", ".join("n/c" if p["best"] is None else f"{1e3 * p['best']:.0f} mV"
                                                        for p in r["points"])
    if kind == "mc":
        s = r["samples"]
        return "; ".join(f"{k} A: {sum(x['irefs'][k]['min_swing'] >= oprange.VSW for x in s)} of {len(s)} >= 200 mV"
                         for k in s[0]["irefs"])
    return ("ok" if r["ok"] else "FAIL") + (f" ({r['error'][:120]})" if r.get("error") else "")


def run_jobs(jobs: list, workers: int = 2, log=print) -> dict:
    """Run ``jobs`` on ``workers`` threads (each job starts its own ngspice), printing one line per
    finished job: which, k of N, the outcome, seconds.  Returns {kind: [results]}."""
    os.environ["OMP_NUM_THREADS"] = "1"
    wait_for_rebuilds(log=log)
    out: dict = {k: [] for k in PARTS}
    failed = []
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(f, *a): (kind, key) for kind, key, f, a in jobs}
        for k, fut in enumerate(as_completed(futs), 1):
            kind, key = futs[fut]
            try:
                r = fut.result()
            except (CharError, RuntimeError, OSError, ValueError) as e:  # a job that cannot run is a failure
                failed.append({"kind": kind, "key": key, "error": f"{type(e).__name__}: {e}"})
                log(f"[{k}/{len(jobs)}] {kind} {key}: ERROR {e}", flush=True)
                if not isinstance(e, (CharError,)):
                    traceback.print_exc()
                continue
            out[kind].append(r)
            log(f"[{k}/{len(jobs)}] {kind} {key}: {_describe(kind, r)} ({time.time() - t0:.0f} s so far)", flush=True)
    out["failed_jobs"] = failed
    out["seconds"] = time.time() - t0
    out["workers"] = workers
    return out


# --------------------------------------------------------------------------
# results
# --------------------------------------------------------------------------
def _jsonable(x):
    if isinstance(x, float) and not math.isfinite(x):
        return None
    if isinstance(x, dict):
        return {str(k): _jsonable(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_jsonable(v) for v in x]
    if isinstance(x, (np.floating, np.integer)):
        return _jsonable(x.item())
    return x


def write_json(path: Path, data) -> None:
    """Written whole or not at all (a half-written file never replaces a good one)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + f".{os.getpid()}.tmp")
    tmp.write_text(json.dumps(_jsonable(data), indent=1, ensure_ascii=False) + "\n")
    os.replace(tmp, path)


def expectation(res: dict) -> dict:
    """Which CI points pass and the Monte-Carlo counts: the content of tests/cases/range_expect.json."""
    grid = {}
    for r in res["grid"]:
        grid[f"{r['cell']} @ {r['corner']}"] = {oprange.point_tag(p["vdd"], p["temp"], p["iref"]): p["ok"]
                                                 for p in r["points"]}
    mc = {}
    for key, st in mc_summaries(res).items():
        mc[key] = {"n": st["n"], "pass": st["pass"], "wrong": st["wrong"]}
    return {"note": "written by `python -m stscl.characterize.rangerun --expect` (make range-expect); "
                    "true = the point passes (>= 200 mV, right logic)", "grid": dict(sorted(grid.items())),
            "mc": mc}


def mc_summaries(res: dict) -> dict:
    """{'<cell> <variant> <iref> A': summary} over every Monte-Carlo job of ``res``."""
    groups: dict = {}
    for r in res["mc"]:
        groups.setdefault((r["cell"], r["variant"]), []).extend(r["samples"])
    out = {}
    for (cell, variant), samples in groups.items():
        samples = sorted(samples, key=lambda s: s["seed"])
        for key in samples[0]["irefs"]:
            out[f"{cell} {variant} {key} A"] = montecarlo.summary(samples, float(key))
    return out


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m stscl.characterize.rangerun", description=__doc__.split("\n")[0])
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--mc-samples", type=int, default=MC_SAMPLES)
    ap.add_argument("--parts", default=",".join(PARTS))
    ap.add_argument("--report-only", action="store_true")
    ap.add_argument("--expect", action="store_true")
    ap.add_argument("--install-unmet", action="store_true",
                    help="replace the rows `make range` writes in reports/unmet.md by those of the last run")
    a = ap.parse_args(argv)
    parts = [p.strip() for p in a.parts.split(",") if p.strip()]
    bad = [p for p in parts if p not in PARTS]
    if bad or a.workers < 1 or a.mc_samples < 2:
        print(f"error: parts must be among {','.join(PARTS)}, workers >= 1, mc-samples >= 2", file=sys.stderr)
        return 2
    paths.pdk_root()  # the kit first, before any work or write (KitError: one line, exit 2)
    t0 = time.time()
    if a.expect:
        res = run_jobs(ci_jobs(), a.workers)
        if res["failed_jobs"]:
            print(f"error: {len(res['failed_jobs'])} jobs failed; {EXPECT} not written", file=sys.stderr)
            return 1
        write_json(EXPECT, expectation(res))
        print(f"wrote {EXPECT} ({time.time() - t0:.0f} s)")
        return 0
    if (a.install_unmet or a.report_only) and not RESULTS.is_file():
        print(f"error: {RESULTS} missing (run `make range` first)", file=sys.stderr)
        return 2
    if a.install_unmet:
        from stscl.characterize import rangedoc
        n = rangedoc.install_unmet_rows(json.loads(RESULTS.read_text()))
        print(f"{rangedoc.UNMET}: {n} rows of the operating range")
        return 0
    if a.report_only:
        res = json.loads(RESULTS.read_text())
    else:
        jobs = []
        jobs += grid_jobs() if "grid" in parts else []
        jobs += sweep_jobs() if "sweep" in parts else []
        jobs += mc_jobs(a.mc_samples) if "mc" in parts else []
        jobs += disturb_jobs() if "disturb" in parts else []
        jobs += reach_jobs() if "reach" in parts else []
        print(f"range: {len(jobs)} jobs ({', '.join(parts)}) on {a.workers} workers", flush=True)
        res = run_jobs(jobs, a.workers)
        res["runs"] = [{"parts": parts, "seconds": res["seconds"], "workers": a.workers}]
        if set(parts) != set(PARTS):  # a partial run replaces its parts in the last full results
            if not RESULTS.is_file():
                print(f"error: {RESULTS} missing: a partial run (--parts) updates a full one", file=sys.stderr)
                return 2
            old = json.loads(RESULTS.read_text())
            keep = [f for f in old.get("failed_jobs", []) if f["kind"] not in parts]
            res = {**old, **{p: res[p] for p in parts}, "failed_jobs": keep + res["failed_jobs"],
                   "runs": [r for r in old["runs"] if not set(r["parts"]) <= set(parts)] + res["runs"]}
        write_json(RESULTS, res)
        res = json.loads(RESULTS.read_text())
    from stscl.characterize import rangedoc  # the report writer (plots, tables, unmet rows)
    rep = rangedoc.write_report(res)
    print(f"wrote {rep}, plots and {rangedoc.UNMET_ROWS} in {OUT}")
    n_fail = len(res.get("failed_jobs", []))
    print(f"range: run time {res['runs'][-1]['seconds']:.0f} s on {res['runs'][-1]['workers']} workers"
          + (f"; {n_fail} jobs could not run" if n_fail else ""))
    return 1 if n_fail else 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
