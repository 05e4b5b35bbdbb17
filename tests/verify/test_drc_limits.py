"""DRC at its limits: every rule family the generators draw at exactly its value, checked both ways.

For each family (:data:`CASES`: the family, one cell, the spot): the undamaged cell sits exactly at
the rule there (a KLayout check of the built GDS at the rule value finds nothing, at the rule + 5 nm
it finds the spot) and passes both checkers (its build: 0 markers in drc_taps, drc_array and
klayout_array); a copy damaged one grid step (5 nm) under the rule at that spot fails both, for
that rule alone: Magic drc(full) between tap cells names the rule (the tech file's message ends in
"(rule)") and the kit deck sky130A_mr.drc on the abutment array reports its category.  The
families the deck holds no check of (licon.8, difftap.9, poly.4, poly.8, licon.8a, licon.9,
licon.11, licon.14, difftap.2 (the deck's "difftap.2" is a diffusion width inside areaid:ce, not
the transistor width), difftap.8, difftap.10) fail Magic alone: each is a row of reports/unmet.md
while the deck does not report it.  The copies run the DRC steps only (GDS, Magic, KLayout:
tests/faults.py ``check_drc``), no extraction or LVS.

Measured above the rule on the built GDS of all 32 layout cells (smallest margin, a cell that
holds it; :data:`ABOVE` asserts the ones a KLayout check measures): licon.5a 20 nm (scl_buf: a
diffusion contact's all-round diffusion enclosure is 60), licon.5c 65 nm (scl_buf: every
diffusion contact is enclosed 125 or more both ways vertically), licon.7 5 nm (scl_buf: tap
contacts 125 vertically), licon.5b 25 nm (scl_buf), poly.7 30 nm (cmos2scl), difftap.4 25 nm
(cmos2scl), ct.2 60 nm (scl_buf), lvtn.2 40 nm (scl2cmos), psdm.1 145 nm (scl_replica_bias),
met1.6 200 nm^2 (scl_dff), nsd.10b and psd.10b 1290 nm^2 (cmos2scl, scl_replica_bias).
At the rule with no case: li.6 (the smallest li1 pads, li.1 wide and a licon plus li.5 on two
sides long, are exactly 56100 nm^2: no 5 nm damage shrinks one without li.1 or li.5), nwell.1
(only the cell-edge well stubs, which merge with the neighbour's in every context), nsdm.1 (the hd
implant band gap; a kit deck rule Magic does not check).  licon.1 and ct.1 (contact sizes) are
fixed by Magic's contact types: the GDS contacts are the tech file's squares (170 nm), whatever
the drawn contact area.

The abutment array with one damaged instance beside clean ones fails, and the report names that
instance alone ("where"); run with the damaged instance at two positions.
"""
from __future__ import annotations

import copy
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

import pytest

import faults  # tests/faults.py (tests/ is on sys.path: pytest puts the conftest folder there)
from stscl import build
from stscl.tech.rules import r
from stscl.verify import context

pytestmark = pytest.mark.layout

# GDS layers of the sky130A kit (the kit deck's input layers)
GDS = {"li": (67, 20), "m1": (68, 20), "licon": (66, 44), "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20),
       "poly": (66, 20), "mcon": (67, 44), "m2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44)}


def _inner(cell, spots: list[faults.Spot]) -> faults.Spot:
    """The first spot whose changed shapes lie inside the cell, clear of its left and right edges
    (not a rail, not an edge well stub: those continue into the neighbours)."""
    for s in spots:
        if all(0 < b.x1 and b.x2 < cell.width for _i, _l, b, _a in s.changes):
            return s
    raise AssertionError(f"{cell.name}: no spot inside the cell among {len(spots)}")


def _no_licon(cell, spots: list[faults.Spot]) -> list[faults.Spot]:
    """The spots whose shape holds no licon and is no port (narrowing it uncovers no licon; an
    mcon is a Magic contact type and keeps its own li1)."""
    cont = faults.LICON_TYPES
    ports = {p.rect for p in cell.ports}
    return [s for s in spots if s.before not in ports and
            not any(l in cont and rr.overlaps(s.before) for l, rr in cell.shapes)]


def li3_spot(cell) -> faults.Spot:
    """The gap left of input pin A_P's li1 strip (faults.cut_spacing moves the strip into it)."""
    p = next(p for p in cell.ports if p.name == "A_P").rect
    gaps = [s for s in faults.gap_spots(cell, ("locali",), r("li.3")) if s.at.x2 == p.x1 and p.y1 <= s.at.y1 < p.y2]
    return gaps[0]


PDIFF = ("pdiff", "pdiffc", "pfet", "pfetlvt")
NTAP = ("nsubdiff", "nsubdiffcont")


def _clear_of(cell, spots: list[faults.Spot], types) -> list[faults.Spot]:
    """The spots whose changed shapes overlap no shape of ``types``."""
    return [s for s in spots if not any(l in types and rr.overlaps(b) for _i, _l, b, _a in s.changes
                                        for l, rr in cell.shapes)]


def _moved(cell, idx, side: str, by: int) -> tuple:
    """The changes that move edge ``side`` of the shapes ``idx`` by ``by`` nm."""
    return tuple((i, cell.shapes[i][0], cell.shapes[i][1],
                  replace(cell.shapes[i][1], **{side: getattr(cell.shapes[i][1], side) + by})) for i in idx)


def strip_edge(cell, seed: int, side: str, by: int) -> faults.Spot:
    """The edge ``side`` (y1/y2) of the diffusion strip holding shape ``seed`` moved ``by`` nm: every
    diffusion shape (columns, transistors) on that edge chained along it, and, when it grows, the
    poly starting at the edge (so the gates grow with the strip)."""
    edge = getattr(cell.shapes[seed][1], side)
    cand = {i: rr for i, (l, rr) in enumerate(cell.shapes) if l in faults.DIFF_TYPES and getattr(rr, side) == edge}
    chain, grow = {seed}, True
    while grow:
        grow = False
        for i, rr in cand.items():
            if i not in chain and any(rr.x1 <= cand[j].x2 and cand[j].x1 <= rr.x2 for j in chain):
                chain.add(i)
                grow = True
    lo, hi = min(cand[i].x1 for i in chain), max(cand[i].x2 for i in chain)
    opp = "y1" if side == "y2" else "y2"
    poly = [i for i, (l, rr) in enumerate(cell.shapes) if by > 0 and l == "poly" and getattr(rr, opp) == edge
            and lo < rr.x2 and rr.x1 < hi]
    return faults.Spot(_moved(cell, sorted(chain), side, by) + _moved(cell, poly, opp, by), cell.shapes[seed][1])


def _side(a, b) -> str:
    return next(k for k in ("x1", "y1", "x2", "y2") if getattr(a, k) != getattr(b, k))


def licon14_spot(cell) -> faults.Spot:
    """The diffusion strip below a poly contact (licon.14 apart), its top edge grown toward it."""
    s = _inner(cell, faults.gap_spots(cell, faults.DIFF_TYPES, r("licon.14"), to=("polycont",)))
    (i, _l, a, b), = s.changes
    side = _side(a, b)
    return faults.Spot(strip_edge(cell, i, side, getattr(b, side) - getattr(a, side)).changes, s.at)


def difftap2_spot(cell) -> faults.Spot:
    """A transistor difftap.2 wide: its strip's top edge pulled in."""
    g = next(i for i, (l, rr) in enumerate(cell.shapes) if l in faults.FETS and rr.h == r("difftap.2")
             and 0 < rr.x1 and rr.x2 < cell.width)
    return strip_edge(cell, g, "y2", -5)


def _carry(cell, spot: faults.Spot, layers, margin: int) -> faults.Spot:
    """``spot`` (one contact moved) with the shapes of ``layers`` that hold the contact ``margin`` nm
    past it on the side it moves to: that edge moved with it (so their enclosure stays)."""
    (_i, _l, a, b), = spot.changes
    side = _side(a, b)
    by = getattr(b, side) - getattr(a, side)
    edge = getattr(a, side) + (margin if side.endswith("2") else -margin)
    held = [k for k, (l, rr) in enumerate(cell.shapes) if l in layers and getattr(rr, side) == edge and
            rr.x1 <= a.x1 and a.x2 <= rr.x2 and rr.y1 <= a.y1 and a.y2 <= rr.y2]
    return faults.Spot(spot.changes + _moved(cell, held, side, by), spot.at)


def licon11_spot(cell) -> faults.Spot:
    """A diffusion contact moved toward its gate (licon.11 apart), its li1 pad's edge with it."""
    s = _inner(cell, faults.gap_spots(cell, ("ndiffc", "pdiffc"), r("licon.11"), to=faults.FETS, move=True))
    return _carry(cell, s, ("locali",), r("li.5"))


def licon9_spot(cell) -> faults.Spot:
    """A poly contact moved toward the p-diffusion (licon.9 apart), its poly pad moved with it."""
    s = _inner(cell, faults.gap_spots(cell, ("polycont",), r("licon.9"), to=PDIFF + ("psubdiff", "psubdiffcont"),
                                      move=True))
    (_i, _l, a, b), = s.changes
    side = _side(a, b)
    opp = {"x1": "x2", "x2": "x1", "y1": "y2", "y2": "y1"}[side]
    pad = _carry(cell, s, ("poly",), r("licon.8"))
    by = getattr(b, side) - getattr(a, side)
    # the pad moves whole (both edges): its far edge follows
    return faults.Spot(s.changes + tuple((k, l, bf, replace(af, **{opp: getattr(bf, opp) + by}))
                                         for k, l, bf, af in pad.changes[1:]), s.at)


@dataclass(frozen=True)
class Case:
    family: str
    cell: str
    spot: object  # spot(generated cell) -> faults.Spot
    magic: str  # the rule as Magic's drc(full) message names it
    klayout: str  # the kit deck's category
    measure: tuple  # (kind, GDS layer(s), value nm): the KLayout check that proves the spot is at the rule
    mutate: object = None  # the damage, if not faults.damage of the spot

    def __str__(self) -> str:
        return f"{self.family}-{self.cell}"


DIFF_NOT_WELL = ("ndiff", "ndiffc") + tuple(t for t in faults.FETS if t.startswith("n"))

CASES = [
    # li1 spacing: an input pin strip beside the contact stub left of it (the strips are drawn li.3 from the stubs)
    Case("li.3", "scl_buf", li3_spot, "(li.3)", "li.3", ("space", "li", r("li.3")),
         mutate=partial(faults.cut_spacing, pin="A_P", by=5)),
    # met1 spacing: a met1 landing pad under the bar on the next track
    Case("met1.2", "scl_dffr", lambda c: _inner(c, faults.gap_spots(c, ("metal1",), r("met1.2"))),
         "(met1.2)", "m1.2", ("space", "m1", r("met1.2"))),
    # licon spacing: a load island's n-tap contact below its drain contact (the butted junction)
    Case("licon.2", "scl_buf", lambda c: faults.gap_spots(c, faults.LICON_TYPES, r("licon.2"), move=True)[0],
         "(licon.2)", "licon.2", ("space", "licon", r("licon.2"))),
    # diff/tap spacing: the end contact columns of two neighbouring pair strips
    Case("difftap.3", "scl_and2", lambda c: faults.gap_spots(c, faults.DIFF_TYPES, r("difftap.3"))[0],
         "(diff/tap.3)", "difftap.3", ("space", "difftap", r("difftap.3"))),
    # n-well spacing: the two load islands of one core
    Case("nwell.2a", "scl_buf", lambda c: _inner(c, faults.gap_spots(c, ("nwell",), r("nwell.2a"))),
         "(nwell.2a)", "nwell.2a", ("space", "nwell", r("nwell.2a"))),
    # poly spacing: scl2cmos's gate plate beside the next poly
    Case("poly.2", "scl2cmos", lambda c: _inner(c, faults.gap_spots(c, faults.POLY_TYPES, r("poly.2"))),
         "(poly.2)", "poly.2", ("space", "poly", r("poly.2"))),
    # met1 enclosure of mcon: a router's landing pad around its mcon
    Case("met1.4", "scl_buf", lambda c: _inner(c, faults.enclosure_spots(c, ("metal1",), ("viali",), r("met1.4"))),
         "(met1.4)", "791_m1.4", ("enclosing", ("m1", "mcon"), r("met1.4"))),
    # li1 width: a router's li1 stub (li.1 wide) clear of licons
    Case("li.1", "scl_buf", lambda c: _inner(c, _no_licon(c, faults.width_spots(c, ("locali", "viali"), r("li.1")))),
         "(li.1)", "li.1", ("width", "li", r("li.1"))),
    # met1 width: a router bar (met1.1 wide)
    Case("met1.1", "scl_buf", lambda c: _inner(c, faults.width_spots(c, ("metal1", "viali"), r("met1.1"))),
         "(met1.1)", "m1.1", ("width", "m1", r("met1.1"))),
    # poly enclosure of a poly contact: an input's poly contact, its pad and gate ending licon.8 above it
    # (the kit deck sky130A_mr.drc has no licon.8 check: Magic alone reports this one)
    Case("licon.8", "scl_buf", lambda c: _inner(c, faults.enclosure_spots(c, faults.POLY_TYPES, ("polycont",),
                                                                          r("licon.8"))),
         "(licon.8)", "licon.8", ("enclosing", ("poly", "licon"), r("licon.8"))),
    # n-diffusion spacing to n-well: a load island beside the tail block's first column
    # (the kit deck sky130A_mr.drc has no difftap.9 check: Magic alone reports this one)
    Case("difftap.9", "scl_buf", lambda c: _inner(c, faults.gap_spots(c, ("nwell",), r("difftap.9"),
                                                                      to=DIFF_NOT_WELL)),
         "(diff/tap.9)", "difftap.9", ("separation", ("nwell", "ndiff"), r("difftap.9"))),
    # poly width: scl_replica_bias's poly bar along the top of the mirror strip (no contact, no gate on it)
    Case("poly.1a", "scl_replica_bias",
         lambda c: _inner(c, _clear_of(c, faults.width_spots(c, ("poly",), r("poly.1a")), faults.FETS + ("polycont",))),
         "(poly.1a)", "poly.1a", ("width", "poly", r("poly.1a"))),
    # poly spacing to diffusion: cmos2scl's poly bar below the next row's diffusion (no deck check)
    Case("poly.4", "cmos2scl", lambda c: _inner(c, faults.gap_spots(c, ("poly",), r("poly.4"), to=faults.DIFF_TYPES)),
         "(poly.4)", "poly.4", ("separation", ("polyx", "diff"), r("poly.4"))),
    # poly endcap past the transistor: a tail transistor's endcap (no deck check)
    Case("poly.8", "scl_buf", lambda c: _inner(c, faults.enclosure_spots(c, ("poly",), faults.FETS, r("poly.8"))),
         "(poly.8)", "poly.8", ("enclosing", ("poly", "gate"), r("poly.8"))),
    # poly enclosure of a poly contact in one direction: a pad licon.8a wide on both sides (no deck check)
    Case("licon.8a", "cmos2scl", lambda c: _inner(c, faults.enclosure_spots(c, faults.POLY_TYPES, ("polycont",),
                                                                           r("licon.8a"))),
         "(licon.8a)", "licon.8a", ("one-direction", ("poly", "polylicon"), r("licon.8a"))),
    # poly contact to p-diffusion: scl_replica_bias's mirror gate contact above the p strip (no deck check)
    Case("licon.9", "scl_replica_bias", licon9_spot, "(licon.9 + psdm.5a)", "licon.9",
         ("separation", ("polylicon", "pdifftap"), r("licon.9"))),
    # diffusion contact to gate: a load's contact beside its gate (no deck check)
    Case("licon.11", "scl_buf", licon11_spot, "(licon.11)", "licon.11",
         ("separation", ("difflicon", "gate"), r("licon.11"))),
    # poly contact to diffusion: an input's poly contact above its pair strip (no deck check)
    Case("licon.14", "scl_buf", licon14_spot, "(licon.14)", "licon.14",
         ("separation", ("polylicon", "difftap"), r("licon.14"))),
    # transistor width: a tail transistor difftap.2 wide (no deck check of the transistor width)
    Case("difftap.2", "scl_buf", difftap2_spot, "(diff/tap.2)", "difftap.2", ("gatewidth", "gate", r("difftap.2"))),
    # n-well enclosure of p-diffusion: a load island's well above its source (no deck check)
    Case("difftap.8", "scl_buf", lambda c: _inner(c, [s for s in faults.enclosure_spots(c, ("nwell",), PDIFF, r("difftap.8"))
                                                      if s.at.h == r("difftap.8")]),
         "(diff/tap.8)", "difftap.8", ("enclosing", ("nwell", "pdiff"), r("difftap.8"))),
    # n-well enclosure of n-tap: a load island's well below its n-tap (no deck check)
    Case("difftap.10", "scl_buf", lambda c: _inner(c, [s for s in faults.enclosure_spots(c, ("nwell",), NTAP,
                                                                                         r("difftap.10"))
                                                       if s.at.h == r("difftap.10")]),
         "(diff/tap.10)", "difftap.10", ("enclosing", ("nwell", "ntap"), r("difftap.10"))),
    # li1 enclosure of a licon in one direction: a pair contact's pad, li.5 above and below, none beside
    Case("li.5", "scl_buf", lambda c: _inner(c, faults.enclosure_spots(c, ("locali",), faults.LICON_TYPES, r("li.5"))),
         "(li.5)", "li.5", ("one-direction", ("li", "licon"), r("li.5"))),
    # met1 enclosure of an mcon in one direction: a router bar's end past its mcon
    Case("met1.5", "scl_buf", lambda c: _inner(c, faults.enclosure_spots(c, ("metal1",), ("viali",), r("met1.5"))),
         "(met1.5)", "m1.5", ("one-direction", ("m1", "mcon"), r("met1.5"))),
    # met2 width and spacing: scl_dffr's met2 straps
    Case("met2.1", "scl_dffr", lambda c: _inner(c, faults.width_spots(c, ("metal2", "via1"), r("met2.1"))),
         "(met2.1)", "m2.1", ("width", "m2", r("met2.1"))),
    Case("met2.2", "scl_dffr", lambda c: _inner(c, faults.gap_spots(c, ("metal2",), r("met2.2"))),
         "(met2.2)", "m2.2", ("space", "m2", r("met2.2"))),
]

_GEN: dict = {}


def generated(name: str):
    """A fresh copy of the generated cell (generated once per session: scl_dffr and scl2cmos take seconds)."""
    if name not in _GEN:
        _GEN[name] = build.generate(name)
    return copy.deepcopy(_GEN[name])


def markers(gds: Path, kind: str, layers, value: int) -> list:
    """Boxes (nm) of KLayout's ``kind`` check at ``value`` nm on the merged layers of ``gds``'s top cell."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()

    def reg(name):
        if name == "difftap":
            return (reg("diff") + reg("tap")).merged()
        if name == "ndiff":
            return reg("diff") - reg("nwell")
        if name == "pdiff":
            return reg("diff") & reg("psdm")
        if name == "pdifftap":
            return reg("difftap") & reg("psdm")
        if name == "ntap":
            return reg("tap") & reg("nsdm")
        if name == "gate":
            return reg("poly") & reg("diff")
        if name == "polyx":
            return reg("poly") - reg("diff")
        if name == "polylicon":
            return reg("licon").interacting(reg("poly")).not_interacting(reg("difftap"))
        if name == "difflicon":
            return reg("licon").interacting(reg("diff")).not_interacting(reg("tap"))
        if name == "taplicon":
            return reg("licon").interacting(reg("tap"))
        li = ly.find_layer(*GDS[name])
        return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    m = db.Metrics.Euclidian
    def covered(b, region) -> bool:
        return (db.Region(b) - region).is_empty()

    if kind == "gatewidth":  # transistor width: the gate's extent along its poly (the sides the poly continues past)
        poly, out = reg("poly"), []
        for p in reg(layers).each():
            b = p.bbox()
            along_y = covered(db.Box(b.left, b.top, b.right, b.top + 5), poly) or \
                covered(db.Box(b.left, b.bottom - 5, b.right, b.bottom), poly)
            if (b.height() if along_y else b.width()) < value:
                out.append(b)
        return out
    if kind == "one-direction":  # enclosure at least value on both sides in x, or on both sides in y
        outer, out = reg(layers[0]), []
        for p in reg(layers[1]).each():
            b, v = p.bbox(), value
            x = covered(db.Box(b.left - v, b.bottom, b.left, b.top), outer) and \
                covered(db.Box(b.right, b.bottom, b.right + v, b.top), outer)
            y = covered(db.Box(b.left, b.bottom - v, b.right, b.bottom), outer) and \
                covered(db.Box(b.left, b.top, b.right, b.top + v), outer)
            if not (x or y):
                out.append(b)
        return out
    if kind == "space":
        ep = reg(layers).space_check(value, False, m)
    elif kind == "width":
        ep = reg(layers).width_check(value, False, m)
    elif kind == "enclosing":
        outer, inner = reg(layers[0]), reg(layers[1])
        ep = outer.enclosing_check(inner & outer, value, False, m)
    else:  # separation
        ep = reg(layers[0]).separation_check(reg(layers[1]), value, False, m)
    return [e.bbox() for e in ep.each() if e.distance() > 0]  # touching edges are no spacing or enclosure


def _box(rc):
    import klayout.db as db
    return db.Box(rc.x1, rc.y1, rc.x2, rc.y2)


@pytest.mark.parametrize("case", CASES, ids=str)
def test_undamaged_cell_at_the_rule_passes(built, case):
    """The undamaged cell passes both checkers, and its spot is exactly at the rule: KLayout finds
    nothing at the rule value and the spot at the rule + 5 nm (margin 0)."""
    res = built(case.cell)
    for key in ("drc_taps", "drc_array", "klayout_array"):
        assert res[key]["count"] == 0, (key, res[key]["summary"])
    gds = Path(res["drc_taps"]["file"]).parent / f"{case.cell}.gds"
    kind, layers, value = case.measure
    assert markers(gds, kind, layers, value) == [], f"{case}: below the rule in the built GDS"
    spot = case.spot(generated(case.cell))
    near = [b for b in markers(gds, kind, layers, value + 5) if b.touches(_box(spot.at))]
    assert near, f"{case}: the spot {spot.at} is not within 5 nm of the rule in {gds}"


def deck_gap_row(case: Case) -> str:
    """The reports/unmet.md row that lists a damaged copy the kit deck does not report."""
    return f"| KLayout deck reports {case.family} 5 nm under the rule ({case.cell}, tests/verify/test_drc_limits.py) |"


@pytest.mark.parametrize("case", CASES, ids=str)
def test_damaged_5nm_under_the_rule_fails_for_that_rule(tmp_path, case):
    """Magic names the rule, and the kit deck reports its category, and neither any other rule.
    A copy the deck does not report (licon.8, difftap.9: sky130A_mr.drc holds no check of
    them) is a listed miss: a row of reports/unmet.md (deck_gap_row), which must go when the deck
    reports it; the case still runs and Magic must still report it."""
    from stscl.tech import paths
    cell = generated(case.cell)
    spot = case.spot(cell)
    mutate = case.mutate or partial(faults.damage, spot=spot)
    o = faults.check_drc(case.cell, mutate, tmp_path, cell=cell)
    mg, kl = o["magic"]["rules"], o["klayout"]["rules"]
    assert any(case.magic in k for k in mg), f"{case}: Magic drc(full) does not report {case.magic}: {mg}"
    assert all(case.magic in k for k in mg), f"{case}: Magic reports other rules too: {mg}"
    listed = deck_gap_row(case) in (paths.REPORTS / "unmet.md").read_text()
    if case.klayout in kl:
        assert set(kl) == {case.klayout}, f"{case}: the kit deck reports other rules too: {kl}"
        assert not listed, f"{case}: the kit deck reports it now: remove its row from reports/unmet.md"
    else:
        assert not kl, f"{case}: the kit deck reports other rules, not {case.klayout}: {kl}"
        assert listed, f"{case}: the kit deck does not report {case.klayout} and reports/unmet.md has no row " \
                       f"{deck_gap_row(case)!r}"


def test_spot_finders_are_exact():
    """The damage moves exactly the spot: one grid step, on the shapes the spot names."""
    for case in CASES:
        if case.mutate:
            continue
        cell = generated(case.cell)
        spot = case.spot(cell)
        for _i, _l, before, after in spot.changes:
            d = [abs(a - b) for a, b in zip((after.x1, after.y1, after.x2, after.y2),
                                            (before.x1, before.y1, before.x2, before.y2))]
            assert sorted(d) in ([0, 0, 0, 5], [0, 0, 5, 5]), (case, before, after)


# ---------------------------------------------------------------------------
# the abutment array: one damaged instance among clean ones

ARRAY_CELL = "scl_buf"


@pytest.mark.parametrize("k", [0, 2], ids=["R0", "MX"])
def test_array_names_the_damaged_instance_alone(tmp_path, k):
    """scl_buf's li.3 damage drawn as scl_buf_dmg in place of the k-th scl_buf instance of the
    abutment array: Magic drc(full) and the kit deck fail, and name that instance alone."""
    clean = generated(ARRAY_CELL)
    dmg = replace(faults.cut_spacing(generated(ARRAY_CELL), pin="A_P", by=5), name=f"{ARRAY_CELL}_dmg")
    places = context.abutment_array(ARRAY_CELL, clean.width, clean.height)
    own = [i for i, p in enumerate(places) if p.cell == ARRAY_CELL]
    assert len(own) == 3
    places[own[k]] = replace(places[own[k]], cell=dmg.name)
    label = context.place_label(places[own[k]])
    out = build.array_drc(ARRAY_CELL, places, [clean, dmg], tmp_path)
    for key, rule in (("drc_array", "(li.3)"), ("klayout_array", "li.3")):
        e = out[key]
        assert e["count"] > 0 and any(rule in k for k in e["rules"]), (key, e["summary"])
        assert set(e["where"]) == {label}, (key, e["where"])


# ---------------------------------------------------------------------------
# measured above the rule: (family, cell, KLayout check at the rule value, margin nm)

ABOVE = [
    ("licon.5a", "scl_buf", ("enclosing", ("diff", "difflicon"), r("licon.5a")), 20),
    ("licon.5c", "scl_buf", ("one-direction", ("diff", "difflicon"), r("licon.5c")), 65),
    ("licon.7", "scl_buf", ("one-direction", ("difftap", "taplicon"), r("licon.7")), 5),
    ("licon.5b", "scl_buf", ("separation", ("taplicon", "diff"), r("licon.5b")), 25),
    ("ct.2", "scl_buf", ("space", "mcon", r("ct.2")), 60),
    ("lvtn.2", "scl2cmos", ("space", "lvtn", r("lvtn.2")), 40),
    ("psdm.1", "scl_replica_bias", ("space", "psdm", r("psdm.1")), 145),
]


@pytest.mark.parametrize("family, cell, measure, margin", ABOVE, ids=[f"{a[0]}-{a[1]}" for a in ABOVE])
def test_measured_above_the_rule(built, family, cell, measure, margin):
    """The smallest margin of the family in the cell's built GDS, as measured: nothing at the rule
    + margin, something at the rule + margin + 5 nm.  A change that brings a spot to the rule
    fails here: that family then needs a case in CASES."""
    res = built(cell)
    gds = Path(res["drc_taps"]["file"]).parent / f"{cell}.gds"
    kind, layers, value = measure
    assert markers(gds, kind, layers, value + margin) == [], f"{family}: {cell} now has a spot nearer the rule"
    assert markers(gds, kind, layers, value + margin + 5), f"{family}: {cell}'s smallest margin grew past {margin} nm"
