"""Generator of STSCL cells from the cell table (double height, unithddbl).

Floorplan (bottom row = nfets, VPWR rail = loads, top row free for SFBs):

  y=2*row  VGND ==============================================
           stub |            (top row)                 | stub
  y=row    VPWR ==== [load X_N island] [load X_P island] ====
           stub |  pins: A_P X_N  VBN VBP  X_P A_N         | stub
  y=0      VGND == X_N|A_P|T|VBN|VGND|VBN|T|A_N|X_P ========

The tail is folded into two fingers around a VGND contact so that the TAIL
node (T) is reached by one li1 bar above the strip.
"""
from __future__ import annotations

from . import celltable
from .frame import frame, stub_x2
from .geom import Cell, Rect
from .prims import LI, POLY, PWELL, NWELL, nstrip, pfet_island, poly_contact, mcon
from .rules import ceil_to, nm, r


def _tracks_cover(y_from: int, n: int = 2, up: bool = True) -> int:
    """y of the far end of an li strip starting at y_from that covers n met1
    tracks fully (an mcon, ct.1, centred on each)."""
    p, o, h = r("track.m1.pitch"), r("track.m1.offset"), r("ct.1") // 2
    if up:
        k = -(-(y_from + h - o) // p)
        return o + (k + n - 1) * p + h
    k = (y_from - h - o) // p
    return o + (k - n + 1) * p - h


def scl_core(c: celltable.Cell) -> Cell:
    if c.pairs != celltable.BUF_PAIRS or c.sfb:
        raise NotImplementedError(f"{c.name}: only the single-pair plain core is generated so far")
    pair, tail, load = (c.sizes[k] for k in ("pair", "tail", "load"))
    wp, wt = nm(pair.w), nm(tail.w)
    if wp != wt:
        raise ValueError(f"{c.name}: pair W {pair.w} and tail finger W {tail.w} must match (one strip)")
    rh, site = r("row.h"), r("site.w")

    # --- vertical plan -----------------------------------------------------
    yd = ceil_to(max(r("lvtn.4b") + r("lvtn.2") // 2, r("rail.li") // 2 + r("li.3") + r("li.5") - (wp - r("licon.1")) // 2), 10)
    dt = yd + wp
    bar = (dt + r("poly.4"), dt + r("poly.4") + r("poly.1a"))

    # --- horizontal plan: islands either side of the centre, strip centred --
    iw = max(r("nwell.1"), nm(load.w) + 2 * r("difftap.8"))
    sx2 = stub_x2()
    need = 2 * (sx2 + r("nwell.2a") + iw) + r("nwell.2a")
    W = ceil_to(need, site)
    cx = W // 2
    cell = Cell(c.name, W, 2 * rh)
    frame(cell, rows=2)

    lp, lt = nm(pair.l), nm(tail.l)
    items = [("c", "X_N"), ("g", "A_P", lp, pair.model), ("c", "T"), ("g", "VBN", lt, tail.model),
             ("c", "VGND"), ("g", "VBN", lt, tail.model), ("c", "T"), ("g", "A_N", lp, pair.model), ("c", "X_P")]
    g2c, lic = r("licon.11"), r("licon.1")
    total = 2 * (r("licon.5c") + lic + g2c) + 3 * (lic + 2 * g2c) + 2 * lp + 2 * lt
    s = nstrip(cell, cx - total // 2, yd, wp, items)
    cell.paint(PWELL, s.extent)
    cell.port("VNB", PWELL, s.extent, "bidirectional", "ground")

    # gates up to the poly bar level
    for i, (net, g) in s.gates.items():
        cell.paint(POLY, Rect(g.x1, g.y2, g.x2, bar[1]))
    vbn = [g for net, g in s.gates.values() if net == "VBN"]
    cell.paint(POLY, Rect(vbn[0].x1, bar[0], vbn[1].x2, bar[1]))

    # VGND contact straight down to the rail
    gnd = next(p for n, sp, p in s.contacts.values() if n == "VGND")
    cell.paint(LI, Rect(gnd.x1, -r("rail.li") // 2, gnd.x2, gnd.y2))
    mcon(cell, gnd.cx, 0)

    # tail node: li stubs up from both T contacts, one bar across
    tpads = [p for n, sp, p in s.contacts.values() if n == "T"]
    tb1 = tpads[0].y2 + r("li.3")
    tbar = Rect(tpads[0].x1, tb1, tpads[1].x2, tb1 + r("li.1"))
    cell.paint(LI, tbar)
    for p in tpads:
        cell.paint(LI, Rect(p.x1, p.y2, p.x2, tbar.y2))

    # VBN: poly stem from the tail bar to a contact one column left of centre
    vbn_y = tbar.y2 + r("li.3") + r("li.5")
    vlic, vpad, vli = poly_contact(cell, cx - site // 2, vbn_y)
    cell.paint(POLY, Rect(vlic.cx - r("poly.1a") // 2, bar[1], vlic.cx - r("poly.1a") // 2 + r("poly.1a"), vpad.y1))
    vbn_pin = cell.paint(LI, Rect(vli.x1, vli.y1, vli.x2, max(vli.y2, _tracks_cover(vli.y1))))
    cell.port("VBN", LI, vbn_pin, "input", "signal")

    # loads on the VPWR rail, one island each side of the centre
    loads = []
    for sign in (-1, 1):
        xc = cx + sign * (r("nwell.2a") // 2 + iw // 2)
        ld = pfet_island(cell, xc, rh, nm(load.w), nm(load.l), bulk_tap=(c.load == "island"))
        if ld.island.y1 < dt + r("difftap.9"):
            raise ValueError(f"{c.name}: load island at y={ld.island.y1} nm is closer than difftap.9 to the nfets")
        cell.paint(NWELL, ld.island)
        if ld.tap is not None:  # join the tap's nsdm to the row's nsdm band (nsdm.1)
            e = r("nsd.5a")
            cell.hint("NSDM", Rect(ld.tap.x1 - e, r("hd.nsdm.top") - e, ld.tap.x2 + e, ld.tap.y1))
        mcon(cell, ld.source_pad.cx, rh)
        loads.append(ld)
    # VBP: one poly bar across both load gates, contact one column right of centre
    gl, gr = loads[0].gate, loads[1].gate
    cell.paint(POLY, Rect(gl.x1 - r("poly.8"), gl.y1, gr.x2 + r("poly.8"), gl.y2))
    plic, ppad, pli = poly_contact(cell, cx + site // 2, gl.y1 - r("licon.8") - lic)
    vbp_pin = cell.paint(LI, Rect(pli.x1, min(pli.y1, _tracks_cover(pli.y2, up=False)), pli.x2, pli.y2))
    cell.port("VBP", LI, vbp_pin, "input", "signal")

    # outputs: X_N (left end) and X_P (right end) up to their load's drain pad
    for net, ld in (("X_N", loads[0]), ("X_P", loads[1])):
        pad = next(p for n, sp, p in s.contacts.values() if n == net)
        up = cell.paint(LI, Rect(pad.x1, pad.y1, pad.x2, ld.drain_pad.y1 + r("li.1")))
        cell.paint(LI, Rect(min(pad.x1, ld.drain_pad.x1), ld.drain_pad.y1, max(pad.x2, ld.drain_pad.x2),
                            ld.drain_pad.y1 + r("li.1")))
        cell.port(net, LI, up, "output", "signal")

    # inputs: A_P / A_N contacts one pin pitch outside the output strips
    for net, outnet, sign in (("A_P", "X_N", -1), ("A_N", "X_P", 1)):
        g = next(g for n, g in s.gates.values() if n == net)
        out = next(p for n, sp, p in s.contacts.values() if n == outnet)
        alic, apad, ali = poly_contact(cell, out.cx + sign * site, dt + r("licon.14"))
        x1, x2 = (apad.x1, g.x2) if sign < 0 else (g.x1, apad.x2)
        cell.paint(POLY, Rect(x1, bar[0], x2, bar[1]))
        pin = cell.paint(LI, Rect(ali.x1, ali.y1, ali.x2, max(ali.y2, _tracks_cover(ali.y1))))
        cell.port(net, LI, pin, "input", "signal")
    return cell


def generate(name: str) -> Cell:
    c = celltable.cell(name)
    return scl_core(c)
