"""The replica bias cell ``scl_replica_bias``: VBN and VBP for the STSCL gates from IREF."""
from __future__ import annotations

from stscl.layout.circuits.context import RH, Ctx, Local, devices
from stscl.layout.circuits.groups import (end_pc_room, load_island, near_rail_yd, ptap, strip, strip_width,
                                          vbn_block)
from stscl.layout.frame import stub_x2
from stscl.layout.geom import Cell, LayoutError, Rect
from stscl.layout.pins import pin_strip
from stscl.layout.prims import NWELL, POLY, PWELL, poly_contact
from stscl.layout.route import RouteError
from stscl.tech.rules import GRID, ceil_to, nm, r, snap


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
    D = devices(name)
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
    rpitch = r("ct.1") + 2 * r("met1.5") + r("met1.2") + (jit // 3) * 2 * GRID  # bars ending on risers keep met1.2
    rx = [r2 + r("li.1") // 2 + k * rpitch for k in range(len(risers))]
    x_mp = rx[-1] + r("li.1") // 2 + r("li.3") + GRID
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
    ctx.wire(ms.contacts)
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
        ctx.wire(st.contacts)
        ctx.to_rail(st.pcs["VPWR"], "VPWR")
    ptap(ctx, snap(x_mp, site) + site, top=False)
    # --- load island ML1 (bulk = drain = REP), hanging from VPWR ---------------------
    ld = load_island(ctx, isl_xc, D["ML1"], "REP")
    g = ld.gate  # VBP: poly to a contact left of the island's diffusion, pin strip up
    pcx = snap(g.x1 - r("licon.9") - c // 2)
    vy = snap(g.cy - c // 2)
    _, vpp, vli = poly_contact(cell, pcx, vy)
    cell.paint(POLY, Rect(vpp.x2 - r("poly.1a"), g.y1, g.x1, g.y2))
    vbp = ctx.pin("VBP", pin_strip(vli), "output")  # driven here: LEF OUTPUT, as in the Liberty
    ctx.term("VBP", vbp)
    # --- VBN block, bottom row --------------------------------------------------------
    cols = (["VBN"] * D["MR3"].m + ["CS"] * D["MOT"].m + ["S1"] * D["MS1T"].m + ["S2"] * D["MS2T"].m
            + ["RT"] * D["MT1"].m)
    vb = vbn_block(ctx, blk_x1, cols, D["MT1"], top=False, gate="VBN", pin=True, pin_class="output")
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
