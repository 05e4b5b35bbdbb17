"""A build fails loudly: every failed check is a line naming the cell, the check
and its report, and a non-zero exit; an unknown cell, a missing tool or kit is
one line and exit status 2 (no traceback)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from stscl import build
import faults  # tests/faults.py: the damage helpers (tests/ is on sys.path: pytest puts the conftest folder there)

from stscl.tech.paths import ROOT


def run(*args, **env):
    e = {k: v for k, v in os.environ.items() if k not in env}
    e.update({k: v for k, v in env.items() if v is not None})
    # timeout: a hang guard, not a budget (each of these runs stops at its first line of checks)
    return subprocess.run([sys.executable, "-m", *args], cwd=ROOT, env=e, capture_output=True, text=True,
                          timeout=120)


def one_line(p, want: str):
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert p.stdout == "" and p.stderr.count("\n") == 1 and "Traceback" not in p.stderr, p.stderr
    assert want in p.stderr, p.stderr


def test_unknown_cell_exits_2_with_one_line():
    one_line(run("stscl.build", "scl_nosuch"), "unknown cell 'scl_nosuch'")


def test_unknown_ring_variant_exits_2_with_one_line():
    one_line(run("stscl.macros.ring", "build", "nosuch"), "unknown ring variant 'nosuch'")


@pytest.mark.parametrize("module", ["stscl.build", "stscl.views.library"])
def test_missing_pdk_root_exits_2_with_one_line(module):
    one_line(run(module, PDK_ROOT=None), "PDK_ROOT is not set")


@pytest.mark.parametrize("module", ["stscl.build", "stscl.views.library"])
def test_missing_tool_exits_2_with_one_line(module, tmp_path):
    (tmp_path / "sky130A").mkdir()
    one_line(run(module, PDK_ROOT=str(tmp_path), PATH="/nonexistent"), "tool 'magic' is not on PATH")


def test_failures_name_cell_check_and_file():
    res = {"name": "scl_x",
           "drc_taps": {"count": 0, "summary": "", "file": "t.log"},
           "drc_array": {"count": 2, "summary": "li.3: 2 (first at 1,1 um)", "file": "b/scl_x_array.log"},
           "klayout_array": {"count": 1, "summary": "li.3: 1", "file": "b/scl_x_array.lyrdb"},
           "lvs": {"match": False, "log": "b/scl_x.lvs.out"}}
    assert build.failures(res) == [
        "scl_x: Magic DRC in the abutment array: 2 errors: li.3: 2 (first at 1,1 um) (b/scl_x_array.log)",
        "scl_x: KLayout DRC on the abutment array: 1 errors: li.3: 1 (b/scl_x_array.lyrdb)",
        "scl_x: LVS: the layout does not match the reference (b/scl_x.lvs.out)"]
    res.update(drc_array={"count": 0}, klayout_array={"count": 0}, lvs={"match": True})
    assert build.failures(res) == []


def test_missing_view_is_a_failure(monkeypatch, tmp_path, capsys):
    """A Magic session that writes no GDS makes the build exit 1 naming the cell, the view and the log."""
    monkeypatch.setattr(build, "BUILD", tmp_path)
    monkeypatch.setattr(build, "need_tools", lambda: None)
    monkeypatch.setattr(build, "pdk_root", lambda: tmp_path)
    monkeypatch.setattr(build, "magic", lambda script, d, name, what: (Path(d) / f"{name}.log").write_text(""))
    assert build.cli(build.main, ["scl_buf"]) == 1
    fails = [l for l in capsys.readouterr().out.splitlines() if l.startswith("FAIL")]
    assert len(fails) == 1 and "scl_buf" in fails[0] and "wrote no scl_buf_lvs.spice" in fails[0], fails
    assert str(tmp_path / "scl_buf.tmp" / "scl_buf_views.log") in fails[0], fails


@pytest.mark.layout
def test_damaged_cell_fails_the_build(monkeypatch, tmp_path, capsys):
    """scl_buf with its A_P pin strip moved 5 nm under li.3: `python -m stscl.build scl_buf`
    exits 1 with lines naming the cell, the rule and the report."""
    real = build.generate
    monkeypatch.setattr(build, "BUILD", tmp_path)
    monkeypatch.setattr(build, "generate", lambda n: faults.cut_spacing(real(n), pin="A_P", by=5))
    assert build.cli(build.main, ["scl_buf"]) == 1
    fails = [l for l in capsys.readouterr().out.splitlines() if l.startswith("FAIL")]
    taps = [l for l in fails if "Magic DRC between taps" in l]
    kl = [l for l in fails if "KLayout DRC on the abutment array" in l]
    assert taps and "FAIL scl_buf:" in taps[0] and "(li.3)" in taps[0], fails
    assert taps[0].endswith(f"({tmp_path / 'scl_buf' / 'scl_buf_taps.log'})"), taps
    assert kl and "li.3" in kl[0] and kl[0].endswith(f"({tmp_path / 'scl_buf' / 'scl_buf_array.lyrdb'})"), kl
    assert (tmp_path / "scl_buf" / "scl_buf_taps.log").is_file()
