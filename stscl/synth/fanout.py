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

With a placement (``pos``: the placed position of every pin of the cells Yosys mapped, from a
placement of an earlier pass, stscl/flow/sizing.py) the wire is estimated from where the pins are,
not per sink: :data:`WIRE_PF_PER_UM` times the rectilinear minimum spanning tree of the driver's
and the sinks' pins (:func:`mst_um`), and a net over its limit gets buffers on that tree
(:func:`plan_tree`: a buffer where a subtree would load it past its limit, repeaters along a
wire too long for what hangs under it, at most :data:`MAX_FANOUT` sinks a driver).  Behind a
port's ``cmos2scl`` the sinks are split by place (:func:`partition`: in two across the longer
side of their bounding box, at half their pin capacitance, until each group fits from its
centre; at most :data:`MAX_FANOUT` groups, :func:`split_count`), each group gets its own
converter at the group's centre and, still over, buffers behind it.
:func:`estimate` gives every net's load on a placement, the figure the sizing loop judges.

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
# a placed net is kept up to this fraction of max_transition / max_capacitance (the placement that
# follows a cut moves its pins; stscl/flow/sizing.py): the rest of the Liberty's limit is the
# margin the routed wire has over its estimate
ACCEPT_MARGIN = 2 / 3
WIRE_PF = 0.002  # routed wire per sink (pF) without a placement: ~10 um of met1/met2 and the pin's own stub
# routed wire per um of the placed pins' rectilinear spanning tree (pF/um): the routed gcd of ORFS's
# designs (356 nets, SPEF of RCX against the spanning tree of the routed pins) gave 0.153 median,
# 0.192 at the 90th percentile; the estimate takes 0.2
WIRE_PF_PER_UM = 0.0002
# sinks one driver may take (the written SDC's set_max_fanout, stscl/flow/blocktiming.py): the
# bias cluster, arcs.BIAS_GROUP; a port's clock converters count as the port's fan-out
MAX_FANOUT = 16
BUFFER = {PLAIN: "scl_buf", SFB: "scl_buf_sfb_4"}
C2S = "cmos2scl"


class FanoutError(RuntimeError):
    """A net the tree cannot bring inside the limits (one line naming it)."""


@dataclass(frozen=True)
class Limits:
    caps: dict  # cell -> {pin: pF}
    drive: dict  # cell -> largest load (pF) of one output rail: the trees are cut to it
    target_ns: float
    accept: dict = None  # cell -> the load a placed net may reach and be kept (ACCEPT_MARGIN)

    def load(self, sinks) -> float:
        return sum(self.caps[cell][pin] + WIRE_PF for cell, pin in sinks)


def mst_um(points) -> float:
    """Length (um) of the rectilinear minimum spanning tree of ``points`` [(x, y) um] (Prim)."""
    pts = list(points)
    if len(pts) < 2:
        return 0.0
    far = [math.inf] * len(pts)
    done = [False] * len(pts)
    far[0], total = 0.0, 0.0
    for _ in pts:
        i = min((k for k in range(len(pts)) if not done[k]), key=far.__getitem__)
        done[i], total = True, total + far[i]
        xi, yi = pts[i]
        for k, (x, y) in enumerate(pts):
            if not done[k]:
                far[k] = min(far[k], abs(x - xi) + abs(y - yi))
    return total


def centre(points) -> tuple[float, float]:
    pts = list(points)
    return (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))


def group_load(caps, points, src) -> float:
    """Load (pF) of a rail with sink pins of ``caps`` at ``points``, driven from ``src``."""
    return sum(caps) + WIRE_PF_PER_UM * mst_um([src, *points])


def partition(items: list, cap, xy, limit: float) -> list[list]:
    """``items`` cut by place into groups, each of whose load from its centre (its buffer) is at
    most ``limit``: split in two across the longer side of the bounding box at half the pin
    capacitance, again while a part is over.  A single item is a group whatever its load."""
    pts = [xy(i) for i in items]
    if len(items) == 1 or group_load([cap(i) for i in items], pts, centre(pts)) <= limit:
        return [items]
    xs, ys = [p[0] for p in pts], [p[1] for p in pts]
    axis = 0 if max(xs) - min(xs) >= max(ys) - min(ys) else 1
    order = sorted(items, key=lambda i: (xy(i)[axis], xy(i)[1 - axis]))
    half, run, cut = sum(cap(i) for i in order) / 2, 0.0, 1
    for k, i in enumerate(order[:-1], 1):
        run += cap(i)
        cut = k
        if run >= half:
            break
    return partition(order[:cut], cap, xy, limit) + partition(order[cut:], cap, xy, limit)


def _spanning(pts: list) -> list[int]:
    """Parent of each point of the rectilinear minimum spanning tree rooted at ``pts[0]`` (-1 for it)."""
    n = len(pts)
    far, par, done = [math.inf] * n, [-1] * n, [False] * n
    far[0] = 0.0
    for _ in range(n):
        i = min((k for k in range(n) if not done[k]), key=far.__getitem__)
        done[i] = True
        for k in range(n):
            d = abs(pts[k][0] - pts[i][0]) + abs(pts[k][1] - pts[i][1])
            if not done[k] and d < far[k]:
                far[k], par[k] = d, i
    return par


def _toward(a, b, d: float) -> tuple[float, float]:
    """The point ``d`` um from ``a`` along the L-shaped path from ``a`` to ``b`` (x first)."""
    dx, dy = b[0] - a[0], b[1] - a[1]
    if d <= abs(dx):
        return (a[0] + math.copysign(d, dx), a[1])
    return (b[0], a[1] + math.copysign(min(d - abs(dx), abs(dy)), dy))


def plan_tree(src, items: list, cap, xy, dlimit: float, blim: float, bcap: float,
              max_fanout: int = MAX_FANOUT) -> list[dict]:
    """Buffers for one rail driven from ``src`` with sinks ``items`` (pin capacitance ``cap(i)``,
    position ``xy(i)``), placed on the rectilinear spanning tree of the driver and the sinks, from
    the leaves up:

    * an edge whose wire and the load under it are past the buffer's limit gets repeaters along
      it, each driving at most 0.9 of ``blim`` below it;
    * at a node whose own pin and branches are past the limit (``blim``; ``dlimit`` at the driver)
      or hold more than ``max_fanout`` pins, buffers at the node's place take its heaviest branches,
      as many as each can drive.

    Returns the buffers, each {"xy": its place, "parent": index of the buffer that drives it or -1
    (the driver), "sinks": the items it drives}; the items in no buffer's ``sinks`` stay on the
    driver.  An empty list: the rail fits as it is."""
    w = WIRE_PF_PER_UM
    pts = [src] + [xy(i) for i in items]
    par = _spanning(pts)
    kids: dict[int, list[int]] = {}
    for k in range(1, len(pts)):
        kids.setdefault(par[k], []).append(k)
    order, stack = [], [0]
    while stack:
        v = stack.pop()
        order.append(v)
        stack += kids.get(v, [])
    bufs: list[dict] = []
    terms: dict[int, list] = {}  # node -> what its subtree puts on the rail above it: ("s", item) / ("b", buffer)
    load: dict[int, float] = {}  # node -> the load that puts at the top of its edge
    span: dict[int, float] = {}  # node -> the wire (um) left between the top of its edge and its parent

    def new_buf(at, under: list) -> tuple[str, int]:
        bufs.append({"xy": at, "parent": -1, "under": under})
        return ("b", len(bufs) - 1)

    for v in reversed(order):
        own = [("s", items[v - 1])] if v else []
        room = dlimit if v == 0 else blim
        rest = {c: w * span[c] + load[c] for c in kids.get(v, [])}
        base = cap(items[v - 1]) if v else 0.0
        mine = own[:]

        def count() -> int:
            return len(mine) + sum(len(terms[c]) for c in rest)
        while rest and (base + sum(rest.values()) > room or count() > max_fanout):
            took, taken, held = 0.0, [], 0
            for c in sorted(rest, key=rest.get, reverse=True):
                if not taken or (took + rest[c] <= blim and held + len(terms[c]) <= max_fanout):
                    took += rest[c]
                    held += len(terms[c])
                    taken.append(c)
            mine.append(new_buf(pts[v], [t for c in taken for t in terms[c]]))
            for c in taken:
                del rest[c]
            base += bcap
        for c in rest:
            mine += terms[c]
        if v == 0:
            top = mine
            break
        here, cur, left = pts[v], base + sum(rest.values()), abs(pts[v][0] - pts[par[v]][0]) + abs(
            pts[v][1] - pts[par[v]][1])
        while w * left + cur > blim:
            d = min(left, max(0.0, (0.9 * blim - cur) / w))  # 0: a buffer at the node itself
            here = _toward(here, pts[par[v]], d)
            left -= d
            mine = [new_buf(here, mine)]
            cur = bcap
        terms[v], load[v], span[v] = mine, cur, left
    for k, b in enumerate(bufs):  # the tree: who drives whom; each buffer's sinks
        b["sinks"] = [t[1] for t in b["under"] if t[0] == "s"]
        for t in b["under"]:
            if t[0] == "b":
                bufs[t[1]]["parent"] = k
    for t in top:
        if t[0] == "b":
            bufs[t[1]]["parent"] = -1
    for b in bufs:
        b.pop("under")
    return bufs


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
    return Limits(caps, _drive(parsed, target, CAP_MARGIN), target,
                  _drive(parsed, ACCEPT_MARGIN * min(max_tr), ACCEPT_MARGIN))


def _drive(parsed, target: float, cap_margin: float) -> dict:
    """{cell: the largest load of its output rail at which its tt and ss transition tables, read
    at an input slew of ``target``, stay at ``target``, and at most ``cap_margin`` of its
    max_capacitance}."""
    drive: dict = {}
    for lib in parsed:
        for cell in lib.find("cell"):
            for pin in cell.find("pin"):
                if pin.attrs.get("direction") != "output" or not pin.args[0].endswith("_P"):
                    continue
                cmax = cap_margin * float(pin.attrs.get("max_capacitance", 0.1))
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
    return drive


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


def split_count(items: list, cap, xy, k: int) -> list[list]:
    """``items`` cut by place into ``k`` groups (fewer if there are fewer items): the group of the
    largest pin capacitance split in two across its longer side, until there are ``k``."""
    groups = [list(items)]
    while len(groups) < min(k, len(items)):
        g = max((g for g in groups if len(g) > 1), key=lambda g: sum(map(cap, g)))
        groups.remove(g)
        pts = [xy(i) for i in g]
        axis = 0 if max(p[0] for p in pts) - min(p[0] for p in pts) >= max(p[1] for p in pts) - min(
            p[1] for p in pts) else 1
        g = sorted(g, key=lambda i: (xy(i)[axis], xy(i)[1 - axis]))
        half, run, cut = sum(map(cap, g)) / 2, 0.0, 1
        for j, i in enumerate(g[:-1], 1):
            run, cut = run + cap(i), j
            if run >= half:
                break
        groups += [g[:cut], g[cut:]]
    return groups


def _materialise(plan: list[dict], sinks: list, rail: tuple, net: str, buf: str, new_pair, new_inst,
                 where: dict) -> int:
    """The buffers of :func:`plan_tree` as instances on ``rail`` (the driver's pair), each at its
    place in ``where``, and their sinks moved onto their rails; returns how many."""
    rails = [new_pair(f"{net}_b{k}") for k in range(len(plan))]
    for k, b in enumerate(plan):
        ip, in_ = rail if b["parent"] < 0 else rails[b["parent"]]
        bi = new_inst(buf, {"A_P": ip, "A_N": in_, "X_P": rails[k][0], "X_N": rails[k][1]}, f"fo_{net}_{k}")
        where[bi.name] = b["xy"]
        for i, base, sw in b["sinks"]:
            bp, bn = rails[k]
            i.conn[f"{base}_P"], i.conn[f"{base}_N"] = (bn, bp) if sw else (bp, bn)
    return len(plan)


def _driver_pin(i) -> str:
    return next(o for o in _OUTPUTS if o in i.conn)


def estimate(nl, lim: Limits, pos: dict) -> list[dict]:
    """Every driven pair of ``nl`` with its load on placement ``pos`` ({(instance, pin): (x, y) um})
    and its driver's limit; a pin without a position is an error naming it."""
    def at(name, pin):
        if (name, pin) not in pos:
            raise FanoutError(f"{name}/{pin}: no placed position")
        return pos[(name, pin)]
    out = []
    for i in nl.insts:
        for o in _OUTPUTS:
            if o not in i.conn:
                continue
            sinks = _sinks(nl, i.conn[o], i.conn[o[:-2] + "_N"])
            if not sinks:
                continue
            load = group_load([lim.caps[s.cell][f"{b}_P"] for s, b, _ in sinks],
                              [at(s.name, f"{b}_P") for s, b, _ in sinks], at(i.name, o))
            out.append({"net": i.conn[o], "driver": f"{i.name} ({i.cell})", "sinks": len(sinks),
                        "load_pf": round(load, 5), "limit_pf": round(lim.drive[i.cell], 5),
                        "accept_pf": round(lim.accept[i.cell], 5)})
    return out


def buffer_tree(nl, lim: Limits, new_pair, new_inst, pos=None) -> list[dict]:
    """Split every pair of ``nl`` whose load is over its driver's limit (module notes); clock
    nets (any sink pin CLK) first.  ``new_pair(base) -> (p, n)`` makes wires, ``new_inst(cell,
    conn)`` adds an instance.  ``pos``: a placement of the instances Yosys mapped ({(instance,
    pin): (x, y) um}), or a function giving one for each net (its name without ``_p``: a net may
    keep the placement its tree was cut on, stscl/flow/sizing.py), or None (the wire per sink).
    Returns one record per net it split, with ``rails``: the P rails of its tree."""
    drivers = []
    for i in nl.insts:
        for out in _OUTPUTS:
            if out in i.conn:
                drivers.append((i, i.conn[out], i.conn[out[:-2] + "_N"]))
    clock_first = sorted(drivers, key=lambda d: not any(b == "CLK" for _, b, _ in _sinks(nl, d[1], d[2])))
    where: dict = {}  # instance name -> (x, y) of an instance added here (its group's centre)
    P = None  # the placement of the net in hand

    def xy(i, pin):
        if P is None:
            return (0.0, 0.0)
        if i.name in where:
            return where[i.name]
        if (i.name, pin) not in P:
            raise FanoutError(f"{i.name}/{pin} ({i.cell}): no placed position")
        return P[(i.name, pin)]
    report = []
    for drv, p, n in clock_first:
        sinks = _sinks(nl, p, n)
        if not sinks:
            continue
        P = pos(p[:-2] if p.endswith("_p") else p) if callable(pos) else pos
        limit = lim.drive.get(drv.cell)
        if limit is None:
            raise FanoutError(f"{drv.name} ({drv.cell}): no drive limit in the Liberty")
        cap = {id(s): lim.caps[s[0].cell][f"{s[1]}_P"] for s in sinks}
        src = xy(drv, _driver_pin(drv))
        if P is None:
            load = lim.load([(i.cell, f"{b}_P") for i, b, _ in sinks])
        else:
            load = group_load(cap.values(), [xy(i, f"{b}_P") for i, b, _ in sinks], src)
        if load <= limit:
            continue
        rec = {"net": p[:-2] if p.endswith("_p") else p, "driver": f"{drv.name} ({drv.cell})", "sinks": len(sinks),
               "load_pf": round(load, 4), "limit_pf": round(limit, 4), "clock": any(b == "CLK" for _, b, _ in sinks),
               "placed": P is not None, "rails": [p]}

        def pair(base: str, rails=rec["rails"]) -> tuple[str, str]:  # a new rail pair of this tree
            pr = new_pair(base)
            rails.append(pr[0])
            return pr
        size = [cap[id(s)] + (WIRE_PF if P is None else 0.0) for s in sinks]
        if drv.cell == C2S and drv.conn.get("A") and not drv.conn["A"].endswith(("_p", "_n")):
            if P is None:
                runs = _groups(sinks, size, limit)
            else:  # each converter at its group's centre; the first group the one nearest the converter
                def at(s):
                    return xy(s[0], f"{s[1]}_P")
                runs = partition(sinks, lambda s: cap[id(s)], at, limit)
                if len(runs) > MAX_FANOUT:  # the port takes at most MAX_FANOUT converters
                    runs = split_count(sinks, lambda s: cap[id(s)], at, MAX_FANOUT)
                runs.sort(key=lambda r: abs(centre(map(at, r))[0] - src[0]) + abs(centre(map(at, r))[1] - src[1]))
            extra = 0
            for k, run in enumerate(runs):
                if k:
                    bp, bn = pair(f"{rec['net']}_c{k}")
                    ci = new_inst(C2S, {"A": drv.conn["A"], "X_P": bp, "X_N": bn}, f"{drv.name}_c{k}")
                else:
                    ci, (bp, bn) = drv, (p, n)
                if P is not None:
                    here = src if k == 0 else centre(map(at, run))
                    if k:
                        where[ci.name] = here
                    # a group still over the converter's limit: buffers behind its converter
                    buf = BUFFER[PLAIN]
                    plan = plan_tree(here, run, lambda s: cap[id(s)], at, limit, lim.drive[buf], lim.caps[buf]["A_P"])
                    extra += _materialise(plan, run, (bp, bn), f"{rec['net']}_c{k}", buf, pair, new_inst, where)
                    run = [s for s in run if not any(s in b["sinks"] for b in plan)]
                if k:
                    for i, b, sw in run:
                        i.conn[f"{b}_P"], i.conn[f"{b}_N"] = (bn, bp) if sw else (bp, bn)
            def run_load(r, k):
                if P is None:
                    return lim.load([(i.cell, f"{b}_P") for i, b, _ in r])
                pts = [xy(i, f"{b}_P") for i, b, _ in r]
                return group_load([cap[id(s)] for s in r], pts, src if k == 0 else centre(pts))
            rec.update(tree=f"{C2S} x{len(runs)}" + (f" + {BUFFER[PLAIN]} x{extra}" if extra else ""),
                       depth=1 + (extra > 0), buffers=len(runs) - 1 + extra,
                       loads_pf=[round(run_load(r, k), 4) for k, r in enumerate(runs)])
        elif P is not None:  # buffers on the sinks' spanning tree (plan_tree)
            buf = BUFFER[out_level(drv.cell)]
            plan = plan_tree(src, sinks, lambda s: cap[id(s)], lambda s: xy(s[0], f"{s[1]}_P"), limit,
                             lim.drive[buf], lim.caps[buf]["A_P"])
            _materialise(plan, sinks, (p, n), rec["net"], buf, pair, new_inst, where)

            def depth_of(k: int) -> int:
                return 0 if k < 0 else 1 + depth_of(plan[k]["parent"])
            rec.update(tree=f"{buf} x{len(plan)}", depth=max((depth_of(k) for k in range(len(plan))), default=0),
                       buffers=len(plan))
        else:
            buf = BUFFER[out_level(drv.cell)]
            blim = lim.drive[buf]
            level, depth, added = sinks, 0, 0
            level_size = size
            while lim.load([(i.cell, f"{b}_P") for i, b, _ in level]) > limit:
                runs = _groups(level, level_size, blim)
                nxt = []
                for run in runs:
                    bp, bn = pair(f"{rec['net']}_b{added}")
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
