"""A small router for cell-internal nets: vertical li1 stubs from each
terminal's pad to a horizontal met1 bar on one of a set of levels.

A bar is a met1 line of minimum width (met1.1) with an mcon pad (ct.1 with
met1.4/met1.5 enclosure) where each stub lands, so bars fit on neighbouring
met1 tracks.  Obstacles: every li1 shape already drawn (li.3 to another
net), every met1 shape (met1.2), every mcon (ct.2), and the met1 access
windows reserved for pins (`reserve_access`), which keep the block router's
via landing spots free.  `route_all` backtracks over the level of each net;
a net that finds none is a RouteError naming it.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from stscl.layout.geom import Cell, Rect
from stscl.layout.prims import LI, M1, M2, MCON, V1
from stscl.tech.rules import GRID, ceil_to, r


class RouteError(ValueError):
    pass


@dataclass
class Term:
    net: str
    pad: Rect  # li1 pad the stub grows from

    @property
    def x(self) -> int:
        return self.pad.cx


def near(a: Rect, b: Rect, g: int) -> bool:
    """``a.grow(g).overlaps(b)`` without building the grown rectangle (the router's inner loop)."""
    return a.x1 - g < b.x2 and b.x1 < a.x2 + g and a.y1 - g < b.y2 and b.y1 < a.y2 + g


def mcon_pad(x: int, y: int) -> Rect:
    """met1 around an mcon centred at (x, y): met1.5 along x, met1.4 along y."""
    h = r("ct.1") // 2
    return Rect(x - h - r("met1.5"), y - h - r("met1.4"), x + h + r("met1.5"), y + h + r("met1.4"))


def track_levels(y_lo: int, y_hi: int) -> list[int]:
    """met1 tracks whose mcon pads stay within y_lo..y_hi."""
    p, o = r("track.m1.pitch"), r("track.m1.offset")
    h = r("ct.1") // 2 + r("met1.4")
    return [t for t in range(o, y_hi + 1, p) if t - h >= y_lo and t + h <= y_hi]


@dataclass
class Router:
    cell: Cell
    levels: list[int]  # y centres of the met1 bar levels
    li: list[tuple[Rect, str]] = field(default_factory=list)
    mcons: list[tuple[Rect, str]] = field(default_factory=list)
    m1: list[tuple[Rect, str]] = field(default_factory=list)
    keep: list[tuple[Rect, str]] = field(default_factory=list)  # met1 access windows of pins
    m2_nets: frozenset = frozenset()  # nets whose bar is met2 (via1 on each landing's met1 pad)
    m2: list[tuple[Rect, str]] = field(default_factory=list)
    m2_keep: list[tuple[Rect, str]] = field(default_factory=list)  # met2 escape columns of pins
    _geom: dict = field(default_factory=dict, repr=False)  # (net, level, pads) -> (stubs, metal)

    def __post_init__(self):
        for layer, rect in self.cell.shapes:  # rails and any met1 drawn before routing
            if layer == M1:
                self.m1.append((rect, "VPWR/VGND"))

    def reserve_access(self, pin: Rect, net: str, n: int = 2, top: bool = False,
                       escape: bool = False) -> list[int]:
        """Keep met1 clear where the block router will drop its via (L1M1_PR: an
        mcon with its met1 pad) on n met1 tracks the li1 pin strip covers (the
        lowest, or the highest with top=True), away from the power rails; with
        ``escape``, also the pin's met2 way out of the cell (:meth:`reserve_escape`)."""
        p, o = r("track.m1.pitch"), r("track.m1.offset")
        h = r("ct.1") // 2
        rh = r("row.h")
        rail = r("rail.w") // 2 + r("met1.2") + h + r("met1.4")

        def free(t):  # not under (or within met1.2 of) a met1 power rail
            return all(abs(t - k * rh) >= rail for k in range(self.cell.height // rh + 1))

        ts = [t for t in range(o, pin.y2 + 1, p) if pin.y1 <= t - h and t + h <= pin.y2 and free(t)]
        ts = ts[-n:] if top else ts[:n]
        for t in ts:
            self.keep.append((mcon_pad(pin.cx, t), net))
        if ts and escape:
            self.reserve_escape(pin, net, ts)
        return ts

    def reserve_escape(self, pin: Rect, net: str, ts: list[int]) -> None:
        """Keep met2 clear from the block router's via1 (M1M2_PR, stacked on the pin's mcon
        at the reserved track nearest the cell edge) to that edge of the cell: the pin's
        wire leaves on met2 across the rail there.  Only met2 bars (``m2_nets``, the
        flip-flops' nets of several sections) can close it; without it the bars over a li1
        pin leave the router a met1 wire across a rail (a short) as its only way out."""
        hx = hy = r("via1.m") // 2 + r("via1.dir")  # any M1M2_PR orientation
        if pin.cy < r("row.h"):
            col = Rect(pin.cx - hx, 0, pin.cx + hx, min(ts) + hy)
        else:
            col = Rect(pin.cx - hx, max(ts) - hy, pin.cx + hx, self.cell.height)
        self.m2_keep.append((col, net))

    def add_li(self, rect: Rect, net: str) -> Rect:
        self.cell.paint(LI, rect)
        self.li.append((rect, net))
        return rect

    def same(self, a: str, b: str) -> bool:
        """Whether two net names are one net (subclasses may join row parts)."""
        return a == b

    def li_free(self, rect: Rect, net: str) -> bool:
        return self._free([rect], self.li, r("li.3"), net)

    def _free(self, rects: list[Rect], shapes, g: int, net: str) -> bool:
        """No shape of another net within g of any of ``rects``: only the shapes within g of
        the rectangles' bounding box can be, so the pairs are tried for those alone."""
        if not rects:
            return True
        bb = Rect(min(a.x1 for a in rects), min(a.y1 for a in rects),
                  max(a.x2 for a in rects), max(a.y2 for a in rects))
        others = [o for o, n in shapes if near(bb, o, g) and not self.same(n, net)]
        return not any(near(a, o, g) for a in rects for o in others)

    def mcons_free(self, stubs, net: str) -> bool:
        """ct.2 to every other net's mcon, and to this net's mcons of another
        name (row parts) unless they coincide."""
        for _, m in stubs:
            if m is None:
                continue
            g = r("ct.2")
            for o, n in self.mcons:
                if near(m, o, g) and (not self.same(n, net) or (n != net and m != o)):
                    return False
        return True

    def m1_free(self, rects, net: str) -> bool:
        return self._free(rects, self.m1 + self.keep, r("met1.2"), net)

    def _stub(self, t: Term, y: int) -> tuple[Rect, Rect]:
        h = r("ct.1") // 2
        stub = Rect(t.pad.x1, min(t.pad.y1, y - h), t.pad.x2, max(t.pad.y2, y + h))
        m = Rect(t.x - h, y - h, t.x - h + r("ct.1"), y + h)
        return stub, m

    def _metal2(self, anchors, y) -> list[tuple[str, Rect]]:
        """A met2 bar (met2.1 wide) at level y over every landing; at each landing a via1 on
        the mcon's met1 pad, both pads long along x (via1.dir, met1.5) and short along y so that
        bars fit on neighbouring levels (met1.6 area); pads closer than met1.2 merge into one."""
        v, dd, h = r("via1.m") // 2, r("via1.dir"), r("ct.1") // 2
        hy = max(v, h + r("met1.4"))
        hx = max(v + dd, h + r("met1.5"), ceil_to(-(-r("met1.6") // (4 * hy))))
        xs = sorted(anchors)
        groups = [[xs[0]]]
        for a in xs[1:]:
            if a - groups[-1][-1] < 2 * hx + r("met1.2"):
                groups[-1].append(a)
            else:
                groups.append([a])
        out = [(M1, Rect(g[0] - hx, y - hy, g[-1] + hx, y + hy)) for g in groups]
        out += [(V1, Rect(a - v, y - v, a + v, y + v)) for a in xs]
        out += [(M2, Rect(g[0] - v - dd, y - v, g[-1] + v + dd, y + v)) for g in groups]
        w = r("met2.1")
        out.append((M2, Rect(xs[0], y - w // 2, xs[-1], y - w // 2 + w)))
        return out

    def m2_free(self, rects, net: str) -> bool:
        return self._free(rects, self.m2 + self.m2_keep, r("met2.2"), net)

    def _metal(self, terms, y) -> list[Rect]:
        """The bar (met1.1 wide) and an mcon pad per stub; a short bar grows to met1.6."""
        w = r("met1.1")
        pads = [mcon_pad(t.x, y) for t in terms]
        x1, x2 = min(p.x1 for p in pads), max(p.x2 for p in pads)
        area = (x2 - x1) * w + sum(p.w * (p.h - w) for p in pads)
        if area < r("met1.6"):
            grow = ceil_to(-(-(r("met1.6") - area) // w), 2 * GRID)
            x1, x2 = x1 - grow // 2, x2 + grow - grow // 2
        # pads closer than met1.2 along the bar leave a notch above and below it: fill it
        ps = sorted(pads, key=lambda p: p.x1)
        fill = [Rect(a.x2, a.y1, b.x1, a.y2) for a, b in zip(ps, ps[1:]) if 0 < b.x1 - a.x2 < r("met1.2")]
        return [Rect(x1, y - w // 2, x2, y - w // 2 + w)] + pads + fill

    def _landings(self, terms, y):
        """Stubs and mcons of one net at level y.  Terminals closer than one mcon
        pitch (ct.1 + ct.2) share the first one's mcon: the others reach it by an
        li1 jog at the level, so no two mcons of the net sit closer than ct.2."""
        pitch = r("ct.1") + r("ct.2")
        out, anchors = [], []
        h = r("ct.1") // 2
        for t in sorted(terms, key=lambda t: t.x):
            stub, m = self._stub(t, y)
            a = next((a for a in anchors if abs(a - t.x) < pitch), None)
            if a is None:
                anchors.append(t.x)
                out.append((stub, m))
            else:  # jog to the anchor's mcon; the anchor's entry carries the mcon
                jog = Rect(min(a, t.x) - h, y - h, max(a, t.x) + h, y + h)
                out.append((stub, None))
                out.append((jog, None))
                fill = self._notch_fill(stub, [s for s, _ in out[:-2]], y)
                if fill is not None:
                    out.append((fill, None))
        return out, anchors

    @staticmethod
    def _notch_fill(stub: Rect, others: list[Rect], y: int) -> Rect | None:
        """Two stubs of one net joined by a jog at level y form a U; if their
        facing edges are closer than li.3 the notch between them is a spacing
        error within the net (Magic and KLayout check li.3 on notches too).
        Fill the notch over the height both stubs face each other, up to the jog."""
        h = r("ct.1") // 2
        best = None
        for o in others:
            if o.x2 <= stub.x1:
                a, b = o.x2, stub.x1
            elif stub.x2 <= o.x1:
                a, b = stub.x2, o.x1
            else:
                continue
            if not 0 < b - a < r("li.3"):
                continue
            lo = max(o.y1, stub.y1)
            hi = max(y + h, min(o.y2, stub.y2))
            if lo >= hi:
                continue
            f = Rect(a, lo, b, hi)
            if best is None or f.h * f.w > best.h * best.w:
                best = f
        return best

    def _shapes(self, net: str, terms: list[Term], y: int):
        """(stubs, metal) of a net's landing at level y: they depend on the terminals and the
        level only, not on what is drawn, so the search computes them once (``_geom``)."""
        key = (net, y, tuple(t.pad for t in terms))
        got = self._geom.get(key)
        if got is None:
            landings, anchors = self._landings(terms, y)
            if net in self.m2_nets:
                metal = self._metal2(anchors, y)
            else:
                metal = [(M1, m) for m in self._metal([Term(net, Rect(a - 1, y, a + 1, y)) for a in anchors], y)]
            got = self._geom[key] = (landings, metal)
        return got

    def plan(self, net: str, terms: list[Term], allowed=None):
        ymid = sum(t.pad.cy for t in terms) // len(terms)
        for y in sorted(allowed or self.levels, key=lambda v: abs(v - ymid)):
            landings, metal = self._shapes(net, terms, y)
            if net in self.m2_nets and not self.m2_free([m for k, m in metal if k == M2], net):
                continue
            if not self.m1_free([m for k, m in metal if k == M1], net):
                continue
            stubs = landings
            if not self._free([s for s, _ in stubs], self.li, r("li.3"), net) or not self.mcons_free(stubs, net):
                continue
            return y, metal, stubs
        return None

    def _commit(self, net, plan):
        y, metal, stubs = plan
        for k, m in metal:
            if k == M1:
                self.m1.append((m, net))
            elif k == M2:
                self.m2.append((m, net))
        for st, m in stubs:
            self.li.append((st, net))
            if m is not None:
                self.mcons.append((m, net))

    def _candidates(self, net, terms):
        out = [p for y in self.levels if (p := self.plan(net, terms, [y]))]
        ymid = sum(t.pad.cy for t in terms) // len(terms)
        out.sort(key=lambda p: abs(p[0] - ymid))
        return out

    def route_all(self, nets: dict[str, list[Term]], budget: int = 1500, accept=None) -> dict[str, int]:
        """Route every net, backtracking over the level chosen for each; paint the result.
        ``accept()``, if given, judges a complete routing (the search goes on when it says no)."""
        first = {n: self._candidates(n, ts) for n, ts in nets.items()}
        dead = [n for n, c in first.items() if not c]
        if dead:  # a net with no level even on an empty board: fail fast
            raise RouteError(f"{self.cell.name}: net {dead[0]} finds no free met1 bar level for stubs at "
                             f"x={[t.x / 1000 for t in nets[dead[0]]]} um")
        # most constrained first, then the widest
        order = sorted(nets, key=lambda n: (len(first[n]), -(max(t.x for t in nets[n]) - min(t.x for t in nets[n]))))
        chosen: dict[str, tuple] = {}
        count = [0]

        def dfs(i):
            if i == len(order):
                return accept is None or accept()
            count[0] += 1
            if count[0] > budget:
                return False
            net = order[i]
            for p in self._candidates(net, nets[net]):
                sizes = len(self.li), len(self.mcons), len(self.m1), len(self.m2)
                self._commit(net, p)
                chosen[net] = p
                if dfs(i + 1):
                    return True
                del self.li[sizes[0]:]
                del self.mcons[sizes[1]:]
                del self.m1[sizes[2]:]
                del self.m2[sizes[3]:]
                chosen.pop(net, None)
            return False

        if not dfs(0):
            worst = order[max(0, min(len(order) - 1, len(chosen)))]
            raise RouteError(f"{self.cell.name}: nets {order} find no met1 bar levels together "
                             f"(first stuck: {worst}, stubs at x={[t.x / 1000 for t in nets[worst]]} um)")
        for net in order:
            y, metal, stubs = chosen[net]
            for k, m in metal:
                self.cell.paint(k, m)
            for st, m in stubs:
                self.cell.paint(LI, st)
                if m is not None:
                    self.cell.paint(MCON, m)
        return {n: chosen[n][0] for n in order}
