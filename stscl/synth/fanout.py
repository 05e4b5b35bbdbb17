"""Load-limited fan-out: the library's own buffer tree on every high-fan-out differential net,
the clock first, so that every driver's load and every pin's slew stay inside the Liberty's
tables, its ``max_transition`` and its ``max_capacitance`` with margin.

No tool does this for an STSCL netlist: the ORFS platform keeps the resizer off every net of a
cell of this library (a differential pair split by a CMOS buffer would no longer be a pair), and
CTS knows no differential clock.  After :func:`stscl.synth.dualrail.build` has made the pairs and
before the bias cells are shared out, :func:`buffer_tree` looks at each pair's load:

* the load of a rail is the sum of its sink pins' capacitances (the Liberty's ``capacitance``,
  the larger of the tt and ss files) plus :data:`WIRE_PF` of routed wire per sink;
* a driver's limit (:func:`limits`) is the largest load at which its output transition, read off
  its Liberty tables at an input slew of the target, stays at the target
  (:data:`SLEW_MARGIN` of the sinks' ``max_transition``: 1500 of 3000 ns) at tt and at ss, and at
  most :data:`CAP_MARGIN` of its ``max_capacitance``;
* a net over its driver's limit is split into groups of sinks, in netlist order, each at most the
  limit: behind a ``cmos2scl`` fed from a CMOS input port the converter is repeated (one per group,
  all on the port: the clock pair's tree is one converter deep, the CMOS port net carrying the
  fan-out), anywhere else each group gets a buffer of the net's level (``scl_buf``, or
  ``scl_buf_sfb_4`` on an SFB-level net) and the buffers' inputs are the net's new sinks, grouped
  again while they are over the limit.

The result lists every net it touched (driver, sinks, load before, limit, tree depth, buffers);
skew and insertion delay come from OpenSTA on the routed block (stscl/flow/orfs.py).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stscl.cells.logic import PLAIN, SFB, out_level
from stscl.characterize import libparse

SLEW_MARGIN = 0.5  # target transition: this fraction of the sinks' max_transition
CAP_MARGIN = 0.5  # and at most this fraction of the driver's max_capacitance
WIRE_PF = 0.002  # routed wire per sink (pF): ~10 um of met1/met2 and the pin's own stub
BUFFER = {PLAIN: "scl_buf", SFB: "scl_buf_sfb_4"}
C2S = "cmos2scl"


class FanoutError(RuntimeError):
    """A net the tree cannot bring inside the limits (one line naming it)."""


@dataclass(frozen=True)
class Limits:
    caps: dict  # cell -> {pin: pF}
    drive: dict  # cell -> largest load (pF) of one output rail
    target_ns: float

    def load(self, sinks) -> float:
        return sum(self.caps[cell][pin] + WIRE_PF for cell, pin in sinks)


def _interp(x: float, xs: np.ndarray, ys: np.ndarray) -> float:
    return float(np.interp(x, xs, ys))


def limits(libs: list[Path]) -> Limits:
    """Pin capacitances and drive limits from the Liberty files ``libs`` (tt and ss)."""
    caps: dict = {}
    drive: dict = {}
    max_tr = []
    parsed = [libparse.read(Path(p)) for p in libs]
    for lib in parsed:
        for cell in lib.find("cell"):
            for pin in cell.find("pin"):
                if pin.attrs.get("direction") == "input" and "capacitance" in pin.attrs:
                    c = caps.setdefault(cell.args[0], {})
                    c[pin.args[0]] = max(c.get(pin.args[0], 0.0), float(pin.attrs["capacitance"]))
                    if pin.args[0].endswith(("_P", "_N")) and "max_transition" in pin.attrs:
                        max_tr.append(float(pin.attrs["max_transition"]))
    if not max_tr:
        raise FanoutError(f"{libs[0]}: no input pin with a max_transition")
    target = SLEW_MARGIN * min(max_tr)
    for lib in parsed:
        for cell in lib.find("cell"):
            for pin in cell.find("pin"):
                if pin.attrs.get("direction") != "output" or not pin.args[0].endswith("_P"):
                    continue
                cmax = CAP_MARGIN * float(pin.attrs.get("max_capacitance", 0.1))
                lim = cmax
                for t in pin.find("timing"):
                    for kind in ("rise_transition", "fall_transition"):
                        for g in t.find(kind):
                            slews, loads, vals = g.table()
                            row = np.array([_interp(min(target, slews[-1]), slews, vals[:, j])
                                            for j in range(len(loads))])
                            if row[0] > target:
                                lim = 0.0  # not even the smallest load stays at the target
                            elif row[-1] > target:
                                lim = min(lim, _interp(target, row, loads))
                name = cell.args[0]
                drive[name] = min(drive.get(name, lim), lim)
    return Limits(caps, drive, target)


def _sinks(nl, p: str, n: str) -> list[tuple]:
    """(instance, pin base, swapped) of every input pin pair on rails (p, n)."""
    out = []
    for i in nl.insts:
        for pin, net in i.conn.items():
            if pin.endswith("_P") and net in (p, n) and pin not in _OUTPUTS:
                base = pin[:-2]
                other = i.conn.get(f"{base}_N")
                if {net, other} == {p, n}:
                    out.append((i, base, net == n))
    return out


_OUTPUTS = ("X_P", "Q_P")


def _groups(items: list, size: list[float], limit: float) -> list[list]:
    """``items`` in order, cut into as few runs as keep each run's size <= ``limit``, their
    lengths as equal as they can be (equal loads: equal delays, the tree's skew small)."""
    n = len(items)
    k = max(1, math.ceil(sum(size) / limit))
    while True:
        cuts = [round(j * n / k) for j in range(k + 1)]
        runs = [(a, b) for a, b in zip(cuts, cuts[1:]) if b > a]
        if all(sum(size[a:b]) <= limit for a, b in runs) or k >= n:
            return [items[a:b] for a, b in runs]
        k += 1


def buffer_tree(nl, lim: Limits, new_pair, new_inst) -> list[dict]:
    """Split every pair of ``nl`` whose load is over its driver's limit (module notes); clock
    nets (any sink pin CLK) first.  ``new_pair(base) -> (p, n)`` makes wires, ``new_inst(cell,
    conn)`` adds an instance.  Returns one record per net it split."""
    drivers = []
    for i in nl.insts:
        for out in _OUTPUTS:
            if out in i.conn:
                drivers.append((i, i.conn[out], i.conn[out[:-2] + "_N"]))
    clock_first = sorted(drivers, key=lambda d: not any(b == "CLK" for _, b, _ in _sinks(nl, d[1], d[2])))
    report = []
    for drv, p, n in clock_first:
        sinks = _sinks(nl, p, n)
        if not sinks:
            continue
        load = lim.load([(i.cell, f"{b}_P") for i, b, _ in sinks])
        limit = lim.drive.get(drv.cell)
        if limit is None:
            raise FanoutError(f"{drv.name} ({drv.cell}): no drive limit in the Liberty")
        if load <= limit:
            continue
        rec = {"net": p[:-2] if p.endswith("_p") else p, "driver": f"{drv.name} ({drv.cell})", "sinks": len(sinks),
               "load_pf": round(load, 4), "limit_pf": round(limit, 4), "clock": any(b == "CLK" for _, b, _ in sinks)}
        size = [lim.caps[i.cell][f"{b}_P"] + WIRE_PF for i, b, _ in sinks]
        if drv.cell == C2S and drv.conn.get("A") and not drv.conn["A"].endswith(("_p", "_n")):
            runs = _groups(sinks, size, limit)
            for k, run in enumerate(runs[1:], 1):
                bp, bn = new_pair(f"{rec['net']}_c{k}")
                new_inst(C2S, {"A": drv.conn["A"], "X_P": bp, "X_N": bn}, f"{drv.name}_c{k}")
                for i, b, sw in run:
                    i.conn[f"{b}_P"], i.conn[f"{b}_N"] = (bn, bp) if sw else (bp, bn)
            rec.update(tree=f"{C2S} x{len(runs)}", depth=1, buffers=len(runs) - 1,
                       loads_pf=[round(lim.load([(i.cell, f'{b}_P') for i, b, _ in r]), 4) for r in runs])
        else:
            buf = BUFFER[out_level(drv.cell)]
            blim = lim.drive[buf]
            level, depth, added = sinks, 0, 0
            level_size = size
            while lim.load([(i.cell, f"{b}_P") for i, b, _ in level]) > limit:
                runs = _groups(level, level_size, blim)
                nxt = []
                for run in runs:
                    bp, bn = new_pair(f"{rec['net']}_b{added}")
                    bi = new_inst(buf, {"A_P": p, "A_N": n, "X_P": bp, "X_N": bn}, f"fo_{rec['net']}_{added}")
                    added += 1
                    for i, b, sw in run:
                        i.conn[f"{b}_P"], i.conn[f"{b}_N"] = (bn, bp) if sw else (bp, bn)
                    nxt.append((bi, "A", False))
                level, depth = nxt, depth + 1
                level_size = [lim.caps[buf]["A_P"] + WIRE_PF] * len(level)
            rec.update(tree=f"{buf} x{added}", depth=depth, buffers=added)
        report.append(rec)
    return report
