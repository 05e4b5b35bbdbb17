"""A small router for cell-internal nets: vertical li1 stubs from each
terminal's pad to a horizontal met1 bar on one of a set of levels.

Obstacles are every li1 shape already drawn (with its net); a stub may not
come within li.3 of another net's li1, mcons keep ct.2, and bars on one level
keep met1.2 apart.  Nets are routed in the given order; a net that finds no
level is a LayoutError naming the net.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .geom import Cell, Rect
from .prims import LI, M1, MCON
from .rules import ceil_to, r


class RouteError(ValueError):
    pass


@dataclass
class Term:
    net: str
    pad: Rect  # li1 pad the stub grows from

    @property
    def x(self) -> int:
        return self.pad.cx


@dataclass
class Router:
    cell: Cell
    levels: list[int]  # y centres of the met1 bar levels
    li: list[tuple[Rect, str]] = field(default_factory=list)
    mcons: list[tuple[Rect, str]] = field(default_factory=list)
    bars: dict[int, list[tuple[int, int]]] = field(default_factory=dict)

    def add_li(self, rect: Rect, net: str) -> Rect:
        self.cell.paint(LI, rect)
        self.li.append((rect, net))
        return rect

    def same(self, a: str, b: str) -> bool:
        """Whether two net names are one net (subclasses may join row parts)."""
        return a == b

    def li_free(self, rect: Rect, net: str) -> bool:
        g = r("li.3")
        return not any(o.grow(g).overlaps(rect) for o, n in self.li if not self.same(n, net))

    def mcons_free(self, stubs, net: str) -> bool:
        """ct.2 to every other net's mcon, and to this net's mcons of another
        name (row parts) unless they coincide."""
        for _, m in stubs:
            for o, n in self.mcons:
                if m.grow(r("ct.2")).overlaps(o) and (not self.same(n, net) or (n != net and m != o)):
                    return False
        return True

    def _stub(self, t: Term, y: int) -> tuple[Rect, Rect]:
        h = r("ct.1") // 2
        stub = Rect(t.pad.x1, min(t.pad.y1, y - h), t.pad.x2, max(t.pad.y2, y + h))
        m = Rect(t.x - h, y - h, t.x - h + r("ct.1"), y + h)
        return stub, m

    def plan(self, net: str, terms: list[Term], allowed=None):
        half = r("ct.1") // 2 + r("met1.4")
        ext = r("ct.1") // 2 + r("met1.5")
        xs = [t.x for t in terms]
        span = [min(xs) - ext, max(xs) + ext]
        short = ceil_to(-(-r("met1.6") // (2 * half)), 10) - (span[1] - span[0])
        if short > 0:  # met1.6: stretch a short bar to the minimum area
            span = [span[0] - short // 2, span[1] + short - short // 2]
        ymid = sum(t.pad.cy for t in terms) // len(terms)
        for y in sorted(allowed or self.levels, key=lambda v: abs(v - ymid)):
            if any(a - r("met1.2") < span[1] and span[0] < b + r("met1.2") for a, b in self.bars.get(y, [])):
                continue
            stubs = [self._stub(t, y) for t in terms]
            if not all(self.li_free(s, net) for s, _ in stubs) or not self.mcons_free(stubs, net):
                continue
            return y, span, stubs
        return None

    def _commit(self, net, plan, paint):
        y, span, stubs = plan
        self.bars.setdefault(y, []).append(tuple(span))
        for st, m in stubs:
            self.li.append((st, net))
            self.mcons.append((m, net))
        if paint:
            half = r("ct.1") // 2 + r("met1.4")
            self.cell.paint(M1, Rect(span[0], y - half, span[1], y + half))
            for st, m in stubs:
                self.cell.paint(LI, st)
                self.cell.paint(MCON, m)

    def _candidates(self, net, terms):
        out = []
        for y in self.levels:
            p = self.plan(net, terms, [y])
            if p:
                out.append(p)
        ymid = sum(t.pad.cy for t in terms) // len(terms)
        out.sort(key=lambda p: abs(p[0] - ymid))
        return out

    def route_all(self, nets: dict[str, list[Term]], budget: int = 1500) -> dict[str, int]:
        """Route every net, backtracking over the level chosen for each; paint the result."""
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
                return True
            count[0] += 1
            if count[0] > budget:
                return False
            net = order[i]
            for p in self._candidates(net, nets[net]):
                nli, nm_, nb = len(self.li), len(self.mcons), {k: list(v) for k, v in self.bars.items()}
                self._commit(net, p, False)
                chosen[net] = p
                if dfs(i + 1):
                    return True
                del self.li[nli:]
                del self.mcons[nm_:]
                self.bars = nb
                chosen.pop(net, None)
            return False

        if not dfs(0):
            worst = order[max(0, min(len(order) - 1, len(chosen)))]
            raise RouteError(f"{self.cell.name}: nets {order} find no met1 bar levels together "
                             f"(first stuck: {worst}, stubs at x={[t.x / 1000 for t in nets[worst]]} um)")
        # repaint from a clean state
        for net in order:
            y, span, stubs = chosen[net]
            half = r("ct.1") // 2 + r("met1.4")
            self.cell.paint(M1, Rect(span[0], y - half, span[1], y + half))
            for st, m in stubs:
                self.cell.paint(LI, st)
                self.cell.paint(MCON, m)
        return {n: chosen[n][0] for n in order}
