"""ngspice on the extracted block (devices + routing capacitance), clocked through the
block's vector sequence (:mod:`stscl.flow.clocked`): the CMOS outputs against the block's
netlist model (its registers stepped as the cells' Verilog models do) and the swing of
every gate output, at the operating point of :mod:`stscl.tech.oppoint`."""
from __future__ import annotations

import re
from pathlib import Path

from stscl.cells import celltable
from stscl.flow import block as blk
from stscl.flow import clocked
from stscl.flow.signoff import spice_structure
from stscl.flow.views import FlowError
from stscl.tech.oppoint import IREF, VDD, VSW


RAILS = {"VPWR": "vdd", "VGND": "0", "VNB": "0"}  # block supply ports -> deck nets


def safe(n: str) -> str:
    """Magic names block nets "inst/PIN" and "inst/a_1_2#": ngspice reads "/" as a division
    in expressions, so the simulated copy has those characters replaced."""
    return n.replace("/", "__").replace("#", "_h")


def with_diodes(text: str) -> str:
    """An extracted netlist made simulable where it holds the kit's antenna diode
    (``sky130_fd_pr__diode_pw2nd_05v5``, the device of ``sky130_fd_sc_hd__diode_2``): its
    area/perim, written in the kit's scaled units, turned into um^2 / um (this ngspice does not
    scale a diode's area and perimeter: as written the junction is 1e12 times too large,
    reports/antenna_diode.md) and the kit's subcircuit of the device appended (the runner's model
    file holds the transistors only)."""
    from stscl.characterize import diode
    if diode.DEVICE not in text:
        return text
    k = diode.kit_files()
    sc = diode.kit_scale(k)

    def conv(m):
        return re.sub(r"\b(area|perim)=(\S+)",
                      lambda q: f"{q.group(1)}={float(q.group(2)) * (sc * sc if q.group(1) == 'area' else sc):.6g}",
                      m.group(0))
    text = re.sub(rf"^X\S+\s+\S+\s+\S+\s+{diode.DEVICE}\s.*$", conv, text, flags=re.M)
    return text + "\n" + diode.device_text(k)


def sim_copy(pex: Path, run: Path, top: str) -> Path:
    """``<top>_pex_sim.spice`` in ``run``: the extracted netlist with :func:`safe` net names and
    its antenna diodes made simulable (:func:`with_diodes`)."""
    sim = run / f"{top}_pex_sim.spice"
    sim.write_text(with_diodes(re.sub(r"\S*[/#]\S*", lambda m: safe(m.group(0)), pex.read_text())))
    return sim


def post_route_spice(run: Path, top: str, b: blk.Block, corner: str = "tt", vectors: list[dict] | None = None) -> dict:
    pex = run / f"{top}_pex.spice"
    _, ports, insts = spice_structure(pex, top)
    if not ports:
        raise FlowError(f"{pex}: no .subckt {top}")
    conn = {p: RAILS.get(p.upper(), p.lower()) for p in ports}
    body = f".include {sim_copy(pex, run, top)}\nVdd vdd 0 {VDD}\n"
    for p in ports:
        if p.upper().startswith("IREF"):
            body += f"I{p} vdd {p.lower()} {IREF * 1e9:g}n\n"
    for p in b.inputs:
        if p not in conn:
            raise FlowError(f"{pex}: block input {p} is not a port of the extracted {top}")
    body += f"Xblk {' '.join(conn[p] for p in ports)} {top}\n"
    gates = {}
    for n, c, m in insts:
        if c in celltable.CELLS:
            q = celltable.cell(c).output
            gates[n] = f"v(xblk.{safe(m[q + '_P'])}) - v(xblk.{safe(m[q + '_N'])})"
    vecs = vectors or blk.wake_vectors()
    r = clocked.run(body, b, gates, corner, vecs, top)
    low = {n: s for n, s in r["swing"].items() if s < VSW}
    return {"corner": corner, "gates": len(gates), "steps": r["steps"], "compared": r["compared"],
            "min_swing_mv": round(1000 * min(r["swing"].values()), 1), "low": low, "bad_logic": r["bad"],
            "swings_mv": r["swings_mv"]}
