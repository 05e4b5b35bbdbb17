"""Sign-off of the routed block: Magic (DEF -> layout, drc(full) on a
flattened copy, extraction, merged GDS; ``tcl/magic_block.tcl``), KLayout
``sky130A_mr.drc`` on the GDS, netgen LVS against ``write_verilog
-include_pwr_gnd`` turned into SPICE (our hand CDL + the kit's hd spice), and
the bias reach of the extracted netlist (every gate's VBN/VBP is a bias
cell's output net, never a rail)."""
from __future__ import annotations

import re
from pathlib import Path

from stscl.characterize import spice
from stscl.flow import antenna, block as blk, tclscript
from stscl.flow.views import CDL_DIR, FILLS, HD, FlowError, cell_dir, instances, kit, tlef
from stscl.verify import tools


# ---------------------------------------------------------------------------
# Magic: DEF -> layout, DRC, extraction, GDS; KLayout DRC


def run_magic(run: Path, top: str, cells, full: bool = True, first_dirs=()) -> dict:
    """Magic on ``run/<top>.def``: GDS, extraction and drc(full) of a flattened copy; with
    ``full`` False the extraction only.  ``first_dirs``: folders searched for cells before the
    build's (a damaged copy of one cell, in the fault tests)."""
    script = tclscript.script("magic_block.tcl", cell_dirs=[*first_dirs, *(cell_dir(c) for c in sorted(cells))],
                              tlef=tlef(), def_file=run / f"{top}.def", top=top,
                              drc_script=tools.MAGIC_DRC_TCL.replace("puts MAGIC_DONE", ""), full=full,
                              antenna_script=antenna.MAGIC_ANTENNA_TCL)
    out = tools.magic(script, run, "magic", f"{top}: Magic DEF read / DRC / extraction")
    if not full:
        return {"extracted": (run / f"{top}_lvs.spice").is_file()}
    if (run / f"{top}_pex.spice").is_file():
        tools.canonical_pex(run / f"{top}_pex.spice")
    drc = tools.parse_magic_drc(out, f"{top}: Magic DRC", run / "magic.log")
    miss = re.findall(r"(?:Cell|cell) (\S+) (?:couldn't be read|not found)", out)
    if miss:
        raise FlowError(f"{top}: Magic could not find cells {sorted(set(miss))}; log {run / 'magic.log'}")
    return {"drc": drc.count, "rules": {k: list(v) for k, v in drc.rules.items()}, "summary": drc.summary(),
            "antenna": antenna.magic_parse(out, run / "magic.log")}


def run_klayout(run: Path, top: str) -> dict:
    r = tools.klayout_drc(run / f"{top}.gds", top, run, f"{top}: KLayout DRC")
    return {"drc": r.count, "rules": {k: list(v) for k, v in r.rules.items()}, "summary": r.summary()}


# ---------------------------------------------------------------------------
# LVS reference: write_verilog -include_pwr_gnd -> SPICE


def verilog_to_spice(vfile: Path, out: Path, cells) -> Path:
    """Turn OpenROAD's structural Verilog (with power pins) into a SPICE
    netlist that includes our hand CDL and the kit's hd spice."""
    text = vfile.read_text()
    text = re.sub(r"//.*", "", text)
    m = re.search(r"module\s+(\w+)\s*\((.*?)\);(.*?)endmodule", text, re.S)
    if not m:
        raise FlowError(f"{vfile}: no module")
    top, ports, body = m.group(1), [p.strip() for p in m.group(2).split(",") if p.strip()], m.group(3)
    # a bus port is one pin per bit, as the extracted layout names them (a[0] ... a[3])
    buses = {n: (int(a), int(b)) for a, b, n in re.findall(r"^\s*(?:input|output|inout)\s+\[(\d+):(\d+)\]\s+(\w+)\s*;",
                                                          body, re.M)}
    ports = [w for p in ports for w in ([f"{p}[{k}]" for k in range(min(buses[p]), max(buses[p]) + 1)]
                                         if p in buses else [p])]
    hd_spice = kit(f"spice/{HD}.spice")
    ports_of: dict[str, list[str]] = {}
    for c in cells:
        ports_of[c] = spice.subckt_ports(CDL_DIR / f"{c}.cdl", c)
    L = [f"* {top}: LVS reference from {vfile.name} (stscl/flow/signoff.py)"]
    L += [f".include {CDL_DIR / (c + '.cdl')}" for c in sorted(cells)]
    L.append(f".include {hd_spice}")
    L.append(f".subckt {top} {' '.join(ports)}")
    for cell, name, conn in instances(body):
        if cell in FILLS:
            continue  # fill cells hold no devices: nothing to compare
        conn.setdefault("VPB", conn.get("VPWR", ""))  # kit well pins tie to the rails (global connect)
        conn.setdefault("VNB", conn.get("VGND", ""))
        order = ports_of[cell] if cell in ports_of else spice.subckt_ports(hd_spice, cell)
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
    return {"match": r.match, "log": str(r.log), "final": tail.strip().splitlines()[:3], "reasons": list(r.reasons)}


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
