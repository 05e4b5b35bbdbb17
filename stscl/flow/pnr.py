"""OpenROAD place and route of a generated block: floorplan, the run's
``flow.tcl`` (``tcl/openroad.tcl`` with its parameters), the pin-access
repair loop and the parse of OpenROAD's log.

Floorplan (unithd rows + unithddbl), taps, PDN, placement, fill, global and
detailed route; ``set_dont_touch`` on every differential and bias net.  For
multi-cluster blocks each gate is reconnected after global placement to the
bias cell nearest to it (``tcl/bias.tcl``).  The whole flow and its entry
point: :mod:`stscl.flow.run`.
"""
from __future__ import annotations

import json
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from stscl.flow import block as blk, taps, tclscript
from stscl.flow.views import (ROW_H, SITE_W, FlowError, detailed_lef, hd_lib, kit, lef_sizes, liberties,
                              need_views, tlef, HD)
from stscl.verify import tools

PLATFORM_DIR = Path(__file__).resolve().parents[2] / "platform" / "stscl"  # tracks, taps, power (ORFS platform)


@dataclass
class Config:
    top: str
    run: Path
    utilisation: float = 0.45
    density: float = 0.55
    threads: int = 2
    drt_iters: int = 64
    grt_adjust: dict = field(default_factory=lambda: {})  # layer -> adjustment
    reassign_bias: bool = False
    pa_iters: int = 8
    extra_m1_y: tuple = (85, 255)  # nm offsets of extra met1 y-track patterns (pitch 0.34)
    moves: dict = field(default_factory=dict)  # instance -> (mirror 0/1, sites to move)


def floorplan(area: float, widest: float, util: float) -> tuple[tuple, tuple]:
    """Die and core boxes (um): core height a whole number of double rows,
    width a whole number of sites, aspect about 1, wide enough for ``widest``."""
    core_area = area / util
    rows2 = max(2, math.ceil(math.sqrt(core_area) / (2 * ROW_H)))
    h = rows2 * 2 * ROW_H
    w = max(core_area / h, widest + 4 * SITE_W)
    w = math.ceil(w / SITE_W) * SITE_W
    mx, my = 12 * SITE_W, 2 * ROW_H
    core = (mx, my, mx + w, my + h)
    die = (0.0, 0.0, core[2] + mx, core[3] + my)
    return die, core


def bias_sites(n: int, core, bias_w: float) -> list[tuple[float, float]]:
    """Lower-left corners for ``n`` bias cells spread over the core on a
    grid (columns x double rows), on the site grid, in R0 double rows."""
    cw, ch = core[2] - core[0], core[3] - core[1]
    rows2 = int(round(ch / (2 * ROW_H)))
    # as square as the core, but never more columns than bias cells fit side by side
    ncol = max(1, min(round(math.sqrt(n * cw / ch)), int(cw // (bias_w + 2 * SITE_W))))
    nrow = math.ceil(n / ncol)
    if nrow > rows2:
        raise FlowError(f"{n} bias cells do not fit in {rows2} double rows")
    out = []
    for k in range(n):
        i, j = k % ncol, k // ncol
        x = core[0] + (i + 0.5) * cw / ncol - bias_w / 2
        x = core[0] + max(0, min(round((x - core[0]) / SITE_W), round((cw - bias_w) / SITE_W) - 1)) * SITE_W
        r = min(rows2 - 1, int((j + 0.5) * rows2 / nrow))
        out.append((round(x, 3), round(core[1] + r * 2 * ROW_H, 3)))
    return out


def preplace(b: blk.Block, core, sizes) -> list:
    """Bias cells are placed first (FIRM) on a grid: [inst, x, y, ...] in DBU."""
    bias = [i for i in b.insts if i.cell == blk.BIAS]
    out = []
    for i, (x, y) in zip(bias, bias_sites(len(bias), core, sizes[blk.BIAS][0])):
        out += [i.name, round(x * 1000), round(y * 1000)]
    return out


def openroad_tcl(cfg: Config, verilog: Path, lef: Path, libs: dict, b: blk.Block, die, core, sizes,
                 tap_pitch: float) -> str:
    """The run's flow.tcl: the parameters of ``tcl/openroad.tcl`` and its text."""
    return tclscript.script(
        "openroad.tcl", threads=cfg.threads, tlef=tlef(), hd_lef=kit(f"lef/{HD}.lef"), our_lef=lef,
        hd_lib=hd_lib("tt"), our_lib=libs["tt"], verilog=verilog, top=b.name, dont_touch=list(b.wires),
        die_area=[f"{v:.2f}" for v in die], core_area=[f"{v:.2f}" for v in core],
        extra_m1_y=list(cfg.extra_m1_y), preplace=preplace(b, core, sizes),
        tap_pitch=f"{tap_pitch:g}", platform_dir=PLATFORM_DIR, density=f"{cfg.density:g}", reassign_bias=cfg.reassign_bias,
        moves=[w for n, v in cfg.moves.items() for w in (n, v[0], v[1])],
        grt_adjust=[w for kv in cfg.grt_adjust.items() for w in kv], drt_iters=cfg.drt_iters,
        out=cfg.run, tcl_dir=tclscript.TCL_DIR)


def parse_openroad(out: str) -> dict:
    r: dict = {"stages": {k: float(v) for k, v in re.findall(r"^STAGE (\S+) ([\d.]+)", out, re.M)}}
    m = re.search(r"^ROUTE_VIOLATIONS (\d+)", out, re.M)
    r["violations"] = int(m.group(1)) if m else None
    m = re.search(r"Design area ([\d.]+) u(?:m)?\^2 (\d+)% utilization", out)
    if m:
        r["cell_area"], r["utilisation"] = float(m.group(1)), int(m.group(2))
    wl = re.findall(r"^Total wire length = ([\d.]+) um", out, re.M)  # the detailed router's last report
    r["wirelength_um"] = float(wl[-1]) if wl else None
    m = re.search(r"^DIE_UM ([\d.]+) ([\d.]+)", out, re.M)
    r["die_um"] = (float(m.group(1)), float(m.group(2))) if m else None
    m = re.search(r"^CORE_UM ([\d.]+) ([\d.]+)", out, re.M)
    r["core_um"] = (float(m.group(1)), float(m.group(2))) if m else None
    r["bias_fanout"] = {k: int(v) for k, v in re.findall(r"^BIAS_FANOUT (\S+) (\d+)", out, re.M)}
    m = re.search(r"^BIAS_REASSIGNED (\d+)", out, re.M)
    r["bias_reassigned"] = int(m.group(1)) if m else None
    m = re.search(r"^PA_FAILS (\d+) ?(.*)$", out, re.M)
    r["pa_fails"] = int(m.group(1)) if m else None
    r["pa_fail_pins"] = m.group(2).split() if m else []
    r["pa_retry"] = "PA_RETRY" in out
    r["first_iter_violations"] = None
    m = re.search(r"Start 0th optimization iteration.*?Number of violations = (\d+)", out, re.S)
    if m:
        r["first_iter_violations"] = int(m.group(1))
    return r


def run_openroad(cfg: Config, b: blk.Block) -> dict:
    run = cfg.run
    run.mkdir(parents=True, exist_ok=True)
    cells = sorted(b.cells_used())
    need_views(cells)
    lef = detailed_lef(cells, run)
    sizes = lef_sizes(lef)
    areas = {c: sizes[c][0] * sizes[c][1] for c in cells}
    libs, lib_kind = liberties(cells, areas, run)
    verilog = blk.write(b, run)
    area = sum(areas[i.cell] for i in b.insts)
    die, core = floorplan(area, max(sizes[c][0] for c in cells), cfg.utilisation)
    # tap columns from the cells placed between them (the bias cells are pre-placed), LU.2-checked
    pitch, lu = taps.tap_pitch([c for c in cells if c != blk.BIAS])
    tcl = run / "flow.tcl"
    t = time.time()
    steps = [(1, 0), (0, 1), (1, 1), (0, -2), (1, -2), (0, 3), (1, 3), (0, -4)]
    history = []
    for it in range(cfg.pa_iters + 1):
        tcl.write_text(openroad_tcl(cfg, verilog, lef, libs, b, die, core, sizes, pitch))
        out = tools.run([tools.tool("openroad"), "-exit", "-no_init", "-threads", str(cfg.threads), tcl.name],
                        run, run / "openroad.log", f"{b.name}: openroad", timeout=3600)
        r = parse_openroad(out)
        history.append(len(r["pa_fail_pins"]))
        if not r["pa_retry"]:
            break
        if it == cfg.pa_iters:
            raise FlowError(f"{b.name}: pins without an access point after {it} placement repairs: "
                            f"{' '.join(r['pa_fail_pins'])} (the cells' li1 pins need room for an mcon; "
                            f"log {run / 'openroad.log'})")
        for ip in r["pa_fail_pins"]:
            inst = ip.split("/")[0]
            k = cfg.moves.get(inst, (0, 0, -1))[2] + 1 if len(cfg.moves.get(inst, ())) == 3 else 0
            f, d = steps[k % len(steps)]
            cfg.moves[inst] = (f, d, k)
    r["pa_log"] = " -> ".join(str(h) for h in history) + " pins without access point" if len(history) > 1 else "none needed"
    r["moves"] = {k: v[:2] for k, v in cfg.moves.items()}
    r.update(time_s=round(time.time() - t, 1), lib_kind=lib_kind, libs={k: str(v) for k, v in libs.items()},
             cells=b.cells_used(), instances=len(b.insts), gates=len(b.gates()), std_area=area,
             die=die, core=core, tap_pitch=pitch, lu2_um=lu)
    if "FLOW_DONE" not in out:
        raise FlowError(f"{b.name}: openroad stopped early; log {run / 'openroad.log'}")
    if r["violations"] is None:
        raise FlowError(f"{b.name}: no violation count in {run / 'openroad.log'}")
    (run / "openroad.json").write_text(json.dumps(r, indent=1))
    return r
