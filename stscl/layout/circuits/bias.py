"""The replica bias cell ``scl_replica_bias``: VBN and VBP for the STSCL gates from IREF
(devices and nets: ``celltable.CIRCUITS`` and cdl/scl_replica_bias.cdl).

Floorplan, left to right (double height: VGND | VPWR | VGND):

* zone 1, a VPWR n-well merged with the left stub: the sensor diode stack PA0..PA7
  (pfet_01v8_lvt, 8 gates in series) standing on VPWR, the mirror PDF/PUF hanging
  from it; p-taps near both VGND rails;
* zone 2, the REP n-well island (bulk = REP, nwell.2a from every other well): the
  replica loads ML1 and the sensor follower PF (pfet_01v8_lvt) as a strip standing on
  and a strip hanging from VPWR each, and the island's n-tap; below it, near the
  bottom VGND rail, the sensor mirror NDF/NMF (L = 8), above it a p-tap;
* a corridor: the pass device MPS (gate on VPWR) near the bottom rail and the li1
  risers of the nets that have terminals in both rows (REP, D, X, VBP, IREF);
* zone 3, vertical-channel blocks: the VBN block (NSR, NSA, NSK, CN and the clamp's
  tail QT) in the bottom row, the MOS capacitor CP (gate VPWR, channel VBP) and the
  IREF diode MR1 in the top row;
* the MOS capacitors QCX (bottom row) / QCY (top row) on X, vertical-channel blocks;
* zone 4, the load-on clamp: the pair QC1 (lvt, gate VBP) / QC2 (nfet_01v8, gate REP,
  drain VPWR) as two n-strips beside the bottom VGND rail, the mirror QD/QM (pfet,
  into X) standing on VPWR in a VPWR well that runs into the right stub; a p-tap in
  each row.
"""
from __future__ import annotations

from stscl.layout.circuits.context import RH, Ctx, Local, devices
from stscl.layout.circuits.groups import (end_pc_room, near_rail_yd, ptap, strip, strip_width, vbn_block,
                                          vpwr_well)
from stscl.layout.frame import stub_x2
from stscl.layout.geom import Cell, LayoutError, Rect
from stscl.layout.pins import pin_strip
from stscl.layout.prims import NTAP, NTAPC, NWELL, PWELL
from stscl.layout.route import RouteError
from stscl.tech.rules import GRID, ceil_to, nm, r, snap

RISERS = ("REP", "D", "X", "VBP", "VBN")


def scl_replica_bias(name: str) -> Cell:
    last = None
    for extra in range(0, 8):
        for jit in range(0, 6):
            try:
                return _bias(name, extra, jit)
            except (LayoutError, RouteError) as e:
                last = e
    raise LayoutError(f"{name}: no layout found: {last}")


def _chain(nets: list[str], gates: list[tuple]) -> list[tuple]:
    """Strip items: contacts `nets` with gate items between them."""
    out = [("c", nets[0])]
    for g, n in zip(gates, nets[1:]):
        out += [g, ("c", n)]
    return out


def _ntap(ctx: Ctx, loc: Local, x: int, yd: int, h: int, net: str) -> Rect:
    """An n-tap column (one licon wide, h high) in row-local coordinates; its li1 pad is a terminal."""
    c = r("licon.1")
    tap = Rect(x, yd, x + c + 2 * r("licon.5c"), yd + h)
    loc.paint(NTAP, tap)
    lic = Rect(tap.x1 + r("licon.5c"), snap(yd + h // 2 - c // 2), tap.x1 + r("licon.5c") + c, snap(yd + h // 2 - c // 2) + c)
    loc.paint(NTAPC, lic)
    pad = loc.t(Rect(lic.x1, lic.y1 - r("li.5"), lic.x2, lic.y2 + r("li.5")))
    ctx.li(pad, net)
    ctx.term(net, pad)
    return loc.t(tap)


def _bias(name: str, extra: int, jit: int) -> Cell:
    D = devices(name)
    site, sx2 = r("site.w"), stub_x2()
    ypd = r("rail.li") // 2 + r("li.3")  # p-strips beside the VPWR rail (li.3 to its rail li1)
    enc = r("difftap.8")
    pw_pa, pw_pf, pw_ml, pw_m = (nm(D[n].w) for n in ("PA0", "PF", "ML1", "PDF"))
    # --- x plan ------------------------------------------------------------------------
    pa = D["PA0"]
    pa_items = _chain(["X"] + [f"A{k}" for k in range(7)] + ["VPWR"], [("g", "X", nm(pa.l), pa.model)] * 8)
    m = D["PDF"]
    gm = ("g", "PG", nm(m.l), m.model)
    mir_items = _chain(["VPWR", "PG", "VPWR", "PG", "VPWR", "VBP", "VPWR", "VBP", "VPWR"], [gm] * 8)
    x1 = sx2 + r("nsd.5a")
    pa_w = strip_width(pa_items, {"X": 0})
    mir_w = strip_width(mir_items, {"PG": 2})
    well1_x2 = x1 + max(pa_w, mir_w) + enc
    # zone 2: REP island
    ml = D["ML1"]
    gl = ("g", "VBP", nm(ml.l), ml.model)
    ml_items = _chain(["VPWR", "REP", "VPWR"], [gl, gl])
    pf = D["PF"]
    gf = ("g", "X", nm(pf.l), pf.model)
    half = pf.m // 2
    pf_items = _chain(["REP" if k % 2 == 0 else "D" for k in range(half + 1)], [gf] * half)
    tap_w = r("licon.1") + 2 * r("licon.5c")
    # an n-tap at each end of the island (LU.3): left of the hanging loads' VBP contact
    x_tap0 = well1_x2 + r("nwell.2a") + r("difftap.10")
    x_ml = x_tap0 + tap_w + r("licon.14") + end_pc_room(p=True) + (jit % 3) * site // 2
    ml_w = strip_width(ml_items, {"VBP": "left"})
    x_pf = x_ml + ml_w + r("difftap.3") + r("lvtn.4b")
    pf_w = strip_width(pf_items, {"X": "gate"})
    x_tap = x_pf + pf_w + r("difftap.3")
    well2_x1 = x_tap0 - r("difftap.10")
    well2_x2 = x_tap + tap_w + r("difftap.10")
    # corridor: MPS near the bottom rail, then the risers
    mps = D["MPS"]
    mps_items = [("c", "IREF"), ("g", "VPWR", nm(mps.l), mps.model), ("c", "VBN")]
    x_mps = well2_x2 + r("difftap.9") + (jit // 3) * site // 2
    mps_w = strip_width(mps_items)
    rpitch = r("ct.1") + 2 * r("met1.5") + r("met1.2")
    r0 = x_mps + mps_w + r("li.3") + r("li.1") // 2 + GRID + extra * site // 2
    rx = [r0 + k * rpitch for k in range(len(RISERS))]
    # zone 3: the VBN block (bottom row) under the CP block (top row; L 1.5: its drains
    # stay clear of the VBN block's drains at the rail)
    blk_x1 = rx[-1] + r("li.1") // 2 + r("li.3")
    vb_cols = (["REP"] * D["NSR"].m + ["X"] * D["NSA"].m + ["VBP"] * D["NSK"].m + ["VGND"] * D["CN"].m
               + ["CT"] * D["QT"].m)
    c = r("licon.1")
    side = r("licon.8a") + c + r("licon.14")

    def blk_w(n, w):
        return side + n * w + (n - 1) * r("difftap.3")

    vb_w = blk_w(len(vb_cols), nm(D["NSR"].w))
    cp_w = blk_w(D["CP"].m, nm(D["CP"].w))
    # zone 4, the load-on clamp: the pair QC1 (lvt) / QC2 (nfet_01v8) as two n-strips beside
    # the bottom VGND rail, the mirror QD/QM (pfet) standing on VPWR in a VPWR well that runs
    # into the right stub; a p-tap in each row
    q1, q2, qd = D["QC1"], D["QC2"], D["QD"]
    q1_items = _chain(["CD" if k % 2 == 0 else "CT" for k in range(q1.m + 1)], [("g", "VBP", nm(q1.l), q1.model)] * q1.m)
    q2_items = _chain(["CT", "VPWR"], [("g", "REP", nm(q2.l), q2.model)])
    qm_nets = ["CD", "VPWR"] + ["X" if k % 2 == 0 else "VPWR" for k in range(D["QM"].m)]
    qm_items = _chain(qm_nets, [("g", "CD", nm(qd.l), qd.model)] * (len(qm_nets) - 1))
    # the X capacitor QCX: vertical-channel blocks right of both zone-3 blocks, split over the rows
    qx, qy = D["QCX"], D["QCY"]  # bottom row L 2 (as the VBN block), top row L 1.5 (as CP)
    # p-tap sites in each row left and right of the capacitors (LU.2 reach over the blocks)
    x_tl = ceil_to(blk_x1 + max(vb_w, cp_w) + r("poly.8") + r("nsd.5a") + r("nsdm.1"), site)
    x_cx = x_tl + site + r("nsdm.1")
    cx_w = max(blk_w(qx.m, nm(qx.w)), blk_w(qy.m, nm(qy.w)))
    x_tc = ceil_to(x_cx + cx_w + r("poly.8") + r("nsd.5a") + r("nsdm.1"), site)
    blk_x1b = x_tc + site + r("nsdm.1")  # the zone-4 strips and well start right of it
    x_q1 = blk_x1b + r("difftap.3")
    q1_w = strip_width(q1_items)
    x_q2 = x_q1 + q1_w + r("difftap.3") + r("lvtn.fet")
    q2_w = strip_width(q2_items, {"REP": "right"})
    x_tq = ceil_to(x_q2 + q2_w + end_pc_room() + r("nsd.5a") + r("nsdm.1"), site)  # bottom p-tap site
    x_w4 = blk_x1b + r("difftap.9")  # the zone's VPWR well, right of the blocks
    x_qm = x_w4 + enc
    qm_w = strip_width(qm_items, {"CD": 0})
    x_tt = ceil_to(x_qm, site)  # top p-tap site, under the mirror (near the top rail)
    W = ceil_to(max(x_tq + site, x_qm + qm_w + enc, x_tt + site) + r("difftap.9") + sx2, site)
    ctx = Ctx(name, W // site)
    cell, H = ctx.cell, ctx.H
    up, hang = Local(cell, RH, 1, p=True), Local(cell, RH, -1, p=True)
    bot, top = Local(cell, 0, 1), Local(cell, H, -1)

    def hook(st, rail="VPWR"):
        for net, pad in st.contacts:
            if net == rail:
                ctx.to_rail(pad, rail)
            elif not (net.startswith("A") and net[1:].isdigit()):
                ctx.term(net, pad)
        for net, pcl in st.pcs.items():
            ctx.term(net, pcl)

    # --- zone 1: VPWR well ------------------------------------------------------------
    s_pa = strip(ctx, up, x1, ypd, pw_pa, pa_items, {"X": 0})
    s_mir = strip(ctx, hang, x1, ypd, pw_m, mir_items, {"PG": 2})
    hook(s_pa)
    hook(s_mir)
    vpwr_well(ctx, -r("hd.nwell.ovh"), well1_x2)
    ptap(ctx, ceil_to(x1, site) + site, top=False)
    ptap(ctx, ceil_to(x1, site) + site, top=True)
    # --- zone 2: REP island ----------------------------------------------------------------
    for loc in (up, hang):
        s_ml = strip(ctx, loc, x_ml, ypd, pw_ml, ml_items, {"VBP": "left"})
        hook(s_ml)
        if loc is up:  # the VBP pin: the top loads' gate contact, grown over two met1 tracks
            ctx.term("VBP", ctx.pin("VBP", pin_strip(s_ml.pcs["VBP"]), "output"))  # driven here: LEF OUTPUT, as in the Liberty
        # the hanging strip's X contact at its right end: clear of the NDF/NMF poly bar below
        hook(strip(ctx, loc, x_pf, ypd, pw_pf, pf_items, {"X": "gate" if loc is up else "right"}))
    _ntap(ctx, up, x_tap, ypd, pw_pf, "REP")
    _ntap(ctx, hang, x_tap0, ypd, pw_pf, "REP")
    hw = ypd + max(pw_ml, pw_pf) + enc
    cell.paint(NWELL, Rect(well2_x1, RH - hw, well2_x2, RH + hw))
    # sensor mirror NDF/NMF under the island, near the bottom VGND rail
    nd = D["NDF"]
    gn = ("g", "D", nm(nd.l), nd.model)
    yd = near_rail_yd()
    # its D contact at the bar level, left of the strip (poly.2 to the hanging strips' poly above)
    s_nd = strip(ctx, bot, x_ml + end_pc_room(), yd, nm(nd.w), _chain(["D", "VGND", "PG"], [gn, gn]), {"D": "left"})
    hook(s_nd, "VGND")
    cell.paint(PWELL, s_nd.extent)
    cell.port("VNB", PWELL, s_nd.extent, "bidirectional", "ground")
    tx = ceil_to(s_nd.extent.x2 + r("nsd.5a") + r("nsdm.1"), site)
    if tx + site < well2_x2:
        ptap(ctx, tx, top=False)
    # IREF diode MR1 above the island, near the top VGND rail; its pin on its gate contact
    mr = D["MR1"]
    gr = ("g", "IREF", nm(mr.l), mr.model)
    # clear of the PF gate contact below; its own contact at the bar level (poly.2 to the PF poly bar)
    x_mr = x_pf + strip_width(pf_items[:5], {"X": "gate"}) + end_pc_room()
    s_mr = strip(ctx, top, x_mr, yd, nm(mr.w), _chain(["VGND", "IREF", "VGND"], [gr, gr]), {"IREF": "left"})
    hook(s_mr, "VGND")
    ctx.term("IREF", ctx.pin("IREF", pin_strip(s_mr.pcs["IREF"])))
    tx = ceil_to(s_mr.extent.x2 + r("nsd.5a") + r("nsdm.1"), site)
    if tx + site < well2_x2:
        ptap(ctx, tx, top=True)
    # --- corridor: MPS near the top rail (gate to the VPWR rail) and the risers -----------------
    s_mps = strip(ctx, top, x_mps, yd, nm(mps.w), mps_items, {"VPWR": "gate"})
    for net, pad in s_mps.contacts:
        ctx.term(net, pad)
    ctx.to_rail(s_mps.pcs["VPWR"], "VPWR")
    for net, x in zip(RISERS, rx):
        ctx.riser(net, x)
    # --- zone 3: blocks ---------------------------------------------------------------------
    vbn_block(ctx, blk_x1, vb_cols, D["NSR"], top=False, gate="VBN", pin=True, pin_class="output")
    ctx.term("VBN", cell.ports[-1].rect)
    vbn_block(ctx, blk_x1, ["VBP"] * D["CP"].m, D["CP"], top=True, gate="VPWR", pin=False, src="VBP")
    vbn_block(ctx, x_cx, ["VGND"] * qx.m, qx, top=False, gate="X", pin=False)
    vbn_block(ctx, x_cx, ["VGND"] * qy.m, qy, top=True, gate="X", pin=False)
    for xt in (x_tl, x_tc):
        ptap(ctx, xt, top=False)
        ptap(ctx, xt, top=True)
    # --- zone 4: load-on clamp ----------------------------------------------------------------
    hook(strip(ctx, bot, x_q1, yd, nm(q1.w), q1_items))
    hook(strip(ctx, bot, x_q2, yd, nm(q2.w), q2_items, {"REP": "right"}))
    ptap(ctx, x_tq, top=False)
    hook(strip(ctx, up, x_qm, ypd, nm(qd.w), qm_items, {"CD": 0}))
    ptap(ctx, x_tt, top=True)
    vpwr_well(ctx, x_w4, ctx.W + r("hd.nwell.ovh"))
    ctx.route()
    return cell

