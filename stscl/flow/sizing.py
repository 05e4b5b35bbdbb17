"""Buffer trees sized on a placement: what ``make synth`` runs.

    make synth RTL=<file.v> TOP=<module> [UTIL=0.35]
    python -m stscl.flow.sizing RTL.v [...] --top TOP [--util 0.35] [--out DIR]

A fan-out tree sized with a wire per sink fits a small block; in a block of a few hundred cells a
sink is tens to hundreds of um from its driver (ORFS's gcd: 7-9 sinks with 68-86 fF of routed wire
on one scl_buf, against 2 fF a sink).  So synthesis runs in passes:

1. :func:`stscl.synth.run.synthesise` with the wire per sink (``fanout.WIRE_PF``);
2. the netlist placed by OpenROAD-flow-scripts with the project's platform, up to its detailed
   placement (``make place``: the same floorplan, taps, pre-placed bias cells and placer as
   ``make orfs`` at the same utilisation), and every pin's position read back (:func:`place`);
   the placement is deterministic (the same netlist placed twice: every pin at the same place),
   so ``make orfs`` places the kept netlist exactly as its last placement here;
3. every net's load on that placement (:func:`stscl.synth.fanout.estimate`: pin capacitance plus
   ``fanout.WIRE_PF_PER_UM`` times the spanning tree of its placed pins) against the acceptance,
   ``fanout.ACCEPT_MARGIN`` (two-thirds) of the Liberty's ``max_transition`` / ``max_capacitance``;
4. while a net is over it: synthesis again, that net's tree cut on this placement
   (:func:`stscl.synth.fanout.plan_tree`, to the sizing limit, half the Liberty's), every other
   net's on the placement it was cut on (so the netlist changes little and the placement with
   it), then 2 and 3 again, at most :data:`PASSES` placements (a count, never a time); the
   netlist kept is the one whose worst net is lowest.

The routed block's OpenSTA verdict against the Liberty's own limits is ``make orfs
SIGNOFF=1``'s; the margin between the acceptance and the limit is the routed wire's over its
estimate.  ``build/synth/<TOP>/report.txt`` gives the RTL files read, the passes, the nets over
the acceptance in each, and the kept netlist's estimate of every net; ``build/synth/<TOP>/place/``
the last placement; ``build/synth/<TOP>/status.json`` the state of the last ``make synth``
(running, failed with its error, ok), which ``make orfs`` checks.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

from stscl.flow import orfs
from stscl.flow.views import FlowError, instances
from stscl.synth import fanout
from stscl.synth import libview
from stscl.synth import run as synth
from stscl.synth.dualrail import Inst, SynthError

PASSES = 6  # placements at most
UTIL = 0.35  # core utilisation, as make orfs's default

_DUMP = """read_db {odb}
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set f [open {out} w]
foreach inst [$block getInsts] {{
    foreach it [$inst getITerms] {{
        set net [$it getNet]
        if {{$net eq "NULL" || [$net getSigType] in {{POWER GROUND}}}} continue
        set xy [$it getAvgXY]
        if {{![lindex $xy 0]}} continue
        puts $f "[$inst getName] [[$it getMTerm] getName] [expr {{[lindex $xy 1] / double($dbu)}}] [expr {{[lindex $xy 2] / double($dbu)}}]"
    }}
}}
close $f
puts PLACE_DUMPED
"""


def place(netlist: Path, top: str, run: Path, util: float, log=print) -> dict:
    """ORFS's placement of ``netlist`` in ``run`` (the platform, ``util``); {(instance, pin): (x, y)
    um} of every signal pin."""
    from stscl.verify import tools
    flow = os.environ.get("FLOW_HOME")
    if not flow or not (Path(flow) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow/ folder")
    orfs._prepared(log)
    shutil.rmtree(run, ignore_errors=True)
    cfg = orfs.design_config(top, netlist, run, util, 20000.0)
    env = {**os.environ, "WORK_HOME": str(run), "NUM_CORES": "2"}
    try:  # a hang guard, not a budget
        p = subprocess.run(["make", "-f", str(Path(flow) / "Makefile"), f"DESIGN_CONFIG={cfg}", "place"],
                           cwd=flow, env=env, capture_output=True, text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{top}: ORFS placement ({run}) no end after 3600 s: stopped by the hang guard") from None
    (run / "make.log").write_text(p.stdout + p.stderr)
    odb = run / "results" / "stscl" / top / "base" / "3_place.odb"
    if p.returncode or not odb.is_file():
        tail = [ln for ln in (p.stdout + p.stderr).splitlines() if "ERROR" in ln or "Error" in ln][:3]
        raise FlowError(f"{top}: ORFS placement failed (exit {p.returncode}): "
                        f"{' | '.join(tail) or 'see ' + str(run / 'make.log')}")
    out = run / "pins.txt"
    (run / "dump.tcl").write_text(_DUMP.format(odb=odb, out=out))
    text = tools.run([tools.tool("openroad"), "-exit", "-no_init", "dump.tcl"], run, run / "dump.log",
                     f"{top}: placed pin positions")
    if "PLACE_DUMPED" not in text or not out.is_file():
        raise FlowError(f"{top}: no pin positions from {odb}; log {run / 'dump.log'}")
    pos = {}
    for ln in out.read_text().splitlines():
        name, pin, x, y = ln.split()
        pos[(name.replace("\\", ""), pin)] = (float(x), float(y))
    return pos


def _netlist(verilog: Path) -> SimpleNamespace:
    """A written netlist as the instances fanout.estimate reads."""
    return SimpleNamespace(insts=[Inst(name.lstrip("\\"), cell, conn) for cell, name, conn in
                                  instances(Path(verilog).read_text())])


def _roots(rep: dict) -> dict[str, str]:
    """{P rail: the net whose tree it belongs to} of a synthesis report (every rail of a tree)."""
    return {rail: f["net"] for f in rep["fanout"] for rail in f.get("rails", [])}


def synthesise_placed(rtl: list[Path], top: str, out_dir: Path | None = None, util: float = UTIL,
                      passes: int = PASSES, log=print, **kw) -> dict:
    """Synthesis whose buffer trees are sized on the netlist's own placement (module notes);
    the report of the pass kept, with ``sizing``: one record per placement.  Its state is in
    status.json beside the netlist (:func:`stscl.synth.run.recorded`): running from the start,
    failed with the error of any pass (a placement's too), ok only once the kept netlist and its
    report.txt are written; ``make orfs`` routes nothing else."""
    with synth.recorded(rtl, top, out_dir) as out_dir:
        return _sized(rtl, top, out_dir, util, passes, log, **kw)


def _sized(rtl: list[Path], top: str, out_dir: Path, util: float, passes: int, log, **kw) -> dict:
    lim = fanout.limits(synth.sizing_libs(kw.get("lib")))

    def quiet(*a, **k):
        return None
    if passes < 2:
        raise FlowError(f"{top}: the sizing needs at least 2 placements (passes={passes})")
    rep = synth.synthesise(rtl, top, out_dir, log=quiet, **kw)
    netlist = out_dir / f"{top}.v"
    sizing: list[dict] = []
    net_pos: dict[str, dict] = {}  # net -> the placement its tree is cut on
    first: dict | None = None
    best = None
    for k in range(1, passes + 1):
        here = place(netlist, top, out_dir / "place", util, log)
        est = fanout.estimate(_netlist(netlist), lim, here)
        over = [e for e in est if e["load_pf"] > e["accept_pf"]]
        worst = max((e["load_pf"] / e["accept_pf"] for e in est), default=0.0)
        sizing.append({"pass": k, "nets": len(est), "over": over, "worst_ratio": round(worst, 3),
                       "gates": rep["gates"], "split": len(rep["fanout"])})
        log(f"[{top}] placement {k} of at most {passes} (utilisation {util:g}): {rep['gates']} gates, "
            f"{len(over)} of {len(est)} nets over their driver's limit (worst {worst:.2f} of it)", flush=True)
        if k > 1 and (best is None or worst < best[0]):
            best = (worst, k, dict(net_pos), est)
        if (k > 1 and not over) or k == passes:
            break
        if first is None:
            first = here
        roots = _roots(rep)
        for e in over:  # a net over its limit is cut again on this placement; the rest keep theirs
            rail = e["net"]
            net_pos[roots.get(rail, rail[:-2] if rail.endswith("_p") else rail)] = here
        rep = synth.synthesise(rtl, top, out_dir, log=quiet, pos=lambda net: net_pos.get(net, first), **kw)
    worst, kept, kept_pos, est = best
    if kept != len(sizing):  # the pass with the smallest worst ratio is the one kept
        rep = synth.synthesise(rtl, top, out_dir, log=quiet, pos=lambda net: kept_pos.get(net, first), **kw)
        place(netlist, top, out_dir / "place", util, log)
    rep.update(util=util, sizing=sizing, kept_pass=kept, estimate={e["net"]: e for e in est})
    (out_dir / "report.txt").write_text(json.dumps(rep, indent=1) + "\n")
    over = [e for e in est if e["load_pf"] > e["accept_pf"]]
    log(f"{netlist}: {rep['gates']} gates, {rep['bias_cells']} bias cells, {len(rep['fanout'])} nets split, "
        f"trees sized on placement {kept} of {len(sizing)}: "
        + (f"{len(over)} nets over their driver's limit, worst {worst:.2f} of it" if over else
           f"every net inside its driver's limit (worst {worst:.2f} of it)"))
    return rep


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m stscl.flow.sizing", description=__doc__.split("\n\n")[0])
    ap.add_argument("rtl", nargs="+", type=Path)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", type=Path)
    ap.add_argument("--util", type=float, default=UTIL, help=f"core utilisation of the placement (default {UTIL})")
    ap.add_argument("--cluster", type=int, default=synth.CLUSTER, help="cells per bias cell")
    ap.add_argument("--allow-latch", action="store_true")
    a = ap.parse_args(argv)
    from stscl.tech import paths
    paths.pdk_root()  # the kit first, before any work or write (KitError: one line, exit 2)
    for p in a.rtl:
        if not p.is_file():
            raise FileNotFoundError(f"{p}: no such RTL file")  # one line, exit 2 (stscl/__init__.py)
    try:
        synthesise_placed(a.rtl, a.top, a.out, a.util, cluster=a.cluster, allow_latch=a.allow_latch)
    except (SynthError, FlowError, fanout.FanoutError, libview.SynthViewError) as e:
        msg = str(e)
        for p in a.rtl:
            msg = msg.replace(str(p.resolve()), str(p))
        print(f"error: {msg}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
