"""The runner of `make test` (stscl/testrun.py): a lane counts only by pytest's closing line."""
import pytest

from stscl import testrun


def test_closing_line_counts_every_kind():
    text = "....F\n==== 12 passed, 1 failed, 2 errors in 3.20s ====\n"
    assert testrun.closing(text) == {"passed": 12, "failed": 1, "error": 2}
    assert testrun.closing("867 passed in 4846.20s (1:20:46)\n") == {"passed": 867}


@pytest.mark.parametrize("text", ["", "....\n", "Traceback (most recent call last):\n  ...\nKilled\n",
                                  "12 passed\n"])
def test_no_closing_line_is_none(text):
    """A lane cut off before pytest's closing line (a crash, a kill, a time-out) has no count."""
    assert testrun.closing(text) is None


def test_every_test_folder_is_in_one_lane():
    folders = sorted(p.relative_to(testrun.paths.ROOT).as_posix()
                     for p in (testrun.paths.ROOT / "tests").iterdir() if p.is_dir() and p.name[0] != "_"
                     and p.name not in ("cases", "fixtures", "patches"))
    lanes = testrun.LANE_A + testrun.LANE_B
    assert sorted(lanes) == folders and len(set(lanes)) == len(lanes)


def test_lanes_of_named_tests_and_a_stray_one():
    assert testrun.lanes_of(["-x", "tests/flow/test_block.py"]) == [
        ("A", ["-q", "-ra", "--durations=25", "-x", "tests/flow/test_block.py"])]
    with pytest.raises(SystemExit, match="not under a lane"):
        testrun.lanes_of(["tests/nosuch/test_x.py"])


def test_background_line_gives_the_rtlcheck_verdicts_figures(tmp_path, monkeypatch):
    """The closing stage line of an ORFS job with make rtlcheck's result: its compared and wrong
    bits, how many output bits never toggled, its time and ngspice's memory (read from the
    job's JSON, each figure where it stands)."""
    import json

    from stscl import testrun
    monkeypatch.setattr(testrun.paths, "BUILD", tmp_path)
    (tmp_path / "orfs").mkdir()
    (tmp_path / "orfs_wake.bg.log").write_text("ran\n")
    res = {"orfs": {"seconds": 12.5, "cells": {"scl_buf": 3}, "route_violations": 0, "klayout_drc": 0},
           "signoff": {"timing": {}},
           "rtlcheck": {"compared": 72, "bad": ["x"], "never": ["wake"], "toggles": {"wake": 0, "count[1]": 4,
                                                                                    "count[0]": 9},
                        "seconds": 151.4, "ngspice_maxrss_mb": 210}}
    (tmp_path / "orfs" / "wake_detect.check.json").write_text(json.dumps(res))
    line = testrun.background_lines()[0]
    assert line.startswith("stage wake_detect RTL through ORFS (background): ORFS 12.5 s, 3 cells, ")
    assert ", rtlcheck 72 bits compared, 1 wrong, 1 of 3 output bits never toggled (151 s, ngspice 210 MB)" in line
