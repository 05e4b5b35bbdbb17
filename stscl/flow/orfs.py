"""A synthesised STSCL netlist through OpenROAD-flow-scripts with the project's platform
(``platform/stscl``), to a routed GDS.

    make platform                      # build/platform/: detailed LEF + GDS of every cell
    python -m stscl.flow.orfs TOP [--netlist build/synth/TOP/TOP.v] [--util 0.4] [--sdc F] [--clock P]
                                  [--period NS] [--signoff]
    make orfs TOP=<module>             # the same after `make synth`

``TOP`` runs in ``build/orfs/<TOP>/`` (config.mk, constraint.sdc, ORFS's logs,
objects, reports and results; ``results/stscl/<TOP>/base/6_final.gds``).  The
design config is what a user writes by hand for their own block (README, "Using the
library in your flow"); this module writes it and reads the results back:
cells, area, worst path (OpenSTA in ORFS's final report), route DRC count, time.

Every argument is checked before anything of ``build/orfs/<TOP>/`` is touched
(:func:`check_args`): a bad one is one line ``error: <TOP>: ...`` naming it, exit status 1
(2 for a usage error, or for a netlist, SDC or FLOW_HOME that is not there: :class:`MissingInput`),
and the previous run stays as it was.  The result, with the
sign-off's, is ``build/orfs/<TOP>/result.json``, its failures one a line in
``failures.txt``; the terminal gets the progress and one verdict line (:func:`report`).
RTL through synthesis, ORFS, sign-off and a simulation against the RTL is
:mod:`stscl.flow.rtlflow`.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from stscl import InputError, build
from stscl.flow import taps
from stscl.flow.block import BIAS
from stscl.flow.views import FlowError, detailed_lef
from stscl.synth import run as synth
from stscl.tech import paths

PLATFORM_DIR = paths.ROOT / "platform" / "stscl"
PREP = paths.BUILD / "platform"
RUNS = paths.BUILD / "orfs"


def prepare(cells=None, log=print) -> Path:
    """build/platform/: the cells' detailed LEF (stscl_cells.lef) and their GDS (gds/)."""
    cells = list(cells or build.LAYOUT_CELLS)
    miss = [c for c in cells if not (build.BUILD / c / f"{c}.gds").is_file()]
    if miss:
        raise FlowError(f"cells not built: {', '.join(miss)} (run `make`)")
    # a tap grid for the widest cell keeps every design's narrower one LU.2-clean (tapcell.tcl)
    pitch, lu = taps.tap_pitch([c for c in cells if c != BIAS])
    tmp = paths.BUILD / "platform.tmp"
    shutil.rmtree(tmp, ignore_errors=True)
    (tmp / "gds").mkdir(parents=True)
    lef = detailed_lef(cells, tmp)
    write_lyt(tmp / LYT)
    for c in cells:
        shutil.copyfile(build.BUILD / c / f"{c}.gds", tmp / "gds" / f"{c}.gds")
    shutil.rmtree(PREP, ignore_errors=True)
    tmp.rename(PREP)
    log(f"{PREP}: detailed LEF and GDS of {len(cells)} cells; tap columns at most {pitch:g} um apart "
        f"(n-diff to a tap licon <= {max(lu.values()):.2f} um, LU.2)")
    return PREP


def _prepared(log=print) -> Path:
    """build/platform/, written once: two flows started together (CI's background jobs) wait for
    the one that writes it (a lock file), and neither replaces it under the other."""
    import fcntl
    paths.BUILD.mkdir(parents=True, exist_ok=True)
    with open(paths.BUILD / "platform.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (PREP / "stscl_cells.lef").is_file():
            prepare(log=log)
    return PREP


LYT = "stscl.lyt"  # the KLayout technology ORFS streams the routed DEF out with (config.mk)
PIN_METALS = ("met1", "met2", "met3", "met4", "met5")


def _hd_lyt() -> tuple[Path, str, dict[str, int]]:
    """ORFS's sky130hd.lyt: its path, its text and the GDS layer of each of PIN_METALS in its
    LEF/DEF layer map (met1 68 .. met5 72)."""
    flow = os.environ.get("FLOW_HOME")
    src = Path(flow or "") / "platforms" / "sky130hd" / "sky130hd.lyt"
    if not flow or not src.is_file():
        raise FlowError(f"FLOW_HOME: {src} missing (ORFS's sky130hd KLayout technology)")
    text = src.read_text()
    found = {m: re.search(rf"'{m}\.drawing : (\d+)/20'", text) for m in PIN_METALS}
    if not all(found.values()) or text.count("<layer-map>layer_map('") != 1:
        raise FlowError(f"{src}: no LEF/DEF layer map with {'/'.join(PIN_METALS)} drawing layers")
    return src, text, {m: int(g.group(1)) for m, g in found.items()}


def pin_layers() -> dict[str, int]:
    """GDS layer of each block-pin metal (its pin datatype 16, drawn datatype 20)."""
    return _hd_lyt()[2]


def write_lyt(dst: Path) -> Path:
    """ORFS's sky130hd KLayout technology with every DEF pin shape also on its metal's drawing
    datatype.  sky130hd.lyt maps a pin (``met3.pin``) only to the pin datatype (70/16): a block
    port is metal that the router ends on, but in the GDS only the router's own stub was drawn
    metal (synth_alu at 30 % utilisation: a 0.38 um met3 stub, 0.128 um^2 < m3.6's 0.24).  As the
    kit's cells draw each pin (met1 68/20 under 68/16), the pin is drawn here too ('+' in a KLayout
    layer map adds a target to a layer's mapping).  Written from $FLOW_HOME's file, not copied."""
    src, text, layers = _hd_lyt()
    extra = "".join(f";'+{m}.pin : {n}/20'" for m, n in layers.items())
    text = re.sub(r"(<layer-map>layer_map\('[^<]*?)\)</layer-map>", lambda k: k.group(1) + extra + ")</layer-map>",
                  text, count=1)
    dst.write_text(text)
    return dst


def pins_undrawn(gds: Path) -> int:
    """Top-level pin shapes (metN.pin, datatype 16) of a routed GDS not covered by drawn metal
    (datatype 20): each must be (write_lyt)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    n = 0
    for layer in pin_layers().values():
        pins = kdb.Region(top.shapes(ly.layer(layer, 16)))
        n += (pins - kdb.Region(top.begin_shapes_rec(ly.layer(layer, 20)))).count()
    return n


def sized_util(netlist: Path, default: float = 0.35) -> float:
    """The core utilisation ``make synth`` placed ``netlist`` at to size its buffer trees (the
    ``util`` of report.txt beside it), else ``default``: the block is placed as it was sized."""
    rep = Path(netlist).parent / "report.txt"
    try:
        return float(json.loads(rep.read_text()).get("util", default))
    except (OSError, ValueError):
        return default


def design_config(top: str, netlist: Path, run: Path, util: float, period_ns: float, sdc_in: Path | None = None,
                  clock: str | None = None) -> Path:
    """The design config a user writes for a block (here written for them): the user's SDC when
    given, else :func:`stscl.flow.blocktiming.write_sdc` (the clock on the clock port of a
    sequential netlist)."""
    from stscl.flow import blocktiming
    run.mkdir(parents=True, exist_ok=True)
    sdc = run / "constraint.sdc"
    if sdc_in:
        if not Path(sdc_in).is_file():
            raise FlowError(f"{sdc_in}: no such SDC file")
        shutil.copyfile(sdc_in, sdc)
    else:
        blocktiming.write_sdc(sdc, netlist, period_ns, clock)
    # tap columns from the netlist's cells (the bias cells are pre-placed), LU.2-checked
    pitch, _ = taps.tap_pitch(sorted(c for c in _cells(netlist) if c != BIAS))
    cfg = run / "config.mk"
    cfg.write_text(
        f"# {top}: a synthesised STSCL block on the stscl ORFS platform (written by stscl/flow/orfs.py)\n"
        "export PLATFORM     = stscl\n"
        f"export PLATFORM_DIR = {PLATFORM_DIR}\n"
        f"export DESIGN_NAME  = {top}\n"
        f"export SYNTH_NETLIST_FILES = {netlist.resolve()}\n"
        f"export SDC_FILE     = {sdc}\n"
        f"export CORE_UTILIZATION = {util * 100:g}\n"
        "export CORE_ASPECT_RATIO = 1\n"
        "export CORE_MARGIN = 5.44\n"
        f"export STSCL_TAP_PITCH = {pitch:g}\n")
    return cfg


class MissingInput(FlowError, InputError):
    """An input file or folder of the run is not there (exit status 2, as for every tool)."""


def _flow_home(top: str) -> Path:
    flow = os.environ.get("FLOW_HOME")
    if not flow or not (Path(flow) / "Makefile").is_file():
        raise MissingInput(f"{top}: FLOW_HOME ({flow or 'not set'}) does not point at OpenROAD-flow-scripts' flow/ "
                        "folder (no Makefile in it)")
    return Path(flow)


def synth_state(netlist: Path, top: str) -> None:
    """The netlist as the last synthesis into its folder left it (``status.json`` beside it,
    :func:`stscl.synth.run.recorded`, written by ``make synth``): refused unless that synthesis
    ended ok and the netlist is newer than every RTL file it read.  A netlist with no status.json
    beside it (one the user gives with ``--netlist``, or one written before synthesis recorded its
    state) is taken as is."""
    st_file = netlist.parent / synth.STATUS
    if not st_file.is_file():
        return
    try:
        st = json.loads(st_file.read_text())
    except (OSError, ValueError):
        st = None
    if not isinstance(st, dict):
        raise FlowError(f"{top}: {_shown(st_file)} unreadable: run make synth again")
    if st.get("netlist", netlist.name) != netlist.name:  # the state of another netlist in that folder
        return
    if st.get("state") == "failed":
        raise FlowError(f"{top}: the last `make synth` of {top} failed: {st.get('error', '?')} "
                        f"(netlist {_shown(netlist)} is stale; {_shown(st_file)})")
    if st.get("state") != "ok":
        raise FlowError(f"{top}: the last `make synth` of {top} did not finish ({_shown(st_file)}: {st.get('state')}): "
                        "run make synth again")
    made = netlist.stat().st_mtime
    for f in map(Path, st.get("rtl", [])):
        if f.is_file() and f.stat().st_mtime > made:
            raise FlowError(f"{top}: netlist {_shown(netlist)} is older than its RTL {_shown(f)}: run make synth again")


def _inputs(module: str) -> list[str]:
    """The input ports of a Verilog module's text (port list and body, comments removed)."""
    out = []
    for m in re.finditer(r"\binput\b((?:[^;,)]|,(?!\s*(?:input|output|inout)\b))*)", module):
        decl = re.sub(r"\[[^\]]*\]|\b(?:wire|reg|logic|signed)\b", " ", m.group(1))
        out += [n.strip() for n in decl.split(",") if n.strip()]
    return out


def check_args(top: str, netlist: Path | None = None, util: float = 0.35, period_ns: float = 20000.0,
               sdc: Path | None = None, clock: str | None = None) -> Path:
    """Every argument of :func:`run_orfs`, before anything of ``build/orfs/<TOP>/`` is touched:
    TOP a module name, FLOW_HOME, the netlist (default build/synth/<TOP>/<TOP>.v) holding
    ``module <TOP>`` of library cells and fresh (:func:`synth_state`), the SDC a readable
    non-empty file, 0 < util < 1, period > 0, the clock an input port of the netlist.  Returns the
    netlist; a bad argument is a FlowError "<TOP>: ..." naming it."""
    if not isinstance(top, str) or not re.fullmatch(r"[A-Za-z_]\w*", top):
        raise FlowError(f"{top!r}: TOP is not a Verilog module name")
    _flow_home(top)
    netlist = Path(netlist) if netlist else paths.BUILD / "synth" / top / f"{top}.v"
    if not netlist.is_file():
        raise MissingInput(f"{top}: netlist {_shown(netlist)} missing: run `make synth RTL=... TOP={top}` first")
    try:
        text = re.sub(r"//[^\n]*|/\*.*?\*/", "", netlist.read_text(errors="replace"), flags=re.S)
    except OSError as e:
        raise FlowError(f"{top}: netlist {_shown(netlist)} unreadable ({e.strerror})") from None
    mod = re.search(rf"\bmodule\s+{top}\b(.*?)\bendmodule\b", text, re.S)
    if not mod:
        raise FlowError(f"{top}: netlist {_shown(netlist)} holds no module {top}")
    cells = _cells(netlist)
    alien = sorted(set(cells) - set(build.LAYOUT_CELLS))
    if not cells or alien:
        raise FlowError(f"{top}: netlist {_shown(netlist)} " + (f"uses cells not in the library: {', '.join(alien[:5])}"
                                                        if alien else "has no cell instance"))
    synth_state(netlist, top)
    if sdc is not None:
        sdc = Path(sdc)
        if not sdc.is_file():
            raise MissingInput(f"{top}: SDC {_shown(sdc)}: " + ("not a file" if sdc.exists() else "no such file"))
        try:
            body = sdc.read_text(errors="replace")
        except OSError as e:
            raise FlowError(f"{top}: SDC {_shown(sdc)} unreadable ({e.strerror})") from None
        if not body.strip():
            raise FlowError(f"{top}: SDC {_shown(sdc)} is empty")
    if isinstance(util, bool) or not isinstance(util, (int, float)) or not 0 < util < 1:
        raise FlowError(f"{top}: UTIL {util!r}: the core utilisation must be above 0 and below 1")
    if isinstance(period_ns, bool) or not isinstance(period_ns, (int, float)) or not 0 < period_ns < math.inf:
        raise FlowError(f"{top}: PERIOD {period_ns!r}: the clock period must be above 0 ns")
    if clock is not None:
        ins = _inputs(mod.group(1))
        if clock not in ins:
            raise FlowError(f"{top}: CLOCK {clock}: no input port {clock} in netlist {_shown(netlist)} "
                            f"(inputs: {', '.join(ins[:8])}{', ...' if len(ins) > 8 else ''})")
    elif sdc is None:  # the SDC written from the netlist needs one clock port (blocktiming.clock_port)
        from stscl.flow import blocktiming
        try:
            blocktiming.clock_port(netlist)
        except FlowError as e:
            raise FlowError(f"{top}: {e} (CLOCK=<port>)") from None
    return netlist


def run_orfs(top: str, netlist: Path | None = None, util: float = 0.35, period_ns: float = 20000.0,
             log=print, sdc: Path | None = None, clock: str | None = None) -> dict:
    """``netlist`` (default build/synth/<TOP>/<TOP>.v) through ORFS in build/orfs/<TOP>/: every
    argument checked first (:func:`check_args`), only then the previous run removed."""
    netlist = check_args(top, netlist, util, period_ns, sdc, clock)
    flow = _flow_home(top)
    _prepared(log)
    run = RUNS / top
    shutil.rmtree(run, ignore_errors=True)
    cfg = design_config(top, netlist, run, util, period_ns, sdc, clock)
    t0 = time.time()
    env = {**os.environ, "WORK_HOME": str(run), "NUM_CORES": "2"}
    log(f"[{top}] ORFS (make -f $FLOW_HOME/Makefile DESIGN_CONFIG={cfg}) ...")
    try:  # a hang guard, not a budget
        p = subprocess.run(["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={cfg}", "finish"],
                           cwd=flow, env=env, capture_output=True, text=True, timeout=7200)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{top}: ORFS (make finish in {run}) no end after 7200 s: stopped by the hang guard "
                        f"(not a budget)") from None
    (run / "make.log").write_text(p.stdout + p.stderr)
    res = {"top": top, "seconds": round(time.time() - t0, 1), "exit": p.returncode, "log": str(run / "make.log")}
    base = run / "results" / "stscl" / top / "base"
    res["gds"] = str(base / "6_final.gds") if (base / "6_final.gds").is_file() else None
    res.update(_metrics(run, top))
    if p.returncode or not res["gds"]:
        paths.atomic_write(run / "result.json", json.dumps(res, indent=1))
        tail = [ln for ln in (p.stdout + p.stderr).splitlines() if "ERROR" in ln or "Error" in ln][:3]
        raise FlowError(f"{top}: ORFS failed (exit {p.returncode}): {' | '.join(tail) or 'see ' + res['log']}")
    check_result(res, netlist, run, top)
    paths.atomic_write(run / "result.json", json.dumps(res, indent=1))
    return res


def _metrics(run: Path, top: str) -> dict:
    out: dict = {}
    logs = run / "logs" / "stscl" / top / "base"
    rep = run / "reports" / "stscl" / top / "base"
    drc = rep / "5_route_drc.rpt"
    if drc.is_file():  # the detailed router's violation list (empty: none)
        out["route_violations"] = len(re.findall(r"^\s*violation type", drc.read_text(), re.M))
    fin = rep / "6_finish.rpt"
    if fin.is_file():
        arr = [float(x) for x in re.findall(r"^\s*([-\d.]+)\s+data arrival time", fin.read_text(), re.M)]
        out["worst_arrival_ns"] = max(arr) if arr else None
    js = logs / "6_report.json"
    if js.is_file():
        d = json.loads(js.read_text())
        for k, name in (("finish__design__instance__area__stdcell", "cell_area_um2"),
                        ("finish__design__core__area", "core_area_um2"), ("finish__design__die__area", "die_area_um2"),
                        ("finish__timing__setup__ws", "worst_slack_ns")):
            if k in d:
                out[name] = d[k]
    return out


def _cells(verilog: Path) -> dict[str, int]:
    out: dict[str, int] = {}
    for c in re.findall(r"^\s*(\w+)\s+\\?\S+\s*\(", verilog.read_text(), re.M):
        if c != "module":
            out[c] = out.get(c, 0) + 1
    return out


DIODE = "sky130_fd_sc_hd__diode_2"  # the tech LEF's ANTENNACELL, the only cell the antenna repair adds


def antenna_diodes(def_file: Path) -> dict:
    """The antenna diodes of a routed DEF: their count and, per net, how many (the diode's DIODE
    pin is the only connection it has)."""
    text = Path(def_file).read_text()
    names = set(re.findall(rf"^\s*-\s+(\S+)\s+{DIODE}\b", text, re.M))
    nets: dict[str, int] = {}
    body = text.split("\nNETS ", 1)[1] if "\nNETS " in text else ""
    for m in re.finditer(r"^\s*-\s+(\S+)(.*?);\s*$", body, re.M | re.S):
        k = sum(1 for inst in re.findall(r"\(\s*(\S+)\s+DIODE\s*\)", m.group(2)) if inst in names)
        if k:
            nets[m.group(1).replace("\\", "")] = k
    if sum(nets.values()) != len(names):
        raise FlowError(f"{def_file}: {len(names)} antenna diodes but {sum(nets.values())} found on nets")
    return {"count": len(names), "nets": nets}


def diode_liberty(out: Path) -> Path:
    """A Liberty with the antenna diode alone, for the timing verdict: its DIODE pin's capacitance
    as the kit's tt Liberty gives it (0.878 fF at 1.8 V, more than the junction alone in the kit's
    model, 0.50 fF at 1.0 V: reports/antenna_diode.md) and nothing else.  The kit's own cell also
    carries max_transition 1.5 ns, a limit of its 1.8 V characterisation that a junction does not
    have; read from the kit's file, it would fail every STSCL net with a diode."""
    from stscl.flow.views import hd_lib
    lib = hd_lib("tt")
    text = lib.read_text()
    m = re.search(rf'cell \("{DIODE}"\)(.*?)pin \("DIODE"\)\s*\{{\s*capacitance : ([\d.eE+-]+);', text, re.S)
    area = re.search(r"area : ([\d.]+);", m.group(1)) if m else None
    if not (m and area):
        raise FlowError(f"{lib}: no {DIODE} cell with a DIODE pin capacitance")
    out.write_text(f"""/* {DIODE} for the timing verdict of stscl/flow/orfs.py: the DIODE pin's capacitance of
   {lib.name} and no limit (written by stscl/flow/orfs.py:diode_liberty) */
library (stscl_antenna_diode) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.0;
  cell ("{DIODE}") {{
    area : {area.group(1)};
    dont_use : true;
    pin ("DIODE") {{
      direction : input;
      capacitance : {m.group(2)};
    }}
  }}
}}
""")
    return out


def check_result(res: dict, netlist: Path, run: Path, top: str) -> dict:
    """The routed netlist holds exactly the synthesised instances (no buffer, no hd logic cell,
    nothing resized; ORFS writes 6_final.v without physical-only cells, the antenna diodes among
    them, which are counted from the DEF); KLayout's sky130A_mr.drc on the merged GDS."""
    from stscl.verify import tools
    base = run / "results" / "stscl" / top / "base"
    final = base / "6_final.v"
    want, got = _cells(netlist), _cells(final)
    res["cells"] = got
    res["netlist_unchanged"] = want == got
    res["hd_logic_cells"] = sum(n for c, n in got.items() if c.startswith("sky130_fd_sc_hd__"))
    res["antenna_diodes"] = antenna_diodes(base / "6_final.def")
    d = run / "drc"
    d.mkdir(exist_ok=True)
    k = tools.klayout_drc(Path(res["gds"]).resolve(), top, d.resolve(), f"{top}: KLayout DRC on the ORFS GDS")
    res["klayout_drc"] = k.count
    res["klayout_summary"] = k.summary()
    res["pins_undrawn"] = pins_undrawn(Path(res["gds"]))
    return res


def signoff(top: str, log=print) -> dict:
    """Magic (DEF read, drc(full), extraction) and netgen LVS of ORFS's routed block, with the
    block flow's own steps (stscl/flow/signoff.py), in build/orfs/<TOP>/signoff/."""
    from stscl.flow import antenna, signoff as so
    from stscl.verify import tools
    run = RUNS / top
    base = run / "results" / "stscl" / top / "base"
    d = run / "signoff"
    d.mkdir(exist_ok=True)
    shutil.copyfile(base / "6_final.def", d / f"{top}.def")
    (d / "pg.tcl").write_text(f"read_db {base / '6_final.odb'}\nwrite_verilog -include_pwr_gnd {d / (top + '_pg.v')}\n")
    tools.run([tools.tool("openroad"), "-exit", "-no_init", "pg.tcl"], d, d / "pg.log", f"{top}: write_verilog")
    cells = sorted(_cells(base / "6_final.v"))
    log(f"[{top}] Magic DRC / extraction, netgen LVS on the ORFS result ...")
    res = {"magic": so.run_magic(d, top, cells)}
    odb = run / "results" / "stscl" / top / "base" / "6_final.odb"
    ant = {"openroad": antenna.openroad_check(odb, d / "antenna"), "magic": res["magic"]["antenna"]}
    ant["failures"] = antenna.failures(ant["openroad"], ant["magic"])
    res["antenna"] = ant
    res["lvs"] = so.run_lvs(d, top, cells)
    res["bias"] = so.bias_reach(d, top)
    res["timing"] = timing(top)
    (d / "result.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def timing(top: str) -> dict:
    """OpenSTA on the routed block at tt and ss with ORFS's SPEF and the block's SDC
    (:mod:`stscl.flow.blocktiming`): slack, slew/capacitance/fan-out violators, skew, insertion
    delay, and ``failures`` (one line per violation, naming the pin)."""
    from stscl.characterize.liberty import lib_path
    from stscl.flow import blocktiming
    from stscl.verify import tools
    run = RUNS / top
    base = run / "results" / "stscl" / top / "base"
    d = run / "timing"
    d.mkdir(exist_ok=True)
    spef = base / "6_final.spef"
    seq = any(c in blocktiming.SEQ for c in _cells(base / "6_final.v"))
    out = {"sequential": seq, "spef": spef.is_file()}
    # the routed netlist with its antenna diodes (6_final.v leaves them out): each adds its DIODE
    # pin's capacitance (the kit's Liberty) to its net's load
    (d / "netlist.tcl").write_text(f"read_db {base / '6_final.odb'}\nwrite_verilog {d / (top + '_final.v')}\n")
    tools.run([tools.tool("openroad"), "-exit", "-no_init", "netlist.tcl"], d, d / "netlist.log",
              f"{top}: write_verilog for timing")
    diode = diode_liberty(d / "antenna_diode.lib")
    fails = []
    for corner in ("tt", "ss"):
        r = blocktiming.check(d, top, d / f"{top}_final.v", run / "constraint.sdc", lib_path(corner), corner,
                              spef if spef.is_file() else None, extra_libs=[diode])
        out[corner] = r
        fails += blocktiming.failures(r, seq)
    if not spef.is_file():
        fails.append(f"{top}: no SPEF from ORFS ({spef}): timing without parasitics is no sign-off")
    out["failures"] = fails
    return out


class OneLineParser(argparse.ArgumentParser):
    """argparse with a usage error on one line (``error: ...``, exit status 2)."""

    def error(self, message):
        self.exit(2, f"error: {message} (see {self.prog} -h)\n")


def _shown(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(p)


def report(top: str, r: dict, log=print) -> int:
    """The whole result ``r`` into build/orfs/<TOP>/result.json and its failures (:func:`verdict`)
    one a line into failures.txt, each whole or not at all; one verdict line; 1 if anything
    failed."""
    run = RUNS / top
    fails = [" ".join(f.split()) for f in verdict(r)]
    paths.atomic_write(run / "result.json", json.dumps(r, indent=1, default=str))
    paths.atomic_write(run / "failures.txt", "".join(f + "\n" for f in fails))
    what = "sign-off" if "signoff" in r else "route"
    if fails:
        log(f"{top}: {what} FAILED, {len(fails)} failure{'s' if len(fails) > 1 else ''}, first: {fails[0]} "
            f"(all: {_shown(run / 'failures.txt')})")
    else:
        log(f"{top}: {what} clean (details: {_shown(run / 'result.json')})")
    return 1 if fails else 0


def main(argv: list[str]) -> int:
    ap = OneLineParser(prog="python -m stscl.flow.orfs")
    ap.add_argument("top", nargs="?")
    ap.add_argument("--netlist", type=Path, help="default: build/synth/TOP/TOP.v, refused unless the last make "
                                                 "synth of TOP ended ok after every change of its RTL")
    ap.add_argument("--util", type=float, help="core utilisation, above 0 and below 1 (default: the one make synth "
                                               "sized the trees at, its report.txt; else 0.35)")
    ap.add_argument("--sdc", type=Path, help="the block's SDC (default: written by stscl/flow/blocktiming.py)")
    ap.add_argument("--clock", help="the clock port (default: the port whose converters clock the flip-flops)")
    ap.add_argument("--period", type=float, default=20000.0, help="clock period in ns (default 20000)")
    ap.add_argument("--prepare", action="store_true", help="only write build/platform/")
    ap.add_argument("--signoff", action="store_true", help="also Magic DRC and netgen LVS of the result")
    moved = [x for x in argv if x.split("=")[0] in ("--rtl", "--check", "--vectors", "--timing-only", "--allow-latch")]
    if moved:
        ap.error(f"{moved[0].split('=')[0]} is python -m stscl.flow.rtlflow's now (RTL -> synth -> ORFS -> sign-off)")
    a = ap.parse_args(argv)
    paths.pdk_root()  # the kit first, before any work or write (KitError: one line, exit 2)
    try:
        if a.prepare or not a.top:
            prepare()
            return 0
        util = a.util if a.util is not None else sized_util(a.netlist or paths.BUILD / "synth" / a.top / f"{a.top}.v")
        r = run_orfs(a.top, a.netlist, util, a.period, sdc=a.sdc, clock=a.clock)
        if a.signoff:
            r["signoff"] = signoff(a.top)
    except FlowError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2 if isinstance(e, MissingInput) else 1
    return report(a.top, r)


def verdict(r: dict) -> list[str]:
    """One line per failure of a ``run_orfs`` result (with ``signoff`` when it ran): route
    violations, a changed netlist, KLayout DRC, undrawn pins; Magic DRC, LVS, antennas (OpenROAD
    and Magic), bias reach and timing (slack, slew, capacitance, fan-out) at tt and ss."""
    out = []
    if r.get("route_violations"):
        out.append(f"route: {r['route_violations']} violations after detailed routing")
    if not r.get("netlist_unchanged") or r.get("hd_logic_cells"):
        out.append(f"netlist: the routed netlist is not the synthesised one ({r.get('hd_logic_cells')} hd logic cells)")
    if r.get("klayout_drc"):
        out.append(f"KLayout DRC: {r['klayout_drc']} ({r.get('klayout_summary', '')[:200]})")
    if r.get("pins_undrawn"):
        out.append(f"{r['pins_undrawn']} block pins only on a pin datatype")
    s = r.get("signoff")
    if s is None:
        return out
    if s["magic"]["drc"]:
        out.append(f"Magic DRC: {s['magic']['drc']} ({s['magic']['summary'][:200]})")
    if not s["lvs"]["match"]:
        out.append(f"LVS: {' '.join(s['lvs']['final'])[:200]}")
    out += s["antenna"]["failures"]
    out += [f"bias: {b}" for b in s["bias"]["bad"]]
    out += [f"timing: {f}" for f in s["timing"]["failures"]]
    return out


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
