"""The library's own buffer tree (stscl/synth/fanout.py) and the timing verdict of a block
(stscl/flow/blocktiming.py), before layout: the clocked CI design tests/cases/wake_seq.v
(32 flip-flops) keeps every driver inside its load limit and passes OpenSTA at tt and ss; the
same design synthesised without the tree (a deliberate bug, tests/patches/no_fanout_tree.patch,
applied to a copy of the package) fails on slew and capacitance at its clock converter."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from stscl.characterize.liberty import lib_path
from stscl.flow import blocktiming as bt
from stscl.flow.views import FlowError
from stscl.synth import fanout
from stscl.synth import run as synth
from stscl.tech import paths

RTL = paths.CASES / "wake_seq.v"
PATCHES = Path(__file__).resolve().parents[1] / "patches"


@pytest.fixture(scope="module")
def limits():
    return fanout.limits([lib_path("tt"), lib_path("ss")])


@pytest.fixture(scope="module")
def treed(tmp_path_factory):
    d = tmp_path_factory.mktemp("seq")
    rep = synth.synthesise([RTL], "wake_seq", d, log=lambda *a, **k: None)
    return d / "wake_seq.v", rep


def _loads(netlist: Path, lim) -> dict:
    """{driver instance: (load of its X_P rail in pF, limit)} of a synthesised netlist."""
    insts = bt.instances(netlist)
    sinks: dict = {}
    for cell, name, conn in insts:
        for pin, net in conn.items():
            if pin.endswith("_P") and pin not in ("X_P", "Q_P") and cell in lim.caps and pin in lim.caps[cell]:
                sinks.setdefault(net, []).append((cell, pin))
    out = {}
    for cell, name, conn in insts:
        for o in ("X_P", "Q_P"):
            if o in conn and conn[o] in sinks:
                out[name] = (lim.load(sinks[conn[o]]), lim.drive[cell])
    return out


def test_max_fanout_is_the_bias_cluster():
    assert bt.MAX_FANOUT == synth.CLUSTER


def test_limits_from_the_liberty(limits):
    """Target 1500 ns (half the inputs' 3000 ns max_transition); a plain driver's limit is the
    load where its tt/ss transition table reaches it (~30 fF), an SFB x4's its half max_capacitance."""
    assert limits.target_ns == pytest.approx(1500)
    assert 0.02 < limits.drive["scl_buf"] < 0.035 and 0.02 < limits.drive["cmos2scl"] < 0.035
    assert limits.drive["scl_buf_sfb_4"] == pytest.approx(0.05)
    assert limits.caps["scl_dff"]["CLK_P"] > limits.caps["scl_dff"]["D_P"] > 0


def test_groups_cut_at_the_limit():
    runs = fanout._groups(list(range(10)), [1.0] * 10, 3.0)
    assert max(len(r) for r in runs) <= 3 and sum(len(r) for r in runs) == 10
    assert fanout._groups([0, 1, 2], [1.0] * 3, 3.0) == [[0, 1, 2]]  # at the limit: one group
    assert len(fanout._groups([0, 1, 2], [1.0] * 3, 2.999)) == 2  # just past it: two


def test_tree_keeps_every_driver_inside_its_limit(treed, limits):
    netlist, rep = treed
    assert rep["cells"]["scl_dff"] >= 32, rep["cells"]
    clk = [f for f in rep["fanout"] if f["clock"]]
    assert clk and rep["fanout"][0]["clock"], "the clock net is buffered first"
    assert clk[0]["load_pf"] > clk[0]["limit_pf"] and clk[0]["depth"] >= 1, clk
    over = {n: v for n, v in _loads(netlist, limits).items() if v[0] > v[1]}
    assert not over, over


def test_buffered_design_passes_timing_before_layout(treed, tmp_path):
    netlist, _ = treed
    sdc = tmp_path / "c.sdc"
    st = bt.write_sdc(sdc, netlist)
    assert st["clock"] == "clk"
    for corner in ("tt", "ss"):
        r = bt.check(tmp_path, "wake_seq", netlist, sdc, lib_path(corner), corner, None)
        assert bt.failures(r, True) == [], (corner, r["violations"][:3])
        assert r["ff_paths"] and r["setup_ff"] > 0 and r["hold_ff"] > 0, r


def _patched_copy(tmp_path: Path, patch: str) -> Path:
    """A copy of the stscl package with ``patch`` (tests/patches/) applied; never the sources."""
    root = tmp_path / "src"
    shutil.copytree(paths.ROOT / "stscl", root / "stscl", ignore=shutil.ignore_patterns("__pycache__"))
    for d in ("cdl", "views", "platform"):  # the package finds these beside itself (read only)
        (root / d).symlink_to(paths.ROOT / d)
    p = subprocess.run(["git", "apply", "--unsafe-paths", str(PATCHES / patch)], cwd=root, capture_output=True,
                       text=True)
    assert p.returncode == 0, f"{patch} does not apply: {p.stderr}"
    return root


def test_planted_no_tree_fails_on_slew_and_capacitance(tmp_path):
    root = _patched_copy(tmp_path, "no_fanout_tree.patch")
    out = tmp_path / "untreed"
    env = {**os.environ, "PYTHONPATH": str(root)}
    p = subprocess.run([sys.executable, "-c", "import sys, stscl.synth.run as r; "
                        f"sys.exit(r.main(['{RTL}', '--top', 'wake_seq', '--out', '{out}']))"],
                       env=env, capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 0, p.stderr
    rep = json.loads((out / "report.txt").read_text())
    assert rep["fanout"] == [] and rep["netlist"].startswith(str(out)), "the patched copy still built a tree"
    netlist = out / "wake_seq.v"
    sdc = tmp_path / "c.sdc"
    bt.write_sdc(sdc, netlist)
    r = bt.check(tmp_path, "wake_seq", netlist, sdc, lib_path("tt"), "tt", None)
    fails = bt.failures(r, True)
    assert any("max slew at in_clk_0/X_P" in f for f in fails), fails
    assert any("max capacitance at in_clk_0/X_P" in f for f in fails), fails


# ---------------------------------------------------------------------------
# the verdict at its limits, and garbled input

def _res(**kw):
    r = {"corner": "tt", "setup_ff": 10.0, "hold_ff": 10.0, "setup_all": 10.0, "hold_all": 10.0, "skew": 0.0,
         "latency_min": 1.0, "latency_max": 1.0, "ff_paths": 3, "unlinked": 0, "violations": [], "worst": {}}
    r.update(kw)
    return r


@pytest.mark.parametrize("key", ["setup_ff", "hold_ff", "setup_all", "hold_all"])
def test_slack_just_below_zero_fails_just_above_passes(key):
    assert bt.failures(_res(**{key: 0.001}), True) == []
    f = bt.failures(_res(**{key: -0.001}), True)
    assert len(f) == 1 and key.split("_")[0] in f[0], f


def test_no_flip_flop_path_fails_a_sequential_block():
    assert bt.failures(_res(ff_paths=0), True)
    assert bt.failures(_res(ff_paths=0, setup_ff=None, hold_ff=None), False) == []


_REPORT = """SETUP_FF 5.0
HOLD_FF 6.0
SETUP_ALL 5.0
HOLD_ALL 6.0
SKEW 0.5
LATENCY_MIN 100
LATENCY_MAX 100.5
FF_PATHS 4
UNLINKED_COUNT 0
CLOCK_SLEW 1200 g1/CLK_P
STSCL_SLEW 1300 g2/A_P
CHECKS_WORST
max slew

Pin                                   Limit   Slew  Slack
---------------------------------------------------------
a/X_P                                  3000   {s1}  {k1} ({st1})

CHECKS_VIOLATORS
{viol}
CHECKS_END
"""


def test_one_pin_over_the_limit_is_named():
    ok = _REPORT.format(s1="2999.9", k1="0.1", st1="MET", viol="")
    assert bt.failures(bt.parse(ok, "tt"), True) == []
    bad = _REPORT.format(s1="3000.1", k1="-0.1", st1="VIOLATED",
                         viol="max slew\n\nPin  Limit Slew Slack\n----\na/X_P 3000 3000.1 -0.1 (VIOLATED)")
    f = bt.failures(bt.parse(bad, "tt"), True)
    assert f == ["tt: max slew at a/X_P: 3000.1 against the limit 3000"], f


@pytest.mark.parametrize("cut", ["HOLD_FF 6.0\n", "CHECKS_END\n", "CHECKS_VIOLATORS\n", "CLOCK_SLEW 1200 g1/CLK_P\n",
                                 "STSCL_SLEW 1300 g2/A_P\n"])
def test_garbled_report_is_an_error(cut):
    text = _REPORT.format(s1="1", k1="1", st1="MET", viol="").replace(cut, "")
    with pytest.raises(FlowError):
        bt.parse(text, "tt")


def test_unparsed_line_is_an_error():
    text = _REPORT.format(s1="1", k1="1", st1="MET", viol="max slew\nsomething odd")
    with pytest.raises(FlowError, match="unparsed"):
        bt.parse(text, "tt")


# ---------------------------------------------------------------------------
# the SDC against its documented defaults

def test_sdc_of_a_sequential_and_a_combinational_netlist(treed, tmp_path):
    netlist, _ = treed
    st = bt.write_sdc(tmp_path / "s.sdc", netlist)
    text = (tmp_path / "s.sdc").read_text()
    assert st == {"clock": "clk", "period_ns": 20000.0, "input_delay_ns": 10000.0, "output_delay_ns": 0.0,
                  "max_fanout": 16}
    assert "create_clock -name clk -period 20000 [get_ports {clk}]" in text
    assert "set_input_delay 10000 -clock clk [delete_from_list [all_inputs] [get_ports {IREF* clk}]]" in text
    assert "set_output_delay 0 -clock clk [all_outputs]" in text and "set_max_fanout 16 [current_design]" in text
    comb = tmp_path / "comb.v"
    comb.write_text("module c (a, x);\n  input a;\n  output x;\n  cmos2scl in_a_0 (.A(a), .X_P(p), .X_N(n));\n"
                    "  scl2cmos out_x_0 (.A_P(p), .A_N(n), .X(x));\nendmodule\n")
    st = bt.write_sdc(tmp_path / "c.sdc", comb)
    assert st["clock"] is None and "create_clock -name vclk -period 20000\n" in (tmp_path / "c.sdc").read_text()


def test_two_clock_ports_are_an_error_naming_both(tmp_path):
    v = tmp_path / "two.v"
    v.write_text("module t (a, b);\n  input a, b;\n  cmos2scl ca (.A(a), .X_P(ap), .X_N(an));\n"
                 "  cmos2scl cb (.A(b), .X_P(bp), .X_N(bn));\n"
                 "  scl_dff f0 (.CLK_P(ap), .CLK_N(an), .D_P(bp), .D_N(bn), .Q_P(q0), .Q_N(q1));\n"
                 "  scl_dff f1 (.CLK_P(bp), .CLK_N(bn), .D_P(ap), .D_N(an), .Q_P(q2), .Q_N(q3));\nendmodule\n")
    with pytest.raises(FlowError, match="a, b"):
        bt.clock_port(v)
    assert bt.write_sdc(tmp_path / "x.sdc", v, clock="a")["clock"] == "a"  # the user names it
