"""Plan of an STSCL cell: every size and y the drawing needs, before any x is chosen.

* the pair strips: the cell's BDD (``celltable``) as strips of contacts and
  gates, one per pair, chained where strips share an end net (:func:`chains`);
* the vertical plan: strip bottom, gate poly bar, input contacts and pins,
  met1 bar levels, the tail block's contact rows;
* the top-row sequence (:class:`Slot`): VBN contact room, tail block, the two
  load islands with the VBP gap between them, followers (SFB) beside them;
* the first cell width to try.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import NamedTuple

from stscl.cells import celltable
from stscl.cells.logic import cores
from stscl.layout.frame import stub_x2
from stscl.layout.geom import LayoutError
from stscl.layout.pins import bar_levels, gate_clearance, tracks_cover
from stscl.tech.rules import GRID, ceil_to, nm, r

Item = tuple  # ("c", net) contact column | ("g", net, L, model) gate


class Slot(NamedTuple):
    """One object of the top-row sequence, left to right."""
    kind: str  # gap | block | sf | island | igap (the gap between the islands)
    net: str | None  # the output of an island or a follower group
    w: int


@dataclass(frozen=True)
class Plan:
    c: celltable.Cell
    part: int | None  # the core of a cell of several cores this plan draws (None: the one core)
    outs: tuple[str, str]  # core outputs, left and right island (Y_* in SFB cells)
    pins: tuple[str, ...]  # the outputs that are pins of the cell (not the inner cores' outputs)
    routed: frozenset  # gate nets that are outputs of a core: routed to it, no input pin
    shared: frozenset  # gate nets of other sections too (cell of several cores): their pins are routed
    # --- pair strips (bottom row)
    strips: list[list[Item]]
    widths: list[int]
    core_w: int  # all strips, difftap.3 apart
    s_in: int  # contact-to-gate distance beside every (pinned) strip gate
    # --- vertical plan
    yd: int  # strip diffusion bottom
    wp: int  # pair width
    dt: int  # strip diffusion top
    pbar: tuple[int, int]  # y of the poly bar that joins gates of one net
    pc_y: int  # y of the input poly contacts
    pin_lo: int  # input pin strips
    pin_hi: int
    levels: list[int]  # met1 bar levels
    # --- tail block (top row)
    wt: int
    lt: int
    lic_bot_y: int
    block_diff_bot: int
    # --- top-row sequence
    iw: int  # island width
    sx2: int  # right edge of the left well stub
    seq: list[Slot]
    top_w: int
    edge_gap: int  # right end of the sequence to the right stub
    vbn_room: int  # left end of the sequence (left of the VBN contact)
    sf_w: int  # follower columns (0 without followers)
    width: int  # the narrowest cell width to try

    @property
    def sfb(self) -> int:
        return self.c.sfb

    def gap(self, item: Item) -> int:
        """Contact-to-gate distance beside a strip gate: every strip gate carries a pin."""
        return self.s_in


# ---------------------------------------------------------------------------
# pair strips


def _pair_items(p: celltable.Pair | celltable.Fixed, pair: celltable.Device, rename) -> list[Item]:
    L = nm(pair.l)
    if isinstance(p, celltable.Fixed):  # one device, its gate on a net of the cell
        return [("c", rename(p.drain)), ("g", rename(p.gate), L, pair.model), ("c", p.source)]
    return [("c", rename(p.drain_p)), ("g", f"{p.gate}_P", L, pair.model), ("c", p.source),
            ("g", f"{p.gate}_N", L, pair.model), ("c", rename(p.drain_n))]


def _flip(items):
    return list(reversed(items))


def chains(c: celltable.Cell, rename=lambda n: n) -> list[list[Item]]:
    """Strips of a one-core cell (:func:`core_chains`)."""
    (tail, pairs, _), = cores(c)
    return core_chains(c, tail, pairs, rename)


def core_chains(c: celltable.Cell, tail: str, pairs, rename) -> list[list[Item]]:
    """The strips of one core: its root (the pair on ``tail``) first, then its other pairs
    chained where their end nets agree."""
    pair = c.sizes["pair"]
    out = []
    roots = [p for p in pairs if p.source == tail]
    if len(roots) != 1:
        raise LayoutError(f"{c.name}: the BDD needs exactly one pair on {tail}, has {len(roots)}")
    rest = [_pair_items(p, pair, rename) for p in pairs if p is not roots[0]]
    out.append(_pair_items(roots[0], pair, rename))
    cur: list[Item] = []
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


def strip_width(items: list[Item], gap) -> int:
    c, e = r("licon.1"), r("licon.5c")
    w = 0
    for i, it in enumerate(items):
        if it[0] == "c":
            w += (e if i == 0 else gap(items[i - 1])) + c + (e if i == len(items) - 1 else gap(items[i + 1]))
        else:
            w += it[2]
    return w


def block_columns(c: celltable.Cell, left_net: str, right_net: str, part: int | None = None) -> list[str]:
    """Net of each tail-block column, left to right: follower tails of the left
    output, the core tail (of core ``part`` in a cell of several), follower tails of the right output."""
    tail = c.sizes["tail"]
    cols = [t for k, (t, _, _) in enumerate(cores(c)) if part in (None, k) for _ in range(tail.m)]
    if c.sfb:
        n = c.sfb * c.sizes["sftail"].m
        cols = [left_net] * n + cols + [right_net] * n
    return cols


# ---------------------------------------------------------------------------
# the plan


def make_plan(c: celltable.Cell, part: int | None = None) -> Plan:
    """The plan of a one-core cell, or of core ``part`` of a cell of several cores (one
    section of it: :mod:`stscl.layout.scl.sections`)."""
    pair, tail, load = (c.sizes[k] for k in ("pair", "tail", "load"))
    sfb = c.sfb
    if sfb:
        sf, sft = c.sizes["sf"], c.sizes["sftail"]
        if (nm(sft.w), nm(sft.l), sft.model) != (nm(tail.w), nm(tail.l), tail.model):
            raise LayoutError(f"{c.name}: follower tail unit must equal the core tail device (one VBN plate)")
    core = (lambda n: {"X_P": "Y_P", "X_N": "Y_N"}.get(n, n)) if sfb else (lambda n: n)
    every = cores(c)
    if part is None and len(every) > 1:
        raise LayoutError(f"{c.name}: {len(every)} cores: one plan per core (section)")
    mine = every if part is None else [every[part]]
    outs = tuple(core(o) for _, _, oo in mine for o in oo)
    pins = tuple(o for o in outs if o[:-2] == c.output)
    routed = frozenset(o for _, _, oo in every for o in oo)
    gate_nets = [{f"{p.gate}_{r}" for p in ps for r in "PN"} for _, ps, _ in every]
    shared = frozenset(n for k, g in enumerate(gate_nets) for n in g
                       if any(n in h for j, h in enumerate(gate_nets) if j != k)) if part is not None else frozenset()
    rh, site = r("row.h"), r("site.w")
    wp = nm(pair.w)
    s_in = gate_clearance(nm(pair.l))

    # --- vertical plan ---------------------------------------------------------
    yd = ceil_to(max(r("lvtn.4b") + r("lvtn.2") // 2,
                     r("rail.li") // 2 + r("li.3") + r("li.5") - (wp - r("licon.1")) // 2), 2 * GRID)
    dt = yd + wp
    pbar = (dt + r("poly.4"), dt + r("poly.4") + r("poly.1a"))
    pc_y = dt + r("licon.14")
    pad_lo, pad_hi = pc_y - r("li.5"), pc_y + r("licon.1") + r("li.5")
    pin_lo = min(tracks_cover(pad_hi, up=False), pad_lo)
    pin_hi = max(pad_hi, tracks_cover(pin_lo))
    # tail block: vertical channel from under the VPWR rail to under the top VGND rail
    wt, lt = nm(tail.w), nm(tail.l)
    top_diff = 2 * rh - r("difftap.3") // 2
    lic_top_y = top_diff - r("licon.5c") - r("licon.1")
    lic_bot_y = lic_top_y - r("licon.11") - lt - r("licon.11") - r("licon.1")
    if lic_top_y - r("licon.11") + r("lvtn.4b") > 2 * rh - r("lvtn.2") // 2:
        raise LayoutError(f"{c.name}: tail gate top leaves no lvtn.2 to a mirrored row")

    # --- horizontal plan -----------------------------------------------------------
    gap = lambda it: s_in  # noqa: E731
    strips = chains(c, core) if part is None else core_chains(c, *mine[0][:2], core)
    if part == 1:
        strips.reverse()  # the second section's root at its right end: the first section's outputs
        # (the master's M) meet the second's gates (the slave's M pair) at the sections' border
    widths = [strip_width(s, gap) for s in strips]
    core_w = sum(widths) + r("difftap.3") * (len(strips) - 1)
    iw = max(r("nwell.1"), nm(load.w) + 2 * r("difftap.8"))
    nd_nw = r("difftap.9")
    sx2 = stub_x2()
    ncols = len(block_columns(c, outs[0], outs[1], part))
    block_w = ncols * wt + (ncols - 1) * r("difftap.3")
    vbn_side = r("licon.14") + r("licon.1") + r("licon.8a")  # VBN contact left of the block
    sf_w = 0
    if sfb:
        wsf = nm(sf.w)
        sf_w = sf.m * wsf + (sf.m - 1) * r("difftap.3")
        sf_side = r("licon.14") + r("licon.1") + r("li.3")  # Y contact outside the followers
    # top-row sequence (left to right): tail block, then the loads with their
    # followers; the VBP bar and its contact sit in the gap between the islands
    seq = [Slot("gap", None, vbn_side), Slot("block", None, block_w), Slot("gap", None, nd_nw)]
    if sfb:
        seq += [Slot("sf", outs[0], sf_side + sf_w), Slot("gap", None, nd_nw)]
    seq += [Slot("island", outs[0], iw), Slot("igap", None, r("nwell.2a")), Slot("island", outs[1], iw)]
    if sfb:
        seq += [Slot("gap", None, nd_nw), Slot("sf", outs[1], sf_w + sf_side)]
    top_w = sum(s.w for s in seq)
    edge_gap = r("li.3") if sfb else r("nwell.2a")
    vbn_room = sx2 + r("difftap.9") - vbn_side  # left of the block's VBN contact
    width = ceil_to(max(core_w + 2 * (r("difftap.3") + site), vbn_room + top_w + sx2 + edge_gap), site)
    return Plan(c=c, part=part, outs=outs, pins=pins, routed=routed, shared=shared, strips=strips, widths=widths, core_w=core_w, s_in=s_in,
                yd=yd, wp=wp, dt=dt, pbar=pbar, pc_y=pc_y, pin_lo=pin_lo, pin_hi=pin_hi, levels=bar_levels(),
                wt=wt, lt=lt, lic_bot_y=lic_bot_y, block_diff_bot=lic_bot_y - r("licon.5c"),
                iw=iw, sx2=sx2, seq=seq, top_w=top_w, edge_gap=edge_gap, vbn_room=vbn_room, sf_w=sf_w,
                width=width)
