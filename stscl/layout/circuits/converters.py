"""The converters: ``cmos2scl`` (a CMOS input to an STSCL pair) and ``scl2cmos``
(an STSCL pair to a CMOS output), each the narrowest layout that fits and routes."""
from __future__ import annotations

from stscl.layout.circuits.context import RH, Ctx, Local, dev, devices
from stscl.layout.circuits.groups import (end_pc_room, inverter, load_island, near_rail_yd, strip, strip_width,
                                          vbn_block, vpwr_well)
from stscl.layout.frame import stub_x2
from stscl.layout.geom import Cell, LayoutError, Rect, box
from stscl.layout.pins import covers_tracks, pin_strip, tracks_cover
from stscl.layout.prims import LI, POLY, PWELL, poly_contact, vfet_columns
from stscl.layout.route import RouteError
from stscl.tech.rules import GRID, nm, r, snap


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
                   pli.x2 + r("li.3") - r("licon.5c")) + GRID)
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
    # long loads rise above the rail: difftap.9 to the pair strip, licon.14 and li.3 to its poly contacts
    pct = max(pc.y2 for pc in ps.pcs.values())
    fl = max(ps.extent.y2 + r("difftap.9"), pct + r("licon.14") - r("difftap.10"))
    loads = {net: load_island(ctx, xc, load, net, fl, pct + r("li.3")) for net, xc in zip(("X_N", "X_P"), xs)}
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
    ctx.wire(ts.contacts, "VGND")
    vbn = ts.pcs["VBN"]
    ctx.pin("VBN", pin_strip(vbn, up=False))
    ctx.route()
    for net in ("X_N", "X_P"):  # output pin: the stub of the pair contact, else the load's drain pad
        stubs = [rc for rc, n in ctx.router.li if n == net and rc.x1 == dict(ps.contacts)[net].x1 and rc.h > 4 * r("li.1")]
        cands = [rc for rc in stubs[-1:] + [loads[net].drain_pad] if covers_tracks(rc) >= 2]
        if not cands:
            raise LayoutError(f"{name}: no pin strip for {net}")
        cell.port(net, LI, cands[0], "output", "signal")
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
    and the two p-mirror strips D|VPWR|O (PD, PO) and F|VPWR|E (PF, PE) standing
    on it; the source followers below them near VGND.  Right: the VBN block
    (STP, STN, MT columns) and the F block (NF, NO columns) in the top row, the
    pair strip VPWR... no: E|AN2|TAIL|AP2|D below them.
    jit shifts the followers (and the pair strip) right by quarter sites, pj
    the p-mirror strips by 5 nm steps."""
    ctx = Ctx(name, sites)
    cell, W, H = ctx.cell, ctx.W, ctx.H
    D = devices(name)
    sx2, c = stub_x2(), r("licon.1")
    # --- inverters beside the left stub
    xi = snap(sx2 + r("nsd.5a") + nm(D["I2N"].w) // 2)
    i2 = inverter(ctx, xi, "OB", "X", D["I2P"], D["I2N"])
    ctx.pin("X", i2.out, "output")
    xi1 = snap(max(i2.x2, i2.lic.x2 + r("licon.14")) + nm(D["I1N"].w) // 2 + GRID)
    i1 = inverter(ctx, xi1, "O", "OB", D["I1P"], D["I1N"])
    ctx.term("OB", i1.out)
    ctx.term("OB", i2.pc)
    ctx.term("O", i1.pc)
    # --- p mirror strips standing on VPWR (top row): D|D|VPWR|D|O and F|E|VPWR|E|E,
    # the diodes' poly contacts at the outer ends, joined to their drain pads
    pd, po, pe, pf = D["PD"], D["PO"], D["PE"], D["PF"]
    ploc = Local(cell, RH, 1, p=True)
    pyd = r("rail.li") // 2 + r("li.3")
    items1 = [("c", "D"), ("g", "D", nm(pd.l), pd.model), ("c", "VPWR"), ("g", "D", nm(po.l), po.model), ("c", "O")]
    px0 = snap(sx2 + r("nsd.5a") + end_pc_room(p=True)) + pj * GRID
    ps1 = strip(ctx, ploc, px0, pyd, nm(pd.w), items1, pc={"D": "left"})
    items2 = [("c", "F"), ("g", "E", nm(pf.l), pf.model), ("c", "VPWR"), ("g", "E", nm(pe.l), pe.model), ("c", "E")]
    ps2 = strip(ctx, ploc, snap(ps1.extent.x2 + r("difftap.3")), pyd, nm(pe.w), items2, pc={"E": "right"})
    for ps, dn, k in ((ps1, "D", 0), (ps2, "E", -1)):
        dpad = ps.contacts[k][1]
        pcl = ps.pcs[dn]
        ctx.li(box(min(pcl.x1, dpad.x1), min(pcl.y1, dpad.y1), max(pcl.x2, dpad.x2), max(pcl.y2, dpad.y2)), dn)
        ctx.term(dn, dpad)
        for net, pad in ps.contacts:
            if net == "VPWR":
                ctx.to_rail(pad, "VPWR")
            elif net in ("O", "F"):
                ctx.term(net, pad)
    well = vpwr_well(ctx, -r("hd.nwell.ovh"), max(ps2.extent.x2, i1.pdiff.x2) + r("difftap.8"))
    # --- followers near the bottom VGND rail, under the well
    yd = near_rail_yd()
    sp, sn = D["SP"], D["SN"]
    Ls = nm(sp.l)
    fitems = [("c", "AP2"), ("g", "A_P", Ls, sp.model), ("c", "VPWR"), ("g", "A_N", Ls, sn.model), ("c", "AN2")]
    fx0 = snap(max(i1.x2 + r("poly.4"), i1.lic.x2 + r("licon.14"), i1.pc.x2 + r("li.3") - r("licon.5c")) + GRID
               + jit * r("site.w") // 4)
    fs = strip(ctx, Local(cell, 0, 1), fx0, yd, nm(sp.w), fitems)
    ctx.wire(fs.contacts)
    for net in ("A_P", "A_N"):
        ctx.pin(net, pin_strip(fs.pcs[net]))
    # --- VBN block and F block in the top row, right of the well
    cols_net = ["AP2"] * D["STP"].m + ["AN2"] * D["STN"].m + ["TAIL"] * D["MT"].m
    tail = D["MT"]
    # the gate contact may sit over the well; the first column keeps difftap.9
    epc = ps2.pcs["E"]
    blk = vbn_block(ctx, max(well.x2 + r("difftap.9") - r("licon.14") - c - r("licon.8a"),
                             ps2.extent.x2 + r("licon.9") - r("licon.8a"),
                             epc.x2 + r("li.3") + r("poly.2")), cols_net, tail, top=True)
    nf = D["NF"]
    fcols = ["F"] * D["NF"].m + ["O"] * D["NO"].m
    fx1 = blk.x2 + r("poly.8") + r("poly.2")
    fw = r("licon.8a") + c + r("licon.14") + len(fcols) * (nm(nf.w) + r("difftap.3")) - r("difftap.3")
    if fx1 + fw + r("difftap.9") > W - sx2:
        raise LayoutError(f"{name}: VBN and F blocks do not fit in {sites} sites")
    fblk = vbn_block(ctx, fx1, fcols, nf, top=True, gate="F", pin=False)
    if fblk.x2 + r("difftap.9") > W - sx2:
        raise LayoutError(f"{name}: VBN and F blocks do not fit in {sites} sites")
    # --- pair strip near the bottom VGND rail: E|AN2|TAIL|AP2|D
    pr = D["MAP"]
    Lq = nm(pr.l)
    qitems = [("c", "E"), ("g", "AN2", Lq, pr.model), ("c", "TAIL"), ("g", "AP2", Lq, pr.model), ("c", "D")]
    qx0 = snap(fs.extent.x2 + r("difftap.3"))
    qs = strip(ctx, Local(cell, 0, 1), qx0, yd, nm(pr.w), qitems)
    ctx.wire(qs.contacts)
    for net, pc in qs.pcs.items():
        ctx.term(net, pc)
    ext = fs.extent.union(qs.extent)
    cell.paint(PWELL, ext)
    cell.port("VNB", PWELL, ext, "bidirectional", "ground")
    ctx.route()
    return cell
