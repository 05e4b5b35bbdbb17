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
    one_line(run(module, PATH="/nonexistent"), "tool 'magic' is not on PATH")


@pytest.mark.parametrize("module", ["stscl.build", "stscl.views.library"])
def test_empty_kit_exits_2_with_one_line_before_any_work(module, tmp_path):
    """$PDK_ROOT/sky130A empty: one line naming the first kit file missing, nothing built."""
    (tmp_path / "sky130A").mkdir()
    p = run(module, PDK_ROOT=str(tmp_path), PATH="/nonexistent")
    one_line(p, f"sky130A has no {build.KIT_FILES[0]}")


def test_kit_missing_one_file_keeps_the_good_build(monkeypatch, tmp_path, capsys):
    """A kit whose KLayout deck is missing (every other file there): one line naming the deck,
    exit 2, and the last good build/<cell> untouched, no <cell>.tmp or .failed left."""
    import os
    kit = tmp_path / "kit"
    real = Path(os.environ["PDK_ROOT"]) / "sky130A"
    for rel in build.KIT_FILES:
        if "klayout" not in rel:
            (kit / "sky130A" / rel).parent.mkdir(parents=True, exist_ok=True)
            (kit / "sky130A" / rel).symlink_to(real / rel)
    good = tmp_path / "b" / "scl_buf"
    good.mkdir(parents=True)
    (good / "scl_buf.gds").write_text("good")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(build, "BUILD", tmp_path / "b")
    assert build.cli(build.main, ["scl_buf"]) == 2
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1 and "libs.tech/klayout/drc/sky130A_mr.drc" in err, err
    assert [p.name for p in (tmp_path / "b").iterdir()] == ["scl_buf"] and (good / "scl_buf.gds").read_text() == "good"


# deliberate test bugs in the rule table (tests/patches/rule_*.patch), each applied to a copy of the
# package: a tool that reads the table stops with one error line naming the rule, before any work
@pytest.mark.parametrize("patch,rule,said", [("rule_negative", "li.3", "bad value -170"),
                                             ("rule_string", "met1.2", "bad value '0.14'"),
                                             ("rule_missing", "row.h", "no rule named 'row.h'")])
def test_broken_rule_table_is_one_error_line(tmp_path, patch, rule, said):
    import shutil
    shutil.copytree(ROOT / "stscl", tmp_path / "stscl", ignore=shutil.ignore_patterns("__pycache__"))
    for d in ("cdl",):
        (tmp_path / d).symlink_to(ROOT / d)
    p = subprocess.run(["git", "apply", str(ROOT / "tests" / "patches" / f"{patch}.patch")], cwd=tmp_path,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    e = {**os.environ, "PYTHONPATH": str(tmp_path)}
    for module in ("stscl.build", "stscl.views.library"):
        q = subprocess.run([sys.executable, "-m", module, "scl_buf"] if module == "stscl.build" else
                           [sys.executable, "-m", module], cwd=tmp_path, env=e, capture_output=True, text=True,
                           timeout=120)  # a hang guard, not a budget
        one_line(q, said)
        assert f"'{rule}'" in q.stderr and q.stderr.startswith("error: rule table"), q.stderr
    assert not (tmp_path / "build").exists(), "work was done before the table was read"
    # the same copy without the patch reads its table (the test's own control)
    shutil.rmtree(tmp_path / "stscl")
    shutil.copytree(ROOT / "stscl", tmp_path / "stscl", ignore=shutil.ignore_patterns("__pycache__"))
    q = subprocess.run([sys.executable, "-c", "import stscl.build, stscl.views.library"], cwd=tmp_path, env=e,
                       capture_output=True, text=True, timeout=120)
    assert q.returncode == 0 and q.stderr == "", q.stderr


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
    assert str(tmp_path / "scl_buf.failed" / "scl_buf_views.log") in fails[0], fails
    assert (tmp_path / "scl_buf.failed" / "scl_buf_views.log").is_file()


@pytest.mark.layout
def test_damaged_cell_fails_the_build(monkeypatch, tmp_path, capsys):
    """scl_buf with its A_P pin strip moved 5 nm under li.3: `python -m stscl.build scl_buf`
    exits 1 with lines naming the cell, the rule, the instances and the report, which is in
    build/scl_buf.failed; the last good build/scl_buf stays as it was."""
    real = build.generate
    monkeypatch.setattr(build, "BUILD", tmp_path)
    monkeypatch.setattr(build, "generate", lambda n: faults.cut_spacing(real(n), pin="A_P", by=5))
    good = tmp_path / "scl_buf"
    good.mkdir()
    (good / "result.json").write_text('{"name": "scl_buf"}')
    assert build.cli(build.main, ["scl_buf"]) == 1
    out = capsys.readouterr().out
    fails = [l for l in out.splitlines() if l.startswith("FAIL")]
    taps = [l for l in fails if "Magic DRC between taps" in l]
    kl = [l for l in fails if "KLayout DRC on the abutment array" in l]
    failed = tmp_path / "scl_buf.failed"
    assert taps and "FAIL scl_buf:" in taps[0] and "(li.3)" in taps[0], fails
    assert "in scl_buf at (0.460, 0.000) R0: " in taps[0], taps
    assert taps[0].endswith(f"({failed / 'scl_buf_taps.log'})"), taps
    assert kl and "li.3" in kl[0] and kl[0].endswith(f"({failed / 'scl_buf_array.lyrdb'})"), kl
    assert (failed / "scl_buf_taps.log").is_file()
    assert [p.name for p in good.iterdir()] == ["result.json"] and "the last good" in out, out


@pytest.mark.layout
def test_unknown_layer_in_the_layout_fails_the_build(monkeypatch, tmp_path, capsys):
    """A shape on a layer the kit's Magic tech does not know (nokitlayer): Magic reads the .mag,
    prints a warning and would go on without it; the build fails with one line naming the cell
    and the .mag file, and keeps the last good folder."""
    from stscl.layout.geom import Rect
    real = build.generate

    def damaged(n):
        c = real(n)
        c.shapes.append(("nokitlayer", Rect(0, 0, 100, 100)))
        return c

    monkeypatch.setattr(build, "BUILD", tmp_path)
    monkeypatch.setattr(build, "generate", damaged)
    assert build.cli(build.main, ["scl_buf"]) == 1
    fails = [l for l in capsys.readouterr().out.splitlines() if l.startswith("FAIL")]
    assert len(fails) == 1, fails
    assert fails[0].startswith("FAIL scl_buf: ") and 'Unrecognized layer (type) name "nokitlayer"' in fails[0], fails
    assert str(tmp_path / "scl_buf.failed" / "scl_buf.mag") in fails[0], fails
    assert not (tmp_path / "scl_buf").exists()
