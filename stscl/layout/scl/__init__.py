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

A cell differs from another only by its row in ``celltable``.  Three steps:

  plan.py   make_plan(cell) -> Plan: sizes, y positions, the top-row sequence, first width
  place.py  top_rows(plan, W) -> trial top-row placements at width W, best first
  draw.py   draw(plan, W, placement) -> geom.Cell (LayoutError / RouteError if it does not fit)

:func:`scl_core` widens the cell one site at a time until a placement draws; a cell of
several cores (the flip-flops) is drawn core by core as abutting sections, routed together
(``sections.py``).
"""
from __future__ import annotations

from stscl.cells import celltable
from stscl.layout.geom import Cell, LayoutError
from stscl.layout.route import RouteError
from stscl.layout.scl.draw import draw
from stscl.layout.scl.place import top_rows
from stscl.layout.scl.plan import chains, make_plan
from stscl.layout.scl.sections import multi_core
from stscl.cells.logic import cores
from stscl.tech.rules import r

__all__ = ["LayoutError", "chains", "generate", "scl_core"]

MAX_WIDENINGS = 24


def scl_core(c: celltable.Cell) -> Cell:
    if len(cores(c)) > 1:
        return multi_core(c)
    plan = make_plan(c)
    site = r("site.w")
    W, last = plan.width, None
    for _ in range(MAX_WIDENINGS):
        placements = top_rows(plan, W)
        for pos in placements:
            try:
                return draw(plan, W, pos)
            except (LayoutError, RouteError) as e:
                last = e
        if not placements:
            last = LayoutError(f"{c.name}: no top-row position keeps the load islands clear of the pair stubs")
        W += site
    raise LayoutError(f"{c.name}: no placement up to {(W - site) / 1000} um wide: {last}")


def generate(name: str) -> Cell:
    return scl_core(celltable.cell(name))
