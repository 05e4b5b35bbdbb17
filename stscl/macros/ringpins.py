"""Pin access for the ring-oscillator macros (issue 6): mcon + via1 landings
on our cells' li1 pins and vertical met2 wires, found from the cell geometry.

A cell's li1 pins are reached from met2 by an mcon + via1 stack on the pin (or
anywhere on a li1 shape of the pin's own net, or by a via1 on a met1 shape of
that net).  :func:`nets` finds the connectivity of a generated
:class:`~stscl.geom.Cell` (li1, mcon, met1); :func:`plan` searches, per cell, a
landing and a vertical met2 wire for every pin to be routed such that

* the met1 pad keeps met1.2 from every met1 shape of another net (and either
  touches or keeps met1.2 from shapes of its own net);
* the mcon lies inside one li1 shape of the net and keeps ct.2 from every
  other mcon;
* met2 pads and wires of different pins keep met2.2, and wires that go on into
  the same routing channel keep the pitch a via2 landing beside a wire needs.

All numbers come from :mod:`stscl.rules`.  Magic and KLayout check the
assembled macro again; this module only has to find a candidate.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from stscl.layout.geom import Cell, Rect
from stscl.tech.rules import r, snap

LI, M1, CT, M2, V1 = "locali", "metal1", "viali", "metal2", "via1"


class PinAccessError(ValueError):
    pass


def touch(a: Rect, b: Rect) -> bool:
    return a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2


def gap(a: Rect, b: Rect) -> int:
    """Chebyshev box distance (0 if touching or overlapping)."""
    dx = max(0, max(a.x1, b.x1) - min(a.x2, b.x2))
    dy = max(0, max(a.y1, b.y1) - min(a.y2, b.y2))
    return max(dx, dy)


def nets(cell: Cell) -> dict[str, dict[str, list[Rect]]]:
    """Net name -> layer -> shapes (li1, mcon, met1).  Touching shapes of one
    layer are one net; an mcon joins what it overlaps.  Nets without a port
    label are named ``?<k>``."""
    items = [(l, rc) for l, rc in cell.shapes if l in (LI, M1, CT)]
    n = len(items)
    par = list(range(n))

    def f(i):
        while par[i] != i:
            par[i] = par[par[i]]
            i = par[i]
        return i

    order = sorted(range(n), key=lambda i: items[i][1].x1)
    for a_i, i in enumerate(order):
        li, ri = items[i]
        for j in order[a_i + 1:]:
            lj, rj = items[j]
            if rj.x1 > ri.x2:
                break
            if li == lj and li != CT and touch(ri, rj):
                par[f(i)] = f(j)
            elif li != lj and CT in (li, lj) and ri.overlaps(rj):
                par[f(i)] = f(j)
    names: dict[int, str] = {}
    for p in cell.ports:
        lay = {"locali": LI, "metal1": M1}.get(p.layer)
        if lay is None:
            continue
        for i, (l, rc) in enumerate(items):
            if l == lay and rc.overlaps(p.rect):
                names.setdefault(f(i), p.name)
    out: dict[str, dict[str, list[Rect]]] = {}
    for i, (l, rc) in enumerate(items):
        out.setdefault(names.get(f(i), f"?{f(i)}"), {}).setdefault(l, []).append(rc)
    return out


def pads(kind: str, x: int, y: int, xv: int | None = None, orient: str = "v") -> list[tuple[str, Rect]]:
    """mcon (kind "li") at (x, y) + via1 at (xv, y) (xv = x: stacked), with
    one met1 pad over both and the via's met2 pad; the via1's one-direction
    overlap (via1.dir) is vertical (orient "v") or horizontal ("h")."""
    v = r("via1.m") // 2
    d, e = (r("via1.dir"), 0) if orient == "v" else (0, r("via1.dir"))
    xv = x if xv is None else xv
    sh = []
    if kind == "li":
        c = r("ct.1")
        sh.append((CT, Rect(x - c // 2, y - c // 2, x - c // 2 + c, y - c // 2 + c)))
    sh.append((M1, Rect(min(x, xv) - v - e, y - v - d, max(x, xv) + v + e, y + v + d)))
    if kind == "li" and orient == "h":  # the mcon's own met1.5 overlap, vertical
        m = r("ct.1") // 2 + r("met1.5")
        sh.append((M1, Rect(x - r("ct.1") // 2 - r("met1.4"), y - m, x + r("ct.1") // 2 + r("met1.4"), y + m)))
    sh.append((V1, Rect(xv - v, y - v, xv + v, y + v)))
    sh.append((M2, Rect(xv - v - e, y - v - d, xv + v + e, y + v + d)))
    return sh


def _ok_m1(pad: Rect, own: list[Rect], other: list[Rect]) -> bool:
    s = r("met1.2")
    if any(gap(pad, o) < s for o in other):
        return False
    return all(touch(pad, o) or gap(pad, o) >= s for o in own)


def candidates(cell: Cell, nt: dict, pin: str, step: int = 20,
               jogs: tuple[int, ...] = (0, -20, 20, -60, 60, -120, 120, -200, 200, -340, 340)
               ) -> list[tuple[str, int, int, int]]:
    """Legal landings (kind, x, y, via x) of ``pin`` anywhere on its net, on a
    grid; the via may sit beside the mcon (a short met1 jog, ``jogs``)."""
    own = nt[pin]
    other_m1 = [rc for n, d in nt.items() if n != pin for rc in d.get(M1, [])]
    cts = [rc for l, rc in cell.shapes if l == CT]
    out = []
    c = r("ct.1")
    for rc in own.get(LI, []):
        if rc.w < c or rc.h < c:
            continue
        for x in range(rc.x1 + c // 2, rc.x2 - c // 2 + 1, step):
            for y in range(rc.y1 + c // 2, rc.y2 - c // 2 + 1, step):
                x5, y5 = snap(x), snap(y)
                ct = dict(pads("li", x5, y5))[CT]
                if not (rc.x1 <= ct.x1 and ct.x2 <= rc.x2 and rc.y1 <= ct.y1 and ct.y2 <= rc.y2):
                    continue
                if any(gap(ct, o) < r("ct.2") for o in cts):
                    continue
                for dx in jogs:
                    for o in ("v", "h"):
                        m1s = [s for l, s in pads("li", x5, y5, x5 + dx, o) if l == M1]
                        if all(_ok_m1(m, own.get(M1, []), other_m1) for m in m1s):
                            out.append(("li", x5, y5, x5 + dx, o))
    for rc in own.get(M1, []):
        for x in range(rc.x1 + r("via1.m") // 2, rc.x2 - r("via1.m") // 2 + 1, step):
            for y in range(rc.y1 - 100, rc.y2 + 101, step):
                x5, y5 = snap(x), snap(y)
                for o in ("v", "h"):
                    m1 = dict(pads("m1", x5, y5, x5, o))[M1]
                    if touch(m1, rc) and m1.overlaps(rc) and _ok_m1(m1, own.get(M1, []), other_m1):
                        out.append(("m1", x5, y5, x5, o))
    return out


@dataclass
class PinReq:
    pin: str
    net: str  # the macro net the pin joins
    direction: str  # "down" (bottom channel), "up" (top channel), "rail" (via1 onto a rail)
    end: int  # y where the wire leaves the cell (cell edge) or the rail centre


@dataclass
class Landing:
    pin: str
    net: str
    direction: str
    x: int  # wire centre
    y: int  # landing centre
    kind: str
    end: int
    shapes: list[tuple[str, Rect]] = field(default_factory=list)

    @property
    def wire(self) -> Rect:
        w2 = r("met2.1") // 2
        return Rect(self.x - w2, min(self.y, self.end), self.x + w2, max(self.y, self.end))

    def end_shapes(self) -> list[tuple[str, Rect]]:
        """The via1 onto the rail at the wire's end (ties only)."""
        if self.direction != "rail":
            return []
        v, d = r("via1.m") // 2, r("via1.dir")
        return [(V1, Rect(self.x - v, self.end - v, self.x + v, self.end + v)),
                (M2, Rect(self.x - v, self.end - v - d, self.x + v, self.end + v + d))]

    def all_shapes(self) -> list[tuple[str, Rect]]:
        return self.shapes + [(M2, self.wire)] + self.end_shapes()


def _compatible(a: Landing, b: Landing, channel_pitch: int) -> bool:
    sa, sb = a.all_shapes(), b.all_shapes()
    for la, ra in sa:
        for lb, rb in sb:
            if la != lb:
                continue
            lim = {M1: r("met1.2"), M2: r("met2.2"), CT: r("ct.2"), V1: r("via1.s")}.get(la)
            if lim is not None and gap(ra, rb) < lim:
                return False
    if a.direction == b.direction and a.direction in ("up", "down") and abs(a.x - b.x) < channel_pitch:
        return False
    return True


def plan(cell: Cell, reqs: list[PinReq], channel_pitch: int = 350, per_pin: int = 60) -> dict[str, Landing]:
    """Landings and wires for ``reqs``: depth-first search, most constrained
    pin first, candidates ordered by wire length; each pin keeps at most
    ``per_pin`` distinct wire positions (best landing per x)."""
    nt = nets(cell)
    cands: dict[str, list[Landing]] = {}
    for q in reqs:
        if q.pin not in nt:
            raise PinAccessError(f"{cell.name}: no net for pin {q.pin}")
        best: dict[tuple[int, int], tuple] = {}
        for k in candidates(cell, nt, q.pin):
            key = abs(k[2] - q.end) + 2 * abs(k[3] - k[1])
            b = (k[3], k[2] // 100)  # one landing per via x and 100 nm of y
            if b not in best or key < best[b][0]:
                best[b] = (key, k)
        if not best:
            raise PinAccessError(f"{cell.name}: pin {q.pin} has no legal landing")
        ks = sorted(best.values(), key=lambda t: t[0])[:per_pin]
        cands[q.pin] = [Landing(q.pin, q.net, q.direction, k[3], k[2], k[0], q.end, pads(*k)) for _, k in ks]
    order = sorted(reqs, key=lambda q: len(cands[q.pin]))
    chosen: list[Landing] = []
    budget = [200000]

    def rec(i: int) -> bool:
        if i == len(order):
            return True
        for lg in cands[order[i].pin]:
            budget[0] -= 1
            if budget[0] < 0:
                return False
            if all(_compatible(lg, o, channel_pitch) for o in chosen):
                chosen.append(lg)
                if rec(i + 1):
                    return True
                chosen.pop()
        return False

    if not rec(0):
        raise PinAccessError(f"{cell.name}: no joint landing for pins {[q.pin for q in order]} "
                             f"(candidates {[len(cands[q.pin]) for q in order]})")
    return {lg.pin: lg for lg in chosen}
