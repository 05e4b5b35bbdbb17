"""OpenROAD place and route of a generated block, then sign-off in Magic, KLayout,
netgen, OpenSTA and ngspice.

    python -m stscl.flow.pnr                 # the small block (stscl_wake) -> build/block/, reports/block.md
    python -m stscl.flow.pnr big [N] [CL]    # the scaling block (N gates, CL gates per bias cell) -> build/block_big/

Inputs: the cells' views in ``build/<cell>/`` (``.lef``, ``.mag``, ``.gds``,
from ``python -m stscl.build``), the hand CDL in ``cdl/``, the library's
Liberty ``views/lib/stscl__<corner>_025C_1v00.lib`` (or, while it does not
exist, a minimal development Liberty written into the run folder: the report
says which) and the kit's tech LEF, hd LEF/Liberty/spice and tap/fill cells
instanced from ``$PDK_ROOT``.  Everything the flow writes goes into the run
folder under ``build/``; only the report (``reports/block.md``) is committed.

Steps (each raises :class:`FlowError` naming the step, the log and the
offending cell/net/rule):

1. ``openroad``: floorplan (unithd rows + unithddbl), taps, PDN, placement,
   fill, global and detailed route; ``set_dont_touch`` on every differential
   and bias net.  For multi-cluster blocks each gate is reconnected after
   global placement to the bias cell nearest to it (:func:`bias_tcl`).
2. OpenSTA (``sta``) on the routed netlist at tt and ss.
3. Magic: ``def read`` of the routed DEF with our ``.mag`` and the kit's hd
   ``.mag``; drc(full) on a flattened copy; extraction; merged GDS.
4. KLayout ``sky130A_mr.drc`` (feol, beol, offgrid) on the merged GDS.
5. netgen LVS: extracted block vs ``write_verilog -include_pwr_gnd`` turned
   into SPICE with our CDL and the kit's hd spice.
6. Bias reach (every gate's VBN/VBP in the extracted netlist is a bias cell's
   output net, never a rail) and an ngspice transient of the extracted
   block with its routing capacitances (swing of every gate output on the
   exercised paths >= 200 mV).
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from stscl.tech import paths
from stscl.flow import block as blk
from stscl.cells import celltable
from stscl.verify import tools
from stscl.tech.paths import ROOT
from stscl.tech.oppoint import CORNERS

BUILD = paths.BUILD
FLOW_DIR = ROOT / "flow"
LIB_DIR = paths.LIB_DIR
CDL_DIR = paths.CDL
REPORT = paths.REPORTS / "block.md"
SITE_W, ROW_H = 0.46, 2.72
HD = "sky130_fd_sc_hd"
TAP = f"{HD}__tapvpwrvgnd_1"
FILLS = tuple(f"{HD}__fill_{n}" for n in (1, 2, 4, 8))


class FlowError(RuntimeError):
    pass


def pdk() -> Path:
    return tools.pdk_root() / "sky130A"


def kit(rel: str) -> Path:
    p = pdk() / "libs.ref" / HD / rel
    if not p.exists():
        raise FlowError(f"kit file missing: {p}")
    return p


def tlef() -> Path:
    return kit(f"techlef/{HD}__nom.tlef")


def hd_lib(corner: str) -> Path:
    return kit(f"lib/{HD}__{'tt_025C_1v80' if corner == 'tt' else 'ss_n40C_1v60'}.lib")


# ---------------------------------------------------------------------------
# cell views


def cell_dir(name: str) -> Path:
    return BUILD / name


def need_views(cells) -> None:
    """Every used cell must be built (LEF, .mag, GDS, LVS netlist) and match LVS."""
    bad = []
    for c in cells:
        d = cell_dir(c)
        miss = [s for s in (".lef", ".mag", ".gds") if not (d / f"{c}{s}").is_file()]
        res = d / "result.json"
        if miss:
            bad.append(f"{c}: missing {', '.join(c + s for s in miss)} in {d}")
        elif res.is_file():
            r = json.loads(res.read_text())
            if r.get("lvs", {}).get("match") is False:
                bad.append(f"{c}: cell LVS does not match ({r['lvs'].get('log')})")
        if not (CDL_DIR / f"{c}.cdl").is_file():
            bad.append(f"{c}: no hand CDL {CDL_DIR / (c + '.cdl')}")
    if bad:
        raise FlowError("cell views not ready (run `python -m stscl.build`):\n  " + "\n  ".join(bad))


_MACRO = re.compile(r"^MACRO (\S+)\n.*?^END \1\s*$", re.S | re.M)


def merged_lef(cells, out: Path, src: Path | None = None) -> Path:
    """One LEF with the macros of ``cells`` taken from their fresh build views."""
    parts = ["VERSION 5.7 ;", "  NOWIREEXTENSIONATPIN ON ;", '  DIVIDERCHAR "/" ;', '  BUSBITCHARS "[]" ;']
    for c in sorted(cells):
        text = ((src or cell_dir(c)) / f"{c}.lef").read_text()
        m = _MACRO.search(text)
        if not m or m.group(1) != c:
            raise FlowError(f"{cell_dir(c) / (c + '.lef')}: no MACRO {c}")
        parts.append(m.group(0))
    parts.append("END LIBRARY")
    out.write_text("\n".join(parts) + "\n")
    return out


def detailed_lef(cells, run: Path) -> Path:
    """The cells' LEF as Magic writes it *without* ``-hide`` (real li1/met1
    obstructions), from the built ``.mag``, merged into ``run/stscl_cells.lef``.

    Measured: with the library's hidden LEF (one li1/met1 obstruction per
    cell) the detailed router finds no access point for 12 pins of the small
    block (scl_xor2 VBP, the SFB cells' X_N, cmos2scl A, scl2cmos A_P): the
    met1 obstruction and the VPWR rail leave no room for an mcon on the li1
    pin.  The detailed abstract of the same layout gives every pin access."""
    d = run / "lef"
    d.mkdir(parents=True, exist_ok=True)
    lines = []
    for c in sorted(cells):
        lines += [f"addpath {cell_dir(c)}", f"load {c}", "select top cell", f"lef write {d / c}.lef"]
    lines.append("puts MAGIC_DONE")
    tools.magic("\n".join(lines), d, "lefs", "detailed LEF")
    for c in cells:
        if not (d / f"{c}.lef").is_file():
            raise FlowError(f"{c}: Magic wrote no LEF into {d}")
    return merged_lef(cells, run / "stscl_cells.lef", src=d)


def lef_sizes(lef: Path) -> dict[str, tuple[float, float]]:
    out = {}
    for m in _MACRO.finditer(lef.read_text()):
        s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(0))
        out[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return out


# ---------------------------------------------------------------------------
# Liberty


def library_liberty(corner: str) -> Path:
    return LIB_DIR / f"stscl__{corner}_025C_1v00.lib"


def liberty_cells(path: Path) -> set[str]:
    return set(re.findall(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', path.read_text(), re.M))


def pins_of(cell: str) -> dict[str, str]:
    """pin -> direction ("input"/"output") from the cell table."""
    if cell in celltable.CELLS:
        c = celltable.CELLS[cell]
        d = {f"{i}_{s}": "input" for i in c.inputs for s in "PN"}
        d.update({"X_P": "output", "X_N": "output", "VBN": "input", "VBP": "input"})
        return d
    outs = {"cmos2scl": ("X_P", "X_N"), "scl2cmos": ("X",), "scl_replica_bias": ("VBN", "VBP")}[cell]
    return {p: ("output" if p in outs else "input") for p in celltable.CIRCUITS[cell].pins
            if p not in ("VPWR", "VGND", "VNB")}


def dev_liberty(corner: str, cells, areas: dict, out: Path) -> Path:
    """A minimal Liberty for developing the flow (scalar 1 us delays): used only
    while the library's own Liberty is missing, written into the run folder."""
    L = [f"/* DEVELOPMENT STAND-IN written by stscl/flow.py: NOT characterised. */",
         f'library ("stscl_dev_{corner}") {{', '  delay_model : "table_lookup";', '  time_unit : "1ns";',
         '  voltage_unit : "1V";', '  current_unit : "1mA";', '  capacitive_load_unit (1.0, "pf");',
         '  leakage_power_unit : "1nW";', '  pulling_resistance_unit : "1kohm";',
         "  nom_voltage : 1.0;", "  nom_temperature : 25.0;", "  nom_process : 1.0;",
         '  voltage_map ("VPWR", 1.0);', '  voltage_map ("VGND", 0.0);', '  voltage_map ("VNB", 0.0);',
         "  input_threshold_pct_rise : 50.0;", "  input_threshold_pct_fall : 50.0;",
         "  output_threshold_pct_rise : 50.0;", "  output_threshold_pct_fall : 50.0;",
         "  slew_lower_threshold_pct_rise : 20.0;", "  slew_lower_threshold_pct_fall : 20.0;",
         "  slew_upper_threshold_pct_rise : 80.0;", "  slew_upper_threshold_pct_fall : 80.0;"]
    for c in sorted(cells):
        pins = pins_of(c)
        L += [f'  cell ("{c}") {{', f"    area : {areas[c]:.4f};", "    dont_use : true;",
              '    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }',
              '    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }',
              '    pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; physical_connection : "device_layer"; }']
        ins = [p for p, d in pins.items() if d == "input" and p not in ("VBN", "VBP", "IREF")]
        for p, d in pins.items():
            L += [f'    pin ("{p}") {{', f'      direction : "{d}";',
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
            if d == "input":
                L.append("      capacitance : 0.001;")
            elif ins:
                for i in ins:
                    L += [f'      timing () {{ related_pin : "{i}"; timing_sense : "non_unate";',
                          "        cell_rise (scalar) { values (\"1000\"); }",
                          "        cell_fall (scalar) { values (\"1000\"); }",
                          "        rise_transition (scalar) { values (\"500\"); }",
                          "        fall_transition (scalar) { values (\"500\"); } }"]
            L.append("    }")
        L.append("  }")
    L.append("}")
    out.write_text("\n".join(L) + "\n")
    return out


def liberties(cells, areas: dict, run: Path) -> tuple[dict, str]:
    """corner -> Liberty path, and where they come from ("library" / "development")."""
    lib = {c: library_liberty(c) for c in CORNERS}
    if all(p.is_file() for p in lib.values()):
        for corner, p in lib.items():
            missing = set(cells) - liberty_cells(p)
            if missing:
                raise FlowError(f"{p}: no cell group for {sorted(missing)}")
        return lib, "library"
    return {c: dev_liberty(c, cells, areas, run / f"dev_stscl_{c}.lib") for c in CORNERS}, "development"


# ---------------------------------------------------------------------------
# OpenROAD


@dataclass
class Config:
    top: str
    run: Path
    utilisation: float = 0.45
    density: float = 0.55
    threads: int = 2
    tap_distance: float = 22.08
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


BIAS_TCL = r"""
# bias clusters: reconnect every gate's VBN/VBP to the nearest bias cell
set block [ord::get_db_block]
# bias nets are dont_touch (no buffering); lift it while the gates are re-wired
set bias_nets [get_nets -quiet {vbn_* vbp_*}]
if {[llength $bias_nets]} { unset_dont_touch $bias_nets }
set biases {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "scl_replica_bias"} {
        set bb [$inst getBBox]
        lappend biases [list [expr {([$bb xMin] + [$bb xMax]) / 2}] [expr {([$bb yMin] + [$bb yMax]) / 2}] \
            [[$inst findITerm VBN] getNet] [[$inst findITerm VBP] getNet] [$inst getName]]
    }
}
set moved 0
foreach inst [$block getInsts] {
    set m [[$inst getMaster] getName]
    if {$m eq "scl_replica_bias"} continue
    set vbn [$inst findITerm VBN]
    if {$vbn eq "NULL"} continue
    set bb [$inst getBBox]
    set cx [expr {([$bb xMin] + [$bb xMax]) / 2}]
    set cy [expr {([$bb yMin] + [$bb yMax]) / 2}]
    set best ""; set bd 1e30
    foreach b $biases {
        set d [expr {abs($cx - [lindex $b 0]) + abs($cy - [lindex $b 1])}]
        if {$d < $bd} { set bd $d; set best $b }
    }
    foreach {pin k} {VBN 2 VBP 3} {
        set it [$inst findITerm $pin]
        if {$it eq "NULL"} continue
        set want [lindex $best $k]
        if {[$it getNet] ne $want} {
            $it disconnect
            $it connect $want
            incr moved
        }
    }
}
puts "BIAS_REASSIGNED $moved"
if {[llength $bias_nets]} { set_dont_touch $bias_nets }
foreach b $biases {
    puts "BIAS_FANOUT [lindex $b 4] [[lindex $b 2] getITermCount]"
}
"""


PA_REPAIR_TCL = r"""
# Pin access.  Some li1 pins of the library offer the detailed router a single,
# tight access window (see reports/block.md); whether an mcon fits depends on
# where the routing tracks fall over the cell.  stscl/flow.py re-runs the
# placement with the instances whose pins had no access point mirrored or moved
# (@MOVES@ below), until every pin has one.
set block [ord::get_db_block]
set flipd {R0 MY MY R0 MX R180 R180 MX}
foreach {n flip dx} {@MOVES@} {
    set i [$block findInst $n]
    if {$flip} { $i setOrient [dict get $flipd [$i getOrient]] }
    set loc [$i getLocation]
    $i setLocation [expr {[lindex $loc 0] + $dx * 460}] [lindex $loc 1]
}
if {[llength {@MOVES@}]} { detailed_placement }
set_routing_layers -signal met1-met4
utl::teeStringBegin
catch {pin_access} e
set s [utl::teeStringEnd]
set f [lsort -unique [regexp -all -inline {No access point for \S+} $s]]
puts "PA_FAILS [llength $f] [lmap x $f {lindex $x end}]"
if {[llength $f]} { puts PA_RETRY; exit 0 }
"""


def bias_sites(n: int, core, bias_w: float) -> list[tuple[float, float]]:
    """Lower-left corners for ``n`` bias cells spread over the core on a
    grid (columns x double rows), on the site grid, in R0 double rows."""
    cw, ch = core[2] - core[0], core[3] - core[1]
    rows2 = int(round(ch / (2 * ROW_H)))
    ncol = max(1, round(math.sqrt(n * cw / ch)))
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


def preplace_tcl(b: blk.Block, core, sizes) -> str:
    """Bias cells are placed first (FIRM) on a grid; taps and gates go around them."""
    bias = [i for i in b.insts if i.cell == blk.BIAS]
    L = ["set block [ord::get_db_block]"]
    for i, (x, y) in zip(bias, bias_sites(len(bias), core, sizes[blk.BIAS][0])):
        L += [f"set i [$block findInst {i.name}]", "$i setOrient R0",
              f"$i setLocation {round(x * 1000)} {round(y * 1000)}", "$i setPlacementStatus FIRM"]
    return "\n".join(L)


def openroad_tcl(cfg: Config, verilog: Path, lef: Path, libs: dict, b: blk.Block, die, core, sizes) -> str:
    nets = [w for w in b.wires]
    sub = {
        "THREADS": str(cfg.threads), "TLEF": str(tlef()), "HDLEF": str(kit(f"lef/{HD}.lef")),
        "OURLEF": str(lef), "HDLIB": str(hd_lib("tt")), "OURLIB": str(libs["tt"]),
        "VERILOG": str(verilog), "TOP": b.name, "DONT_TOUCH": " ".join(nets),
        "DIE": " ".join(f"{v:.2f}" for v in die), "CORE": " ".join(f"{v:.2f}" for v in core),
        "TAPDIST": f"{cfg.tap_distance:g}", "DENSITY": f"{cfg.density:g}",
        "M4PITCH": f"{max(20.0, min(50.0, (core[2] - core[0]) / 2)):.2f}", "M4OFFSET": "5.0",
        "PREPLACE": preplace_tcl(b, core, sizes), "POSTGPL": BIAS_TCL if cfg.reassign_bias else "",
        "GRT_ADJUST": "\n".join(f"set_global_routing_layer_adjustment {k} {v}" for k, v in cfg.grt_adjust.items()),
        "EXTRA_TRACKS": ("# extra met1 y-track patterns: more access candidates on the tight li1 pins\n"
                         "set tg [[ord::get_db_block] findTrackGrid [[ord::get_db_tech] findLayer met1]]\n"
                         f"foreach off {{{' '.join(str(o) for o in cfg.extra_m1_y)}}} "
                         "{ $tg addGridPatternY $off [expr {int(" f"{die[3]}" " / 0.34)}] 340 }")
        if cfg.extra_m1_y else "",
        "DRT_ITERS": str(cfg.drt_iters), "PA_REPAIR": PA_REPAIR_TCL.replace("@MOVES@", " ".join(f"{n} {v[0]} {v[1]}" for n, v in cfg.moves.items())), "OUT": str(cfg.run),
    }
    text = (FLOW_DIR / "openroad.tcl").read_text()
    for k, v in sub.items():
        text = text.replace(f"@{k}@", v)
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise FlowError(f"flow/openroad.tcl: unfilled fields {left}")
    return text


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
    widest_gate = max(sizes[c][0] for c in cells if c != blk.BIAS)
    if cfg.tap_distance < widest_gate + SITE_W:
        raise FlowError(f"tap distance {cfg.tap_distance} um leaves no room for {widest_gate} um cells")
    tcl = run / "flow.tcl"
    tcl.write_text(openroad_tcl(cfg, verilog, lef, libs, b, die, core, sizes))
    t = time.time()
    steps = [(1, 0), (0, 1), (1, 1), (0, -2), (1, -2), (0, 3), (1, 3), (0, -4)]
    history = []
    for it in range(cfg.pa_iters + 1):
        tcl.write_text(openroad_tcl(cfg, verilog, lef, libs, b, die, core, sizes))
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
             die=die, core=core)
    if "FLOW_DONE" not in out:
        raise FlowError(f"{b.name}: openroad stopped early; log {run / 'openroad.log'}")
    if r["violations"] is None:
        raise FlowError(f"{b.name}: no violation count in {run / 'openroad.log'}")
    (run / "openroad.json").write_text(json.dumps(r, indent=1))
    return r


# ---------------------------------------------------------------------------
# OpenSTA

STA_TCL = """
read_liberty {hdlib}
read_liberty {ourlib}
read_verilog {verilog}
link_design {top}
set n 0
foreach inst [get_cells *] {{
    set ref [get_property $inst ref_name]
    if {{[llength [get_lib_cells -quiet */$ref]] == 0}} {{ puts "UNLINKED [get_name $inst] $ref"; incr n }}
}}
puts "UNLINKED_COUNT $n"
{spef}
create_clock -name vclk -period 1000000
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 50 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -fields {{slew cap input_pins}} -digits 2
set p [lindex [find_timing_paths -path_delay max -sort_by_slack] 0]
puts "WORST_ARRIVAL_NS [get_property [lindex [get_property $p points] end] arrival]"
puts "WORST_FROM [get_full_name [get_property $p startpoint]]"
puts "WORST_TO [get_full_name [get_property $p endpoint]]"
{annot}
puts STA_DONE
exit
"""


def run_sta(run: Path, top: str, libs: dict, corner: str) -> dict:
    spef = run / f"{top}.spef"
    tcl = run / f"sta_{corner}.tcl"
    # timing sees the logic: the physical-only kit cells (tap, fill) have no Liberty
    routed = (run / f"{top}_route.v").read_text()
    logic = re.sub(rf"^\s*(?:{'|'.join(FILLS)}|{HD}__tapvpwrvgnd_1)\s+\S+\s*\([^;]*\);\s*$", "", routed,
                   flags=re.M | re.S)
    (run / f"{top}_sta.v").write_text(logic)
    tcl.write_text(STA_TCL.format(
        hdlib=hd_lib(corner), ourlib=libs[corner], verilog=run / f"{top}_sta.v", top=top,
        spef=f"read_spef {spef}" if spef.is_file() else "",
        annot="report_annotated_delay -list_not_annotated -max_lines 20" if spef.is_file() else ""))
    out = tools.run([tools.tool("sta"), "-no_init", "-no_splash", "-exit", tcl.name], run,
                    run / f"sta_{corner}.log", f"{top}: OpenSTA {corner}")
    if "STA_DONE" not in out:
        raise FlowError(f"{top}: OpenSTA {corner} stopped early; log {run / f'sta_{corner}.log'}")
    r = {"corner": corner}
    m = re.search(r"^UNLINKED_COUNT (\d+)", out, re.M)
    r["unlinked"] = int(m.group(1))
    r["unlinked_cells"] = re.findall(r"^UNLINKED (\S+ \S+)", out, re.M)
    m = re.search(r"^WORST_ARRIVAL_NS ([-\d.eE+]+)", out, re.M)
    r["worst_ns"] = float(m.group(1)) if m else None
    r["from"] = (re.search(r"^WORST_FROM (\S+)", out, re.M) or [None, None])[1]
    r["to"] = (re.search(r"^WORST_TO (\S+)", out, re.M) or [None, None])[1]
    # report_annotated_delay: "... Not annotated ..." lines / total counts
    na = re.findall(r"^\s*(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)"
                    r"\s+(\d+)\s+(\d+)\s+(\d+)", out, re.M)
    r["not_annotated"] = sum(int(x[3]) for x in na) if na else None
    r["spef"] = spef.is_file()
    r["warnings"] = [ln for ln in out.splitlines() if ln.startswith("Warning")][:10]
    return r


# ---------------------------------------------------------------------------
# Magic: DEF -> layout, DRC, extraction, GDS


def magic_paths(cells) -> str:
    return "\n".join(f"addpath {cell_dir(c)}" for c in sorted(cells))


def run_magic(run: Path, top: str, cells) -> dict:
    def_file = run / f"{top}.def"
    script = f"""
{magic_paths(cells)}
set t0 [tcl::clock::milliseconds]
lef read {tlef()}
def read {def_file}
load {top}
select top cell
expand
save {top}.mag
gds write {top}.gds
puts "GDS_WRITTEN"
# extraction (hierarchical: cells as subcircuits)
extract do local
extract all
ext2spice lvs
ext2spice -o {top}_lvs.spice
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o {top}_pex.spice
puts "EXTRACTED"
# DRC on a flattened copy (subcell-alone errors that vanish in context are not counted twice)
flatten {top}_flat
load {top}_flat
select top cell
{tools.MAGIC_DRC_TCL.replace("puts MAGIC_DONE", "")}
puts "MAGIC_MS [expr {{[tcl::clock::milliseconds] - $t0}}]"
puts MAGIC_DONE
"""
    out = tools.magic(script, run, "magic", f"{top}: Magic DEF read / DRC / extraction")
    if (run / f"{top}_pex.spice").is_file():
        tools.canonical_pex(run / f"{top}_pex.spice")
    drc = tools.parse_magic_drc(out)
    miss = re.findall(r"(?:Cell|cell) (\S+) (?:couldn't be read|not found)", out)
    if miss:
        raise FlowError(f"{top}: Magic could not find cells {sorted(set(miss))}; log {run / 'magic.log'}")
    return {"drc": drc.count, "rules": {k: list(v) for k, v in drc.rules.items()}, "summary": drc.summary()}


def run_klayout(run: Path, top: str) -> dict:
    r = tools.klayout_drc(run / f"{top}.gds", top, run, f"{top}: KLayout DRC")
    return {"drc": r.count, "rules": {k: list(v) for k, v in r.rules.items()}, "summary": r.summary()}


# ---------------------------------------------------------------------------
# LVS reference: write_verilog -include_pwr_gnd -> SPICE


_INST = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", re.S | re.M)


def verilog_to_spice(vfile: Path, out: Path, cells) -> Path:
    """Turn OpenROAD's structural Verilog (with power pins) into a SPICE
    netlist that includes our hand CDL and the kit's hd spice."""
    text = vfile.read_text()
    text = re.sub(r"//.*", "", text)
    m = re.search(r"module\s+(\w+)\s*\((.*?)\);(.*?)endmodule", text, re.S)
    if not m:
        raise FlowError(f"{vfile}: no module")
    top, ports, body = m.group(1), [p.strip() for p in m.group(2).split(",") if p.strip()], m.group(3)
    hd_spice = kit(f"spice/{HD}.spice")
    ports_of: dict[str, list[str]] = {}
    from stscl.characterize import spice
    for c in cells:
        ports_of[c] = spice.subckt_ports(CDL_DIR / f"{c}.cdl", c)
    L = [f"* {top}: LVS reference from {vfile.name} (stscl/flow.py)"]
    L += [f".include {CDL_DIR / (c + '.cdl')}" for c in sorted(cells)]
    L.append(f".include {hd_spice}")
    L.append(f".subckt {top} {' '.join(ports)}")
    hd_text = None
    for cell, name, conns in re.findall(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", body, re.S | re.M):
        if cell in ("input", "output", "wire", "inout", "assign"):
            continue
        conn = dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)", conns))
        if cell in FILLS:
            continue  # fill cells hold no devices: nothing to compare
        conn.setdefault("VPB", conn.get("VPWR", ""))  # kit well pins tie to the rails (global connect)
        conn.setdefault("VNB", conn.get("VGND", ""))
        if cell in ports_of:
            order = ports_of[cell]
        else:
            if hd_text is None:
                hd_text = hd_spice
            order = spice.subckt_ports(hd_text, cell)
        nets = []
        for p in order:
            n = conn.get(p, "")
            if not n:
                raise FlowError(f"{vfile}: {name} ({cell}) pin {p} unconnected")
            nets.append(n)
        L.append(f"X{name.lstrip(chr(92))} {' '.join(nets)} {cell}")
    L.append(f".ends {top}")
    out.write_text("\n".join(L) + "\n")
    return out


def run_lvs(run: Path, top: str, cells) -> dict:
    ref = verilog_to_spice(run / f"{top}_pg.v", run / f"{top}_ref.spice", cells)
    r = tools.netgen_lvs(run / f"{top}_lvs.spice", top, ref, top, run, f"{top}: netgen LVS")
    tail = r.text.split("Final result")[-1][:300] if "Final result" in r.text else r.text[-300:]
    return {"match": r.match, "log": str(r.log), "final": tail.strip().splitlines()[:3]}


# ---------------------------------------------------------------------------
# extracted netlist helpers: instances, their pin nets


def _join_cont(text: str) -> list[str]:
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def spice_structure(path: Path, top: str) -> tuple[dict, list, list]:
    """(subckt -> ports, top ports, top instances [(name, cell, {port: net})])."""
    lines = _join_cont(path.read_text())
    subs: dict[str, list[str]] = {}
    insts, top_ports, cur = [], [], None
    for ln in lines:
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            subs[cur] = [p for p in t[2:] if "=" not in p]
            if cur == top:
                top_ports = subs[cur]
        elif t[0].lower() == ".ends":
            cur = None
        elif cur == top and t[0][0] in "xX":
            args = [a for a in t[1:] if "=" not in a]
            insts.append((t[0], args[-1], args[:-1]))
    out = []
    for name, cell, nets in insts:
        ports = subs.get(cell)
        if ports is None or len(ports) != len(nets):
            continue
        out.append((name, cell, dict(zip(ports, nets))))
    return subs, top_ports, out


def bias_reach(run: Path, top: str) -> dict:
    """Every STSCL gate and converter of the extracted block has VBN (and VBP
    where it has one) on a net that a scl_replica_bias drives, never a rail."""
    _, ports, insts = spice_structure(run / f"{top}_lvs.spice", top)
    bias = [(i[0], i[2]) for i in insts if i[1] == blk.BIAS]
    if not bias:
        raise FlowError(f"{top}: no scl_replica_bias instance in {run / (top + '_lvs.spice')}")
    vbn = {c["VBN"] for _, c in bias}
    vbp = {c["VBP"] for _, c in bias}
    rails = set()
    for _, c in bias:
        rails |= {c["VPWR"], c["VGND"]}
    bad, n = [], 0
    for name, cell, c in insts:
        if cell == blk.BIAS or "VBN" not in c:
            continue
        n += 1
        if c["VBN"] not in vbn or c["VBN"] in rails:
            bad.append(f"{name} ({cell}) VBN on {c['VBN']}")
        if "VBP" in c and (c["VBP"] not in vbp or c["VBP"] in rails):
            bad.append(f"{name} ({cell}) VBP on {c['VBP']}")
    fan = {}
    for _, c in bias:
        fan[c["VBN"]] = sum(1 for i in insts if i[2].get("VBN") == c["VBN"]) - 1
    return {"biased": n, "bias_cells": len(bias), "bad": bad, "vbn_fanout": sorted(fan.values()),
            "rails_separate": not (vbn | vbp) & rails}


# ---------------------------------------------------------------------------
# ngspice on the extracted block (devices + routing capacitance)

# (time us, {input: level}) states of the stimulus: MODE = 0, B = 00; A0 then A1 rise.
STATES = ((55.0, {"A0": 0, "A1": 0, "B0": 0, "B1": 0, "MODE": 0}),
          (95.0, {"A0": 1, "A1": 0, "B0": 0, "B1": 0, "MODE": 0}),
          (135.0, {"A0": 1, "A1": 1, "B0": 0, "B1": 0, "MODE": 0}))
EDGES = {"A0": 60.0, "A1": 100.0}


def post_route_spice(run: Path, top: str, b: blk.Block, corner: str = "tt") -> dict:
    from stscl.characterize import spice
    pex = run / f"{top}_pex.spice"
    _, ports, insts = spice_structure(pex, top)
    if not ports:
        raise FlowError(f"{pex}: no .subckt {top}")
    conn = {}
    for p in ports:
        u = p.upper()
        if u in ("VPWR",):
            conn[p] = "vdd"
        elif u in ("VGND", "VNB"):
            conn[p] = "0"
        elif u.startswith("IREF"):
            conn[p] = p.lower()
        else:
            conn[p] = p.lower()
    # Magic names block nets "inst/PIN" and "inst/a_1_2#": ngspice reads "/" as a
    # division in expressions, so simulate a copy with those characters replaced
    def safe(n: str) -> str:
        return n.replace("/", "__").replace("#", "_h")

    sim = run / f"{top}_pex_sim.spice"
    sim.write_text(re.sub(r"\S*[/#]\S*", lambda m: safe(m.group(0)), pex.read_text()))
    body = f".include {sim}\nVdd vdd 0 1.0\n"
    for p in ports:
        if p.upper().startswith("IREF"):
            body += f"I{p} vdd {p.lower()} 10n\n"
    for p in b.inputs:
        if p not in conn:
            raise FlowError(f"{pex}: block input {p} is not a port of the extracted {top}")
        t = EDGES.get(p)
        body += (f"V{p} {p.lower()} 0 PWL(0 0 {t}u 0 {t + 0.05}u 1)\n" if t else f"V{p} {p.lower()} 0 0\n")
    for p in b.outputs:
        body += f"C{p} {p.lower()} 0 5f\n"
    body += f"Xblk {' '.join(conn[p] for p in ports)} {top}\n"
    gates = [(n, c, m) for n, c, m in insts if c in celltable.CELLS]
    ctl = "tran 0.1u 140u\n"
    for n, c, m in gates:  # control-mode meas takes a vector, not v(a,b)
        ctl += f"let d_{_id(n)} = v(xblk.{safe(m['X_P'])}) - v(xblk.{safe(m['X_N'])})\n"
    for k, (t, _) in enumerate(STATES):
        for n, c, m in gates:
            ctl += f"meas tran sw_{k}_{_id(n)} FIND d_{_id(n)} AT={t}u\n"
        for o in b.outputs:
            ctl += f"meas tran out_{k}_{o.lower()} FIND v({o.lower()}) AT={t}u\n"
    r = spice.run(body, ctl, cell=top, corner=corner, timeout=900)
    swings, bad_logic = {}, []
    for k, (t, v) in enumerate(STATES):
        for n, c, m in gates:
            key = f"sw_{k}_{_id(n)}"
            if key not in r.values:
                raise FlowError(f"{top}: ngspice gave no {key}")
            swings.setdefault(n, []).append(abs(r[key]))
        exp = wake_expect(b, v)
        for o in b.outputs:
            got = r[f"out_{k}_{o.lower()}"] > 0.5
            if got != exp[o]:
                bad_logic.append(f"{o} at {t} us: {r[f'out_{k}_{o.lower()}']:.3f} V, expected {int(exp[o])}")
    low = {n: min(s) for n, s in swings.items() if min(s) < 0.200}
    return {"corner": corner, "gates": len(gates), "min_swing_mv": round(1000 * min(min(s) for s in swings.values()), 1),
            "low": low, "bad_logic": bad_logic,
            "swings_mv": {n: [round(1000 * x, 1) for x in s] for n, s in swings.items()}}


def _id(name: str) -> str:
    return re.sub(r"\W", "_", name).lower()


def wake_expect(b: blk.Block, v: dict) -> dict:
    return {k: bool(x) for k, x in b.expected(v).items()}


# ---------------------------------------------------------------------------
# the whole flow and its report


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
    t = time.time()
    res["sta"] = {c: run_sta(cfg.run, b.name, libs, c) for c in CORNERS}
    res["time"]["sta"] = round(time.time() - t, 1)
    log(f"[{b.name}] magic ...")
    t = time.time()
    res["magic"] = run_magic(cfg.run, b.name, cells)
    res["time"]["magic"] = round(time.time() - t, 1)
    log(f"[{b.name}] klayout ...")
    t = time.time()
    res["klayout"] = run_klayout(cfg.run, b.name)
    res["time"]["klayout"] = round(time.time() - t, 1)
    t = time.time()
    res["lvs"] = run_lvs(cfg.run, b.name, cells)
    res["time"]["lvs"] = round(time.time() - t, 1)
    res["bias"] = bias_reach(cfg.run, b.name)
    if b.name == "stscl_wake":
        log(f"[{b.name}] ngspice on the extracted block ...")
        t = time.time()
        res["spice"] = post_route_spice(cfg.run, b.name, b)
        res["time"]["spice"] = round(time.time() - t, 1)
    res["time"]["total"] = round(time.time() - t0, 1)
    (cfg.run / "result.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def _fmt_rules(rules: dict) -> str:
    return "; ".join(f"{k} ({v[0]})" for k, v in list(rules.items())[:6]) or "-"


def report(res: dict, big: dict | None = None) -> str:
    r = res["route"]
    L = ["# Block place and route", "",
         "Written by `python -m stscl.flow.pnr` (make block); do not edit.  Nothing routed is committed: the DEF, ODB,",
         "GDS and extracted netlists stay in `build/block/`.", "",
         f"## {res['block']} (`stscl/block.py`)", "",
         "WAKE0 = MODE ? (A == B) : (A0 ^ B0) ^ (A1 ^ B1); WAKE1 = MODE ? (A1 == B1) : (A1 ^ B1). "
         "CMOS in through cmos2scl, out through scl2cmos; bit 0 in plain cells, bit 1 in SFB cells "
         "(plain -> SFB at the SFB inputs, SFB -> plain through scl_buf); one scl_replica_bias "
         "whose VBN/VBP are routed signal nets to every gate.", "",
         "| item | value |", "|---|---|",
         f"| instances (logic) | {r['instances']} ({r['gates']} STSCL gates) |",
         "| cells | " + ", ".join(f"{k} x{v}" for k, v in sorted(r["cells"].items())) + " |",
         f"| die / core (um) | {r['die_um'][0]:.2f} x {r['die_um'][1]:.2f} / {r['core_um'][0]:.2f} x {r['core_um'][1]:.2f} |",
         f"| cell area (um^2, with taps/fill-free) | {r.get('cell_area', 0):.0f} |",
         f"| utilisation | {r.get('utilisation', '?')} % |",
         f"| wirelength (um) | {r['wirelength_um']:.0f} |",
         f"| detailed-route violations | {r['violations']} |",
         f"| pin-access repair | {r.get('pa_log') or '-'} |",
         f"| Liberty | {r['lib_kind']} ({', '.join(Path(p).name for p in r['libs'].values())}) |"]
    for c, s in res.get("sta", {}).items():
        L.append(f"| OpenSTA {c}: worst path | {s['worst_ns']:.1f} ns, {s['from']} -> {s['to']} "
                 f"(unlinked {s['unlinked']}, not annotated {s['not_annotated'] if s['spef'] else 'no SPEF'}) |")
    if "magic" in res:
        L += [f"| Magic drc(full), flattened block | {res['magic']['drc']} ({_fmt_rules(res['magic']['rules'])}) |",
              f"| KLayout sky130A_mr.drc (feol, beol, offgrid) | {res['klayout']['drc']} ({_fmt_rules(res['klayout']['rules'])}) |",
              f"| netgen LVS (extracted vs write_verilog -include_pwr_gnd + CDL + hd spice) | "
              f"{'match' if res['lvs']['match'] else 'MISMATCH'} |"]
        bz = res["bias"]
        L.append(f"| bias reach (extracted) | {bz['biased']} gates/converters on the VBN/VBP of "
                 f"{bz['bias_cells']} bias cell(s); {len(bz['bad'])} wrong; rails separate: {bz['rails_separate']} |")
    if "spice" in res:
        sp = res["spice"]
        L.append(f"| ngspice {sp['corner']}, extracted block with routing C | min gate swing {sp['min_swing_mv']} mV "
                 f"over {sp['gates']} gates x {len(STATES)} input states; logic errors {len(sp['bad_logic'])} |")
    tm = res["time"]
    L.append("| run time (s) | " + ", ".join(f"{k} {v}" for k, v in tm.items()) + " |")
    if big:
        L += ["", "## Bias distribution at scale (`make block-big`)", ""] + big_lines(big)
    return "\n".join(L) + "\n"


def big_lines(big: dict) -> list[str]:
    L = ["One scl_replica_bias per cluster of gates, pre-placed on a grid; after global placement every gate's",
         "VBN/VBP is reconnected to the nearest bias cell, so each bias net spans one neighbourhood.",
         "Each bias cell has its own IREF port (one mirrored 10 nA branch per cluster from the chip reference).", "",
         "| block | gates | bias cells | VBN fanout | route violations | openroad time (s) | threads |",
         "|---|---|---|---|---|---|---|"]
    for row in big.get("runs", []):
        L.append(f"| {row['block']} | {row['gates']} | {row['bias_cells']} | {row['fanout']} | {row['violations']} | "
                 f"{row['time_s']} | {row['threads']} |")
    if big.get("note"):
        L += ["", big["note"]]
    return L


def failure_report(b: blk.Block, err: Exception, secs: float) -> str:
    used = b.cells_used()
    return "\n".join([
        "# Block place and route", "",
        "Written by `python -m stscl.flow.pnr` (make block); do not edit.", "",
        f"## {b.name}: FLOW FAILED", "",
        f"{len(b.insts)} instances ({len(b.gates())} STSCL gates): "
        + ", ".join(f"{k} x{v}" for k, v in sorted(used.items())) + ".", "",
        "The flow stopped with:", "", "```", str(err).strip(), "```", "",
        f"Run time before the stop: {secs:.0f} s.  Logs in `build/block/`.", ""])


BIG_REPORT = paths.REPORTS / "block_big.md"


def main(argv: list[str]) -> int:
    if argv and argv[0] == "big":
        n = int(argv[1]) if len(argv) > 1 else 200
        cl = int(argv[2]) if len(argv) > 2 else 20
        b = blk.array_block(n, cl)
        cfg = Config(b.name, BUILD / "block_big", reassign_bias=True, utilisation=0.5,
                     grt_adjust={"met1": 0.3})
        res = run_block(b, cfg, signoff="--signoff" in argv)
        r = res["route"]
        row = {"block": b.name, "gates": r["gates"], "bias_cells": len(r["bias_fanout"]),
               "fanout": f"{min(r['bias_fanout'].values()) - 2}..{max(r['bias_fanout'].values()) - 2}"
               if r["bias_fanout"] else "-", "violations": r["violations"], "time_s": r["time_s"],
               "threads": cfg.threads}
        text = ["# Scaling block: bias distribution", "",
                "Written by `python -m stscl.flow.pnr big` (make block-big); do not edit.", ""] + big_lines({"runs": [row]})
        if "magic" in res:
            text += ["", f"Magic drc(full) {res['magic']['drc']}, KLayout {res['klayout']['drc']}, "
                         f"LVS {'match' if res['lvs']['match'] else 'MISMATCH'}, bias reach wrong: {len(res['bias']['bad'])}."]
        BIG_REPORT.write_text("\n".join(text) + "\n")
        print(json.dumps(row))
        return 0 if r["violations"] == 0 else 1
    b = blk.wake_block()
    cfg = Config(b.name, BUILD / "block")
    t0 = time.time()
    try:
        res = run_block(b, cfg)
    except (FlowError, tools.ToolError) as e:
        REPORT.write_text(failure_report(b, e, time.time() - t0))
        print(REPORT.read_text())
        return 1
    REPORT.write_text(report(res))
    print(REPORT.read_text())
    ok = (res["route"]["violations"] == 0 and res["magic"]["drc"] == 0 and res["klayout"]["drc"] == 0
          and res["lvs"]["match"] and not res["bias"]["bad"] and not res["spice"]["low"]
          and not res["spice"]["bad_logic"] and all(s["unlinked"] == 0 for s in res["sta"].values()))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
