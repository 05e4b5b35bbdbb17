"""Drawing context of the circuit cells: row-local coordinates (:class:`Local`),
the cell under construction with its router and terminals (:class:`Ctx`), and
the device sizes of a cell from ``celltable.CIRCUITS`` (:func:`dev`)."""
from __future__ import annotations

from dataclasses import dataclass, field

from stscl.cells import celltable
from stscl.layout.frame import frame, stub_x2
from stscl.layout.geom import Cell, LayoutError, Rect, box
from stscl.layout.pins import bar_levels
from stscl.layout.prims import LI, MCON, NDC, NDIFF, PDC, PDIFF, mcon
from stscl.layout.route import Router, Term
from stscl.tech.rules import r, snap

RH = r("row.h")


def dev(cell: str, name: str) -> celltable.Device:
    for d in celltable.CIRCUITS[cell].devices:
        if d[0] == name:
            return d[5]
    raise KeyError(f"{cell}: no device {name}")


def devices(cell: str) -> dict[str, celltable.Device]:
    """Every device of a circuit cell by name."""
    return {n: dev(cell, n) for n, *_ in celltable.CIRCUITS[cell].devices}


def base(net: str) -> str:
    """A net split into row parts for the router ("O1#t", "O1#b") is one net."""
    return net.split("#")[0]


class XRouter(Router):
    """route.Router where the row parts of one net (joined by a riser) are one net
    for spacing: "N#b" and "N#t" may touch each other and N's li1."""

    def same(self, a: str, b: str) -> bool:
        return base(a) == base(b)


class Local:
    """Row-local drawing: y_real = y0 + s * y.  Behaves as a Cell for the
    primitives (they only call paint); p=True turns n-diffusion into p."""

    def __init__(self, cell: Cell, y0: int, s: int, p: bool = False):
        self.cell, self.y0, self.s = cell, y0, s
        self.swap = {NDIFF: PDIFF, NDC: PDC} if p else {}

    def t(self, rc: Rect) -> Rect:
        return box(rc.x1, self.y0 + self.s * rc.y1, rc.x2, self.y0 + self.s * rc.y2)

    def y(self, v: int) -> int:
        return self.y0 + self.s * v

    def paint(self, layer: str, rc: Rect) -> Rect:
        return self.cell.paint(self.swap.get(layer, layer), self.t(rc))


@dataclass
class Ctx:
    name: str
    sites: int
    cell: Cell = None
    router: Router = None
    terms: dict = field(default_factory=dict)
    risers: dict = field(default_factory=dict)

    def __post_init__(self):
        W = self.sites * r("site.w")
        self.W, self.H = W, 2 * RH
        self.cell = Cell(self.name, W, self.H)
        frame(self.cell, rows=2)
        self.router = XRouter(self.cell, bar_levels())
        for layer, rc in list(self.cell.shapes):
            if layer == LI:
                self.router.li.append((rc, "VPWR" if rc.y1 < RH < rc.y2 else "VGND"))
            if layer == MCON:
                self.router.mcons.append((rc, "VPWR" if rc.y1 < RH < rc.y2 else "VGND"))

    def term(self, net: str, pad: Rect) -> None:
        self.terms.setdefault(net, []).append(Term(net, pad))

    def wire(self, contacts: list[tuple[str, Rect]], rail: str = "VPWR") -> None:
        """Contacts on `rail` go straight to it; every other contact is a terminal of its net."""
        for net, pad in contacts:
            if net == rail:
                self.to_rail(pad, rail)
            else:
                self.term(net, pad)

    def obst(self, rc: Rect, net: str) -> Rect:
        self.router.li.append((rc, net))
        return rc

    def li(self, rc: Rect, net: str) -> Rect:
        self.cell.paint(LI, rc)
        return self.obst(rc, net)

    def pin(self, net: str, rc: Rect, cls: str = "input") -> Rect:
        self.li(rc, net)
        self.router.reserve_access(rc, net, n=1, top=True)
        self.cell.port(net, LI, rc, cls, "signal")
        return rc

    def to_rail(self, pad: Rect, net: str, width: int | None = None) -> Rect:
        """li1 from a pad straight to its rail; VPWR gets an mcon on the rail
        (the VGND rails are full-width li1 with their own mcons)."""
        y = {"VGND": 0 if pad.cy < RH else self.H, "VPWR": RH}[net]
        h = r("rail.li") // 2
        x1, x2 = pad.x1, pad.x2
        if width:
            x1 = snap(pad.cx - width // 2)
            x2 = x1 + width
        rc = box(x1, min(pad.y1, y - h), x2, max(pad.y2, y + h))
        if net == "VPWR":  # merge with a frame stub's rail li1 rather than pass it at < li.3
            sx2 = stub_x2()
            if rc.x1 < sx2 + r("li.3"):
                self.li(Rect(sx2 - r("li.1"), y - h, rc.x2, y + h), net)
            if rc.x2 > self.W - sx2 - r("li.3"):
                self.li(Rect(rc.x1, y - h, self.W - sx2 + r("li.1"), y + h), net)
        if not self.router.li_free(rc, net):
            raise LayoutError(f"{self.name}: {net} rail stub at x={pad.cx / 1000} um hits another net")
        self.li(rc, net)
        if net == "VPWR":
            cx = snap(rc.cx)
            m = Rect(cx - r("ct.1") // 2, y - r("ct.1") // 2, cx - r("ct.1") // 2 + r("ct.1"), y + r("ct.1") // 2)
            near = [o for o, n in self.router.mcons if m.grow(r("ct.2")).overlaps(o)]
            if near and all(n == "VPWR" and o.cy == y for o, n in self.router.mcons if m.grow(r("ct.2")).overlaps(o)):
                o = near[0]  # share the neighbour's rail mcon: li1 along the rail
                j = box(min(rc.x1, o.x1), y - h, max(rc.x2, o.x2), y + h)
                if not self.router.li_free(j, net):
                    raise LayoutError(f"{self.name}: VPWR rail li1 at x={cx / 1000} um hits another net")
                self.li(j, net)
            elif near:
                raise LayoutError(f"{self.name}: VPWR rail mcon at x={cx / 1000} um too close to another")
            else:
                mcon(self.cell, cx, y)
                self.router.mcons.append((m, net))
        return rc

    def riser(self, net: str, x: int) -> Rect:
        """A vertical li1 strip at x from the lowest to the highest bar level: the
        net is routed as two parts, one per row, both ending on the riser."""
        lv = bar_levels()
        h = r("ct.1") // 2
        rc = Rect(snap(x - r("li.1") // 2), lv[0] - h, snap(x - r("li.1") // 2) + r("li.1"), lv[-1] + h)
        if not self.router.li_free(rc, net):
            raise LayoutError(f"{self.name}: riser of {net} at x={x / 1000} um hits another net")
        self.li(rc, net)
        self.risers[net] = rc
        return rc

    def route(self):
        self.split_risers()
        nets = {n: ts for n, ts in self.terms.items() if len(ts) > 1}
        return self.router.route_all(nets, budget=200000)

    def split_risers(self):
        for net, rc in self.risers.items():
            if net not in self.terms:
                continue
            ts = [t for t in self.terms.pop(net, []) if not t.pad.overlaps(rc)]  # on the riser already
            for t in ts:
                part = f"{net}#{'b' if t.pad.cy < RH else 't'}"
                self.terms.setdefault(part, []).append(Term(part, t.pad))
            for part in (f"{net}#b", f"{net}#t"):
                if part in self.terms:
                    self.terms[part].append(Term(part, rc))
