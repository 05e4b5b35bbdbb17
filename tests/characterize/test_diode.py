"""The antenna-diode bench (stscl/characterize/diode.py, reports/antenna_diode.md): the committed
report's figures re-measure, the capacitance at 1.8 V against the kit Liberty's DIODE pin, leakage
rising with temperature and with V, and a missing kit named in one line.

Tolerances: the report prints 5 significant digits of a deterministic bench (no random numbers),
so a fresh run must give each figure within REL = 2 % of it (a factor of 2 or a sign is far
outside); the kit model's small-signal capacitance at 1.8 V is half the kit Liberty's 0.878 fF
(0.495 x when written), held within LIB_RATIO = 0.50 +- 10 %."""
import os
import re
import subprocess
import sys

import pytest

from stscl.characterize import diode
from stscl.tech import paths

REL = 0.02  # fresh run against the committed report (relative only: abs=0, the currents are fA)
LIB_RATIO = (0.45, 0.55)  # C(1.8 V) of the kit model / the kit Liberty's DIODE capacitance
LIB_CAP = 0.878e-15  # F, the kit Liberty's DIODE capacitance (sky130_fd_sc_hd__tt_025C_1v80.lib)
NUM = r"[-+]?\d+\.?\d*(?:e[-+]?\d+)?"


@pytest.fixture(scope="module")
def fresh():
    return diode.measure()


def _section(title: str) -> str:
    text = diode.REPORT.read_text()
    assert f"## {title}" in text, f"{diode.REPORT}: no section '{title}': `{diode.COMMAND}`"
    return text.split(f"## {title}", 1)[1].split("\n## ", 1)[0]


def _rows(title: str, first: str) -> list[list[str]]:
    return [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in _section(title).splitlines()
            if re.match(rf"^\| ({first}) \|", ln)]


def test_report_leakage_matches_fresh_run(fresh):
    rows = _rows("Reverse leakage", "|".join(diode.LEAK_CORNERS))
    assert len(rows) == len(diode.LEAK_CORNERS) * len(diode.LEAK_TEMPS)
    for r in rows:
        got = fresh["leak"][(r[0], float(r[1]))]
        for v, cell in zip(diode.LEAK_VOLTS, r[2:], strict=True):
            assert float(cell) > 0 and got[v] > 0, (r, v)  # current drawn from the rail
            assert got[v] == pytest.approx(float(cell), rel=REL, abs=0), (r[0], r[1], v)


def test_report_capacitance_matches_fresh_run(fresh):
    rows = _rows("Capacitance", NUM)
    assert [float(r[0]) for r in rows] == list(diode.CAP_VOLTS)
    for r in rows:
        assert fresh["cap"][float(r[0])] == pytest.approx(float(r[1]), rel=REL, abs=0), r
        assert 1e15 * fresh["cap"][float(r[0])] == pytest.approx(float(r[2]), rel=REL, abs=0), r


def test_report_as_written_figures_match_fresh_run(fresh):
    rows = _rows("Geometry", NUM)
    assert [float(r[0]) for r in rows] == list(fresh["verbatim"])
    for r in rows:
        i, c = fresh["verbatim"][float(r[0])]
        assert (i, c) == (pytest.approx(float(r[1]), rel=REL, abs=0), pytest.approx(float(r[2]), rel=REL, abs=0)), r
        # the kit's line as written: a junction 1e12 too big (mA, hundreds of uF) on this ngspice
        assert i > 1e-4 and c > 1e-4, r


def test_geometry_in_model_units(fresh):
    g = fresh["geometry"]
    assert (g["area_written"], g["perim_written"]) == (4.347e11, 2.64e6)
    assert g["area_um2"] == pytest.approx(0.4347) and g["perim_um"] == pytest.approx(2.64)


def test_cut_down_models_equal_whole_section(fresh):
    cut, full = fresh["full"]["cut"], fresh["full"]["full"]
    assert cut == pytest.approx(full, rel=1e-9, abs=0)


def test_cap_at_1v8_against_kit_liberty(fresh):
    lib = fresh["liberty"]
    assert lib["capacitance"] == pytest.approx(LIB_CAP, rel=1e-6, abs=0)
    ratio = fresh["cap"][1.80] / lib["capacitance"]
    assert LIB_RATIO[0] <= ratio <= LIB_RATIO[1], ratio


def test_capacitance_falls_with_reverse_bias(fresh):
    c = [fresh["cap"][v] for v in diode.CAP_VOLTS]
    assert all(a > b > 0 for a, b in zip(c, c[1:])), c


def test_leakage_rises_with_temperature_and_voltage(fresh):
    for corner in diode.LEAK_CORNERS:
        for t in diode.LEAK_TEMPS:
            i = [fresh["leak"][(corner, t)][v] for v in diode.LEAK_VOLTS]
            assert all(0 < a < b for a, b in zip(i, i[1:])), (corner, t, i)
        for v in diode.LEAK_VOLTS:
            i = [fresh["leak"][(corner, t)][v] for t in diode.LEAK_TEMPS]
            assert all(0 < a < b for a, b in zip(i, i[1:])), (corner, v, i)


def test_missing_kit_fails_naming_it():
    with pytest.raises(paths.KitError) as e:
        diode.measure(kit="nokit")
    msg = str(e.value)
    assert "nokit" in msg and "\n" not in msg and "diode model file" in msg, msg
    p = subprocess.run([sys.executable, "-m", "stscl.characterize.diode", "--kit", "nokit"], cwd=paths.ROOT,
                       env=dict(os.environ), capture_output=True, text=True)
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert p.stdout == "" and p.stderr.count("\n") == 1 and "Traceback" not in p.stderr, p.stderr
    assert p.stderr.startswith("error: kit 'nokit': diode model file ") and "/nokit/" in p.stderr, p.stderr
