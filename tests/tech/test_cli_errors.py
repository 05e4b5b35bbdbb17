"""Every command line tool of the project (each module with ``if __name__ == "__main__":``, and
``python -m stscl.flow``) answers a missing kit (PDK_ROOT unset) and a missing input file with
one ``error:`` line on stderr and exit status 2: no traceback, no other stderr line, only
progress on stdout.  Each run stops at its first check, before any work or any write: the
timeout of every run is a hang guard, not a budget.

:data:`CLI` holds every tool, with the invocation run without the kit and, where the tool takes
an input file, the invocation with a missing one; ``test_every_cli_module_is_listed`` fails
when a tool is added without its cases.  ``{tmp}`` is the test's tmp_path, ``{missing}`` a file
in it that does not exist.
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from stscl import build
from stscl.tech import paths
from stscl.tech.paths import ROOT

CASE = "tests/cases/wake_detect.v"
LIB = "views/lib/stscl__tt_025C_1v00.lib"

# module -> (arguments without the kit, arguments with a missing input file or None: no file argument)
CLI = {
    "stscl.build": ([], None),
    "stscl.characterize.biasdesign": (["report"], None),
    "stscl.characterize.charlib": (["--out", "{tmp}/lib"], None),
    "stscl.characterize.corners": (["--only", "stscl__tt_025C_0v70", "--jobs", "2"], None),
    "stscl.characterize.cornersheet": ([], None),
    "stscl.characterize.design": (["report"], None),
    "stscl.characterize.diode": ([], ["--kit", "{missing}"]),
    "stscl.characterize.drivemeas": ([], None),
    "stscl.characterize.pexcheck": ([], None),
    "stscl.characterize.rangerun": ([], None),
    "stscl.flow": ([], None),
    "stscl.flow.block": ([], None),
    "stscl.flow.orfs": (["wake_detect"], ["wake_detect", "--netlist", "{missing}.v"]),
    "stscl.flow.rtlcheck": ([CASE, "--top", "wake_detect"], ["{missing}.v", "--top", "wake_detect"]),
    "stscl.flow.rtlflow": (["wake_detect", "--rtl", CASE, "--check", "{tmp}/check.json"],
                           ["wake_detect", "--rtl", "{missing}.v", "--check", "{tmp}/check.json"]),
    "stscl.flow.run": ([], None),
    "stscl.flow.sizing": ([CASE, "--top", "wake_detect", "--out", "{tmp}/out"],
                          ["{missing}.v", "--top", "wake_detect", "--out", "{tmp}/out"]),
    "stscl.flow.sta": ([], ["{missing}.v", "sta_block"]),
    "stscl.macros.datasheet": (["measure"], None),
    "stscl.macros.ring": (["build"], None),
    "stscl.synth.equiv": ([CASE, "--top", "wake_detect", "--netlist", "{tmp}/wake_detect.v"],
                          ["{missing}.v", "--top", "wake_detect"]),
    "stscl.testrun": ([], None),
    "stscl.verify.antennalef": ([], ["{missing}.lef"]),
    "stscl.verify.lefcheck": (["views/lef/stscl.lef", "build"], ["{missing}.lef", "build"]),
    "stscl.verify.libcheck": ([LIB, "--only", "scl_buf"], ["{missing}.lib"]),
    "stscl.verify.pinaccess": (["scl_buf"], None),
    "stscl.verify.prereq": (["--no-install"], None),
    "stscl.verify.xorcheck": (["build/scl_buf/scl_buf.gds"], ["{missing}.gds"]),
    "stscl.views.library": ([], None),
    "stscl.views.verilog": (["{tmp}/verilog"], None),
}


def run(args, tmp, drop_kit=False):
    """``python ARGS`` in the project folder, with or without the kit."""
    env = {k: v for k, v in os.environ.items() if not (drop_kit and k == "PDK_ROOT")}
    args = [str(a).format(tmp=tmp, missing=tmp / "nosuch") for a in args]
    # timeout: a hang guard, not a budget (every run here stops at its first check, in seconds)
    return subprocess.run([sys.executable, *args], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL)


def one_error_line(p, want: str = ""):
    assert p.returncode == 2 and p.stderr.count("\n") == 1 and p.stderr.startswith("error:"), \
        (p.returncode, p.stdout[-2000:], p.stderr[-3000:])
    assert "Traceback" not in p.stderr + p.stdout and want in p.stderr, (p.stdout[-2000:], p.stderr)


def test_every_cli_module_is_listed():
    found = {".".join(f.relative_to(ROOT).with_suffix("").parts)
             for f in (ROOT / "stscl").rglob("*.py") if '__name__ == "__main__"' in f.read_text()}
    assert found | {"stscl.flow"} == set(CLI), sorted(found ^ set(CLI))


@pytest.mark.parametrize("module", CLI)
def test_without_the_kit(module, tmp_path):
    one_error_line(run(["-m", module, *CLI[module][0]], tmp_path, drop_kit=True), "PDK_ROOT is not set")


@pytest.mark.parametrize("module", [m for m, (_, missing) in CLI.items() if missing is not None])
def test_missing_input_file(module, tmp_path):
    one_error_line(run(["-m", module, *CLI[module][1]], tmp_path), str(tmp_path / "nosuch"))


def test_sta_truncated_liberty(tmp_path):
    """A Liberty cut short (half of the committed file) or garbled: one line naming it, not a pass."""
    text = (ROOT / LIB).read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:len(text) // 2])
    one_error_line(run(["-m", "stscl.flow.sta", "--lib", cut], tmp_path), str(cut))
    bad = tmp_path / "garbled.lib"
    assert '    cell ("scl_buf") {' in text
    bad.write_text(text.replace('    cell ("scl_buf") {', '    cell ("scl_buf" {', 1))
    one_error_line(run(["-m", "stscl.flow.sta", "--lib", bad], tmp_path), str(bad))


def test_library_missing_gds(tmp_path):
    """``python -m stscl.views.library`` on a build/ (links to the built cells) where one cell has
    no GDS: one line naming the cell and the file, before the abutment array (Magic) runs."""
    b = tmp_path / "build"
    for c in build.LAYOUT_CELLS:
        (b / c).mkdir(parents=True)
        for f in (build.BUILD / c).iterdir():
            if f.is_file() and (c, f.name) != ("scl_mux2", "scl_mux2.gds"):
                (b / c / f.name).symlink_to(f)
    code = (f"import runpy, sys; from pathlib import Path; from stscl import build; build.BUILD = Path({str(b)!r}); "
            "sys.argv = ['library']; runpy.run_module('stscl.views.library', run_name='__main__')")
    one_error_line(run(["-c", code], tmp_path), f"scl_mux2: no GDS {b / 'scl_mux2' / 'scl_mux2.gds'}")
    assert not (b / "library").exists()
