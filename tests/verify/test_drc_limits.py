"""DRC at its limits: every rule family the generators draw at exactly its value, checked both ways.

For each family (:data:`CASES`: the family, one cell, the spot): the undamaged cell sits exactly at
the rule there (a KLayout check of the built GDS at the rule value finds nothing, at the rule + 5 nm
it finds the spot) and passes both checkers (its build: 0 markers in drc_taps, drc_array and
klayout_array); a copy damaged one grid step (5 nm) under the rule at that spot fails both, for
that rule alone: Magic drc(full) between tap cells names the rule (the tech file's message ends in
"(rule)") and the kit deck sky130A_mr.drc on the abutment array reports its category.  Two
families the deck holds no check of (licon.8, difftap.9) fail Magic alone: each is a row of
reports/unmet.md while the deck does not report it.  The copies
run the DRC steps only (GDS, Magic, KLayout: tests/faults.py ``check_drc``), no extraction or LVS.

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
       "poly": (66, 20), "mcon": (67, 44)}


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
        li = ly.find_layer(*GDS[name])
        return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    m = db.Metrics.Euclidian
    if kind == "space":
        ep = reg(layers).space_check(value, False, m)
    elif kind == "width":
        ep = reg(layers).width_check(value, False, m)
    elif kind == "enclosing":
        outer, inner = reg(layers[0]), reg(layers[1])
        ep = outer.enclosing_check(inner & outer, value, False, m)
    else:  # separation
        ep = reg(layers[0]).separation_check(reg(layers[1]), value, False, m)
    return [e.bbox() for e in ep.each()]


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
    near = [b for b in markers(gds, kind, layers, value + 5) if b.overlaps(_box(spot.at))]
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
