"""The LEF's antenna areas against the cells' extraction (stscl/verify/antennalef.py): the committed
LEF and the platform's detailed LEF agree for every cell; damaged copies (a figure halved, moved
just past the tolerance, a line removed, a number garbled, an extraction missing) are caught and
named, a figure moved just inside the tolerance is not."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from stscl import build
from stscl.tech import paths
from stscl.verify import antennalef as A

pytestmark = pytest.mark.layout

LEF = paths.LEF_DIR / "stscl.lef"
KIND = {key: kind for kind, key in A.KEYS.items()}  # ANTENNAGATEAREA -> "gate"


@pytest.fixture(scope="module")
def committed(built):
    for c in build.LAYOUT_CELLS:
        built(c)
    return A.check_lef(LEF)


def _edit(text: str, cell: str, pin: str, key: str, value: str | None) -> str:
    """``text`` with ``cell``'s pin ``pin`` line ``key`` given ``value`` (None: the line removed)."""
    m = re.search(rf"^MACRO {cell}\n.*?^  PIN {pin}\n(.*?)^  END {pin}\n", text, re.S | re.M)
    assert m, f"no PIN {pin} in MACRO {cell}"
    line = re.compile(rf"^ *{key} \S+ ;\n", re.M).search(text, m.start(1), m.end(1))
    assert line, f"{cell} {pin}: no {key} line"
    new = "" if value is None else f"    {key} {value} ;\n"
    return text[:line.start()] + new + text[line.end():]


def _lef_value(text: str, cell: str, pin: str, key: str) -> float:
    m = re.search(rf"^MACRO {cell}\n.*?^  PIN {pin}\n.*?^ *{key} (\S+) ;", text, re.S | re.M)
    return float(m[1])


def _damaged(tmp_path: Path, *edit) -> Path:
    out = tmp_path / "damaged.lef"
    out.write_text(_edit(LEF.read_text(), *edit))
    return out


def _cli(*args) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "stscl.verify.antennalef", *map(str, args)],
                          cwd=paths.ROOT, capture_output=True, text=True)


# ---------------------------------------------------------------------------
# the LEFs as built


@pytest.mark.parametrize("name", build.LAYOUT_CELLS)
def test_committed_lef_agrees_with_extraction(committed, name):
    pins = committed.get(name)
    assert pins, f"{name}: no MACRO with signal pins in {LEF}"
    for pin, r in pins.items():
        assert not r.problems, "\n".join(r.problems)
        need = A.REQUIRED[r.direction]
        assert all(r.lef[k] is not None for k in need if r.extracted[k] > 0), (pin, r)
    assert any(r.lef["gate"] is not None for r in pins.values()), f"{name}: no gate figure checked"
    assert any(r.lef["diff"] is not None for r in pins.values()), f"{name}: no diffusion figure checked"


def test_committed_lef_cells_are_the_built_cells(committed):
    assert sorted(committed) == sorted(build.LAYOUT_CELLS)


def test_platform_lef_agrees_with_extraction(committed):
    """build/platform/stscl_cells.lef (Magic's LEF without -hide), written first when missing."""
    from stscl.flow import orfs

    lef = orfs._prepared(log=lambda *_: None) / "stscl_cells.lef"
    res = A.check_lef(lef)
    assert sorted(res) == sorted(build.LAYOUT_CELLS)
    assert not [m for pins in res.values() for r in pins.values() for m in r.problems]


def test_cli_default_lefs_exit_0(committed):
    p = _cli()
    assert p.returncode == 0, p.stdout + p.stderr
    assert f"{LEF}: antenna areas of" in p.stdout


def test_diffusion_counts_the_output_n_well_tap(committed):
    """scl_buf X_P: NMOS drain 0.1302 + PMOS load source 0.2604 (transistor terminals) and the
    load n-well's tap 0.2646 (nsubdiff 0.84 x 0.315 um), which Magic's figure includes."""
    r = committed["scl_buf"]["X_P"]
    assert r.terminal_diff == pytest.approx(0.1302 + 0.2604, abs=1e-9)
    assert r.extracted["diff"] - r.terminal_diff == pytest.approx(0.84 * 0.315, abs=1e-9)
    assert r.lef["diff"] == 0.6552


def test_tolerance_covers_magic_float32_figure(committed):
    """Every committed figure is what Magic's float32 product (0.005 as float, squared, times the
    integer area in 5 nm units) prints with %f, and lies within 2**-22 relative of the exact area."""
    s = np.float32(0.005)
    n = 0
    for pins in committed.values():
        for r in pins.values():
            for k in ("gate", "diff"):
                if r.lef[k] is None:
                    continue
                x = r.extracted[k]
                f32 = float(s * s * np.float32(round(x / 0.005 ** 2)))
                assert "%f" % f32 == "%f" % r.lef[k]
                assert abs(f32 - x) <= A.TOL_REL * x
                n += 1
    assert n > 2 * len(committed)


# ---------------------------------------------------------------------------
# damaged copies


@pytest.mark.parametrize("cell,pin,key", [
    ("scl_buf", "A_P", "ANTENNAGATEAREA"),  # an input's gate
    ("scl_buf", "X_P", "ANTENNADIFFAREA"),  # an output's diffusion (tap included)
    ("scl_dlatch", "Q_N", "ANTENNAGATEAREA"),  # an output's gate, given besides
    ("scl_replica_bias", "IREF", "ANTENNADIFFAREA"),  # an input's diffusion, given besides
])
def test_halved_figure_is_named(committed, tmp_path, cell, pin, key):
    v = _lef_value(LEF.read_text(), cell, pin, key)
    bad = _damaged(tmp_path, cell, pin, key, f"{v / 2:.6f}")
    res = A.check_lef(bad)
    flagged = [(c, p) for c, pins in res.items() for p, r in pins.items() if r.problems]
    assert flagged == [(cell, pin)]
    assert res[cell][pin].lef[KIND[key]] == pytest.approx(v / 2)
    p = _cli(bad)
    assert p.returncode == 1, p.stdout + p.stderr
    lines = p.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{bad}: {cell}: pin {pin}: {key} {v / 2:.6f}"), p.stdout


@pytest.mark.parametrize("cell,pin,key", [
    ("scl_buf", "A_P", "ANTENNAGATEAREA"),  # 0.147: the half decimal dominates
    ("scl_replica_bias", "VBN", "ANTENNAGATEAREA"),  # 14.28: the float32 part counts
    ("scl_replica_bias", "VBP", "ANTENNADIFFAREA"),  # 5.8569, 2.6334 of it n-well taps
])
@pytest.mark.parametrize("shift,rc", [(0.99, 0), (-0.99, 0), (1.01, 1), (-1.01, 1)])
def test_figure_moved_to_the_tolerance_edge(committed, tmp_path, cell, pin, key, shift, rc):
    x = committed[cell][pin].extracted[KIND[key]]
    bad = _damaged(tmp_path, cell, pin, key, f"{x + shift * A.tolerance(x):.10f}")
    assert A.main([str(bad)]) == rc


def test_tolerance_is_half_the_sixth_decimal_plus_float32():
    assert A.tolerance(0.147) == 0.5e-6 + 0.147 * 2.0 ** -22
    assert A.tolerance(14.28) > 0.5e-6 + 3e-6


@pytest.mark.parametrize("cell,pin,key", [
    ("scl_buf", "A_P", "ANTENNAGATEAREA"),
    ("scl_and2", "X_N", "ANTENNADIFFAREA"),
])
def test_removed_line_stops_the_check(committed, tmp_path, cell, pin, key, capsys):
    bad = _damaged(tmp_path, cell, pin, key, None)
    with pytest.raises(A.AntennaError) as e:
        A.check_lef(bad)
    assert len(e.value.errors) == 1, e.value.errors
    assert e.value.errors[0].startswith(f"{bad}: {cell}: pin {pin}: no {key} line")
    assert A.main([str(bad)]) == 2
    assert f"{cell}: pin {pin}: no {key} line" in capsys.readouterr().err


def test_garbled_number_names_the_file(committed, tmp_path):
    bad = _damaged(tmp_path, "scl_mux2", "S_N", "ANTENNAGATEAREA", "0.14y000")
    with pytest.raises(A.AntennaError, match=re.escape(f"{bad}:")) as e:
        A.check_lef(bad)
    assert "0.14y000" in str(e.value)
    p = _cli(bad)
    assert p.returncode == 2, p.stdout + p.stderr
    assert p.stderr.startswith(f"error: {bad}:") and "ANTENNAGATEAREA 0.14y000" in p.stderr


def test_missing_lef_exit_2(tmp_path):
    assert A.main([str(tmp_path / "none.lef")]) == 2


def _build_copy(tmp_path: Path, leave_out: str = "", edit=None) -> Path:
    d = tmp_path / "build"
    for c in build.LAYOUT_CELLS:
        if c != leave_out:
            (d / c).mkdir(parents=True)
            text = (build.BUILD / c / f"{c}.ext").read_text()
            (d / c / f"{c}.ext").write_text(edit(c, text) if edit else text)
    return d


def test_missing_extraction_is_one_error_naming_the_cell(committed, tmp_path, capsys):
    d = _build_copy(tmp_path, leave_out="scl_mux2")
    with pytest.raises(A.AntennaError) as e:
        A.check_lef(LEF, d)
    assert e.value.errors == [f"{LEF}: scl_mux2: no extraction {d}/scl_mux2/scl_mux2.ext (the cell is not built)"]
    assert A.main(["--build", str(d), str(LEF)]) == 2
    out = capsys.readouterr().err.splitlines()
    assert len(out) == 1 and "scl_mux2" in out[0], out


def test_copied_extraction_agrees(committed, tmp_path):
    assert A.main(["--build", str(_build_copy(tmp_path)), str(LEF)]) == 0


def test_extraction_of_another_kit_stops_the_check(committed, tmp_path):
    d = _build_copy(tmp_path, edit=lambda c, t: t.replace("tech sky130A", "tech nokit") if c == "scl_buf" else t)
    with pytest.raises(A.AntennaError) as e:
        A.check_lef(LEF, d)
    assert len(e.value.errors) == 1 and "scl_buf.ext: not a sky130A extraction" in e.value.errors[0]
