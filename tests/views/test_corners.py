"""The committed Liberty corner files of `make corners` (the request's next release, stscl/characterize/corners.py):
each is there, OpenSTA reads it with no warning and times a path, it has the nominal files' slew/load
grid and structure, its header states the corner's swing against 200 mV and 4 n UT (a failing
corner is a row of reports/unmet.md), and one arc of each re-simulates within 10 % of its table."""
import re

import numpy as np
import pytest

from stscl.characterize import charlib, corners, libparse, liberty
from stscl.flow import sta
from stscl.tech import paths
from stscl.tech.oppoint import VSW

POINTS = corners.POINTS
IDS = [p.name for p in POINTS]


@pytest.fixture(scope="module")
def negatives():
    """corners.negative_delays() of every file, read once for the module."""
    return corners.negative_delays()


@pytest.fixture(scope="module")
def negative_power():
    """corners.negative_power() of every file (fJ), read once for the module."""
    return corners.negative_power()


@pytest.fixture(scope="module")
def nominal():
    return libparse.read(liberty.lib_path("tt"))


def _lib(p):
    assert p.path.is_file(), f"{p.path} missing: run `make corners`"
    return p.path.read_text(), libparse.read(p.path)


def test_every_requested_corner_is_listed():
    names = set(IDS)
    for want in ("stscl__tt_025C_0v70", "stscl__tt_025C_1v80", "stscl_1na__tt_025C_0v70", "stscl_1na__tt_025C_1v00",
                 "stscl_1na__tt_025C_1v80", "stscl__tt_n40C_1v00", "stscl__tt_085C_1v00", "stscl__tt_125C_1v00",
                 "stscl__ss_025C_0v70", "stscl__ss_025C_1v80", "stscl__ff_025C_0v70", "stscl__ff_025C_1v00",
                 "stscl__ff_025C_1v80", "stscl__ss_n40C_0v70", "stscl__ff_125C_1v80"):
        assert want in names, f"{want} not in stscl/characterize/corners.py POINTS"


def test_bad_corner_name_is_refused():
    with pytest.raises(KeyError, match="unknown corner"):
        corners.point_named("stscl__xx_025C_1v00")
    assert corners.main(["--only", "stscl__xx_025C_1v00"]) == 2


@pytest.mark.parametrize("p", POINTS, ids=IDS)
def test_corner_file_structure_and_grid(p, nominal, negatives, negative_power):
    text, lib = _lib(p)
    assert lib.args == [p.name]
    assert lib.attrs["time_unit"] == "1ns" and lib.attrs["capacitive_load_unit"] == ["1.0", "pf"]
    oc = lib.one("operating_conditions", lib.attrs["default_operating_conditions"])
    assert float(oc.attrs["voltage"]) == pytest.approx(p.vdd) and float(oc.attrs["temperature"]) == pytest.approx(p.temp)
    assert f"IREF = {p.iref * 1e9:g} nA" in " ".join(text.split()), "header does not state the tail current"
    assert not re.search(r"20\d\d-\d\d-\d\d|\d\d:\d\d:\d\d", text)
    # the same templates (slew and load indices) as the nominal file: STA interpolates between them
    tpl = {g.args[0]: (g.attrs["index_1"], g.attrs["index_2"]) for g in lib.find("lu_table_template")}
    ref = {g.args[0]: (g.attrs["index_1"], g.attrs["index_2"]) for g in nominal.find("lu_table_template")}
    assert tpl == ref
    s = corners.summary_of(p.path)
    failing = {n for n, _ in s["fails"]}
    for cell in nominal.find("cell"):
        n = cell.args[0]
        assert lib.find("cell", n) or n in failing, f"{p.name}: {n} neither characterised nor named failing"
    # target: every delay > 0; until then none below the unmet row's recorded minimum
    m = re.search(r"corner delay min ([0-9.]+) ns below 0", (paths.REPORTS / "unmet.md").read_text())
    bound = float(m.group(1)) if m else 0.0
    for e in negatives:
        if e[0] == p.path.name:
            assert m and e[-1] >= -bound, f"{e}: delay <= 0 and no (or a smaller) reports/unmet.md row"
    # the same for internal power (target >= 0)
    m = re.search(r"corner internal power min ([0-9.]+) fJ below 0", (paths.REPORTS / "unmet.md").read_text())
    bound = float(m.group(1)) if m else 0.0
    for e in negative_power:
        if e[0] == p.path.name:
            assert m and e[-1] >= -bound, f"{e}: internal power < 0 and no (or a smaller) reports/unmet.md row"


@pytest.mark.parametrize("p", POINTS, ids=IDS)
def test_corner_swing_stated_and_failures_listed(p):
    """The header's corner summary: >= 200 mV and > 4 n UT (n at this corner and temperature), or
    the corner is a row of reports/unmet.md with its figure."""
    s = corners.summary_of(p.path)
    assert s and "swing_mv" in s, f"{p.path}: no corner summary line in the header"
    assert 1.0 < s["n"] < 2.0 and 80 < s["4nut_mv"] < 250, s
    ok = s["swing_mv"] >= 1e3 * VSW and s["swing_mv"] > s["4nut_mv"] and not s["fails"]
    assert ok == s["pass"], s
    if not ok:
        unmet = (paths.REPORTS / "unmet.md").read_text()
        assert f"| Liberty corner {p.name} |" in unmet, f"{p.name} fails ({s}) and has no row in reports/unmet.md"


@pytest.mark.parametrize("p", POINTS, ids=IDS)
def test_opensta_reads_every_corner_file(p):
    """OpenSTA reads the file with no warning and times the sta block's path (every cell of the block
    present) -- a file without one of the block's cells is a failing corner (previous test)."""
    text, lib = _lib(p)
    block = set(re.findall(r"^\s*(scl_\w+|cmos2scl|scl2cmos)\s", (paths.CASES / "sta_block.v").read_text(), re.M))
    missing = [n for n in block if not lib.find("cell", n)]
    if missing:
        assert all(n in {m for m, _ in corners.summary_of(p.path)["fails"]} for n in missing), missing
        assert f"| Liberty corner {p.name} |" in (paths.REPORTS / "unmet.md").read_text()
        return
    r = sta.run(p.corner, lib=p.path)
    assert not r.warnings, r.warnings
    assert r.arrival > 0


def test_corners_report_is_current():
    assert (paths.REPORTS / "corners.md").read_text() == corners.report(), "reports/corners.md: `make corners-report`"


@pytest.mark.slow
@pytest.mark.parametrize("p", POINTS, ids=IDS)
def test_one_arc_per_corner_file_within_10pct(p):
    """One arc of each committed corner file (scl_buf A -- or the first cell of
    corners.SPOT_CELLS the file holds --, both edges, every sensitising state, at the reference
    slew and load) re-simulated on the extracted cell."""
    _, lib = _lib(p)
    cell = corners.spot_cell(lib)
    r = charlib.resimulate_arcs(corners=(p.corner,), workers=1, vdd=p.vdd, iref=p.iref, temp=p.temp, cells=(cell,))
    assert r[p.corner], "nothing re-simulated"
    bad = charlib.compare_arcs(lib, r[p.corner])
    # target: within 10 %; a file named in the unmet row stays within the deviation it records
    m = re.search(rf"one arc of {p.name} re-simulates ([0-9.]+) % off", (paths.REPORTS / "unmet.md").read_text())
    for b in bad:
        dev = abs(float(re.search(r"\(([-+0-9.]+) %\)", b).group(1)))
        assert m and dev <= float(m.group(1)), f"{b} (and no reports/unmet.md row records it)"
    assert np.isfinite([e["delay_ns"] for e in r[p.corner]]).all()
