"""Device groups of the circuit cells, drawn in row-local coordinates:

* horizontal strips (:func:`strip`) beside a rail, gates of one net bridged by
  a poly bar on the side away from the rail, one poly contact per group;
* vertical-channel columns under one poly plate (:func:`vbn_block`) for the
  long (L = 2) devices, one row high, sources on the rail;
* a static inverter (:func:`inverter`), a p-tap site (:func:`ptap`), the
  STSCL load in its own n-well island (:func:`load_island`), a VPWR well band.
"""
from __future__ import annotations

from dataclasses import dataclass

from stscl.layout.circuits.context import RH, Ctx, Local
from stscl.layout.frame import stub_x2
from stscl.layout.geom import LayoutError, Rect
from stscl.layout.pins import gate_clearance, mid_term, pin_strip, plate_contact, tracks_cover
from stscl.layout.prims import (LI, NWELL, POLY, Load, column_groups, island_src_y, island_to_rail, nstrip,
                                pfet_island, poly_contact, vfet_columns)
from stscl.tech.rules import GRID, ceil_to, nm, r, snap

PSDIFF, PSDC = "psubdiff", "psubdiffcont"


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
                cx = snap(s.extent.x2 + d2pc + c // 2) + GRID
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
    return max(r("licon.14"), r("licon.9") if p else 0) + r("licon.1") + r("licon.8a") + GRID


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
    th = max(c + 2 * r("licon.7"), ceil_to(-(-r("psd.10b") // c) + 1, 2 * GRID))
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


@dataclass
class Block:
    x1: int
    x2: int


def vbn_block(ctx: Ctx, x1: int, nets: list[str], d, top: bool = True, gate: str = "VBN",
              pin: bool = True, xs_gap: int | None = None, src: str = "VGND",
              pin_class: str = "input") -> "Block":
    """Long-channel nfets as vertical columns under one poly plate filling one row
    (top=True: the top row, sources on the top VGND rail; else the bottom row),
    drains grouped by net on li1 bars (router terminals), the gate's poly
    contact left of the block (x1 = its left end), a pin strip on it if pin.
    src: the net of the rail-side contacts (not VGND: one li1 bar, a terminal);
    gate "VPWR": the contact goes straight to the VPWR rail (a MOS capacitor)."""
    cell, c = ctx.cell, r("licon.1")
    wt, lt = nm(d.w), nm(d.l)
    loc = Local(cell, ctx.H, -1) if top else Local(cell, 0, 1)
    # local: source row on the rail side, drains toward VPWR
    lic_src = r("difftap.3") // 2 + r("licon.5c")
    if src != "VGND":  # rail-side pads li.3 clear of the VGND rail's li1
        lic_src = max(lic_src, r("rail.li") // 2 + r("li.3") + r("li.5"))
    lic_drn = lic_src + c + r("licon.11") + lt + r("licon.11")
    if lic_drn + c + r("licon.5c") > RH - r("difftap.3") // 2 + r("difftap.3"):
        raise LayoutError(f"{ctx.name}: L = {lt} nm columns do not fit one row")
    pcx = snap(x1 + r("licon.8a") + c // 2)
    cx0 = pcx + c // 2 + r("licon.14") + wt // 2
    step = wt + (xs_gap or r("difftap.3"))
    xs = [cx0 + k * step for k in range(len(nets))]
    cols = vfet_columns(loc, xs, wt, lic_src, lt, d.model)
    # sources to the rail
    if src == "VGND":
        for col in cols:
            ctx.to_rail(loc.t(col.bot_pad), "VGND")
    else:
        sbar = ctx.li(loc.t(Rect(cols[0].bot_pad.x1, cols[0].bot_pad.y1, cols[-1].bot_pad.x2, cols[0].bot_pad.y2)), src)
        ctx.term(src, mid_term(sbar))
    # drains grouped
    for net, gc in column_groups(nets, cols):
        if net == "VGND":  # drain on the source rail: li1 over the channel
            for col in gc:
                ctx.li(loc.t(Rect(col.top_pad.x1, col.bot_pad.y1, col.top_pad.x2, col.top_pad.y2)), net)
            continue
        bar = loc.t(Rect(gc[0].top_pad.x1, gc[0].top_pad.y1, gc[-1].top_pad.x2, gc[0].top_pad.y2))
        ctx.li(bar, net)
        ctx.term(net, mid_term(bar))
    # gate contact on a track, left of the plate
    vlic, vpad, vli = plate_contact(cell, pcx, cols[0], loc.t(cols[0].gate))
    ctx.obst(vli, gate)
    if gate == "VPWR":
        ctx.to_rail(vli, "VPWR")
    elif pin:
        pr = ctx.pin(gate, pin_strip(vli), pin_class)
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


def load_island(ctx: Ctx, xc: int, load, net: str, floor: int = 0, pad_floor: int = 0) -> Load:
    """The STSCL load (bulk = drain = net) at x centre xc in its own n-well
    island, hanging from the VPWR rail (source on a rail mcon); raised above the
    rail when the island would reach below ``floor`` or its drain pad below
    ``pad_floor`` (prims.island_src_y)."""
    cell, c = ctx.cell, r("licon.1")
    y_rail = RH + r("rail.w") // 2 - r("met1.4") - c // 2
    y_src = island_src_y(nm(load.w), nm(load.l), "drain", y_rail, floor, pad_floor)
    ld = pfet_island(cell, xc, y_src, nm(load.w), nm(load.l), bulk="drain")
    cell.paint(NWELL, ld.island)
    e = r("nsd.5a")  # join the tap's nsdm to the row's nsdm band (nsdm.1)
    cell.hint("NSDM", Rect(ld.tap.x1 - e, r("hd.nsdm.top") - e, ld.tap.x2 + e, ld.tap.y1))
    src = island_to_rail(cell, ld, y_rail)
    ctx.router.mcons.append((Rect(ld.source_pad.cx - c // 2, y_rail - c // 2, ld.source_pad.cx + c // 2, y_rail + c // 2), "VPWR"))
    ctx.obst(src, "VPWR")
    ctx.obst(ld.drain_pad, net)
    ctx.term(net, ld.drain_pad)
    return ld


def near_rail_yd() -> int:
    """Bottom of an n-strip beside a VGND rail (as the STSCL pair strips): the
    gate's lvtn (lvtn.4b) keeps lvtn.2 to a copy mirrored across the rail."""
    return ceil_to(r("lvtn.4b") + r("lvtn.2") // 2, 2 * GRID)

