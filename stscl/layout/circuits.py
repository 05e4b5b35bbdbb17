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

from stscl.cells import celltable
from stscl.layout.frame import frame, stub_x2
from stscl.layout.geom import Cell, Rect, box
from stscl.layout.scl import gate_clearance, tracks_cover
from stscl.layout.prims import (LI, MCON, NDC, NDIFF, NWELL, PDC, PDIFF, POLY, PWELL, mcon, nstrip,
                    pfet_island, poly_contact, vfet_columns)
from stscl.layout.route import Router, RouteError, Term, track_levels
from stscl.tech.rules import ceil_to, nm, r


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
        self.router = XRouter(self.cell, levels())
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
        lv = levels()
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


def levels() -> list[int]:
    """met1 bar levels: the met1 tracks of both rows, clear of the rails (met1.2)."""
    rail, gap = r("rail.w") // 2, r("met1.2")
    return track_levels(rail + gap, RH - rail - gap) + track_levels(RH + rail + gap, 2 * RH - rail - gap)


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
    d2pc = max(r("licon.14"), r("licon.9")) if loc.swap else r("licon.14")
    for net, gl, _ in groups:
        if net in pcs:
            raise LayoutError(f"{ctx.name}: gate net {net} in two groups of one strip")
        for g in gl:
            loc.paint(POLY, Rect(g.x1, g.y2, g.x2, pbar[1]))
        bx1, bx2 = gl[0].x1, gl[-1].x2
        where = pc.get(net, "gate")
        if isinstance(where, int):  # above contact item `where`, joined to it by li1 (diode)
            cnet, _span, cpad = s.contacts[where]
            if cnet != net:
                raise LayoutError(f"{ctx.name}: poly contact of {net} over a {cnet} contact")
            lic, ppad, li = poly_contact(loc, snap(cpad.cx), dt + d2pc)
            bx1, bx2 = min(bx1, ppad.x1), max(bx2, ppad.x2)
            li = Rect(min(li.x1, cpad.x1), cpad.y1, max(li.x2, cpad.x2), li.y2)
            loc.paint(LI, li)
        elif where == "gate":
            g = gl[0]
            lic, ppad, li = poly_contact(loc, snap(g.cx), dt + d2pc)
            loc.paint(POLY, Rect(g.x1, g.y2, g.x2, ppad.y2))
        else:
            if where == "left":
                cx = snap(s.extent.x1 - d2pc - c // 2)
                lic, ppad, li = poly_contact(loc, cx, pbar[0])
                bx1 = ppad.x1
            else:
                cx = snap(s.extent.x2 + d2pc + c // 2) + 5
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


def end_pc_room(p: bool = False) -> int:
    """x room a 'left'/'right' poly contact takes beyond the strip end."""
    return max(r("licon.14"), r("licon.9") if p else 0) + r("licon.1") + r("licon.8a") + 5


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


@dataclass
class Inv:
    pc: Rect  # li1 pad of the input poly contact
    out: Rect  # li1 strip joining the drains
    x2: int  # where a neighbour's poly may start (poly contact pad, or poly.2 past the gate bar)
    pdiff: Rect
    lic: Rect  # input poly contact licon
    vpwr: Rect  # li1 from the pfet source to the VPWR rail


def inverter(ctx: Ctx, xi: int, nin: str, nout: str, pfet, nfet, hang: bool = True) -> Inv:
    """A static inverter as two vertical columns at x centre xi: the nfet on the
    bottom VGND rail, the pfet hanging from VPWR (its diffusion stays
    difftap.3/2 below the rail line, so a p-strip standing on the rail above
    keeps difftap.3); gates joined by a poly bar on the right with the input
    poly contact on a met1 track.  The caller draws the VPWR n-well."""
    cell, c = ctx.cell, r("licon.1")
    lb = r("difftap.3") // 2 + r("licon.5c")
    ncol = vfet_columns(Local(cell, 0, 1), [xi], nm(nfet.w), lb, nm(nfet.l), nfet.model, pad_dir="x")[0]
    lp = Local(cell, RH, -1, p=True)
    pcol = vfet_columns(lp, [xi], nm(pfet.w), lb, nm(pfet.l), pfet.model, pad_dir="x")[0]
    nd, pd = ncol.diff, lp.t(pcol.diff)
    ng, pg = ncol.gate, lp.t(pcol.gate)
    x2d = max(nd.x2, pd.x2)
    bx1 = x2d + r("poly.4")
    cell.paint(POLY, Rect(bx1, ng.y1, bx1 + r("poly.1a"), pg.y2))
    # on a track, poly.2 above the gate ends of a neighbouring inverter
    pcy = tracks_cover(max(ng.y2 + r("licon.14"), ng.y2 + r("poly.2") + r("licon.8")), n=1) - c
    lic, ppad, pli = poly_contact(cell, snap(x2d + r("licon.14") + c // 2), pcy)
    ctx.obst(pli, nin)
    ptop = lp.t(pcol.top_pad)
    out = ctx.li(Rect(ncol.top_pad.x1, ncol.top_pad.y1, ncol.top_pad.x2, ptop.y2), nout)
    ctx.to_rail(ncol.bot_pad, "VGND")
    vp = ctx.to_rail(lp.t(pcol.bot_pad), "VPWR")
    return Inv(pli, out, max(ppad.x2, bx1 + r("poly.1a") + r("poly.2") + r("poly.8")), pd, lic, vp)


def ptap(ctx: Ctx, xt: int, top: bool) -> Rect:
    """A p-tap site (one site wide, as the kit's tapvpwrvgnd_1 bottom half) at
    xt in the bottom (or top) nfet band, for LU.2 in wide cells.  Its li1 pad
    is a VNB port (the cell's nfet body; VGND is not tied to it in the cell).
    The row's nsdm band is cut around a psdm site (hd tap geometry)."""
    site, c, H = r("site.w"), r("licon.1"), ctx.H
    loc = Local(ctx.cell, H, -1) if top else Local(ctx.cell, 0, 1)
    tx1 = xt + r("rail.mcon.offset")
    th = max(c + 2 * r("licon.7"), ceil_to(-(-r("psd.10b") // c) + 1, 10))
    ty = r("hd.impl.ovh") + r("nsd.5a")  # its psdm (nsd.5a) clear of the nsdm under the rail
    tap = Rect(tx1, ty, tx1 + c, ty + th)
    lic_y = snap(tap.cy - c // 2)
    lic = Rect(tx1, lic_y, tx1 + c, lic_y + c)
    if lic_y - r("li.5") < r("rail.li") // 2 + r("li.3"):
        raise LayoutError(f"{ctx.name}: p-tap li1 too close to the VGND li1 rail")
    pad = Rect(tx1, lic_y - r("li.5"), tx1 + c, lic_y + c + r("li.5"))
    loc.paint(PSDIFF, tap)
    loc.paint(PSDC, lic)
    # the VNB pin covers two met1 tracks like every li1 pin
    rp = loc.t(pad)
    rp = pin_strip(rp, up=not top)
    ctx.cell.paint(LI, rp)
    ctx.obst(rp, "VNB")
    ctx.cell.port("VNB", LI, rp, "bidirectional", "ground")
    # implants: split the band hint, psdm over the tap site
    band = Rect(0, -r("hd.impl.ovh"), ctx.W, r("hd.nsdm.top"))
    band = loc.t(band) if top else band
    hs = ctx.cell.hints["NSDM"]
    for i, h in enumerate(hs):
        if h.x1 <= xt and h.x2 >= xt + site and h.y1 == band.y1 and h.y2 == band.y2:
            hs[i:i + 1] = [Rect(h.x1, h.y1, xt, h.y2), Rect(xt + site, h.y1, h.x2, h.y2)]
            break
    else:
        raise LayoutError(f"{ctx.name}: no nsdm band to cut for a p-tap at x={xt / 1000} um")
    io = r("hd.impl.ovh")  # as the tap cell: nsdm under the rail up to 0.19, psdm above
    ctx.cell.hint("NSDM", loc.t(Rect(xt, -io, xt + site, io)))
    ctx.cell.hint("PSDM", loc.t(Rect(xt, io, xt + site, r("hd.tap.psdm.y"))))
    return Rect(xt, 0, xt + site, 0)


# ---------------------------------------------------------------------------
# cmos2scl


def cmos2scl(name: str) -> Cell:
    last = None
    for sites in range(17, 32):  # the narrowest that fits and routes
        try:
            return _cmos2scl(name, sites)
        except (LayoutError, RouteError) as e:
            last = e
    raise LayoutError(f"{name}: no layout up to 32 sites: {last}")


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
    yd = near_rail_yd()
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


# ---------------------------------------------------------------------------
# scl2cmos


def scl2cmos(name: str) -> Cell:
    last = None
    for sites in range(24, 40):  # the narrowest that fits and routes
        # the p-mirror strip's shift (10 nm steps) decides where its O contact
        # comes down into the bottom row, between the followers' VPWR stub and
        # A_N pin; the followers' shift where the pair strip meets the VBN block
        for jit, pj in [(j, p) for p in range(0, 30, 2) for j in range(0, 12)]:
            try:
                return _scl2cmos(name, sites, jit, pj)
            except (LayoutError, RouteError) as e:
                last = e
    raise LayoutError(f"{name}: no layout up to 40 sites: {last}")


def _scl2cmos(name: str, sites: int, jit: int = 0, pj: int = 0) -> Cell:
    """Left: VPWR well with the two inverters (O -> OB -> X) hanging from VPWR
    and the p-mirror strip D|VPWR|O|VPWR (PD, PO x2) standing on it; the source
    followers below it near VGND.  Right: the VBN block (STP, STN, MT, MS
    columns) in the top row, the pair strip VPWR|AN2|TAIL|AP2|D below it.
    jit shifts the followers (and the pair strip) right by quarter sites, pj
    the p-mirror strip (and so its O contact) by 5 nm steps."""
    ctx = Ctx(name, sites)
    cell, W, H = ctx.cell, ctx.W, ctx.H
    D = {n: dev(name, n) for n, *_ in celltable.CIRCUITS[name].devices}
    sx2, c = stub_x2(), r("licon.1")
    # --- inverters beside the left stub
    xi = snap(sx2 + r("nsd.5a") + nm(D["I2N"].w) // 2)
    i2 = inverter(ctx, xi, "OB", "X", D["I2P"], D["I2N"])
    ctx.pin("X", i2.out, "output")
    xi1 = snap(max(i2.x2, i2.lic.x2 + r("licon.14")) + nm(D["I1N"].w) // 2 + 5)
    i1 = inverter(ctx, xi1, "O", "OB", D["I1P"], D["I1N"])
    ctx.term("OB", i1.out)
    ctx.term("OB", i2.pc)
    ctx.term("O", i1.pc)
    # --- p mirror strip standing on VPWR (top row): D|D|VPWR|D|O|D|VPWR
    pd, po = D["PD"], D["PO"]
    Lp = nm(pd.l)
    pitems = [("c", "D"), ("g", "D", Lp, pd.model), ("c", "VPWR"), ("g", "D", Lp, po.model), ("c", "O"),
              ("g", "D", Lp, po.model), ("c", "VPWR")]
    px0 = snap(sx2 + r("nsd.5a") + end_pc_room(p=True)) + pj * 5
    ploc = Local(cell, RH, 1, p=True)
    ps = strip(ctx, ploc, px0, r("rail.li") // 2 + r("li.3"), nm(pd.w), pitems, pc={"D": "left"})
    dpad = dict(ps.contacts)["D"]
    ctx.li(box(ps.pcs["D"].x1, min(ps.pcs["D"].y1, dpad.y1), dpad.x2, max(ps.pcs["D"].y2, dpad.y2)), "D")
    ctx.term("D", dpad)
    for net, pad in ps.contacts:
        if net == "VPWR":
            ctx.to_rail(pad, "VPWR")
        elif net == "O":
            ctx.term("O", pad)
    well = vpwr_well(ctx, -r("hd.nwell.ovh"), max(ps.extent.x2, i1.pdiff.x2) + r("difftap.8"))
    # --- followers near the bottom VGND rail, under the well
    yd = near_rail_yd()
    sp, sn = D["SP"], D["SN"]
    Ls = nm(sp.l)
    fitems = [("c", "AP2"), ("g", "A_P", Ls, sp.model), ("c", "VPWR"), ("g", "A_N", Ls, sn.model), ("c", "AN2")]
    fx0 = snap(max(i1.x2 + r("poly.4"), i1.lic.x2 + r("licon.14"), i1.pc.x2 + r("li.3") - r("licon.5c")) + 5
               + jit * r("site.w") // 4)
    fs = strip(ctx, Local(cell, 0, 1), fx0, yd, nm(sp.w), fitems)
    for net, pad in fs.contacts:
        if net == "VPWR":
            ctx.to_rail(pad, "VPWR")
        else:
            ctx.term(net, pad)
    for net in ("A_P", "A_N"):
        ctx.pin(net, pin_strip(fs.pcs[net]))
    # --- VBN block in the top row, right of the well
    cols_net = ["AP2"] * D["STP"].m + ["AN2"] * D["STN"].m + ["TAIL"] * D["MT"].m + ["O"] * D["MS"].m
    tail = D["MT"]
    # the gate contact may sit over the well; the first column keeps difftap.9
    blk = vbn_block(ctx, max(well.x2 + r("difftap.9") - r("licon.14") - c - r("licon.8a"),
                             ps.extent.x2 + r("licon.9") - r("licon.8a")), cols_net, tail, top=True)
    if blk.x2 + r("difftap.9") > W - sx2:
        raise LayoutError(f"{name}: VBN block does not fit in {sites} sites")
    # --- pair strip near the bottom VGND rail: VPWR|AN2|TAIL|AP2|D
    pr = D["MAP"]
    Lq = nm(pr.l)
    qitems = [("c", "VPWR"), ("g", "AN2", Lq, pr.model), ("c", "TAIL"), ("g", "AP2", Lq, pr.model), ("c", "D")]
    qw = strip_width(qitems)
    qx0 = snap(fs.extent.x2 + r("difftap.3"))
    qs = strip(ctx, Local(cell, 0, 1), qx0, yd, nm(pr.w), qitems)
    for net, pad in qs.contacts:
        if net == "VPWR":
            ctx.to_rail(pad, "VPWR")
        else:
            ctx.term(net, pad)
    for net, pc in qs.pcs.items():
        ctx.term(net, pc)
    ext = fs.extent.union(qs.extent)
    cell.paint(PWELL, ext)
    cell.port("VNB", PWELL, ext, "bidirectional", "ground")
    ctx.route()
    return cell


@dataclass
class Block:
    x1: int
    x2: int


def vbn_block(ctx: Ctx, x1: int, nets: list[str], d, top: bool = True, gate: str = "VBN",
              pin: bool = True, xs_gap: int | None = None) -> "Block":
    """Long-channel nfets as vertical columns under one poly plate filling one row
    (top=True: the top row, sources on the top VGND rail; else the bottom row),
    drains grouped by net on li1 bars (router terminals), the gate's poly
    contact left of the block (x1 = its left end), a pin strip on it if pin."""
    cell, c = ctx.cell, r("licon.1")
    wt, lt = nm(d.w), nm(d.l)
    loc = Local(cell, ctx.H, -1) if top else Local(cell, 0, 1)
    # local: source row on the rail side, drains toward VPWR
    lic_src = r("difftap.3") // 2 + r("licon.5c")
    lic_drn = lic_src + c + r("licon.11") + lt + r("licon.11")
    if lic_drn + c + r("licon.5c") > RH - r("difftap.3") // 2 + r("difftap.3"):
        raise LayoutError(f"{ctx.name}: L = {lt} nm columns do not fit one row")
    pcx = snap(x1 + r("licon.8a") + c // 2)
    cx0 = pcx + c // 2 + r("licon.14") + wt // 2
    step = wt + (xs_gap or r("difftap.3"))
    xs = [cx0 + k * step for k in range(len(nets))]
    cols = vfet_columns(loc, xs, wt, lic_src, lt, d.model)
    # sources to the rail
    for col in cols:
        ctx.to_rail(loc.t(col.bot_pad), "VGND")
    # drains grouped
    groups: list = []
    for net, col in zip(nets, cols):
        if groups and groups[-1][0] == net:
            groups[-1][1].append(col)
        else:
            groups.append([net, [col]])
    for net, gc in groups:
        if net == "VGND":  # drain on the source rail: li1 over the channel
            for col in gc:
                ctx.li(loc.t(Rect(col.top_pad.x1, col.bot_pad.y1, col.top_pad.x2, col.top_pad.y2)), net)
            continue
        bar = loc.t(Rect(gc[0].top_pad.x1, gc[0].top_pad.y1, gc[-1].top_pad.x2, gc[0].top_pad.y2))
        ctx.li(bar, net)
        mid = snap(bar.cx)
        ctx.term(net, Rect(mid - r("li.1") // 2, bar.y1, mid - r("li.1") // 2 + r("li.1"), bar.y2))
    # gate contact on a track, left of the plate
    g0 = loc.t(cols[0].gate)
    vy = tracks_cover(g0.y1 + r("licon.8"), n=1) - r("ct.1")
    vlic, vpad, vli = poly_contact(cell, pcx, vy)
    cell.paint(POLY, Rect(vpad.x1, g0.y1, cols[0].diff.x1, g0.y2))
    ctx.obst(vli, gate)
    if pin:
        pr = ctx.pin(gate, Rect(vli.x1, vli.y1, vli.x2, max(vli.y2, tracks_cover(vli.y1))))
        if gate in nets:  # diode-connected columns: the pin joins their drains
            ctx.term(gate, pr)
    else:
        ctx.term(gate, vli)
    # nsdm over the block, joined to the row's band and bridged to a close stub
    e = r("nsd.5a")
    d0, d1 = loc.t(cols[0].diff), loc.t(cols[-1].diff)
    nx1, nx2 = d0.x1 - e, d1.x2 + e
    sx2 = stub_x2()
    if nx1 - sx2 < r("nsdm.1"):
        nx1 = sx2
    if ctx.W - sx2 - nx2 < r("nsdm.1"):
        nx2 = ctx.W - sx2
    if top:
        ctx.cell.hint("NSDM", Rect(nx1, d0.y1 - e, nx2, ctx.H - r("hd.nsdm.top")))
    else:
        ctx.cell.hint("NSDM", Rect(nx1, r("hd.nsdm.top"), nx2, d0.y2 + e))
    return Block(vpad.x1, d1.x2)


# ---------------------------------------------------------------------------
# scl_replica_bias


def scl_replica_bias(name: str) -> Cell:
    last = None
    for extra in range(0, 12):
        for jit in range(0, 6):
            try:
                return _bias(name, extra, jit)
            except (LayoutError, RouteError) as e:
                last = e
    raise LayoutError(f"{name}: no layout found: {last}")


def _bias(name: str, extra: int, jit: int) -> Cell:
    """Bottom row: the follower strip MS1 (m 16) hanging from VPWR over the OTA
    pair strip MB (m 16) + MA near VGND; then risers (nets crossing the rows),
    MP1 and MS2 hanging from VPWR over a p-tap, the load island ML1 (bulk REP),
    the VBN block (MR3, MOT, MS1T, MS2T, MT1).  Top row: the p-fets PR1/PR2,
    PA/PB, P2 standing on VPWR in a VPWR well (merged with the left stub), MD
    and a p-tap above them, then the MOS cap MC and the IREF block (MR1, MR2)."""
    D = {n: dev(name, n) for n, *_ in celltable.CIRCUITS[name].devices}
    site, c, sx2 = r("site.w"), r("licon.1"), stub_x2()
    L = nm(D["MS1"].l)
    lvt = D["MS1"].model
    yd = near_rail_yd()
    # hanging n-strips keep difftap.9 to the VPWR well standing on the rail above
    yh = r("difftap.9") + r("difftap.8") - r("difftap.3") // 2
    # --- geometry plan (x) -------------------------------------------------------
    ms_items = [("c", "VPWR")]
    for k in range(D["MS1"].m):
        ms_items += [("g", "REP", L, lvt), ("c", "S1" if k % 2 == 0 else "VPWR")]
    ms_pc = {"REP": "right"}
    mb_items = [("c", "CS")]
    for k in range(D["MB"].m):
        mb_items += [("g", "S1", L, lvt), ("c", "O1" if k % 2 == 0 else "CS")]
    mb_items += [("g", "S2", nm(D["MA"].l), lvt), ("c", "DA")]
    mb_pc = {"S1": "left", "S2": "gate"}
    x_ms = sx2 + r("difftap.9")
    x_mb = x_ms + end_pc_room() + (jit % 3) * site // 2
    ms_w = strip_width(ms_items, ms_pc)
    mb_w = strip_width(mb_items, mb_pc)
    # region 2 (after the strips)
    r2 = max(x_ms + ms_w + end_pc_room(), x_mb + mb_w) + r("li.3")
    risers = ["O1", "VBN"]  # DA rises from MB's end contact
    rpitch = r("ct.1") + 2 * r("met1.5") + r("met1.2") + (jit // 3) * 10  # bars ending on risers keep met1.2
    rx = [r2 + r("li.1") // 2 + k * rpitch for k in range(len(risers))]
    x_mp = rx[-1] + r("li.1") // 2 + r("li.3") + 5
    mp_items = [("c", "REP"), ("g", "VPWR", nm(D["MP1"].l), lvt), ("c", "RT")]
    m2_items = [("c", "S2"), ("g", "VPWR", nm(D["MS2"].l), lvt), ("c", "VPWR")]
    mp_w = strip_width(mp_items, {"VPWR": "right"})
    x_m2 = x_mp + mp_w + end_pc_room() + max(r("li.3"), r("poly.2"))
    m2_w = strip_width(m2_items, {"VPWR": "left"})
    x_m2 += end_pc_room()
    r2_end = x_m2 + m2_w
    # top row p-strips
    pr_items = [("c", "PB"), ("g", "PB", nm(D["PR1"].l), D["PR1"].model), ("c", "VPWR"),
                ("g", "PB", nm(D["PR2"].l), D["PR2"].model), ("c", "VBN")]
    Lo = nm(D["PA"].l)
    pm = D["PA"].model
    pa_items = [("c", "O1"), ("g", "DA", Lo, pm), ("c", "VPWR"), ("g", "DA", Lo, pm), ("c", "DA"),
                ("g", "DA", Lo, pm), ("c", "VPWR"), ("g", "DA", Lo, pm), ("c", "O1")]
    p2_items = [("c", "VBP"), ("g", "O1", Lo, pm), ("c", "VPWR"), ("g", "O1", Lo, pm), ("c", "VBP")]
    x_pr = sx2 + r("nsd.5a")
    x_pa = x_pr + strip_width(pr_items, {"PB": 0}) + r("difftap.3")
    x_p2 = x_pa + strip_width(pa_items, {"DA": 4}) + r("difftap.3")
    p_end = x_p2 + strip_width(p2_items, {"O1": "right"})
    well_x2 = p_end + r("difftap.8")
    # island and blocks
    iw = r("nwell.1")
    # the VBP poly contact left of the island's diffusion keeps licon.14 to the strips
    pc_out = r("licon.9") + c + nm(D["ML1"].w) // 2 - r("nwell.1") // 2
    # and its n-tap's nsdm keeps nsdm.1 to the strips' nsdm
    tap_in = r("nwell.1") // 2 - nm(D["ML1"].w) // 2 - r("nsd.5a")
    isl_x1 = max(r2_end + r("difftap.9"), r2_end + r("licon.14") + pc_out,
                 r2_end + r("nsd.5a") + r("nsdm.1") - tap_in,
                 well_x2 + r("nwell.2a")) + extra * site // 2
    isl_xc = snap(isl_x1 + iw // 2)
    isl_x2 = isl_xc - iw // 2 + iw
    pdx2 = isl_xc + nm(D["ML1"].w) // 2
    # block plate poly.2 from the island's gate poly; block nsdm nsdm.1 from the island's psdm
    blk_d1 = max(isl_x2 + r("difftap.9"), pdx2 + r("licon.9") + c + r("licon.14"),
                 pdx2 + r("poly.8") + r("poly.2") + c + r("licon.14") + r("licon.8a"),
                 pdx2 + 2 * r("nsd.5a") + r("nsdm.1"))
    blk_x1 = blk_d1 - (c + r("licon.14") + r("licon.8a"))
    nb = len(["x"] * (D["MR3"].m + D["MOT"].m + D["MS1T"].m + D["MS2T"].m + D["MT1"].m))
    tw = nm(D["MT1"].w)
    blk_w = r("licon.8a") + c + r("licon.14") + nb * tw + (nb - 1) * r("difftap.3")
    mcw = nm(D["MC"].w)
    mc_w = r("licon.8a") + c + r("licon.14") + D["MC"].m * mcw + (D["MC"].m - 1) * r("difftap.3")
    ir_w = r("licon.8a") + c + r("licon.14") + 4 * tw + 3 * r("difftap.3")
    # top-row blocks start past the bottom block: their rail-side pads would face its drains
    mc_x1 = blk_x1 + blk_w + r("difftap.3") - (c + r("licon.14") + r("licon.8a"))
    top_end = mc_x1 + mc_w + r("poly.8") + r("poly.2") + ir_w
    W = ceil_to(max(blk_x1 + blk_w, top_end) + r("difftap.9") + sx2, site)
    ctx = Ctx(name, W // site)
    cell, H = ctx.cell, ctx.H
    bot, hang = Local(cell, 0, 1), Local(cell, RH, -1)
    # --- bottom row strips --------------------------------------------------------
    ms = strip(ctx, hang, x_ms, yh, nm(D["MS1"].w), ms_items, ms_pc)
    for net, pad in ms.contacts:
        if net == "VPWR":
            ctx.to_rail(pad, "VPWR")
        else:
            ctx.term(net, pad)
    ctx.term("REP", ms.pcs["REP"])
    e = r("nsd.5a")
    if ms.extent.x1 - e - sx2 < r("nsdm.1"):  # bridge its nsdm to the stub's tap nsdm
        cell.hint("NSDM", Rect(sx2, ms.extent.y1 - e, ms.extent.x1, ms.extent.y2 + e))
    mb = strip(ctx, bot, x_mb, yd, nm(D["MB"].w), mb_items, mb_pc)
    for net, pad in mb.contacts:
        ctx.term(net, pad)
    for net, pcl in mb.pcs.items():
        ctx.term(net, pcl)
    ext = mb.extent
    cell.paint(PWELL, ext)
    cell.port("VNB", PWELL, ext, "bidirectional", "ground")
    for net, x in zip(risers, rx):
        ctx.riser(net, x)
    ctx.riser("DA", dict(mb.contacts)["DA"].cx)
    mp = strip(ctx, hang, x_mp, yh, nm(D["MP1"].w), mp_items, {"VPWR": "right"})
    m2 = strip(ctx, hang, x_m2, yh, nm(D["MS2"].w), m2_items, {"VPWR": "left"})
    for st in (mp, m2):
        for net, pad in st.contacts:
            if net == "VPWR":
                ctx.to_rail(pad, "VPWR")
            else:
                ctx.term(net, pad)
        ctx.to_rail(st.pcs["VPWR"], "VPWR")
    ptap(ctx, snap(x_mp - x_mp % site) + site, top=False)
    # --- load island ML1 (bulk = drain = REP), hanging from VPWR ---------------------
    ml = D["ML1"]
    y_src = RH + r("rail.w") // 2 - r("met1.4") - c // 2
    ld = pfet_island(cell, isl_xc, y_src, nm(ml.w), nm(ml.l), bulk="drain")
    cell.paint(NWELL, ld.island)
    e = r("nsd.5a")
    cell.hint("NSDM", Rect(ld.tap.x1 - e, r("hd.nsdm.top") - e, ld.tap.x2 + e, ld.tap.y1))
    mcon(cell, ld.source_pad.cx, y_src)
    ctx.router.mcons.append((Rect(ld.source_pad.cx - c // 2, y_src - c // 2, ld.source_pad.cx + c // 2, y_src + c // 2), "VPWR"))
    ctx.obst(ld.source_pad, "VPWR")
    ctx.obst(ld.drain_pad, "REP")
    ctx.term("REP", ld.drain_pad)
    g = ld.gate  # VBP: poly to a contact left of the island's diffusion, pin strip up
    pcx = snap(g.x1 - r("licon.9") - c // 2)
    vy = snap(g.cy - c // 2)
    _, vpp, vli = poly_contact(cell, pcx, vy)
    cell.paint(POLY, Rect(vpp.x2 - r("poly.1a"), g.y1, g.x1, g.y2))
    vbp = ctx.pin("VBP", Rect(vli.x1, vli.y1, vli.x2, max(vli.y2, tracks_cover(vli.y1))))
    ctx.term("VBP", vbp)
    # --- VBN block, bottom row --------------------------------------------------------
    cols = (["VBN"] * D["MR3"].m + ["CS"] * D["MOT"].m + ["S1"] * D["MS1T"].m + ["S2"] * D["MS2T"].m
            + ["RT"] * D["MT1"].m)
    vb = vbn_block(ctx, blk_x1, cols, D["MT1"], top=False, gate="VBN", pin=True)
    # --- top row: p-fets on VPWR -------------------------------------------------------
    up = Local(cell, RH, 1, p=True)
    # pads li.3 above the rail li1 of the strips hanging below (VPWR stubs end at the rail's li1 top)
    ypd = r("rail.li") // 2 + r("li.3")
    pr = strip(ctx, up, x_pr, ypd, nm(D["PR1"].w), pr_items, {"PB": 0})
    pa = strip(ctx, up, x_pa, ypd, nm(D["PA"].w), pa_items, {"DA": 4})
    p2 = strip(ctx, up, x_p2, ypd, nm(D["P2"].w), p2_items, {"O1": "right"})
    for st in (pr, pa, p2):
        for net, pad in st.contacts:
            if net == "VPWR":
                ctx.to_rail(pad, "VPWR")
            elif net not in st.pcs:
                ctx.term(net, pad)
        for net, pcl in st.pcs.items():
            ctx.term(net, pcl)
    pwell = Rect(-r("hd.nwell.ovh"), RH + ypd - r("difftap.8"), well_x2, H - r("hd.nwell.y"))
    cell.paint(NWELL, pwell)
    if pwell.y1 < ms.extent.y2 + r("difftap.9"):
        raise AssertionError("VPWR well too close to the hanging strips")
    # MD (diode VBP) and a p-tap in the top band above the p-fets
    md_items = [("c", "VBP"), ("g", "VBP", nm(D["MD"].l), D["MD"].model), ("c", "VGND")]
    top = Local(cell, H, -1)
    x_md = x_mp
    md = strip(ctx, top, x_md, yd, nm(D["MD"].w), md_items, {"VBP": 0})
    ctx.term("VBP", md.pcs["VBP"])
    ctx.to_rail(dict(md.contacts)["VGND"], "VGND")
    ptap(ctx, ceil_to(md.extent.x2 + r("nsd.5a"), site), top=True)
    # --- top row blocks: MC (gate O1, d = s = VGND), IREF (MR1 diode, MR2 -> PB) ----------
    mcb = vbn_block(ctx, mc_x1, ["VGND"] * D["MC"].m, D["MC"], top=True, gate="O1", pin=False)
    vbn_block(ctx, mcb.x2 + r("poly.8") + r("poly.2"),
              ["IREF"] * D["MR1"].m + ["PB"] * D["MR2"].m, D["MR1"], top=True, gate="IREF", pin=True)
    # p-taps for LU.2 under the top blocks and above the bottom block
    ptap(ctx, ceil_to(mc_x1, site) + 2 * site, top=False)
    ptap(ctx, ceil_to(blk_x1, site) + 2 * site, top=True)
    ctx.route()
    return cell


def near_rail_yd() -> int:
    """Bottom of an n-strip beside a VGND rail (as the STSCL pair strips): the
    gate's lvtn (lvtn.4b) keeps lvtn.2 to a copy mirrored across the rail."""
    return ceil_to(r("lvtn.4b") + r("lvtn.2") // 2, 10)


GENERATORS: dict[str, Callable[[str], Cell]] = {
    "scl_replica_bias": scl_replica_bias,
    "cmos2scl": cmos2scl,
    "scl2cmos": scl2cmos,
}
