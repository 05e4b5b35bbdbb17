"""Drawing of an STSCL cell from its plan, at one width and one top-row placement.

Parts are drawn in this order (the .mag keeps paint order): frame, pair
strips, input gates and pins, loads, tail block with the VBN contact,
followers (SFB), the VBP bar; then every net with more than one terminal is
routed and the plain cells' output pins are chosen among the routed stubs.
A part that does not fit raises LayoutError (the caller tries the next
placement).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from stscl.layout.frame import frame
from stscl.layout.geom import Cell, Rect
from stscl.layout.pins import mid_term, pin_strip, plate_contact, tracks_cover
from stscl.layout.prims import (LI, NDC, NDIFF, NWELL, POLY, PWELL, Load, column_groups, fet_type,
                                island_src_y, island_to_rail, licon_row, mcon, nstrip, pfet_island, poly_contact,
                                vfet_columns)
from stscl.layout.route import Router, Term
from stscl.layout.scl.place import Spot, strip_positions
from stscl.layout.scl.plan import Plan, block_columns
from stscl.tech.rules import nm, r, snap

FOLLOWER = {"Y_N": "X_N", "Y_P": "X_P"}  # follower output of each core output


@dataclass
class Drawing:
    """The cell under construction, its router and the terminals to route."""
    cell: Cell
    router: Router
    terms: dict[str, list[Term]] = field(default_factory=dict)

    def term(self, net: str, pad: Rect) -> None:
        self.terms.setdefault(net, []).append(Term(net, pad))

    def obst(self, rc: Rect, net: str) -> None:
        self.router.li.append((rc, net))


def draw(p: Plan, W: int, pos: list[Spot]) -> Cell:
    """The cell at width W with the top row placed at pos."""
    d, loads = parts(p, W, pos)
    finish(d, p.sfb, p.pins, {n: ld.drain_pad for n, ld in loads.items()})
    return d.cell


def parts(p: Plan, W: int, pos: list[Spot], framed: bool = True) -> tuple[Drawing, dict[str, Load]]:
    """Everything but the routing: the frame (unless ``framed`` is False: a section of a
    cell of several cores), strips, pins, loads, tail block, followers, VBP."""
    cell = Cell(p.c.name, W, 2 * r("row.h"))
    if framed:
        frame(cell, rows=2)
    d = Drawing(cell, Router(cell, p.levels))
    for layer, rect in list(cell.shapes):
        if layer == LI:  # rail stubs at the edges are obstacles for every net
            d.obst(rect, "VPWR/VGND")
    gates = pair_strips(d, p, W)
    input_pins(d, p, gates)
    loads = load_islands(d, p, pos)
    tail_block(d, p, pos)
    if p.sfb:
        for s in pos:
            if s.kind == "sf":
                followers(d, p, pos, s)
    vbp(d, loads, next(s for s in pos if s.kind == "igap"))
    return d, loads


def finish(d: Drawing, sfb: int, pins, drain_pads: dict[str, Rect], budget: int = 1500, accept=None) -> None:
    """Route every net with more than one terminal (``budget``, ``accept``: see
    Router.route_all); a plain cell's output pin is then the routed stub nearest its
    island's drain pad."""
    d.router.route_all({n: ts for n, ts in d.terms.items() if len(ts) > 1}, budget, accept)
    if not sfb:
        for net in pins:
            stubs = [rect for rect, n in d.router.li if n == net and rect.h > 4 * r("li.1")]
            pin = min(stubs, key=lambda s: (s.y1, abs(s.cx - drain_pads[net].cx)))
            d.cell.port(net, LI, pin, "output", "signal")


def pair_strips(d: Drawing, p: Plan, W: int) -> dict[str, list[Rect]]:
    """The pair strips near the bottom VGND rail, their p-well and VNB; returns the gates by net."""
    x0, _, _ = strip_positions(p, W)
    xx = x0
    gates: dict[str, list[Rect]] = {}
    first = last = None
    for items, w in zip(p.strips, p.widths):
        s = nstrip(d.cell, xx, p.yd, p.wp, items, gap=p.gap)
        first = first or s.extent
        last = s.extent
        for net, span, pad in s.contacts.values():
            d.obst(pad, net)
            d.term(net, pad)
        for net, g in s.gates.values():
            gates.setdefault(net, []).append(g)
        xx += w + r("difftap.3")
    ext = first.union(last)
    d.cell.paint(PWELL, ext)
    d.cell.port("VNB", PWELL, ext, "bidirectional", "ground")
    return gates


def input_pins(d: Drawing, p: Plan, gates: dict[str, list[Rect]]) -> None:
    """A poly contact and pin strip on each group of gates of one input net; the gates of a
    core's output (a latch's hold pair) get a poly contact routed to that output, no pin; a gate
    on another net of the cell (a tie cell's Fixed device) gets the same contact and strip as a
    terminal of that net, routed, not a pin."""
    cell, pbar = d.cell, p.pbar
    inputs = {f"{i}_{s}" for i in p.c.inputs for s in "PN"}
    for net, gl in sorted(gates.items()):
        gl.sort(key=lambda g: g.x1)
        groups, cur = [], [gl[0]]
        for g in gl[1:]:
            if g.x1 - cur[-1].x2 <= r("licon.1") + 2 * p.s_in + 2 * r("licon.5c"):
                cur.append(g)  # neighbours across one contact: one poly bridge above the strip
            else:
                groups.append(cur)
                cur = [g]
        groups.append(cur)
        for gi, grp in enumerate(groups):
            for g in grp:
                cell.paint(POLY, Rect(g.x1, g.y2, g.x2, pbar[1]))
            if len(grp) > 1:
                cell.paint(POLY, Rect(grp[0].x1, pbar[0], grp[-1].x2, pbar[1]))
            g = grp[0]
            lic, ppad, li = poly_contact(cell, snap(g.cx), p.pc_y)
            cell.paint(POLY, Rect(g.x1, g.y2, g.x2, ppad.y2))
            if net in p.routed:
                d.router.add_li(li, net)
                d.term(net, li)
                continue
            pin = d.router.add_li(Rect(li.x1, p.pin_lo, li.x2, p.pin_hi), net)
            if net not in inputs:
                d.term(net, pin)
                continue
            d.router.reserve_access(pin, net, escape=True)
            if gi == 0:
                cell.port(net, LI, pin, "input", "signal")
            if len(groups) > 1:
                d.term(net, pin)


def load_islands(d: Drawing, p: Plan, pos: list[Spot]) -> dict[str, Load]:
    """The pfet loads straddling the VPWR rail, each in its n-well island."""
    c, cell, rh = p.c, d.cell, r("row.h")
    load = c.sizes["load"]
    loads = {}
    for s in pos:
        if s.kind != "island":
            continue
        xc = snap((s.x1 + s.x2) // 2)
        y_rail = rh + r("rail.w") // 2 - r("met1.4") - r("licon.1") // 2
        bulk = "drain" if c.load == "island" else "vpwr"
        # long loads are raised above the rail: difftap.9 to the pair strips below, the
        # tap's diffusion licon.14 above the input poly contacts (nwell encloses it by
        # difftap.10), the drain pad li.3 above the input pin strips
        floor = max(p.dt + r("difftap.9"), p.pc_y + r("licon.1") + r("licon.14") - r("difftap.10"))
        y_src = island_src_y(nm(load.w), nm(load.l), bulk, y_rail, floor, p.pin_hi + r("li.3"))
        ld = pfet_island(cell, xc, y_src, nm(load.w), nm(load.l), bulk=bulk)
        cell.paint(NWELL, ld.island)
        if c.load == "island":
            e = r("nsd.5a")  # join the tap's nsdm to the row's nsdm band (nsdm.1)
            cell.hint("NSDM", Rect(ld.tap.x1 - e, r("hd.nsdm.top") - e, ld.tap.x2 + e, ld.tap.y1))
        d.obst(island_to_rail(cell, ld, y_rail), "VPWR")
        d.obst(ld.drain_pad, s.net)
        d.term(s.net, ld.drain_pad)
        loads[s.net] = ld
    return loads


def tail_block(d: Drawing, p: Plan, pos: list[Spot]) -> None:
    """Every VBN device as a vertical-channel column under one poly plate in the
    top row: sources on the top VGND rail, drains grouped by net, the VBN
    contact and pin left of the plate."""
    c, cell, rh = p.c, d.cell, r("row.h")
    bx1 = next(s.x1 for s in pos if s.kind == "block")
    o0, o1 = p.outs
    col_nets = block_columns(c, FOLLOWER.get(o0, o0), FOLLOWER.get(o1, o1), p.part)
    wt = p.wt
    xs = [bx1 + wt // 2 + k * (wt + r("difftap.3")) for k in range(len(col_nets))]
    cols = vfet_columns(cell, xs, wt, p.lic_bot_y, p.lt, c.sizes["tail"].model)
    if cols[0].diff.y1 != p.block_diff_bot:
        raise AssertionError("tail block geometry")
    # nsdm over the whole block, up into the top nsdm band and across to the
    # edge stub if the gap would be narrower than nsdm.1
    e = r("nsd.5a")
    nx1 = cols[0].diff.x1 - e
    if nx1 - p.sx2 < r("nsdm.1"):
        nx1 = p.sx2
    cell.hint("NSDM", Rect(nx1, cols[0].diff.y1 - e, cols[-1].diff.x2 + e, 2 * rh - r("hd.nsdm.top")))
    # top contacts to the top VGND rail: one li strip along the rail, mcons on the hd grid
    top = 2 * rh
    for col in cols:
        cell.paint(LI, Rect(col.top_pad.x1, col.top_pad.y1, col.top_pad.x2, top + r("rail.li") // 2))
    gx1 = cols[0].top_pad.x1
    gx2 = cols[-1].top_pad.x2
    k1 = -(-(gx1 - r("rail.mcon.offset")) // r("rail.mcon.pitch"))
    k2 = (gx2 - r("ct.1") - r("rail.mcon.offset")) // r("rail.mcon.pitch")
    if k2 < k1:
        k2 = k1
    mx1 = r("rail.mcon.offset") + k1 * r("rail.mcon.pitch")
    mx2 = r("rail.mcon.offset") + k2 * r("rail.mcon.pitch") + r("ct.1")
    cell.paint(LI, Rect(min(gx1, mx1), top - r("rail.li") // 2, max(gx2, mx2), top + r("rail.li") // 2))
    for k in range(k1, k2 + 1):
        mcon(cell, r("rail.mcon.offset") + k * r("rail.mcon.pitch") + r("ct.1") // 2, top)
    d.obst(Rect(min(gx1, mx1), cols[0].top_pad.y1, max(gx2, mx2), top + r("rail.li") // 2), "VGND")
    # bottom contacts: one li bar per group of one net
    for net, gc in column_groups(col_nets, cols):
        bar = Rect(gc[0].bot_pad.x1, gc[0].bot_pad.y1, gc[-1].bot_pad.x2, gc[0].bot_pad.y2)
        cell.paint(LI, bar)
        d.obst(bar, net)
        d.term(net, mid_term(bar))
    # VBN: poly contact on the plate's left end, pin strip covering two tracks
    c0 = snap(cols[0].diff.x1 - r("licon.14") - r("licon.1") // 2)
    _, _, vli = plate_contact(cell, c0, cols[0], cols[0].gate)
    vbn_pin = d.router.add_li(pin_strip(vli), "VBN")
    d.router.reserve_access(vbn_pin, "VBN")
    cell.port("VBN", LI, vbn_pin, "input", "signal")


def followers(d: Drawing, p: Plan, pos: list[Spot], s: Spot) -> None:
    """Source followers of core output s.net beside its island (SFB): gate on
    the output, drain on the VPWR rail, source on the follower output X_*."""
    cell, rh = d.cell, r("row.h")
    sf = p.c.sizes["sf"]
    wsf = nm(sf.w)
    net, xnet = s.net, FOLLOWER[s.net]
    left_of_island = s.x1 < next(o.x1 for o in pos if o.kind == "island" and o.net == net)
    # columns next to the island, Y contact on the far side
    cx1 = s.x2 - p.sf_w if left_of_island else s.x1
    sxs = [cx1 + wsf // 2 + k * (wsf + r("difftap.3")) for k in range(sf.m)]
    v_y1 = rh + r("rail.w") // 2 - r("met1.4") - r("licon.1")
    g_y1 = v_y1 + r("licon.1") + r("licon.11")
    xps, gts = [], []
    for x in sxs:
        x1 = x - wsf // 2
        lic_v = licon_row(x1 + r("licon.5a"), x1 + wsf - r("licon.5a"), v_y1)
        lic_x = licon_row(x1 + r("licon.5a"), x1 + wsf - r("licon.5a"), g_y1 + nm(sf.l) + r("licon.11"))
        diff = Rect(x1, lic_v[0].y1 - r("licon.5c"), x1 + wsf, lic_x[0].y2 + r("licon.5c"))
        cell.paint(NDIFF, diff)
        gate = Rect(x1, g_y1, x1 + wsf, g_y1 + nm(sf.l))
        cell.paint(POLY, Rect(x1 - r("poly.8"), gate.y1, x1 + wsf + r("poly.8"), gate.y2))
        cell.paint(fet_type(sf.model), gate)
        for l in lic_v + lic_x:
            cell.paint(NDC, l)
        vp = Rect(lic_v[0].x1, lic_v[0].y1 - r("li.5"), lic_v[-1].x2, lic_v[0].y2 + r("li.5"))
        xp = Rect(lic_x[0].x1, lic_x[0].y1 - r("li.5"), lic_x[-1].x2, lic_x[0].y2 + r("li.5"))
        cell.paint(LI, vp)
        d.obst(vp, "VPWR")
        pitch = r("ct.1") + r("ct.2")
        n = max(1, (vp.w + r("ct.2")) // pitch)
        mx0 = vp.cx - ((n - 1) * pitch) // 2
        for k in range(n):  # mcons to the VPWR rail, ct.2 apart
            mcon(cell, mx0 + k * pitch, lic_v[0].cy)
        xps.append(xp)
        gts.append(gate)
    # source (X) pads joined; gates joined by poly; Y contact on the far side
    xbar = Rect(xps[0].x1, xps[0].y1, xps[-1].x2, xps[0].y2)
    cell.paint(LI, xbar)
    d.obst(xbar, xnet)
    gy = (gts[0].y1, gts[0].y2)
    if left_of_island:
        pcx = gts[0].x1 - r("licon.14") - r("licon.1") // 2
    else:
        pcx = gts[-1].x2 + r("licon.14") + r("licon.1") // 2
    ylic, ypad, yli = poly_contact(cell, snap(pcx), (gy[0] + gy[1]) // 2 - r("licon.1") // 2)
    cell.paint(POLY, Rect(min(ypad.x1, gts[0].x1 - r("poly.8")), gy[0], max(ypad.x2, gts[-1].x2 + r("poly.8")), gy[1]))
    d.obst(yli, net)
    d.term(net, yli)
    # output pin: a strip up from the source bar over two met1 tracks
    mx = snap((xbar.x1 + xbar.x2) // 2)
    pin = d.router.add_li(Rect(mx - r("li.1") // 2, xbar.y1, mx - r("li.1") // 2 + r("li.1"),
                               tracks_cover(xbar.y2 - r("ct.1"))), xnet)
    d.router.reserve_access(pin, xnet)
    d.cell.port(xnet, LI, pin, "output", "signal")
    d.term(xnet, pin)


def vbp(d: Drawing, loads: dict[str, Load], gap: Spot) -> None:
    """One poly bar across every load gate; its contact on the bar in the gap between
    the islands of one core, the pin strip up into the empty top row between them."""
    cell = d.cell
    gs = sorted((ld.gate for ld in loads.values()), key=lambda g: g.x1)
    cell.paint(POLY, Rect(gs[0].x1 - r("poly.8"), gs[0].y1, gs[-1].x2 + r("poly.8"), gs[0].y2))
    gl = max((g for g in gs if g.x2 <= gap.x1 + r("nwell.1")), key=lambda g: g.x2)
    gr = min((g for g in gs if g.x1 >= gap.x2 - r("nwell.1")), key=lambda g: g.x1)
    vx = snap((gl.x2 + gr.x1) // 2)
    vy = snap((gl.y1 + gl.y2) // 2 - r("licon.1") // 2)
    plic, ppad, pli = poly_contact(cell, vx, vy)
    top = max(pli.y2, tracks_cover(r("row.h") + r("rail.w") // 2))
    vbp_pin = d.router.add_li(Rect(pli.x1, pli.y1, pli.x2, top), "VBP")
    d.router.reserve_access(vbp_pin, "VBP")
    cell.port("VBP", LI, vbp_pin, "input", "signal")
