"""The clocked check of a generated block (hand-CDL schematic or extracted layout): one
ngspice transient that applies an input vector sequence (:func:`block.wake_vectors`: each
vector moves the clock or the data, never both), one vector every ``step``, and samples
every CMOS output and every gate's differential output at the end of each step.  The
outputs are compared with the block's netlist model stepped through the same vectors
(:meth:`block.Block.step`; flip-flops take their function at the rising clock edge,
latches follow while their clock is high; outputs the model does not know yet are not
compared), the gate outputs with the 200 mV swing floor.
"""
from __future__ import annotations

import numpy as np

from stscl.characterize import spice
from stscl.flow import block as blk
from stscl.tech.oppoint import VDD

STEP_S = {"tt": 30e-6, "ss": 60e-6}  # each vector held this long (sampled 5 % before its end)
EDGE_S = 50e-9  # CMOS input edges
MAX_STEP_S = 0.5e-6
CHUNK = 8  # vectors per wrdata file (short lines)


def stimulus(b: blk.Block, vectors: list[dict], step: float, vdd: float = VDD) -> str:
    """A PWL source on every CMOS input of the block (nets named after the ports, lower case)."""
    out = ""
    for p in b.inputs:
        pts, prev = [f"0 {vdd * vectors[0][p]}"], vectors[0][p]
        for k, v in enumerate(vectors[1:], start=1):
            if v[p] != prev:
                pts += [f"{k * step:.6e} {vdd * prev}", f"{k * step + EDGE_S:.6e} {vdd * v[p]}"]
                prev = v[p]
        out += f"V{p} {p.lower()} 0 PWL({' '.join(pts)})\n"
    return out


def run(body: str, b: blk.Block, gates: dict, corner: str, vectors: list[dict], label: str,
        out_node=lambda o: f"v({o.lower()})") -> dict:
    """``body``: the block's netlist with supply and IREF sources, without input sources;
    ``gates``: gate name -> ngspice expression of its differential output.  Returns the
    logic errors (``bad``), each gate's smallest |output| (``swing``, V), the steps."""
    step = STEP_S.get(corner, max(STEP_S.values()))
    body = body + stimulus(b, vectors, step)
    body += "".join(f"C{o} {o.lower()} 0 5f\n" for o in b.outputs)
    probes = [(o, out_node(o)) for o in b.outputs] + list(gates.items())
    ctl = f"tran {step / 100:.6e} {len(vectors) * step:.6e} 0 {MAX_STEP_S:.6e}\n"
    names = []
    for k in range(0, len(probes), CHUNK):
        part = probes[k:k + CHUNK]
        for j, (_, expr) in enumerate(part):
            ctl += f"let p{k + j} = {expr}\n"
        ctl += f"wrdata w{k // CHUNK}.txt " + " ".join(f"p{k + j}" for j in range(len(part))) + "\n"
        names.append(f"w{k // CHUNK}.txt")
    # KLU: the extracted wake block 803 -> 523 s, its hand CDL 235 -> 203 s, the same outputs
    r = spice.run(body, ctl, cell=label, corner=corner, files=tuple(names), klu=True)
    t_s = np.array([(k + 0.95) * step for k in range(len(vectors))])
    vals = {}
    for k, f in enumerate(names):
        a = r.data[f]
        for j, (name, _) in enumerate(probes[k * CHUNK:(k + 1) * CHUNK]):
            vals[name] = np.interp(t_s, a[:, 0], a[:, 1 + 2 * j])
    b.reset_state()
    bad, compared = [], 0
    for k, v in enumerate(vectors):
        exp = b.step(v)
        for o in b.outputs:
            if exp[o] is None:
                continue
            compared += 1
            got = vals[o][k] > VDD / 2
            if got != exp[o]:
                bad.append(f"{o} at step {k} ({1e6 * t_s[k]:.0f} us, {v}): {vals[o][k]:.3f} V, expected {int(exp[o])}")
    swing = {g: float(np.min(np.abs(vals[g]))) for g in gates}
    return {"corner": corner, "bad": bad, "swing": swing, "steps": len(vectors), "compared": compared,
            "step_us": step * 1e6, "swings_mv": {g: [round(1000 * float(x), 1) for x in np.abs(vals[g])]
                                                 for g in gates}}
