"""ngspice on the extracted block (devices + routing capacitance): the swing
of every gate output on the exercised paths and the block's logic, at the
operating point of :mod:`stscl.tech.oppoint`."""
from __future__ import annotations

import re
from pathlib import Path

from stscl.cells import celltable
from stscl.characterize import spice
from stscl.flow import block as blk
from stscl.flow.signoff import spice_structure
from stscl.flow.views import FlowError
from stscl.tech.oppoint import IREF, VDD, VSW

# (time us, {input: level}) states of the stimulus: MODE = 0, B = 00; A0 then A1 rise.
STATES = ((55.0, {"A0": 0, "A1": 0, "B0": 0, "B1": 0, "MODE": 0}),
          (95.0, {"A0": 1, "A1": 0, "B0": 0, "B1": 0, "MODE": 0}),
          (135.0, {"A0": 1, "A1": 1, "B0": 0, "B1": 0, "MODE": 0}))
EDGES = {"A0": 60.0, "A1": 100.0}


def post_route_spice(run: Path, top: str, b: blk.Block, corner: str = "tt") -> dict:
    pex = run / f"{top}_pex.spice"
    _, ports, insts = spice_structure(pex, top)
    if not ports:
        raise FlowError(f"{pex}: no .subckt {top}")
    rails = {"VPWR": "vdd", "VGND": "0", "VNB": "0"}
    conn = {p: rails.get(p.upper(), p.lower()) for p in ports}
    # Magic names block nets "inst/PIN" and "inst/a_1_2#": ngspice reads "/" as a
    # division in expressions, so simulate a copy with those characters replaced
    def safe(n: str) -> str:
        return n.replace("/", "__").replace("#", "_h")

    sim = run / f"{top}_pex_sim.spice"
    sim.write_text(re.sub(r"\S*[/#]\S*", lambda m: safe(m.group(0)), pex.read_text()))
    body = f".include {sim}\nVdd vdd 0 {VDD}\n"
    for p in ports:
        if p.upper().startswith("IREF"):
            body += f"I{p} vdd {p.lower()} {IREF * 1e9:g}n\n"
    for p in b.inputs:
        if p not in conn:
            raise FlowError(f"{pex}: block input {p} is not a port of the extracted {top}")
        t = EDGES.get(p)
        body += (f"V{p} {p.lower()} 0 PWL(0 0 {t}u 0 {t + 0.05}u {VDD})\n" if t else f"V{p} {p.lower()} 0 0\n")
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
            got = r[f"out_{k}_{o.lower()}"] > VDD / 2
            if got != exp[o]:
                bad_logic.append(f"{o} at {t} us: {r[f'out_{k}_{o.lower()}']:.3f} V, expected {int(exp[o])}")
    low = {n: min(s) for n, s in swings.items() if min(s) < VSW}
    return {"corner": corner, "gates": len(gates), "min_swing_mv": round(1000 * min(min(s) for s in swings.values()), 1),
            "low": low, "bad_logic": bad_logic,
            "swings_mv": {n: [round(1000 * x, 1) for x in s] for n, s in swings.items()}}


def _id(name: str) -> str:
    return re.sub(r"\W", "_", name).lower()


def wake_expect(b: blk.Block, v: dict) -> dict:
    return {k: bool(x) for k, x in b.expected(v).items()}
