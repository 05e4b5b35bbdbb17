"""The datasheet across supply and temperature (issue 15 item 4, stscl/characterize/cornersheet.py):
the committed report holds every pair at every point, the step rows and the break-even rows, and
one of its points re-measures within 10 %."""
import re

import pytest

from stscl.characterize import cornersheet
from stscl.tech.oppoint import IREF, TEMP

TEXT = cornersheet.REPORT.read_text() if cornersheet.REPORT.is_file() else ""


def _rows(section: str) -> list[list[str]]:
    part = TEXT.split(f"## {section}", 1)[1].split("\n## ", 1)[0]
    return [[c.strip() for c in ln.strip("|").split("|")] for ln in part.splitlines()
            if ln.startswith("| scl_")]


def test_report_has_every_point():
    assert TEXT, f"{cornersheet.REPORT} missing: `make corners-datasheet`"
    for ours, hd in cornersheet.PAIRS:
        sup = [r for r in _rows("Supply (25 C)") if r[0] == f"{ours} / {hd}"]
        assert [float(r[1]) for r in sup] == list(cornersheet.SUPPLIES)
        tmp = [r for r in _rows("Temperature (1.00 V)") if r[0] == f"{ours} / {hd}"]
        assert [float(r[1]) for r in tmp] == list(cornersheet.TEMPS)
        assert len([r for r in _rows("Supply step") if r[0] == f"{ours} / {hd}"]) == len(cornersheet.SUPPLIES)
        be = [r for r in _rows("Energy per operation") if r[0] == f"{ours} / {hd}"]
        assert len(be) == 4
        for r in be:  # the break-even is a positive rate: the STSCL gate draws more than hd leaks
            assert float(r[6]) > 0, r


def test_one_point_remeasures_within_10pct():
    row = [r for r in _rows("Supply (25 C)") if r[0] == "scl_and2 / and2_1" and float(r[1]) == 0.70][0]
    ours = cornersheet.measure_one(("ours", "scl_and2", 0.70, TEMP, IREF))
    hd = cornersheet.measure_one(("hd", "and2_1", 0.70, TEMP, None))
    assert 1e9 * ours["td_s"] == pytest.approx(float(row[2]), rel=0.10)
    assert 1e9 * hd["td_s"] == pytest.approx(float(row[4]), rel=0.10)


def test_break_even_formula():
    ours = {"istat_a": 10e-9, "vdd": 1.0}
    hd = {"istat_a": 1e-12, "e_cycle_j": 2 * 5e-15}
    # 10 nW of STSCL against 5 fJ per hd transition: 2 M transitions per second
    assert cornersheet.break_even(ours, hd) == pytest.approx((10e-9 - 1e-12) / 5e-15)
    assert re.search(r"break-even", TEXT)
