"""Placement of an STSCL cell at one width: where the pair strips sit (centred)
and the trial positions of the top row (:class:`Spot` per slot), best first."""
from __future__ import annotations

from typing import NamedTuple

from stscl.layout.scl.plan import Plan
from stscl.tech.rules import GRID, r, snap


class Spot(NamedTuple):
    """A top-row slot placed at x1..x2."""
    kind: str
    net: str | None
    x1: int
    x2: int


def strip_positions(p: Plan, W: int) -> tuple[int, list[tuple[str, int]], list[tuple[str, int]]]:
    """x0 of the strips and the centre x of every contact and gate, by net."""
    x0 = snap(W // 2 - p.core_w // 2)
    contacts, gates = [], []
    xx = x0
    for items, w in zip(p.strips, p.widths):
        xc = xx
        for i, it in enumerate(items):
            if it[0] == "c":
                left = r("licon.5c") if i == 0 else p.gap(items[i - 1])
                contacts.append((it[1], xc + left + r("licon.1") // 2))
                xc += left + r("licon.1") + (r("licon.5c") if i == len(items) - 1 else p.gap(items[i + 1]))
            else:
                gates.append((it[1], xc + it[2] // 2))
                xc += it[2]
        xx += w + r("difftap.3")
    return x0, contacts, gates


def top_rows(p: Plan, W: int) -> list[list[Spot]]:
    """Trial top-row placements, best first: islands clear of every other net's
    stub column (pair contacts, pins of a net routed between gates or sections),
    as close as possible to their own outputs."""
    keep = r("li.3") + r("li.1")
    x0, contacts, gates = strip_positions(p, W)
    multi = {n for n, _ in gates if sum(1 for m, _ in gates if m == n) > 1}
    busy = contacts + [(n, x) for n, x in gates if n in multi or n in p.shared]
    lo_x = p.vbn_room
    trials = []
    # the gap between the islands may widen into a corridor where pair stubs
    # cross the rail to the top-row bar levels
    for extra in range(0, W, r("site.w")):
        hi_x = W - p.sx2 - p.edge_gap - p.top_w - extra
        if hi_x < lo_x:
            break
        out = []
        for off in range(snap(lo_x), hi_x + 1, 2 * GRID):
            pos, x = [], off
            for kind, net, w in p.seq:
                w += extra if kind == "igap" else 0
                pos.append(Spot(kind, net, x, x + w))
                x += w
            isl = [(s.net, (s.x1 + s.x2) // 2) for s in pos if s.kind == "island"]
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
