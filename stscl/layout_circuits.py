"""Layouts of the non-STSCL cells: the replica bias (``scl_replica_bias``) and
the converters (``cmos2scl``, ``scl2cmos``).  Double height (SITE unithddbl)
in the library's frame; devices and pins follow ``celltable.CIRCUITS`` and the
hand-written CDL.

Each cell is drawn from a few kinds of device groups, placed by hand per cell:

* horizontal strips (``strip``) beside a rail: n-fets near a VGND rail, p-fets
  hanging from / standing on the VPWR rail inside a VPWR n-well; gates of one
  net bridged by a poly bar on the side away from the rail, one poly contact
  per group;
* vertical-channel columns (``prims.vfet_columns``) under one poly plate for the
  long (L = 2) devices, one row high, sources on the rail;
* the STSCL load (``prims.pfet_island``) in its own n-well island.

Everything is drawn in *row-local* coordinates (``Local``: distance from a
rail, growing away from it) and mirrored into the cell, so one drawing serves
the four rail sides of a double-height cell.  Nets with several terminals are
joined by ``route.Router`` (li1 stubs + met1 bars); VPWR/VGND terminals go
straight to their rail.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

from . import celltable
from .frame import frame, stub_x2
from .geom import Cell, Rect, box
from .layout_scl import gate_clearance, tracks_cover
from .prims import (LI, M1, MCON, NDC, NDIFF, NTAP, NTAPC, NWELL, PDC, PDIFF, POLY, PWELL, mcon, nstrip,
                    pfet_island, poly_contact, vfet_columns)
from .route import Router, RouteError, Term
from .rules import ceil_to, nm, r


class LayoutError(ValueError):
    pass


RH = r("row.h")
PSDIFF, PSDC = "psubdiff", "psubdiffcont"


def dev(cell: str, name: str) -> celltable.Device:
    for d in celltable.CIRCUITS[cell].devices:
        if d[0] == name:
            return d[5]
    raise KeyError(f"{cell}: no device {name}")


def snap(v: int) -> int:
    return v - v % 5


# ---------------------------------------------------------------------------
# drawing context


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
    rail_mcons: list = field(default_factory=list)

    def __post_init__(self):
        W = self.sites * r("site.w")
        self.W, self.H = W, 2 * RH
        self.cell = Cell(self.name, W, self.H)
        frame(self.cell, rows=2)
        self.router = Router(self.cell, levels())
        for layer, rc in list(self.cell.shapes):
            if layer == LI:
                self.router.li.append((rc, "VPWR" if rc.y1 < RH < rc.y2 else "VGND"))
            if layer == MCON:
                self.router.mcons.append((rc, "VPWR" if rc.y1 < RH < rc.y2 else "VGND"))

    def term(self, net: str, pad: Rect) -> None:
        self.terms.setdefault(net, []).append(Term(net, pad))

    def obst(self, rc: Rect, net: str) -> Rect:
        self.router.li.append((rc, net))
        return rc

    def li(self, rc: Rect, net: str) -> Rect:
        self.cell.paint(LI, rc)
        return self.obst(rc, net)

    def pin(self, net: str, rc: Rect, cls: str = "input") -> Rect:
        self.li(rc, net)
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
        if not self.router.li_free(rc, net):
            raise LayoutError(f"{self.name}: {net} rail stub at x={pad.cx / 1000} um hits another net")
        self.li(rc, net)
        if net == "VPWR":
            m = mcon(self.cell, snap(rc.cx), y)
            if any(m.grow(r("ct.2")).overlaps(o) for o, _ in self.router.mcons):
                raise LayoutError(f"{self.name}: VPWR rail mcon at x={m.cx / 1000} um too close to another")
            self.router.mcons.append((m, net))
        return rc

    def route(self):
        nets = {n: ts for n, ts in self.terms.items() if len(ts) > 1}
        return self.router.route_all(nets, budget=20000)


def levels() -> list[int]:
    """met1 bar centres: bottom row and top row, clear of the rails (met1.2)."""
    half = r("ct.1") // 2 + r("met1.4")
    pitch = 2 * half + r("met1.2")
    rail = r("rail.w") // 2
    lo = rail + r("met1.2") + half
    out = []
    for base in (0, RH):
        y = base + RH - rail - r("met1.2") - half  # just under the next rail
        ys = []
        while y >= base + lo:
            ys.append(y)
            y -= pitch
        out += ys
    # the top row's levels hang from the VPWR rail side as well
    top = []
    y = RH + lo
    while y <= 2 * RH - lo:
        top.append(y)
        y += pitch
    return sorted(set([v for v in out if v < RH] + top))


def pin_strip(li: Rect, up: bool = True) -> Rect:
    """A pin: the li1 pad grown (up or down) to cover two met1 tracks."""
    if up:
        return Rect(li.x1, li.y1, li.x2, max(li.y2, tracks_cover(li.y1)))
    return Rect(li.x1, min(li.y1, tracks_cover(li.y2, up=False)), li.x2, li.y2)


def covers_tracks(rc: Rect) -> int:
    p, o, h = r("track.m1.pitch"), r("track.m1.offset"), r("ct.1") // 2
    return sum(1 for k in range(-2, 40) if rc.y1 <= o + k * p - h and o + k * p + h <= rc.y2)


# ---------------------------------------------------------------------------
# device groups


@dataclass
class StripOut:
    contacts: list  # (net, pad) real coordinates, left to right
    gates: list  # (net, gate rect) real
    extent: Rect  # diffusion, real
    pcs: dict  # net -> li pad of its poly contact (real)


def strip(ctx: Ctx, loc: Local, x0: int, yd: int, w: int, items: list[tuple], pc: dict | None = None) -> StripOut:
    """A horizontal strip in row-local coordinates (diffusion bottom at yd).

    items: ("c", net) and ("g", net, L, model); consecutive gates of one net
    (across single contacts) are bridged by a poly bar on the far side.  pc[net]
    says where the group's poly contact goes: "gate" (above its first gate; the
    contacts beside it keep gate_clearance), "left"/"right" (beyond the strip
    end, on the bar).  Returns real coordinates."""
    pc = pc or {}
    gate_nets = [it[1] for it in items if it[0] == "g"]
    on_gate = {n for n in gate_nets if pc.get(n, "gate") == "gate"}

    def gap(it):
        return gate_clearance(it[2]) if it[1] in on_gate else r("licon.11")

    s = nstrip(loc, x0, yd, w, items, gap=gap)
    dt = yd + w
    pbar = (dt + r("poly.4"), dt + r("poly.4") + r("poly.1a"))
    # gate groups: runs of one net
    groups: list[tuple[str, list[Rect]]] = []
    for i in sorted(s.gates):
        net, g = s.gates[i]
        if groups and groups[-1][0] == net and groups[-1][2] == i - 2:
            groups[-1][1].append(g)
            groups[-1] = (net, groups[-1][1], i)
        else:
            groups.append((net, [g], i))
    pcs = {}
    c = r("licon.1")
    for net, gl, _ in groups:
        if net in pcs:
            raise LayoutError(f"{ctx.name}: gate net {net} in two groups of one strip")
        for g in gl:
            loc.paint(POLY, Rect(g.x1, g.y2, g.x2, pbar[1]))
        bx1, bx2 = gl[0].x1, gl[-1].x2
        where = pc.get(net, "gate")
        if where == "gate":
            g = gl[0]
            lic, ppad, li = poly_contact(loc, snap(g.cx), dt + r("licon.14"))
            loc.paint(POLY, Rect(g.x1, g.y2, g.x2, ppad.y2))
        else:
            if where == "left":
                cx = snap(s.extent.x1 - r("licon.14") - c // 2)
                lic, ppad, li = poly_contact(loc, cx, pbar[0])
                bx1 = ppad.x1
            else:
                cx = snap(s.extent.x2 + r("licon.14") + c // 2) + 5
                lic, ppad, li = poly_contact(loc, cx, pbar[0])
                bx2 = ppad.x2
        loc.paint(POLY, Rect(bx1, pbar[0], bx2, pbar[1]))
        pcs[net] = loc.t(li)
        ctx.obst(pcs[net], net)
    contacts = [(s.contacts[i][0], loc.t(s.contacts[i][2])) for i in sorted(s.contacts)]
    for net, pad in contacts:
        ctx.obst(pad, net)
    gates = [(s.gates[i][0], loc.t(s.gates[i][1])) for i in sorted(s.gates)]
    return StripOut(contacts, gates, loc.t(s.extent), pcs)


def strip_width(items: list[tuple], pc: dict | None = None) -> int:
    pc = pc or {}
    on_gate = {it[1] for it in items if it[0] == "g" and pc.get(it[1], "gate") == "gate"}
    c, e = r("licon.1"), r("licon.5c")
    w = 0
    for i, it in enumerate(items):
        if it[0] == "c":
            for j in (i - 1, i + 1):
                if 0 <= j < len(items):
                    w += gate_clearance(items[j][2]) if items[j][1] in on_gate else r("licon.11")
                else:
                    w += e
            w += c
        else:
            w += it[2]
    return w


def end_pc_room() -> int:
    """x room a 'left'/'right' poly contact takes beyond the strip end."""
    return r("licon.14") + r("licon.1") + r("licon.8a") + 5


def nsdm_join(ctx: Ctx, rc: Rect, top: bool) -> None:
    """Hint nsdm from a diffusion rect to the row's nsdm band (nsdm.1)."""
    e = r("nsd.5a")
    if top:
        ctx.cell.hint("NSDM", Rect(rc.x1 - e, rc.y1 - e, rc.x2 + e, ctx.H - r("hd.nsdm.top")))
    else:
        ctx.cell.hint("NSDM", Rect(rc.x1 - e, r("hd.nsdm.top"), rc.x2 + e, rc.y2 + e))


def vpwr_well(ctx: Ctx, x1: int, x2: int) -> Rect:
    """A VPWR n-well band (hd band height) from x1 to x2; merges with a frame stub
    it touches (tapped there) or carries its own n-tap on the VPWR rail."""
    w = Rect(x1, r("hd.nwell.y"), x2, ctx.H - r("hd.nwell.y"))
    ctx.cell.paint(NWELL, w)
    return w


# ---------------------------------------------------------------------------
# cmos2scl


def cmos2scl(name: str) -> Cell:
    return _cmos2scl(name, 17)


def _cmos2scl(name: str, sites: int) -> Cell:
    """Inverter (A -> AB) beside the left stub, the STSCL pair X_N|A|TAIL|AB|X_P
    near the bottom VGND rail, loads straddling VPWR, the tail strip (L = 2) near
    the top VGND rail."""
    ctx = Ctx(name, sites)
    cell, W, H = ctx.cell, ctx.W, ctx.H
    ip, inn, mt, pair, load = (dev(name, n) for n in ("IP", "IN", "MT", "MAP", "LP"))
    sx2 = stub_x2()
    c = r("licon.1")
    # --- inverter: two vertical columns, gates joined by a poly bar on their right
    wi = nm(inn.w)
    xi = snap(sx2 + r("nsd.5a") + wi // 2)
    lb = r("difftap.3") // 2 + r("licon.5c")  # bottom licon: diffusion difftap.3/2 off the row edge
    ncol = vfet_columns(Local(cell, 0, 1), [xi], wi, lb, nm(inn.l), inn.model, pad_dir="x")[0]
    lp = Local(cell, RH, -1, p=True)
    pcol = vfet_columns(lp, [xi], nm(ip.w), -(c // 2), nm(ip.l), ip.model, pad_dir="x")[0]
    nd, pd = ncol.diff, lp.t(pcol.diff)
    ng, pg = ncol.gate, lp.t(pcol.gate)
    bx1 = nd.x2 + r("poly.4")
    cell.paint(POLY, Rect(bx1, ng.y1, bx1 + r("poly.1a"), pg.y2))
    pcy = tracks_cover(ng.y2 + r("licon.14"), n=1) - c
    lic, ppad, pli = poly_contact(cell, snap(nd.x2 + r("licon.14") + c // 2), pcy)
    ctx.pin("A", pin_strip(pli))
    ctx.term("A", ctx.cell.ports[-1].rect)
    ab = ctx.li(Rect(ncol.top_pad.x1, ncol.top_pad.y1, ncol.top_pad.x2, lp.t(pcol.top_pad).y2), "AB")
    ctx.term("AB", ab)
    ctx.to_rail(ncol.bot_pad, "VGND")
    src = ctx.to_rail(lp.t(pcol.bot_pad), "VPWR")
    ctx.li(Rect(sx2 - r("li.1"), src.y1, src.x2, src.y2), "VPWR")  # merge with the stub's rail li1
    well = vpwr_well(ctx, -r("hd.nwell.ovh"), pd.x2 + r("difftap.8"))
    # --- pair strip near the bottom VGND rail
    L = nm(pair.l)
    items = [("c", "X_N"), ("g", "A", L, pair.model), ("c", "TAIL"), ("g", "AB", L, pair.model), ("c", "X_P")]
    yd = 380
    px0 = snap(max(ppad.x2 + r("poly.4"), nd.x2 + r("difftap.3"), lic.x2 + r("licon.14"),
                   pli.x2 + r("li.3") - r("licon.5c")) + 5)
    ps = strip(ctx, Local(cell, 0, 1), px0, yd, nm(pair.w), items)
    cell.paint(PWELL, ps.extent)
    cell.port("VNB", PWELL, ps.extent, "bidirectional", "ground")
    for net, pad in ps.contacts:
        ctx.term(net, pad)
    for net, pc in ps.pcs.items():
        ctx.term(net, pc)
    # --- loads: islands clear of the inverter well and the right stub
    iw = max(r("nwell.1"), nm(load.w) + 2 * r("difftap.8"))
    lo = well.x2 + r("nwell.2a")
    hi = W - sx2 - r("nwell.2a")
    slack = hi - lo - 2 * iw - r("nwell.2a")
    if slack < 0:
        raise LayoutError(f"{name}: {sites} sites leave no room for the load islands")
    xs = [snap(lo + slack // 2 + iw // 2), snap(lo + slack // 2 + iw + r("nwell.2a") + iw // 2)]
    y_src = RH + r("rail.w") // 2 - r("met1.4") - c // 2
    loads = {}
    for net, xc in zip(("X_N", "X_P"), xs):
        ld = pfet_island(cell, xc, y_src, nm(load.w), nm(load.l), bulk="drain")
        cell.paint(NWELL, ld.island)
        e = r("nsd.5a")
        cell.hint("NSDM", Rect(ld.tap.x1 - e, r("hd.nsdm.top") - e, ld.tap.x2 + e, ld.tap.y1))
        mcon(cell, ld.source_pad.cx, y_src)
        ctx.router.mcons.append((Rect(ld.source_pad.cx - c // 2, y_src - c // 2, ld.source_pad.cx + c // 2, y_src + c // 2), "VPWR"))
        ctx.obst(ld.source_pad, "VPWR")
        ctx.obst(ld.drain_pad, net)
        ctx.term(net, ld.drain_pad)
        loads[net] = ld
    gl, gr = loads["X_N"].gate, loads["X_P"].gate
    cell.paint(POLY, Rect(gl.x1 - r("poly.8"), gl.y1, gr.x2 + r("poly.8"), gl.y2))
    vx = snap((gl.x2 + gr.x1) // 2)
    vy = snap((gl.y1 + gl.y2) // 2 - c // 2)
    _, _, vli = poly_contact(cell, vx, vy)
    ctx.pin("VBP", Rect(vli.x1, vli.y1, vli.x2, max(vli.y2, tracks_cover(RH + r("rail.w") // 2))))
    # --- tail strip near the top VGND rail
    Lt = nm(mt.l)
    titems = [("c", "VGND"), ("g", "VBN", Lt, mt.model), ("c", "TAIL"), ("g", "VBN", Lt, mt.model), ("c", "VGND")]
    tw = strip_width(titems)
    tx0 = snap(ps.contacts[1][1].cx - tw // 2)
    tx0 = max(tx0, well.x2 + r("difftap.9"))
    tx0 = min(tx0, W - sx2 - r("difftap.9") - tw)
    ts = strip(ctx, Local(cell, H, -1), tx0, yd, nm(mt.w), titems)
    for net, pad in ts.contacts:
        if net == "VGND":
            ctx.to_rail(pad, "VGND")
        else:
            ctx.term(net, pad)
    vbn = ts.pcs["VBN"]
    ctx.pin("VBN", pin_strip(vbn, up=False))
    ctx.route()
    for net in ("X_N", "X_P"):  # output pin: the stub of the pair contact
        stubs = [rc for rc, n in ctx.router.li if n == net and rc.x1 == dict(ps.contacts)[net].x1 and rc.h > 4 * r("li.1")]
        if not stubs or covers_tracks(stubs[-1]) < 2:
            raise LayoutError(f"{name}: no pin strip for {net}")
        cell.port(net, LI, stubs[-1], "output", "signal")
    return cell


GENERATORS: dict[str, Callable[[str], Cell]] = {
    "cmos2scl": cmos2scl,
}
