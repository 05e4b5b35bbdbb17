"""One generator for the STSCL family (double height, SITE unithddbl).

Floorplan:

  y=2*row  VGND =================================================
           stub |  top row: follower strip of SFB cells,        | stub
                |  upper met1 bar levels (inner nodes)           |
  y=row    VPWR ======= [load island] ===== [load island] ========
           stub |  lower met1 bar levels (outputs, inner nodes)  | stub
                |  input pins (poly contacts + li1 strips)       |
  y=0      VGND == root strip: Dp|G_P|TAIL|VBN|VGND|VBN|TAIL|G_N|Dn ==
                   then the other pairs of the BDD, chained so that
                   strips share a diffusion where their end nets agree

Every diffusion net with more than one terminal is joined by a met1 bar; its
contacts reach the bar by vertical li1 stubs.  The tail is folded into the
root pair's strip so that its node is one li1 bar above the VGND contact.
A cell differs from another only by its row in ``celltable`` (BDD, sizes).
"""
from __future__ import annotations

from dataclasses import dataclass

from . import celltable
from .frame import frame, stub_x2
from .geom import Cell, Rect
from .prims import LI, M1, MCON, POLY, PWELL, NWELL, nstrip, pfet_island, poly_contact, mcon
from .rules import ceil_to, nm, r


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
# strips


def _pair_items(p: celltable.Pair, pair: celltable.Device) -> list[tuple]:
    L = nm(pair.l)
    return [("c", p.drain_p), ("g", f"{p.gate}_P", L, pair.model), ("c", p.source),
            ("g", f"{p.gate}_N", L, pair.model), ("c", p.drain_n)]


def _root_items(p: celltable.Pair, pair: celltable.Device, tail: celltable.Device) -> list[tuple]:
    if tail.m % 2:
        raise LayoutError(f"tail m={tail.m}: the tail is folded in pairs of fingers around VGND")
    Lp, Lt = nm(pair.l), nm(tail.l)
    mid: list[tuple] = []
    for k in range(tail.m // 2):
        if k:
            mid += [("c", p.source)]
        mid += [("g", "VBN", Lt, tail.model), ("c", "VGND"), ("g", "VBN", Lt, tail.model)]
    return ([("c", p.drain_p), ("g", f"{p.gate}_P", Lp, pair.model), ("c", p.source)] + mid +
            [("c", p.source), ("g", f"{p.gate}_N", Lp, pair.model), ("c", p.drain_n)])


def _flip(items):
    return list(reversed(items))


def chains(c: celltable.Cell) -> list[list[tuple]]:
    """Strips of the cell: root first, then the other pairs chained on shared end nets."""
    pair, tail = c.sizes["pair"], c.sizes["tail"]
    roots = [p for p in c.pairs if p.source == "TAIL"]
    if len(roots) != 1:
        raise LayoutError(f"{c.name}: the BDD needs exactly one pair on TAIL, has {len(roots)}")
    rest = [_pair_items(p, pair) for p in c.pairs if p is not roots[0]]
    out = [_root_items(roots[0], pair, tail)]
    cur: list[tuple] = []
    while rest:
        if not cur:
            cur = rest.pop(0)
            continue
        for i, s in enumerate(rest):
            # prefer a strip that shares the end net and puts equal gates side by side
            cands = [(cur, s), (cur, _flip(s)), (s, cur), (_flip(s), cur)]
            ok = [(a, b) for a, b in cands if a[-1][1] == b[0][1]]
            if ok:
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


def strip_width(items, s_in: int) -> int:
    c, e, g2c = r("licon.1"), r("licon.5c"), r("licon.11")
    w = 0
    for i, it in enumerate(items):
        if it[0] == "c":
            left = e if i == 0 else _gap(items[i - 1], s_in)
            right = e if i == len(items) - 1 else _gap(items[i + 1], s_in)
            w += left + c + right
        else:
            w += it[2]
    return w


def _gap(gate_item, s_in: int) -> int:
    return s_in if gate_item[1] != "VBN" else r("licon.11")


# ---------------------------------------------------------------------------


@dataclass
class Term:
    net: str
    x: int  # centre
    y_top: int  # top of its li pad
    kind: str  # "c" contact, "g" poly contact, "i" island drain pad
    pad: Rect


def scl_core(c: celltable.Cell) -> Cell:
    if c.sfb:
        raise NotImplementedError(f"{c.name}: SFB layout not generated yet")
    pair, tail, load = (c.sizes[k] for k in ("pair", "tail", "load"))
    wp, wt = nm(pair.w), nm(tail.w)
    if wp != wt:
        raise LayoutError(f"{c.name}: pair W {pair.w} and tail finger W {tail.w} must match (one strip)")
    rh, site = r("row.h"), r("site.w")
    s_in = gate_clearance(nm(pair.l))

    # --- vertical plan -----------------------------------------------------
    yd = ceil_to(max(r("lvtn.4b") + r("lvtn.2") // 2,
                     r("rail.li") // 2 + r("li.3") + r("li.5") - (wp - r("licon.1")) // 2), 10)
    dt = yd + wp
    pbar = (dt + r("poly.4"), dt + r("poly.4") + r("poly.1a"))
    pc_y = dt + r("licon.14")  # input poly contacts right above the strips
    # pin strips span their poly contact's li pad and cover the two met1 tracks around it
    pad_lo, pad_hi = pc_y - r("li.5"), pc_y + r("licon.1") + r("li.5")
    pin_lo = tracks_cover(pad_hi, up=False)
    pin_hi = max(pad_hi, tracks_cover(pin_lo))
    pin_lo = min(pin_lo, pad_lo)
    half_m1 = r("ct.1") // 2 + r("met1.4")
    m1_pitch = 2 * half_m1 + r("met1.2")
    lo = pin_hi + r("met1.2") + half_m1
    hi = rh - r("rail.w") // 2 - r("met1.2") - half_m1
    levels = list(range(lo, hi + 1, m1_pitch))
    n_low = len(levels)  # levels below the VPWR rail (outputs reach the islands there)
    lo2 = rh + r("rail.w") // 2 + r("met1.2") + half_m1
    hi2 = 2 * rh - r("rail.w") // 2 - r("met1.2") - half_m1
    levels += list(range(lo2, hi2 + 1, m1_pitch))

    # --- horizontal plan ---------------------------------------------------
    strips = chains(c)
    widths = [strip_width(s, s_in) for s in strips]
    edge = r("difftap.3")  # keep diffusion a full spacing from our edge
    iw = max(r("nwell.1"), nm(load.w) + 2 * r("difftap.8"))
    sx2 = stub_x2()
    core_w = sum(widths) + r("difftap.3") * (len(strips) - 1)
    island_span = 2 * iw + r("nwell.2a")
    need = max(core_w + 2 * edge + 2 * site, 2 * (sx2 + r("nwell.2a")) + island_span)
    W = ceil_to(need, site)
    cx = W // 2
    cell = Cell(c.name, W, 2 * rh)
    frame(cell, rows=2)

    x = cx - core_w // 2
    x = x - x % 5
    drawn = []
    for items, w in zip(strips, widths):
        s = nstrip(cell, x, yd, wp, items, gap=lambda it: _gap(it, s_in))
        drawn.append((items, s))
        x += w + r("difftap.3")
    ext = drawn[0][1].extent.union(drawn[-1][1].extent)
    cell.paint(PWELL, ext)
    cell.port("VNB", PWELL, ext, "bidirectional", "ground")

    terms: list[Term] = []
    gates: dict[str, list[Rect]] = {}
    for items, s in drawn:
        for i, (net, span, pad) in s.contacts.items():
            terms.append(Term(net, pad.cx, pad.y2, "c", pad))
        for i, (net, g) in s.gates.items():
            gates.setdefault(net, []).append(g)

    # --- root: VGND down to the rail, TAIL bar, VBN bar and pin -------------
    root_items, root = drawn[0]
    for t in [t for t in terms if t.net == "VGND"]:
        # the rail mcon sits on the hd mcon grid so that it coincides with a
        # neighbour row's mcon instead of overlapping it (ct.1)
        k = round((t.pad.x1 - r("rail.mcon.offset")) / r("rail.mcon.pitch"))
        xg = r("rail.mcon.offset") + k * r("rail.mcon.pitch")
        cell.paint(LI, Rect(t.pad.x1, -r("rail.li") // 2, t.pad.x2, t.pad.y2))
        cell.paint(LI, Rect(min(t.pad.x1, xg), -r("rail.li") // 2, max(t.pad.x2, xg + r("ct.1")), r("rail.li") // 2))
        mcon(cell, xg + r("ct.1") // 2, 0)
    src = c.pairs[0].source if c.pairs[0].source == "TAIL" else "TAIL"
    tt = [t for t in terms if t.net == src]
    tb1 = max(t.y_top for t in tt) + r("li.3")
    tbar = cell.paint(LI, Rect(min(t.pad.x1 for t in tt), tb1, max(t.pad.x2 for t in tt), tb1 + r("li.1")))
    for t in tt:
        cell.paint(LI, Rect(t.pad.x1, t.y_top, t.pad.x2, tbar.y2))
    vbn = gates.pop("VBN")
    for g in vbn:
        cell.paint(POLY, Rect(g.x1, g.y2, g.x2, pbar[1]))
    cell.paint(POLY, Rect(vbn[0].x1, pbar[0], vbn[-1].x2, pbar[1]))
    gnd_x = min((t.x for t in terms if t.net == "VGND"), key=lambda v: abs(v - (vbn[0].x1 + vbn[-1].x2) // 2))
    vlic, vpad, vli = poly_contact(cell, gnd_x, tbar.y2 + r("li.3") + r("li.5"))
    cell.paint(POLY, Rect(gnd_x - r("poly.1a") // 2, pbar[1], gnd_x - r("poly.1a") // 2 + r("poly.1a"), vpad.y1))
    vbn_pin = cell.paint(LI, Rect(vli.x1, vli.y1, vli.x2, max(vli.y2, tracks_cover(vli.y1))))
    cell.port("VBN", LI, vbn_pin, "input", "signal")
    terms = [t for t in terms if t.net not in ("VGND", src)]

    # --- input gates: poly contact on each, bridge neighbours of one net ----
    pin_x: list[int] = [vbn_pin.cx]
    for net, gl in sorted(gates.items()):
        gl.sort(key=lambda g: g.x1)
        groups, cur = [], [gl[0]]
        for g in gl[1:]:
            if g.x1 - cur[-1].x2 <= r("licon.1") + 2 * s_in + 2 * r("licon.5c"):
                cur.append(g)  # neighbours across one contact: a poly bridge above the strip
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
            pin = cell.paint(LI, Rect(li.x1, pin_lo, li.x2, pin_hi))
            pin_x.append(pin.cx)
            if gi == 0:
                cell.port(net, LI, pin, "input", "signal")
            if len(groups) > 1:
                terms.append(Term(net, pin.cx, pin.y2, "g", pin))

    # --- loads: two islands on the VPWR rail --------------------------------
    outs = {"X_P": [t.x for t in terms if t.net == "X_P"], "X_N": [t.x for t in terms if t.net == "X_N"]}
    xmin, xmax = sx2 + r("nwell.2a") + iw // 2, W - sx2 - r("nwell.2a") - iw // 2
    keep = r("li.3") + r("li.1")  # centre distance of two li1 strips

    def clear(xc, mine):
        return all(abs(xc - t.x) >= keep for t in terms if t.net not in mine) and \
            all(abs(xc - px) >= keep for px in pin_x)

    cands = {n: [x for x in range(xmin, xmax + 1, 10) if clear(x, (n,))] for n in outs}

    def cost(n, xc):
        return min(abs(xc - v) for v in outs[n]) if outs[n] else 0

    best = None
    for a in cands["X_N"]:
        ca = cost("X_N", a)
        for b in cands["X_P"]:
            if abs(a - b) < iw + r("nwell.2a"):
                continue
            k = ca + cost("X_P", b)
            if best is None or k < best[0]:
                best = (k, a, b)
    if best is None:
        raise LayoutError(f"{c.name}: no place for the two load islands (X_N at {outs['X_N']}, "
                          f"X_P at {outs['X_P']}, allowed {xmin}..{xmax} nm)")
    island = {"X_N": best[1], "X_P": best[2]}
    loads = {}
    for net, xc in island.items():
        ld = pfet_island(cell, xc, rh, nm(load.w), nm(load.l), bulk=("drain" if c.load == "island" else "vpwr"))
        if ld.island.y1 < dt + r("difftap.9"):
            raise LayoutError(f"{c.name}: load island at y={ld.island.y1} nm is closer than difftap.9 to the nfets")
        cell.paint(NWELL, ld.island)
        if ld.tap is not None and c.load == "island":
            e = r("nsd.5a")
            cell.hint("NSDM", Rect(ld.tap.x1 - e, r("hd.nsdm.top") - e, ld.tap.x2 + e, ld.tap.y1))
        mcon(cell, ld.source_pad.cx, rh)
        loads[net] = ld
        terms.append(Term(net, xc, ld.drain_pad.y1, "i", ld.drain_pad))

    # VBP: one poly bar over both load gates; contact where no stub passes
    gl, gr = sorted((loads["X_N"].gate, loads["X_P"].gate), key=lambda g: g.x1)
    cell.paint(POLY, Rect(gl.x1 - r("poly.8"), gl.y1, gr.x2 + r("poly.8"), gl.y2))
    vbp_y1 = gl.y1 - r("licon.8") - r("licon.1")
    cand = [x for x in range(gl.x2 + r("poly.8") + 200, gr.x1 - r("poly.8") - 200, 5)]
    cand.sort(key=lambda v: abs(v - (gl.x2 + gr.x1) // 2))
    vx = next((v for v in cand if all(abs(v - t.x) >= keep for t in terms if t.kind != "i")
               and all(abs(v - px) >= keep for px in pin_x)), None)
    if vx is None:
        raise LayoutError(f"{c.name}: no column for the VBP contact between the loads")
    plic, ppad, pli = poly_contact(cell, vx, vbp_y1)
    vbp_pin = cell.paint(LI, Rect(pli.x1, max(pin_hi + r("li.3"), tracks_cover(pli.y2, up=False)), pli.x2, pli.y2))
    cell.port("VBP", LI, vbp_pin, "input", "signal")

    # --- nets: stubs up to met1 bars on levels (left-edge assignment) ------
    nets: dict[str, list[Term]] = {}
    for t in terms:
        nets.setdefault(t.net, []).append(t)
    order = sorted(nets, key=lambda n: (not n.startswith("X_"), min(t.x for t in nets[n])))
    level_end: dict[int, int] = {}
    ext_m1 = r("ct.1") // 2 + r("met1.5")
    for n in order:
        ts = nets[n]
        xs = [t.x for t in ts]
        span = (min(xs) - ext_m1, max(xs) + ext_m1)
        short = ceil_to(-(-r("met1.6") // (2 * half_m1)), 10) - (span[1] - span[0])
        if short > 0:  # met1.6: stretch a short bar to the minimum area
            span = (span[0] - short // 2, span[1] + short // 2)
        lv = levels[:n_low] if n.startswith("X_") else levels
        for li_, y in enumerate(lv):
            if level_end.get(li_, -10**9) + r("met1.2") <= span[0]:
                break
        else:
            raise LayoutError(f"{c.name}: net {n} finds no free met1 bar level ({len(levels)} levels)")
        level_end[li_] = span[1]
        bar = Rect(span[0], y - half_m1, span[1], y + half_m1)
        if len(ts) > 1:
            cell.paint(M1, bar)
        for t in ts:
            if t.kind == "i":
                if not (t.pad.y1 <= y - r("ct.1") // 2 and y + r("ct.1") // 2 <= t.pad.y2):
                    # extend the island pad down to the level
                    cell.paint(LI, Rect(t.pad.x1, y - r("ct.1") // 2, t.pad.x2, t.pad.y1))
            else:
                cell.paint(LI, Rect(t.pad.x1, t.pad.y1, t.pad.x2, y + r("ct.1") // 2))
            if len(ts) > 1:
                mcon(cell, t.x, y)
        if n in ("X_P", "X_N"):
            stub = [t for t in ts if t.kind == "c"]
            s0 = min(stub, key=lambda t: abs(t.x - island[n]))
            cell.port(n, LI, Rect(s0.pad.x1, s0.pad.y1, s0.pad.x2, y + r("ct.1") // 2), "output", "signal")
    return cell


def generate(name: str) -> Cell:
    return scl_core(celltable.cell(name))
