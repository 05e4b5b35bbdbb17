"""Cells of several cores (the flip-flops: a master and a slave latch) in one row pair.

Each core is a section drawn as a one-core cell would be: its own plan
(``make_plan(c, k)``), top-row placement and parts (``draw.parts`` without the
frame), at its own width.  The sections abut, left to right in table order, inside
one frame, and one router wires every net of the cell together:

* a net with pins in several sections (CLK, VBN, VBP) keeps the first section's pin
  as the port and has every section's pin routed to it;
* a core's output on another core's gates (the master's M on the slave's M pair)
  is a routed gate contact, as a latch's own output on its hold pair;
* one p-well (VNB) spans the pair strips of every section;
* every pin the block router reaches below met2 keeps a met2 way out of the cell: the
  bars keep clear of the column under each li1 input pin (``Router.reserve_escape``) and a
  routing is taken only when the outputs have one too (:func:`way_out`).  Bars across the
  bottom row above and below the pins left the detailed router only met1 across a rail.

Search: each section alone first (the narrowest width at which it draws and routes
by itself, with a frame), then all together at those widths over the first few
placements of each; if no combination routes, the sections widen one site in turn.
"""
from __future__ import annotations

import itertools

from stscl.cells import celltable
from stscl.cells.logic import cores
from stscl.layout.frame import frame
from stscl.layout.geom import Cell, LayoutError, Rect
from stscl.layout.prims import LI, PWELL
from stscl.layout.route import RouteError, Router, Term
from stscl.layout.scl.draw import Drawing, draw, finish, parts
from stscl.layout.scl.place import top_rows
from stscl.layout.scl.plan import Plan, make_plan
from stscl.tech.rules import r
from stscl.verify import lefcheck

TRIALS = 3  # placements of each section tried together
MAX_WIDENINGS = 12
# search steps of the cell router over the sections together: the met2 bars keep clear of the
# columns under the li1 pins (Router.reserve_escape), which leaves them few levels
ROUTE_BUDGET = 20000


def _mv(rc: Rect, dx: int) -> Rect:
    return Rect(rc.x1 + dx, rc.y1, rc.x2 + dx, rc.y2)


def compose(c: celltable.Cell, plans: list[Plan], widths: list[int], poss: list) -> Cell:
    """The cell from its sections at widths ``widths`` and placements ``poss``
    (LayoutError / RouteError if it does not route)."""
    rh = r("row.h")
    cell = Cell(c.name, sum(widths), 2 * rh)
    frame(cell, rows=2)
    # nets of several sections run on met2 bars, so the sections keep their met1 levels
    secs = [{n for ts in (ps.strips,) for st in ts for it in st for n in [it[1]]} | {"VBN", "VBP"} | set(ps.outs)
            for ps in plans]
    cross = frozenset(n for k, s in enumerate(secs) for n in s if any(n in t for j, t in enumerate(secs) if j != k))
    d = Drawing(cell, Router(cell, plans[0].levels, m2_nets=cross))
    for layer, rect in list(cell.shapes):
        if layer == LI:
            d.obst(rect, "VPWR/VGND")
    pin_nets = {f"{i}_{s}" for i in c.inputs for s in "PN"} | {"VBN", "VBP"}
    pins: dict[str, list[Rect]] = {}
    wells, drains = [], {}
    x = 0
    for p, W, pos in zip(plans, widths, poss):
        sd, loads = parts(p, W, pos, framed=False)
        for layer, rect in sd.cell.shapes:
            cell.paint(layer, _mv(rect, x))
            if layer == PWELL:
                wells.append(_mv(rect, x))
        for layer, rects in sd.cell.hints.items():
            for rect in rects:
                cell.hint(layer, _mv(rect, x))
        d.router.li += [(_mv(rect, x), n) for rect, n in sd.router.li]
        d.router.keep += [(_mv(rect, x), n) for rect, n in sd.router.keep]
        d.router.m2_keep += [(_mv(rect, x), n) for rect, n in sd.router.m2_keep]
        for n, ts in sd.terms.items():
            d.terms.setdefault(n, []).extend(Term(n, _mv(t.pad, x)) for t in ts)
        for pt in sd.cell.ports:
            if pt.name not in pin_nets:
                continue  # VNB: one well below; outputs: chosen after routing
            rect = _mv(pt.rect, x)
            if pt.name not in pins:
                cell.port(pt.name, pt.layer, rect, pt.cls, pt.use)
            pins.setdefault(pt.name, []).append(rect)
        drains.update({n: _mv(ld.drain_pad, x) for n, ld in loads.items()})
        x += W
    well = wells[0]
    for w in wells[1:]:
        well = well.union(w)
    cell.paint(PWELL, well)
    cell.port("VNB", PWELL, well, "bidirectional", "ground")
    for n, rects in pins.items():
        if len(rects) > 1:
            have = {t.pad for t in d.terms.get(n, [])}
            d.terms.setdefault(n, []).extend(Term(n, rc) for rc in rects if rc not in have)
    # every pin the block router reaches below met2 keeps a met2 way out of the cell: the bars
    # keep clear of the input pins' columns (Router.reserve_escape); the outputs, whose bars
    # the search places, are checked on each complete routing
    outs = [f"{c.output}_{s}" for s in "NP"]
    finish(d, c.sfb, outs, drains, ROUTE_BUDGET,
           accept=lambda: all(way_out(d.router, n) for n in outs + sorted(pin_nets - cross)))
    return cell


def way_out(router: Router, net: str):
    """Where the block router takes pin ``net`` up to met2 and out of the cell
    (:func:`stscl.verify.lefcheck.met2_escape` on the routed shapes), or None."""
    shapes: dict[str, dict[str, list]] = {}
    for layer, items in (("li1", router.li), ("met1", router.m1), ("met2", router.m2)):
        for rc, n in items:
            shapes.setdefault(n, {}).setdefault(layer, []).append((rc.x1, rc.y1, rc.x2, rc.y2))
    macro = {"size": (router.cell.width, router.cell.height), "pins": shapes, "obs": {}}
    return lefcheck.met2_escape(macro, net) if net in shapes else None


def _alone(p: Plan, W: int) -> tuple[int, list]:
    """The narrowest width from W at which the section draws and routes by itself,
    with the placements that do (at most TRIALS)."""
    last = None
    for _ in range(MAX_WIDENINGS * 2):
        ok = []
        for pos in top_rows(p, W):
            try:
                draw(p, W, pos)
                ok.append(pos)
            except (LayoutError, RouteError) as e:
                last = e
            if len(ok) == TRIALS:
                break
        if ok:
            return W, ok
        W += r("site.w")
    raise LayoutError(f"{p.c.name}: core {p.part} does not draw alone up to {W / 1000} um: {last}")


def multi_core(c: celltable.Cell) -> Cell:
    plans = [make_plan(c, k) for k in range(len(cores(c)))]
    found = [_alone(p, p.width) for p in plans]
    last = None
    for k in range(MAX_WIDENINGS):
        widths = [w for w, _ in found]
        for poss in itertools.product(*(ok for _, ok in found)):
            try:
                return compose(c, plans, widths, list(poss))
            except (LayoutError, RouteError) as e:
                last = e
        i = k % len(plans)
        found[i] = _alone(plans[i], found[i][0] + r("site.w"))
    raise LayoutError(f"{c.name}: the sections do not route together: {last}")
