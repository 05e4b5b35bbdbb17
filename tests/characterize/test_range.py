"""Operating range (issue 12), the CI subset: every corner at VDD 0.7/1.8 V, -40/125 degC and
IREF 1/10 nA for scl_buf, scl_buf_sfb_1, cmos2scl and scl2cmos on the extracted cells and bias
cell, plus a 50-sample Monte-Carlo of scl_buf with its bias cell at tt 1.0 V (``rangerun.ci_jobs``).
About 50 s on 2 workers (47 s measured for the subset; `make range` runs the whole grid, 22 min).

Against tests/cases/range_expect.json (`make range-expect`): a point that passed there and fails
now, or fewer Monte-Carlo samples >= 200 mV, is a regression.  A point may fail only while
reports/unmet.md lists it (row ``operating grid: <cell> @ <corner> (issue 12)``, the point in its
measured column; rows from `make range` + `make range-unmet`); likewise a Monte-Carlo figure
under the yield target.
"""
import json
import math

import pytest

from stscl.characterize import montecarlo, oprange, rangedoc, rangerun, spice
from stscl.tech.oppoint import MC_YIELD, VSW


@pytest.fixture(scope="session")
def ci():
    return rangerun.run_jobs(rangerun.ci_jobs(), workers=2)


@pytest.fixture(scope="session")
def expect():
    assert rangerun.EXPECT.is_file(), f"{rangerun.EXPECT} missing: write it with `make range-expect`"
    return json.loads(rangerun.EXPECT.read_text())


@pytest.fixture(scope="session")
def unmet():
    return rangedoc.unmet_index(rangedoc.UNMET.read_text())


def _grid(ci):
    return {f"{r['cell']} @ {r['corner']}": r for r in ci["grid"]}


def _unlisted(unmet, cell, corner, tag):
    row = unmet.get(rangedoc.grid_key(cell, corner))
    return row is None or f"{tag}:" not in row


# ---- quick pieces (no simulation or one small deck) ---------------------------------
def test_point_tag_and_unmet_index():
    assert oprange.point_tag(1.8, -40.0, 1e-9) == "1.8 V -40 °C 1 nA"
    idx = rangedoc.unmet_index("| figure | target | measured | where measured |\n|---|---|---|---|\n"
                               "| operating grid: scl_buf @ tt (issue 12) | t | passes 1 of 2; fails: "
                               "1.8 V 27 °C 10 nA: 1 mV | w |\n")
    assert "1.8 V 27 °C 10 nA:" in idx[rangedoc.grid_key("scl_buf", "tt")]


def test_grid_covers_every_corner_and_point():
    assert spice.SECTIONS[:5] == ("tt", "ss", "ff", "sf", "fs")
    assert len(oprange.grid_points()) == 18
    jobs = rangerun.ci_jobs()
    cells = {j[3][0] for j in jobs if j[0] == "grid"}
    assert cells == set(rangerun.CI_CELLS) and len([j for j in jobs if j[0] == "grid"]) == 4 * 5


def test_header_corners_and_seed():
    for c in spice.SECTIONS:
        spice.header(c, seed=3 if spice.is_mismatch(c) else None)
    with pytest.raises(ValueError):
        spice.header("tt_mm")  # no seed: not repeatable
    with pytest.raises(ValueError):
        spice.header("hh")
    txt = "X0 d g s b sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2\nR0 a b 1\n"
    assert spice.no_mismatch(txt) == "X0 d g s b sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 mm_on=0\nR0 a b 1\n"


def test_mismatch_per_instance_repeatable_and_switchable():
    """200 nfet_01v8_lvt (W 0.42, L 2) at Vgs 0.2 V: each instance draws its own Vt (sigma of ln I near
    the Pelgrom figure 5.456 mV um / sqrt(WL) / (n UT), n ~ 1.3), the same seed repeats, mm_on=0
    turns one instance's mismatch off."""
    n = 200
    body = "Vg g 0 0.2\nVd d 0 0.5\n" + "".join(
        f"Vm{k} d d{k} 0\nX{k} d{k} g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2{' mm_on=0' if k == 0 else ''}\n"
        for k in range(n))
    ctl = "op\n" + "".join(f"echo RES i{k} $&i(vm{k})\n" for k in range(n))
    runs = [spice.run(body, ctl, cell="mm200", corner="tt_mm", seed=s) for s in (1, 1, 2)]
    li = [[math.log(r[f"i{k}"]) for k in range(n)] for r in runs]
    assert li[0] == li[1]
    assert li[0] != li[2] and li[0][0] == li[2][0]  # instance 0 has no mismatch
    mean = sum(li[0][1:]) / (n - 1)
    sd = (sum((x - mean) ** 2 for x in li[0][1:]) / (n - 2)) ** 0.5
    expect = 5.456e-3 / (0.42 * 2) ** 0.5 / (1.3 * 0.02585)
    assert 0.7 * expect < sd < 1.4 * expect, (sd, expect)


# ---- the CI subset -------------------------------------------------------------------
@pytest.mark.slow
def test_every_ci_job_ran(ci):
    assert not ci["failed_jobs"], ci["failed_jobs"]


@pytest.mark.slow
def test_expectation_is_for_this_subset(ci, expect):
    got = {k: sorted(oprange.point_tag(p["vdd"], p["temp"], p["iref"]) for p in r["points"])
           for k, r in _grid(ci).items()}
    want = {k: sorted(v) for k, v in expect["grid"].items()}
    assert got == want, f"{rangerun.EXPECT} is not for rangerun.ci_jobs(): rewrite it with `make range-expect`"


@pytest.mark.slow
@pytest.mark.parametrize("cell", rangerun.CI_CELLS)
def test_no_grid_point_regressed(ci, expect, cell):
    bad = []
    for key, r in _grid(ci).items():
        if r["cell"] != cell:
            continue
        for p in r["points"]:
            tag = oprange.point_tag(p["vdd"], p["temp"], p["iref"])
            if expect["grid"].get(key, {}).get(tag) and not p["ok"]:
                bad.append(f"{key} {tag}: {rangedoc._point_text(p)}")
    assert not bad, f"passed in {rangerun.EXPECT}, fail now: {bad}"


@pytest.mark.slow
@pytest.mark.parametrize("cell", rangerun.CI_CELLS)
def test_failing_points_are_in_unmet(ci, unmet, cell):
    bad = []
    for r in ci["grid"]:
        for p in r["points"]:
            tag = oprange.point_tag(p["vdd"], p["temp"], p["iref"])
            if r["cell"] == cell and not p["ok"] and _unlisted(unmet, r["cell"], r["corner"], tag):
                bad.append(f"{r['cell']} @ {r['corner']} {tag}: {rangedoc._point_text(p)}")
    assert not bad, f"failing points not listed in {rangedoc.UNMET} (rows from `make range`): {bad}"


def test_expected_failures_are_in_unmet(expect, unmet):
    bad = [f"{key} {tag}" for key, pts in expect["grid"].items() for tag, ok in pts.items()
           if not ok and _unlisted(unmet, *key.split(" @ "), tag)]
    assert not bad, f"{rangerun.EXPECT} lets points fail that {rangedoc.UNMET} does not list: {bad}"


@pytest.mark.slow
def test_monte_carlo_no_regression_and_listed(ci, expect, unmet):
    sums = rangerun.mc_summaries(ci)
    assert set(sums) == set(expect["mc"]), f"Monte-Carlo groups differ from {rangerun.EXPECT}"
    for key, st in sums.items():
        e = expect["mc"][key]
        assert st["n"] == e["n"]
        assert st["pass"] >= e["pass"] and st["wrong"] <= e["wrong"], (
            f"Monte-Carlo {key}: {st['pass']} of {st['n']} >= {VSW * 1e3:.0f} mV and {st['wrong']} wrong logic; "
            f"{rangerun.EXPECT} has {e['pass']} and {e['wrong']}")
        if st["pass"] < MC_YIELD * st["n"] or st["wrong"]:
            cell, variant, ik, _ = key.split()
            assert rangedoc.mc_key(cell, variant, ik) in unmet, (
                f"Monte-Carlo {key} misses the yield target ({st['pass']} of {st['n']}, {st['wrong']} wrong) "
                f"and has no row in {rangedoc.UNMET}")


@pytest.mark.slow
def test_monte_carlo_samples_are_distinct(ci):
    s = sorted((x for r in ci["mc"] for x in r["samples"]), key=lambda x: x["seed"])
    key = montecarlo.iref_key(10e-9)
    assert len({x["irefs"][key]["offset"] for x in s}) == len(s)


def test_grid_deck_without_solution_is_rerun_per_point(monkeypatch):
    """A deck that does not converge is solved point by point; the point that still fails is
    recorded as failing with ngspice's line, the others keep their figures."""
    orig = spice.run

    def run(body, ctl, **k):
        if ctl.count("option temp") > 1 or ("alter vdd=1.8" in ctl and "option temp=125" in ctl):
            raise spice.SpiceError(k["cell"], k["corner"], "no convergence (planted)")
        return orig(body, ctl, **k)
    monkeypatch.setattr(oprange.spice, "run", run)
    r = oprange.grid_job("scl_buf", "tt", oprange.grid_points((1.0, 1.8), (27.0, 125.0), (10e-9,)))
    by = {oprange.point_tag(p["vdd"], p["temp"], p["iref"]): p for p in r["points"]}
    assert len(by) == 4
    bad = by["1.8 V 125 °C 10 nA"]
    assert not bad["ok"] and "planted" in bad["error"] and math.isnan(bad["min_swing"])
    assert by["1 V 27 °C 10 nA"]["ok"] and by["1 V 27 °C 10 nA"]["min_swing"] >= VSW


def test_point_without_dc_solution_is_measured_at_default_gmin_and_fails():
    """scl_buf ss 0.7 V -40 degC 10 nA has no DC solution at the bench's gmin (1e-15 S); its
    figures at ngspice's default gmin are kept as the measurement of a failing point, with the
    line ngspice gave, and the report says where they come from."""
    p = oprange.grid_job("scl_buf", "ss", [(0.7, -40.0, 10e-9)])["points"][0]
    assert not p["ok"] and "gmin" in p["error"] and p["gmin_retry"] == oprange.GMIN_RETRY
    assert math.isfinite(p["min_swing"]) and len(p["states"]) == 2
    assert "no DC solution at gmin 1e-15 S; at 1e-12 S" in rangedoc._point_text(p)


@pytest.mark.slow
def test_reach_tells_the_cells_limit_from_the_bias():
    """With VBP swept over 0..VDD (VBN from the extracted bias): at 125 degC 1 nA no VBP gives
    scl_buf 200 mV (its loads' forward-biased source junction carries the tail), at 125 degC
    10 nA one inside the rails does, and the bias cell (load-on clamp) reaches it."""
    pts = [(1.0, 125.0, 1e-9), (1.0, 125.0, 10e-9)]
    lo, hi = oprange.reach_job("scl_buf", "tt", pts)["points"]
    assert lo["best"] < VSW, f"scl_buf tt 1 V 125 C 1 nA: {lo['best'] * 1e3:.0f} mV with VBP {lo['vbp']} V"
    assert hi["best"] >= VSW and 0.0 < hi["vbp"] < 1.0, hi
    g = oprange.grid_job("scl_buf", "tt", pts[1:])["points"][0]
    assert g["ok"] and g["vbp"] < 1.0 - 0.2, (f"scl_buf tt 1 V 125 C 10 nA with scl_replica_bias: "
                                              f"{g['min_swing'] * 1e3:.0f} mV, VBP {g['vbp']:.3f} V")
