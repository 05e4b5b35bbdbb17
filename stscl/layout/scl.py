"""One generator for the STSCL family (double height, SITE unithddbl).

Floorplan (x grows to the right):

  y=2*row VGND ==========================================================
          stub | [SF a] [island a]  [tail block: VBN plate]  [island b] [SF b] | stub
  y=row   VPWR ========= loads straddle the rail, source on it ==============
          stub |   met1 bar levels; VBP bar and contact between the islands   | stub
               |   input pins: poly contacts + li1 strips on the gates       |
  y=0     VGND == pair strips: root Dp|G_P|TAIL|G_N|Dn, then the BDD chain ===

* the pair network is the cell's BDD (``celltable``), one strip per pair,
  chained where strips share an end net;
* the tail block holds every VBN device as a vertical-channel column under
  one poly plate: the core tail (TAIL) and, in SFB cells, the follower tails
  (X_P, X_N); long L fits the row height instead of the cell width;
* SFB cells add source followers (gate on the core output Y_*, drain on the
  VPWR rail, source on X_*) beside their islands; drive comes only from the
  follower tail multiplier ``sfb``;
* every net with more than one terminal is joined by li1 stubs and a met1 bar
  (``route.Router``).

A cell differs from another only by its row in ``celltable``.
"""
from __future__ import annotations

from dataclasses import dataclass

from stscl.cells import celltable
from stscl.layout.frame import frame, stub_x2
from stscl.layout.geom import Cell, Rect
from stscl.layout.prims import (LI, MCON, NWELL, POLY, PWELL, licon_row, mcon, nstrip, pfet_island, poly_contact,
                    vfet_columns, NDIFF, NDC, PDC, fet_type)
from stscl.layout.route import Router, RouteError, Term, track_levels
from stscl.tech.rules import ceil_to, nm, r


class LayoutError(ValueError):
    pass


def tracks_cover(y_from: int, n: int = 2, up: bool = True) -> int:
    """y of the far end of an li strip from y_from that covers n met1 tracks
    (an mcon, ct.1, centred on each)."""
    p, o, h = r("track.m1.pitch"), r("track.m1.offset"), r("ct.1") // 2
    if up:
        k = -(-(y_from + h - o) // p)
        return o + (k + n - 1) * p + h
    k = (y_from - h - o) // p
    return o + (k - n + 1) * p - h


def gate_clearance(length: int) -> int:
    """Contact-to-gate distance that keeps a pin strip on the gate (li.1 wide)
    li.3 away from the contact stubs beside it; never below licon.11."""
    need = r("li.3") + r("li.1") - length // 2 - r("licon.1") // 2
    return max(r("licon.11"), ceil_to(need, 5))


# ---------------------------------------------------------------------------
# pair strips


def _pair_items(p: celltable.Pair, pair: celltable.Device, rename) -> list[tuple]:
    L = nm(pair.l)
    return [("c", rename(p.drain_p)), ("g", f"{p.gate}_P", L, pair.model), ("c", p.source),
            ("g", f"{p.gate}_N", L, pair.model), ("c", rename(p.drain_n))]


def _flip(items):
    return list(reversed(items))


def chains(c: celltable.Cell, rename=lambda n: n) -> list[list[tuple]]:
    """Strips of the cell: root (the pair on TAIL) first, then the other pairs
    chained where their end nets agree (shared diffusion)."""
    pair = c.sizes["pair"]
    roots = [p for p in c.pairs if p.source == "TAIL"]
    if len(roots) != 1:
        raise LayoutError(f"{c.name}: the BDD needs exactly one pair on TAIL, has {len(roots)}")
    rest = [_pair_items(p, pair, rename) for p in c.pairs if p is not roots[0]]
    out = [_pair_items(roots[0], pair, rename)]
    cur: list[tuple] = []
    while rest:
        if not cur:
            cur = rest.pop(0)
            continue
        for i, s in enumerate(rest):
            cands = [(cur, s), (cur, _flip(s)), (s, cur), (_flip(s), cur)]
            ok = [(a, b) for a, b in cands if a[-1][1] == b[0][1]]
            if ok:  # prefer equal gates side by side (one poly bridge instead of a routed net)
                ok.sort(key=lambda ab: ab[0][-2][1] != ab[1][1][1])
                a, b = ok[0]
                cur = a + b[1:]
                rest.pop(i)
                break
        else:
            out.append(cur)
            cur = rest.pop(0)
    if cur:
        out.append(cur)
    return out


def strip_width(items, gap) -> int:
    c, e = r("licon.1"), r("licon.5c")
    w = 0
    for i, it in enumerate(items):
        if it[0] == "c":
            w += (e if i == 0 else gap(items[i - 1])) + c + (e if i == len(items) - 1 else gap(items[i + 1]))
        else:
            w += it[2]
    return w


# ---------------------------------------------------------------------------
# top row: tail block and followers


@dataclass
class TopPlan:
    """x extents (nm) of the top-row objects for one trial placement."""
    order: list  # [(kind, net, x1, x2)] left to right; kind in sf, island, block


def _block_columns(c: celltable.Cell, left_net: str, right_net: str) -> list[str]:
    """Net of each tail-block column, left to right: follower tails of the left
    output, the core tail, follower tails of the right output."""
    tail = c.sizes["tail"]
    cols = ["TAIL"] * tail.m
    if c.sfb:
        n = c.sfb * c.sizes["sftail"].m
        cols = [left_net] * n + cols + [right_net] * n
    return cols


def scl_core(c: celltable.Cell) -> Cell:
    pair, tail, load = (c.sizes[k] for k in ("pair", "tail", "load"))
    sfb = c.sfb
    if sfb:
        sf, sft = c.sizes["sf"], c.sizes["sftail"]
        if (nm(sft.w), nm(sft.l), sft.model) != (nm(tail.w), nm(tail.l), tail.model):
            raise LayoutError(f"{c.name}: follower tail unit must equal the core tail device (one VBN plate)")
    core = (lambda n: {"X_P": "Y_P", "X_N": "Y_N"}.get(n, n)) if sfb else (lambda n: n)
    outs = [core("X_N"), core("X_P")]
    rh, site = r("row.h"), r("site.w")
    wp = nm(pair.w)
    s_in = gate_clearance(nm(pair.l))
    gap = lambda it: s_in  # noqa: E731  every strip gate carries a pin

    # --- vertical plan ---------------------------------------------------------
    yd = ceil_to(max(r("lvtn.4b") + r("lvtn.2") // 2,
                     r("rail.li") // 2 + r("li.3") + r("li.5") - (wp - r("licon.1")) // 2), 10)
    dt = yd + wp
    pbar = (dt + r("poly.4"), dt + r("poly.4") + r("poly.1a"))
    pc_y = dt + r("licon.14")
    pad_lo, pad_hi = pc_y - r("li.5"), pc_y + r("licon.1") + r("li.5")
    pin_lo = min(tracks_cover(pad_hi, up=False), pad_lo)
    pin_hi = max(pad_hi, tracks_cover(pin_lo))
    rail_half, m1sp = r("rail.w") // 2, r("met1.2")
    levels = track_levels(rail_half + m1sp, rh - rail_half - m1sp) + \
        track_levels(rh + rail_half + m1sp, 2 * rh - rail_half - m1sp)
    # tail block: vertical channel from under the VPWR rail to under the top VGND rail
    wt, lt = nm(tail.w), nm(tail.l)
    top_diff = 2 * rh - r("difftap.3") // 2
    lic_top_y = top_diff - r("licon.5c") - r("licon.1")
    lic_bot_y = lic_top_y - r("licon.11") - lt - r("licon.11") - r("licon.1")
    if lic_top_y - r("licon.11") + r("lvtn.4b") > 2 * rh - r("lvtn.2") // 2:
        raise LayoutError(f"{c.name}: tail gate top leaves no lvtn.2 to a mirrored row")
    block_diff_bot = lic_bot_y - r("licon.5c")

    # --- horizontal plan: cell width grows until everything fits ---------------
    strips = chains(c, core)
    widths = [strip_width(s, gap) for s in strips]
    core_w = sum(widths) + r("difftap.3") * (len(strips) - 1)
    iw = max(r("nwell.1"), nm(load.w) + 2 * r("difftap.8"))
    nd_nw = r("difftap.9")
    sx2 = stub_x2()
    ncols = len(_block_columns(c, outs[0], outs[1]))
    block_w = ncols * wt + (ncols - 1) * r("difftap.3")
    vbn_side = r("licon.14") + r("licon.1") + r("licon.8a")  # VBN contact left of the block
    if sfb:
        wsf = nm(sf.w)
        sf_w = sf.m * wsf + (sf.m - 1) * r("difftap.3")
        sf_side = r("licon.14") + r("licon.1") + r("li.3")  # Y contact outside the followers
    # top-row sequence (left to right): tail block, then the loads with their
    # followers; the VBP bar and its contact sit in the gap between the islands
    seq = [("gap", None, vbn_side), ("block", None, block_w), ("gap", None, nd_nw)]
    if sfb:
        seq += [("sf", outs[0], sf_side + sf_w), ("gap", None, nd_nw)]
    seq += [("island", outs[0], iw), ("igap", None, r("nwell.2a")), ("island", outs[1], iw)]
    if sfb:
        seq += [("gap", None, nd_nw), ("sf", outs[1], sf_w + sf_side)]
    top_w = sum(w for _, _, w in seq)
    edge_gap = r("li.3") if sfb else r("nwell.2a")
    vbn_room = sx2 + r("difftap.9") - vbn_side  # left of the block's VBN contact
    W = ceil_to(max(core_w + 2 * (r("difftap.3") + site), vbn_room + top_w + sx2 + edge_gap), site)

    plan = locals()
    last = None
    for _attempt in range(24):
        offsets = _offsets(c, W, plan)
        for pos in offsets:
            try:
                return _draw(c, W, plan, pos)
            except (LayoutError, RouteError) as e:
                last = e
        if not offsets:
            last = LayoutError(f"{c.name}: no top-row position keeps the load islands clear of the pair stubs")
        W += site
    raise LayoutError(f"{c.name}: no placement up to {(W - site) / 1000} um wide: {last}")


def _strip_positions(p, W):
    """x0 of the strips and the centre x of every contact and gate, by net."""
    strips, widths, core_w, gap = p["strips"], p["widths"], p["core_w"], p["gap"]
    x0 = W // 2 - p["core_w"] // 2
    x0 -= x0 % 5
    contacts, gates = [], []
    xx = x0
    for items, w in zip(strips, widths):
        xc = xx
        for i, it in enumerate(items):
            if it[0] == "c":
                left = r("licon.5c") if i == 0 else gap(items[i - 1])
                contacts.append((it[1], xc + left + r("licon.1") // 2))
                xc += left + r("licon.1") + (r("licon.5c") if i == len(items) - 1 else gap(items[i + 1]))
            else:
                gates.append((it[1], xc + it[2] // 2))
                xc += it[2]
        xx += w + r("difftap.3")
    return x0, contacts, gates


def _offsets(c, W, p) -> list:
    """Trial top-row placements, best first: islands clear of every other net's
    stub column, as close as possible to their own outputs."""
    sx2, seq, top_w, sfb = p["sx2"], p["seq"], p["top_w"], p["sfb"]
    keep = r("li.3") + r("li.1")
    x0, contacts, gates = _strip_positions(p, W)
    multi = {n for n, _ in gates if sum(1 for m, _ in gates if m == n) > 1}
    busy = contacts + [(n, x) for n, x in gates if n in multi]
    lo_x = sx2 + r("difftap.9") - p["vbn_side"]
    trials = []
    # the gap between the islands may widen into a corridor where pair stubs
    # cross the rail to the top-row bar levels
    for extra in range(0, W, r("site.w")):
        hi_x = W - sx2 - (r("li.3") if sfb else r("nwell.2a")) - top_w - extra
        if hi_x < lo_x:
            break
        out = []
        for off in range(lo_x - lo_x % 5, hi_x + 1, 10):
            pos, x = [], off
            for kind, net, w in seq:
                w += extra if kind == "igap" else 0
                pos.append((kind, net, x, x + w))
                x += w
            isl = [(net, (a + b) // 2) for kind, net, a, b in pos if kind == "island"]
            if all(abs(xc - bx) >= keep for net, xc in isl for bn, bx in busy if bn != net):
                k = sum(min([abs(xc - bx) for bn, bx in contacts if bn == net] or [0]) for net, xc in isl)
                out.append((k, off, pos))
        out.sort(key=lambda t: (t[0], t[1]))
        picked = []  # trials at least a quarter site apart
        for k, off, pos in out:
            if all(abs(off - o) >= r("site.w") // 4 for o, _ in picked):
                picked.append((off, pos))
        trials += [pos for _, pos in picked[:12]]
    return trials


def _draw(c, W, p, pos) -> Cell:
    """Draw the cell at width W with the top row placed at pos (p: the plan of scl_core)."""
    rh, site = r("row.h"), r("site.w")
    strips, widths, core_w, gap = p["strips"], p["widths"], p["core_w"], p["gap"]
    seq, top_w, outs, sfb = p["seq"], p["top_w"], p["outs"], p["sfb"]
    yd, wp, dt, pbar, pc_y = p["yd"], p["wp"], p["dt"], p["pbar"], p["pc_y"]
    pin_lo, pin_hi, levels = p["pin_lo"], p["pin_hi"], p["levels"]
    iw, sx2, keep = p["iw"], p["sx2"], r("li.3") + r("li.1")
    x0, _, _ = _strip_positions(p, W)

    cell = Cell(c.name, W, 2 * rh)
    frame(cell, rows=2)
    router = Router(cell, levels)
    for layer, rect in list(cell.shapes):
        if layer == LI:  # rail stubs at the edges are obstacles for every net
            router.li.append((rect, "VPWR/VGND"))
    terms: dict[str, list[Term]] = {}

    def term(net, pad):
        terms.setdefault(net, []).append(Term(net, pad))

    # --- pair strips ------------------------------------------------------------
    xx = x0
    gates: dict[str, list[Rect]] = {}
    first = last = None
    for items, w in zip(strips, widths):
        s = nstrip(cell, xx, yd, wp, items, gap=gap)
        first = first or s.extent
        last = s.extent
        for i, (net, span, pad) in s.contacts.items():
            router.li.append((pad, net))
            term(net, pad)
        for i, (net, g) in s.gates.items():
            gates.setdefault(net, []).append(g)
        xx += w + r("difftap.3")
    ext = first.union(last)
    cell.paint(PWELL, ext)
    cell.port("VNB", PWELL, ext, "bidirectional", "ground")

    # input gates: a poly contact and pin strip on each group of one net
    pin_x = []
    for net, gl in sorted(gates.items()):
        gl.sort(key=lambda g: g.x1)
        groups, cur = [], [gl[0]]
        for g in gl[1:]:
            if g.x1 - cur[-1].x2 <= r("licon.1") + 2 * p["s_in"] + 2 * r("licon.5c"):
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
            lic, ppad, li = poly_contact(cell, g.cx - g.cx % 5, pc_y)
            cell.paint(POLY, Rect(g.x1, g.y2, g.x2, ppad.y2))
            pin = router.add_li(Rect(li.x1, pin_lo, li.x2, pin_hi), net)
            router.reserve_access(pin, net)
            pin_x.append(pin.cx)
            if gi == 0:
                cell.port(net, LI, pin, "input", "signal")
            if len(groups) > 1:
                term(net, pin)

    # --- loads --------------------------------------------------------------------
    loads = {}
    for kind, net, a, b in pos:
        if kind != "island":
            continue
        xc = (a + b) // 2
        xc -= xc % 5
        y_src = rh + r("rail.w") // 2 - r("met1.4") - r("licon.1") // 2
        ld = pfet_island(cell, xc, y_src, nm(p["load"].w), nm(p["load"].l),
                         bulk=("drain" if c.load == "island" else "vpwr"))
        if ld.island.y1 < dt + r("difftap.9"):
            raise LayoutError(f"{c.name}: load island at y={ld.island.y1} nm is closer than difftap.9 to the nfets")
        cell.paint(NWELL, ld.island)
        if c.load == "island":
            e = r("nsd.5a")  # join the tap's nsdm to the row's nsdm band (nsdm.1)
            cell.hint("NSDM", Rect(ld.tap.x1 - e, r("hd.nsdm.top") - e, ld.tap.x2 + e, ld.tap.y1))
        mcon(cell, ld.source_pad.cx, y_src)
        router.li.append((ld.source_pad, "VPWR"))
        router.li.append((ld.drain_pad, net))
        term(net, ld.drain_pad)
        loads[net] = ld

    # --- tail block (top row) -------------------------------------------------
    bx1 = next(a for kind, net, a, b in pos if kind == "block")
    fol = {"Y_N": "X_N", "Y_P": "X_P"}  # follower output of each core output
    col_nets = _block_columns(c, fol.get(outs[0], outs[0]), fol.get(outs[1], outs[1]))
    wt = p["wt"]
    xs = [bx1 + wt // 2 + k * (wt + r("difftap.3")) for k in range(len(col_nets))]
    cols = vfet_columns(cell, xs, wt, p["lic_bot_y"], p["lt"], p["tail"].model)
    if cols[0].diff.y1 != p["block_diff_bot"]:
        raise AssertionError("tail block geometry")
    # nsdm over the whole block, up into the top nsdm band and across to the
    # edge stub if the gap would be narrower than nsdm.1
    e = r("nsd.5a")
    nx1 = cols[0].diff.x1 - e
    if nx1 - sx2 < r("nsdm.1"):
        nx1 = sx2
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
    router.li.append((Rect(min(gx1, mx1), cols[0].top_pad.y1, max(gx2, mx2), top + r("rail.li") // 2), "VGND"))
    # bottom contacts: one li bar per group of one net
    groups: list[list] = []
    for net, col in zip(col_nets, cols):
        if groups and groups[-1][0] == net:
            groups[-1][1].append(col)
        else:
            groups.append([net, [col]])
    for net, gc in groups:
        bar = Rect(gc[0].bot_pad.x1, gc[0].bot_pad.y1, gc[-1].bot_pad.x2, gc[0].bot_pad.y2)
        cell.paint(LI, bar)
        router.li.append((bar, net))
        mid = (bar.x1 + bar.x2) // 2
        mid -= mid % 5
        term(net, Rect(mid - r("li.1") // 2, bar.y1, mid - r("li.1") // 2 + r("li.1"), bar.y2))
    # VBN: poly contact on the plate's left end, pin strip covering two tracks
    plate_y1 = cols[0].gate.y1
    c0 = cols[0].diff.x1 - r("licon.14") - r("licon.1") // 2
    c0 -= c0 % 5
    vy = tracks_cover(plate_y1 + r("licon.8"), n=1) - r("ct.1")  # licon centred on a track
    vlic, vpad, vli = poly_contact(cell, c0, vy)
    cell.paint(POLY, Rect(vpad.x1, cols[0].gate.y1, cols[0].diff.x1, cols[0].gate.y2))
    vbn_pin = router.add_li(Rect(vli.x1, vli.y1, vli.x2, max(vli.y2, tracks_cover(vli.y1))), "VBN")
    router.reserve_access(vbn_pin, "VBN")
    cell.port("VBN", LI, vbn_pin, "input", "signal")

    # --- followers (SFB) ---------------------------------------------------------
    sf_out = {}
    if sfb:
        sf = p["sf"]
        wsf = p["wsf"]
        for kind, net, a, b in pos:
            if kind != "sf":
                continue
            xnet = {"Y_P": "X_P", "Y_N": "X_N"}[net]
            left_of_island = a < next(x1 for k2_, n2, x1, x2 in pos if k2_ == "island" and n2 == net)
            # columns next to the island, Y contact on the far side
            if left_of_island:
                cx1 = b - p["sf_w"]
            else:
                cx1 = a
            sxs = [cx1 + wsf // 2 + k * (wsf + r("difftap.3")) for k in range(sf.m)]
            v_y1 = rh + r("rail.w") // 2 - r("met1.4") - r("licon.1")
            g_y1 = v_y1 + r("licon.1") + r("licon.11")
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
                router.li.append((vp, "VPWR"))
                pitch = r("ct.1") + r("ct.2")
                n = max(1, (vp.w + r("ct.2")) // pitch)
                mx0 = vp.cx - ((n - 1) * pitch) // 2
                for k in range(n):  # mcons to the VPWR rail, ct.2 apart
                    mcon(cell, mx0 + k * pitch, lic_v[0].cy)
                sf_out.setdefault(xnet, []).append(xp)
                sf_out.setdefault(net, []).append(gate)
            # source (X) pads joined; gates joined by poly; Y contact on the far side
            xps = sf_out[xnet]
            xbar = Rect(xps[0].x1, xps[0].y1, xps[-1].x2, xps[0].y2)
            cell.paint(LI, xbar)
            router.li.append((xbar, xnet))
            gts = sf_out[net]
            gy = (gts[0].y1, gts[0].y2)
            if left_of_island:
                pcx = gts[0].x1 - r("licon.14") - r("licon.1") // 2
            else:
                pcx = gts[-1].x2 + r("licon.14") + r("licon.1") // 2
            pcx -= pcx % 5
            ylic, ypad, yli = poly_contact(cell, pcx, (gy[0] + gy[1]) // 2 - r("licon.1") // 2)
            cell.paint(POLY, Rect(min(ypad.x1, gts[0].x1 - r("poly.8")), gy[0], max(ypad.x2, gts[-1].x2 + r("poly.8")), gy[1]))
            router.li.append((yli, net))
            term(net, yli)
            # output pin: a strip up from the source bar over two met1 tracks
            mx = (xbar.x1 + xbar.x2) // 2
            mx -= mx % 5
            pin = router.add_li(Rect(mx - r("li.1") // 2, xbar.y1, mx - r("li.1") // 2 + r("li.1"),
                                     tracks_cover(xbar.y2 - r("ct.1"))), xnet)
            router.reserve_access(pin, xnet)
            cell.port(xnet, LI, pin, "output", "signal")
            term(xnet, pin)

    # --- VBP: one poly bar across both load gates, contact in the gap between them
    gl, gr = sorted((ld.gate for ld in loads.values()), key=lambda g: g.x1)
    cell.paint(POLY, Rect(gl.x1 - r("poly.8"), gl.y1, gr.x2 + r("poly.8"), gl.y2))
    # contact on the bar itself, pin strip up into the empty top row between the islands
    vx = (gl.x2 + gr.x1) // 2
    vx -= vx % 5
    vy = (gl.y1 + gl.y2) // 2 - r("licon.1") // 2
    vy -= vy % 5
    plic, ppad, pli = poly_contact(cell, vx, vy)
    vbp_pin = router.add_li(Rect(pli.x1, pli.y1, pli.x2, max(pli.y2, tracks_cover(rh + r("rail.w") // 2))), "VBP")
    router.reserve_access(vbp_pin, "VBP")
    cell.port("VBP", LI, vbp_pin, "input", "signal")

    # --- route every net with more than one terminal -------------------------------
    router.route_all({n: ts for n, ts in terms.items() if len(ts) > 1})
    if not sfb:
        for net in outs:  # plain cells: the output pin is the stub of the contact nearest its island
            stubs = [rect for rect, n in router.li if n == net and rect.h > 4 * r("li.1")]
            pin = min(stubs, key=lambda s: (s.y1, abs(s.cx - loads[net].drain_pad.cx)))
            cell.port(net, LI, pin, "output", "signal")
    return cell


def generate(name: str) -> Cell:
    return scl_core(celltable.cell(name))
