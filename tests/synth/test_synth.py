"""RTL synthesis onto the library (stscl/synth): the synthesis view of the Liberty,
yosys/ABC mapping, the dual-rail netlist, its equivalence with the RTL by simulation
with the library's Verilog models, and one clear line for bad RTL."""
import re
import subprocess
import sys

import pytest

from stscl.cells import celltable
from stscl.characterize import libparse
from stscl.characterize.liberty import lib_path
from stscl.synth import dualrail, equiv, libview, run
from stscl.tech import paths

CASES = paths.ROOT / "tests" / "cases"


def test_synthesis_view_has_p_rails_only(tmp_path):
    out = tmp_path / "s.lib"
    view = libview.synth_liberty(lib_path("tt"), out)
    lib = libparse.read(out)
    names = [c.args[0] for c in lib.find("cell")]
    assert libview.SWAP in names and set(view["cells"]) <= set(names)
    assert all(not celltable.CELLS[n].sfb for n in view["cells"] if n in celltable.CELLS)
    for c in lib.find("cell"):
        pins = [p.args[0] for p in c.find("pin")]
        assert not [p for p in pins if p.endswith(("_P", "_N")) or p in ("VBN", "VBP", "IREF")], (c.args, pins)
        assert not c.find("pg_pin"), c.args
    swap = lib.one("cell", libview.SWAP)
    assert float(swap.attrs["area"]) == 0 and swap.one("pin", "X").attrs["function"] == "!A"
    # yosys reads it without a warning
    p = subprocess.run(["yosys", "-p", f"read_liberty -lib {out}"], capture_output=True, text=True)
    assert p.returncode == 0 and "Warning" not in p.stdout, p.stdout[-2000:]


@pytest.fixture(scope="module")
def alu(tmp_path_factory):
    d = tmp_path_factory.mktemp("alu")
    rep = run.synthesise([CASES / "synth_alu.v"], "synth_alu", d, log=lambda *a: None)
    return d, rep


def test_synthesised_netlist_keeps_ports_and_uses_library_cells(alu):
    d, rep = alu
    text = (d / "synth_alu.v").read_text()
    assert re.search(r"^module synth_alu \(", text, re.M)
    for decl in ("input [3:0] a;", "input [3:0] b;", "input sub;", "input [1:0] sel;", "output [4:0] sum;",
                 "output eq;", "output gt;", "output y;", "output par;"):
        assert f"  {decl}" in text, decl
    extra = set(re.findall(r"^  input (\w+);", text, re.M)) - {"a", "b", "sub", "sel"}
    assert extra and all(re.fullmatch(r"IREF(_\d+)?", p) for p in extra), extra  # only bias references
    known = set(celltable.CELLS) | set(celltable.CIRCUITS)
    used = set(re.findall(r"^  (\w+) \w+ \(", text, re.M))
    assert used <= known, used - known
    assert libview.SWAP not in text
    assert rep["bias_cells"] == len(extra)
    # every cell input that takes a bias net has one of a bias cell's nets
    assert not re.search(r"\.VB[NP]\(\)", text)
    assert rep["cells"]["cmos2scl"] == 11 and rep["cells"]["scl2cmos"] == 9  # one per port bit


def test_synthesised_netlist_equals_rtl_on_random_vectors(alu):
    d, _ = alu
    r = equiv.check([CASES / "synth_alu.v"], "synth_alu", d / "synth_alu.v", n=3000, seed=3)
    assert r["mismatches"] == 0 and r["checked"] == 3000, r["first"]


def test_equivalence_check_catches_a_swapped_rail(alu, tmp_path):
    """Damage: one gate's input rails exchanged in a copy of the netlist: the simulation must differ."""
    d, _ = alu
    text = (d / "synth_alu.v").read_text()
    m = re.search(r"(scl_and2 \w+ \(\.A_P\()(\w+)(\), \.A_N\()(\w+)\)", text)
    bad = text[:m.start()] + m.group(1) + m.group(4) + m.group(3) + m.group(2) + ")" + text[m.end():]
    (tmp_path / "synth_alu.v").write_text(bad)
    assert equiv.check([CASES / "synth_alu.v"], "synth_alu", tmp_path / "synth_alu.v", n=500)["mismatches"] > 0
    # a rail wired to both pins of a pair (A_P = A_N) gives x, also caught
    both = text[:m.start()] + m.group(1) + m.group(2) + m.group(3) + m.group(2) + ")" + text[m.end():]
    (tmp_path / "synth_alu.v").write_text(both)
    assert equiv.check([CASES / "synth_alu.v"], "synth_alu", tmp_path / "synth_alu.v", n=500)["mismatches"] > 0


def _cli(*args):
    p = subprocess.run([sys.executable, "-m", "stscl.synth", *map(str, args)], capture_output=True, text=True,
                       cwd=paths.ROOT)
    return p.returncode, p.stdout, p.stderr


@pytest.mark.parametrize("case, pattern", [
    ("synth_bad_syntax", r"^error: tests/cases/synth_bad_syntax\.v:5: syntax error"),
    ("synth_bad_latch", r"^error: tests/cases/synth_bad_latch\.v:3: latch inferred for q "),
    ("synth_bad_async", r"^error: tests/cases/synth_bad_async\.v: FF \S+ \(type \$_DFF_PP0_\) cannot be legalized: "
                        r"dffs with async set or reset are not supported \(scl_dffr resets synchronously"),
])
def test_bad_rtl_is_one_clear_line(tmp_path, case, pattern):
    target = tmp_path / case / f"{case}.v"
    target.parent.mkdir()
    target.write_text("// a good netlist from before\n")
    rc, out, err = _cli(f"tests/cases/{case}.v", "--top", case, "--out", target.parent)
    assert rc == 1
    lines = err.strip().splitlines()
    assert len(lines) == 1 and re.match(pattern, lines[0]), err
    assert target.read_text() == "// a good netlist from before\n"  # nothing half-written


def test_cli_writes_build_synth(tmp_path):
    rc, out, err = _cli(CASES / "synth_alu.v", "--top", "synth_alu", "--out", tmp_path)
    assert rc == 0, err
    assert (tmp_path / "synth_alu.v").is_file() and "synth_alu.v: " in out


def test_constants_use_the_tie_cell(tmp_path):
    run.synthesise([CASES / "synth_bad_const.v"], "synth_bad_const", tmp_path, log=lambda *a: None)
    assert "scl_tie " in (tmp_path / "synth_bad_const.v").read_text()
    r = equiv.check([CASES / "synth_bad_const.v"], "synth_bad_const", tmp_path / "synth_bad_const.v", n=50)
    assert r["mismatches"] == 0, r["first"]


def test_sequential_rtl_maps_onto_flip_flops(tmp_path):
    assert libview.synth_liberty(lib_path("tt"), tmp_path / "s.lib")["sequential"], "no ff group in the Liberty"
    rep = run.synthesise([CASES / "synth_dff.v"], "synth_dff", tmp_path, log=lambda *a: None)
    assert rep["sequential_cells"]
    r = equiv.check([CASES / "synth_dff.v"], "synth_dff", tmp_path / "synth_dff.v", n=400, clock="clk")
    assert r["mismatches"] == 0 and r["checked"] > 350, r


def test_wake_detector_rtl(tmp_path):
    """The wake-up detector RTL, synthesised and equal to its RTL on make synth-check's default
    vectors (clocked, clr asserted in the first vector and then rarely), every output bit toggled."""
    run.synthesise([CASES / "wake_detect.v"], "wake_detect", tmp_path, log=lambda *a: None)
    r = equiv.check([CASES / "wake_detect.v"], "wake_detect", tmp_path / "wake_detect.v", clock="clk")
    assert r["mismatches"] == 0 and r["checked"] > 1900, r
    assert r["never"] == [] and equiv.verdict("wake_detect", r)[1] == 0, r["toggles"]  # every output bit toggled


def test_latch_check_counts_latches_left_after_optimisation(tmp_path):
    """Yosys's proc reports a latch for `spare` (tests/cases/synth_dead_latch.v), which nothing
    reads: the optimisation removes it and the RTL synthesises.  A latch the design keeps
    (synth_bad_latch.v) stops synthesis, and with --allow-latch (make synth ALLOW_LATCH=1) it is
    mapped onto scl_dlatch."""
    rc, out, err = _cli(CASES / "synth_dead_latch.v", "--top", "synth_dead_latch", "--out", tmp_path / "dead")
    assert rc == 0, err
    assert "Latch inferred for signal" in (tmp_path / "dead" / "yosys.log").read_text()  # proc saw one
    assert "scl_dlatch" not in (tmp_path / "dead" / "synth_dead_latch.v").read_text()
    rc, out, err = _cli(CASES / "synth_bad_latch.v", "--top", "synth_bad_latch", "--out", tmp_path / "bad")
    assert rc == 1 and "1 latch(es) left after optimisation" in err, err
    rc, out, err = _cli(CASES / "synth_bad_latch.v", "--top", "synth_bad_latch", "--out", tmp_path / "ok",
                        "--allow-latch")
    assert rc == 0, err
    assert len(re.findall(r"^\s*scl_dlatch ", (tmp_path / "ok" / "synth_bad_latch.v").read_text(), re.M)) == 1


def test_make_synth_passes_allow_latch():
    """`make synth ALLOW_LATCH=1` gives the CLI --allow-latch (mk/synth.mk)."""
    p = subprocess.run(["make", "-n", "synth", "RTL=x.v", "TOP=x", "ALLOW_LATCH=1"], capture_output=True, text=True,
                       cwd=paths.ROOT)
    assert p.returncode == 0 and "--allow-latch" in p.stdout, p.stdout + p.stderr
    p = subprocess.run(["make", "-n", "synth", "RTL=x.v", "TOP=x"], capture_output=True, text=True, cwd=paths.ROOT)
    assert p.returncode == 0 and "--allow-latch" not in p.stdout, p.stdout + p.stderr
