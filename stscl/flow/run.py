"""The block flow: OpenROAD place and route of a generated block, then
sign-off in OpenSTA, Magic, KLayout, netgen and ngspice, and its report.

    python -m stscl.flow                 # the small block (stscl_wake) -> build/block/, reports/block.md
    python -m stscl.flow big [N] [CL]    # the scaling block (N gates, CL gates per bias cell) -> build/block_big/
                                         #   (--signoff: also the sign-off steps)

Inputs: the cells' views in ``build/<cell>/`` (``.lef``, ``.mag``, ``.gds``,
from ``python -m stscl.build``), the hand CDL in ``cdl/``, the library's
Liberty ``views/lib/stscl__<corner>_025C_1v00.lib`` (or, while it does not
exist, a minimal development Liberty written into the run folder: the report
says which) and the kit's tech LEF, hd LEF/Liberty/spice and tap/fill cells
instanced from ``$PDK_ROOT``.  Everything the flow writes goes into the run
folder under ``build/``; only the report (``reports/block.md``) is committed.

Steps (each raises :class:`FlowError` naming the step, the log and the
offending cell/net/rule), one module each:

1. :mod:`.pnr`: OpenROAD (``tcl/openroad.tcl``).
2. :mod:`.timing`: OpenSTA on the routed netlist at tt and ss.
3. :mod:`.signoff`: Magic DEF read, drc(full), extraction, merged GDS;
   KLayout ``sky130A_mr.drc``; netgen LVS; bias reach.
4. :mod:`.postroute`: ngspice transient of the extracted block with its
   routing capacitances (swing of every gate output >= VSW, logic).
5. :mod:`.report`: ``reports/block.md`` / ``reports/block_big.md``.
Kit paths, cell views and Liberty: :mod:`.views`.
"""
from __future__ import annotations

import json
import sys
import time
from pathlib import Path

from stscl.flow import block as blk, report
from stscl.flow.pnr import Config, run_openroad
from stscl.flow.postroute import post_route_spice
from stscl.flow.signoff import bias_reach, run_klayout, run_lvs, run_magic
from stscl.flow.timing import run_sta
from stscl.flow.views import BUILD, FlowError
from stscl.tech.oppoint import CORNERS
from stscl.verify import tools


def _timed(res: dict, key: str, step, *args):
    t = time.time()
    res[key] = step(*args)
    res["time"][key] = round(time.time() - t, 1)


def run_block(b: blk.Block, cfg: Config, signoff: bool = True, log=print) -> dict:
    t0 = time.time()
    res: dict = {"block": b.name}
    log(f"[{b.name}] openroad ...")
    res["route"] = run_openroad(cfg, b)
    res["time"] = {"openroad": res["route"]["time_s"]}
    if res["route"].get("pa_fails"):
        raise FlowError(f"{b.name}: pins without access point after repair: {res['route']['pa_fail_pins']}")
    if not signoff:
        res["time"]["total"] = round(time.time() - t0, 1)
        return res
    cells = sorted(b.cells_used())
    libs = {k: Path(v) for k, v in res["route"]["libs"].items()}
    _timed(res, "sta", lambda: {c: run_sta(cfg.run, b.name, libs, c) for c in CORNERS})
    log(f"[{b.name}] magic ...")
    _timed(res, "magic", run_magic, cfg.run, b.name, cells)
    log(f"[{b.name}] klayout ...")
    _timed(res, "klayout", run_klayout, cfg.run, b.name)
    _timed(res, "lvs", run_lvs, cfg.run, b.name, cells)
    res["bias"] = bias_reach(cfg.run, b.name)
    if b.name == "stscl_wake":
        log(f"[{b.name}] ngspice on the extracted block ...")
        _timed(res, "spice", post_route_spice, cfg.run, b.name, b)
    res["time"]["total"] = round(time.time() - t0, 1)
    (cfg.run / "result.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def main_big(argv: list[str]) -> int:
    n = int(argv[1]) if len(argv) > 1 else 200
    cl = int(argv[2]) if len(argv) > 2 else 20
    b = blk.array_block(n, cl)
    cfg = Config(b.name, BUILD / "block_big", reassign_bias=True, utilisation=0.5, grt_adjust={"met1": 0.3})
    res = run_block(b, cfg, signoff="--signoff" in argv)
    r = res["route"]
    row = {"block": b.name, "gates": r["gates"], "bias_cells": len(r["bias_fanout"]),
           "fanout": f"{min(r['bias_fanout'].values()) - 2}..{max(r['bias_fanout'].values()) - 2}"
           if r["bias_fanout"] else "-", "violations": r["violations"], "time_s": r["time_s"],
           "threads": cfg.threads}
    report.BIG_REPORT.write_text(report.big_report(row, res))
    print(json.dumps(row))
    return 0 if r["violations"] == 0 else 1


def main(argv: list[str]) -> int:
    from stscl.tech import paths
    paths.pdk_root()  # the kit first, before any work or write (KitError: one line, exit 2)
    if argv and argv[0] == "big":
        return main_big(argv)
    b = blk.wake_block()
    cfg = Config(b.name, BUILD / "block")
    t0 = time.time()
    if argv and argv[0] == "--result-only":  # build/block/result.json only (CI: tests/conftest.py)
        try:
            run_block(b, cfg)
        except (FlowError, tools.ToolError) as e:
            cfg.run.mkdir(parents=True, exist_ok=True)
            (cfg.run / "error.txt").write_text(str(e))
            print(f"error: {e}", file=sys.stderr)
            return 1
        return 0
    try:
        res = run_block(b, cfg)
    except (FlowError, tools.ToolError) as e:
        report.REPORT.write_text(report.failure_report(b, e, time.time() - t0))
        print(report.REPORT.read_text())
        return 1
    report.REPORT.write_text(report.report(res))
    print(report.REPORT.read_text())
    ok = (res["route"]["violations"] == 0 and res["magic"]["drc"] == 0 and res["klayout"]["drc"] == 0
          and res["lvs"]["match"] and not res["bias"]["bad"] and not res["spice"]["low"]
          and not res["spice"]["bad_logic"] and all(s["unlinked"] == 0 for s in res["sta"].values()))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
