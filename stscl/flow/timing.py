"""OpenSTA on the routed block (``tcl/block_sta.tcl``), one run per corner.
(:mod:`stscl.flow.sta` is the Liberty check on a small hand netlist.)"""
from __future__ import annotations

import re
from pathlib import Path

from stscl.flow import tclscript
from stscl.flow.views import FILLS, TAP, FlowError, hd_lib
from stscl.verify import tools


def without_physical(src: Path, out: Path) -> Path:
    """Netlist ``src`` without the physical-only kit cells (tap, fill): they have no Liberty."""
    routed = Path(src).read_text()
    logic = re.sub(rf"^\s*(?:{'|'.join(FILLS)}|{TAP})\s+\S+\s*\([^;]*\);\s*$", "", routed, flags=re.M | re.S)
    out.write_text(logic)
    return out


def logic_netlist(run: Path, top: str) -> Path:
    """The routed netlist of the block flow without its tap and fill cells."""
    return without_physical(run / f"{top}_route.v", run / f"{top}_sta.v")


def run_sta(run: Path, top: str, libs: dict, corner: str) -> dict:
    spef = run / f"{top}.spef"
    tcl = run / f"sta_{corner}.tcl"
    tcl.write_text(tclscript.script(("sta_link.tcl", "block_sta.tcl"), libs=[hd_lib(corner), libs[corner]],
                                    verilog=logic_netlist(run, top), top=top,
                                    spef=spef if spef.is_file() else ""))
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
