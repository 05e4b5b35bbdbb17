"""Bad input to `make orfs` (stscl/flow/orfs.py) loses nothing and gives one line: every argument
is checked before build/orfs/<TOP>/ is touched, a netlist that the last `make synth` did not
finish (or that is older than its RTL) is refused, the result goes into files with one verdict
line on the terminal, and synthesis writes its files readable by all and records its state.
No ORFS run: every check here happens before ORFS starts (the ORFS call itself is replaced
where a good input must get past the checks)."""
import ast
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from stscl.flow import orfs, sizing
from stscl.flow.views import FlowError
from stscl.synth import run as synth
from stscl.tech import paths

TOP = "badinput_probe"  # a TOP name only these tests use
SYNTH = paths.BUILD / "synth" / TOP
RUN = paths.BUILD / "orfs" / TOP
NETLIST = SYNTH / f"{TOP}.v"
MARKER = RUN / "results" / "marker.txt"
MARKER_TEXT = "the previous routed block of badinput_probe\n"
CASES = paths.ROOT / "tests" / "cases"


def _tree(d: Path) -> dict:
    """{relative path: bytes} of every file under d."""
    return {str(f.relative_to(d)): f.read_bytes() for f in sorted(d.rglob("*")) if f.is_file()}


@pytest.fixture
def probe(tmp_path, monkeypatch):
    """build/synth/badinput_probe/ (a small netlist of library cells, tests/cases/sta_block.v
    renamed, with a status.json saying ok and an RTL file older than it), a previous run in
    build/orfs/badinput_probe/ with a marker, and a FLOW_HOME that only has to exist (nothing of
    ORFS runs).  Removed afterwards."""
    for d in (SYNTH, RUN):
        shutil.rmtree(d, ignore_errors=True)
    SYNTH.mkdir(parents=True)
    rtl = tmp_path / "probe_rtl.v"
    rtl.write_text(f"module {TOP}(input a, output y); assign y = a; endmodule\n")
    NETLIST.write_text((CASES / "sta_block.v").read_text().replace("module sta_block", f"module {TOP}"))
    synth.write_status(SYNTH, TOP, [rtl], "ok")
    os.utime(rtl, (1_600_000_000, 1_600_000_000))  # the RTL older than the netlist
    MARKER.parent.mkdir(parents=True)
    MARKER.write_text(MARKER_TEXT)
    (RUN / "config.mk").write_text("# the previous run's config\n")
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "Makefile").write_text("finish place:\n\t@echo this is no ORFS >&2; exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(flow))
    before = _tree(RUN)
    yield SimpleNamespace(rtl=rtl, flow=flow, tmp=tmp_path, before=before,
                          env={**os.environ, "FLOW_HOME": str(flow)})
    for d in (SYNTH, RUN):
        shutil.rmtree(d, ignore_errors=True)


def _orfs(p, *args, env=None):
    r = subprocess.run([sys.executable, "-m", "stscl.flow.orfs", TOP, *map(str, args)], capture_output=True,
                       text=True, cwd=paths.ROOT, env=env or p.env, timeout=300)
    return r.returncode, r.stdout, r.stderr


def _refused(p, rc, err, *words, status=1):
    """One `error:` line naming the problem (each of ``words``), no traceback, the previous run
    byte for byte as it was."""
    assert rc == status, (rc, err)
    errors = [ln for ln in err.splitlines() if ln.startswith("error:")]
    assert len(errors) == 1, err
    assert "Traceback" not in err, err
    for w in words:
        assert w in errors[0], (w, errors[0])
    assert MARKER.read_text() == MARKER_TEXT
    assert _tree(RUN) == p.before, "the previous run changed"
    return errors[0]


def _passes(**kw):
    """The same checks in-process: a good argument gets past them (returns the netlist)."""
    return orfs.check_args(TOP, **kw)


# ---------------------------------------------------------------------------
# the SDC

def test_missing_sdc_refused_previous_run_kept(probe):
    rc, out, err = _orfs(probe, "--sdc", "/nonexistent.sdc")
    line = _refused(probe, rc, err, f"error: {TOP}:", "SDC", "/nonexistent.sdc", "no such file", status=2)
    assert line.startswith(f"error: {TOP}: ")
    sdc = probe.tmp / "good.sdc"
    sdc.write_text("create_clock -name vclk -period 100\n")
    assert _passes(sdc=sdc) == NETLIST


def test_make_orfs_missing_sdc_one_line_and_fails():
    """Through make (the FLOW_HOME of the session, which `make`'s tool check wants real): the
    same one line, make fails, the previous run kept."""
    for d in (SYNTH, RUN):
        shutil.rmtree(d, ignore_errors=True)
    try:
        SYNTH.mkdir(parents=True)
        NETLIST.write_text((CASES / "sta_block.v").read_text().replace("module sta_block", f"module {TOP}"))
        MARKER.parent.mkdir(parents=True)
        MARKER.write_text(MARKER_TEXT)
        before = _tree(RUN)
        r = subprocess.run(["make", "-C", str(paths.ROOT), "orfs", f"TOP={TOP}", "SDC=/nonexistent.sdc"],
                           capture_output=True, text=True, timeout=300)
        assert r.returncode != 0, r.stdout + r.stderr
        _refused(SimpleNamespace(before=before), 1, r.stderr, "SDC /nonexistent.sdc: no such file")
        # the usage line when TOP is missing, exit status 2
        r = subprocess.run(["make", "-C", str(paths.ROOT), "orfs"], capture_output=True, text=True, timeout=300)
        assert r.returncode == 2 and "usage: make orfs TOP=<module>" in r.stderr, r.stderr
        # the make variables reach the CLI as given (UTIL=0 too, which the CLI then refuses)
        r = subprocess.run(["make", "-n", "-C", str(paths.ROOT), "orfs", f"TOP={TOP}", "UTIL=0", "PERIOD=5",
                            "CLOCK=a_p", "SDC=x.sdc", "SIGNOFF=1"], capture_output=True, text=True, timeout=300)
        assert re.search(rf"stscl\.flow\.orfs {TOP} --sdc x\.sdc --util 0 +\\?\s*--clock a_p --period 5 --signoff",
                         r.stdout), r.stdout
    finally:
        for d in (SYNTH, RUN):
            shutil.rmtree(d, ignore_errors=True)


@pytest.mark.parametrize("body", ["", "\n  \n"])
def test_empty_sdc_refused(probe, body):
    sdc = probe.tmp / "empty.sdc"
    sdc.write_text(body)
    rc, out, err = _orfs(probe, "--sdc", sdc)
    _refused(probe, rc, err, "SDC", str(sdc), "empty")
    sdc.write_text("set_load 0.005 [all_outputs]\n")
    assert _passes(sdc=sdc) == NETLIST


def test_sdc_that_is_a_folder_refused(probe):
    rc, out, err = _orfs(probe, "--sdc", probe.tmp)
    _refused(probe, rc, err, "SDC", str(probe.tmp), "not a file", status=2)
    (probe.tmp / "c.sdc").write_text("set_load 0.005 [all_outputs]\n")
    assert _passes(sdc=probe.tmp / "c.sdc") == NETLIST


# ---------------------------------------------------------------------------
# utilisation, period, clock

@pytest.mark.parametrize("util", ["0", "1.5", "1", "-0.2", "nan"])
def test_util_outside_0_1_refused(probe, util):
    rc, out, err = _orfs(probe, "--util", util)
    _refused(probe, rc, err, "UTIL", "above 0 and below 1")
    assert _passes(util=0.5) == NETLIST


def test_util_not_a_number_one_usage_line(probe):
    rc, out, err = _orfs(probe, "--util", "abc")
    _refused(probe, rc, err, "--util", "'abc'", status=2)
    assert len(err.strip().splitlines()) == 1, err
    assert _passes(util=float("0.5")) == NETLIST


@pytest.mark.parametrize("util", [0.99, 0.01, 0.35])
def test_util_just_inside_passes(probe, util):
    assert _passes(util=util) == NETLIST
    with pytest.raises(FlowError, match="UTIL"):
        _passes(util=util + 1)
    with pytest.raises(FlowError, match="UTIL"):
        _passes(util="0.5")  # a number, not a string of one


@pytest.mark.parametrize("period", ["0", "-5", "inf"])
def test_period_not_above_zero_refused(probe, period):
    rc, out, err = _orfs(probe, "--period", period)
    _refused(probe, rc, err, "PERIOD", "above 0 ns")
    assert _passes(period_ns={"0": 1.0, "-5": 5.0, "inf": 1e9}[period]) == NETLIST


def test_small_period_passes(probe):
    assert _passes(period_ns=1e-3) == NETLIST
    assert _passes(period_ns=20000.0) == NETLIST


@pytest.mark.parametrize("clock", ["nosuch", "y_p"])  # y_p: an output port of the netlist
def test_clock_not_an_input_port_refused(probe, clock):
    rc, out, err = _orfs(probe, "--clock", clock)
    _refused(probe, rc, err, f"CLOCK {clock}", "no input port", f"{TOP}.v")
    assert _passes(clock=clock.replace("nosuch", "vbn").replace("y_p", "a_n")) == NETLIST


def test_clock_on_an_input_port_passes(probe):
    assert _passes(clock="a_p") == NETLIST
    assert orfs._inputs("module m(input wire clk, input [3:0] a, output y); endmodule") == ["clk", "a"]


# ---------------------------------------------------------------------------
# the netlist and the state of the synthesis that wrote it

def test_flow_home_not_orfs_refused(probe):
    rc, out, err = _orfs(probe, env={**probe.env, "FLOW_HOME": str(probe.tmp / "nowhere")})
    _refused(probe, rc, err, "FLOW_HOME", str(probe.tmp / "nowhere"), status=2)
    assert _passes() == NETLIST  # the probe's FLOW_HOME: a folder with a Makefile


def test_missing_netlist_refused(probe):
    NETLIST.unlink()
    rc, out, err = _orfs(probe)
    _refused(probe, rc, err, "netlist", f"{TOP}.v", "missing", "make synth", status=2)
    rc, out, err = _orfs(probe, "--netlist", probe.tmp / "none.v")
    _refused(probe, rc, err, "netlist", str(probe.tmp / "none.v"), "missing", status=2)
    NETLIST.write_text((CASES / "sta_block.v").read_text().replace("module sta_block", f"module {TOP}"))
    assert _passes() == NETLIST and _passes(netlist=NETLIST) == NETLIST


def test_netlist_present_passes(probe):
    assert _passes() == NETLIST


def test_netlist_without_module_top_refused(probe):
    other = probe.tmp / "other.v"
    other.write_text((CASES / "sta_block.v").read_text())  # module sta_block
    rc, out, err = _orfs(probe, "--netlist", other)
    _refused(probe, rc, err, "netlist", str(other), f"no module {TOP}")
    # a netlist the user gives, with no status.json beside it: taken as is
    mine = probe.tmp / "mine.v"
    mine.write_text(NETLIST.read_text())
    assert _passes(netlist=mine) == mine


def test_bad_top_name_refused(probe):
    r = subprocess.run([sys.executable, "-m", "stscl.flow.orfs", "../synth"], capture_output=True, text=True,
                       cwd=paths.ROOT, env=probe.env, timeout=300)
    _refused(probe, r.returncode, r.stderr, "'../synth'", "not a Verilog module name")
    assert (paths.BUILD / "synth").is_dir()
    assert _passes() == NETLIST


def test_netlist_of_unknown_cells_refused(probe):
    NETLIST.write_text(re.sub(r"^(\s*)scl_buf(\s+u1 )", r"\1sky130_fd_sc_hd__buf_1\2", NETLIST.read_text(), flags=re.M))
    rc, out, err = _orfs(probe)
    _refused(probe, rc, err, "not in the library", "sky130_fd_sc_hd__buf_1")
    NETLIST.write_text(NETLIST.read_text().replace("sky130_fd_sc_hd__buf_1", "scl_buf"))
    assert _passes() == NETLIST


@pytest.mark.parametrize("state, words", [
    ("failed", ["the last `make synth` of badinput_probe failed: probe.v:3: syntax error"]),
    ("running", ["the last `make synth` of badinput_probe did not finish", "run make synth again"]),
])
def test_netlist_of_an_unfinished_synthesis_refused(probe, state, words):
    synth.write_status(SYNTH, TOP, [probe.rtl], state, "probe.v:3: syntax error" if state == "failed" else None)
    rc, out, err = _orfs(probe)
    _refused(probe, rc, err, *words)
    synth.write_status(SYNTH, TOP, [probe.rtl], "ok")
    assert _passes() == NETLIST


def test_netlist_older_than_its_rtl_refused(probe):
    t = NETLIST.stat().st_mtime
    os.utime(probe.rtl, (t + 10, t + 10))
    rc, out, err = _orfs(probe)
    _refused(probe, rc, err, "older than its RTL", str(probe.rtl), "run make synth again")
    os.utime(probe.rtl, (t - 10, t - 10))
    assert _passes() == NETLIST


def test_good_input_gets_past_the_checks_and_replaces_the_run(probe, monkeypatch, capsys):
    """The good counterpart end to end, in-process with the ORFS call replaced: UTIL 0.99 gets
    past every check, and only then is the previous run removed (ORFS here 'fails': one line)."""
    calls = []

    def fake_run(cmd, **kw):
        calls.append(cmd)
        return subprocess.CompletedProcess(cmd, 2, "", "ERROR: not ORFS\n")
    monkeypatch.setattr(orfs, "subprocess", SimpleNamespace(run=fake_run, TimeoutExpired=subprocess.TimeoutExpired))
    monkeypatch.setattr(orfs, "_prepared", lambda log=print: None)
    sdc = probe.tmp / "good.sdc"
    sdc.write_text("create_clock -name vclk -period 100\n")
    rc = orfs.main([TOP, "--util", "0.99", "--sdc", str(sdc), "--period", "0.001"])
    err = capsys.readouterr().err
    assert rc == 1 and len(calls) == 1 and "finish" in calls[0], (rc, calls, err)
    assert err.strip().splitlines() == [f"error: {TOP}: ORFS failed (exit 2): ERROR: not ORFS"], err
    assert not MARKER.exists(), "the previous run stayed where a new one started"
    assert "export CORE_UTILIZATION = 99\n" in (RUN / "config.mk").read_text()
    assert (RUN / "constraint.sdc").read_text() == sdc.read_text()


# ---------------------------------------------------------------------------
# the verdict: files, and one line

_CLEAN = {"top": TOP, "route_violations": 0, "netlist_unchanged": True, "hd_logic_cells": 0, "klayout_drc": 0,
          "pins_undrawn": 0}


def _signoff(timing_failures):
    return {"magic": {"drc": 0, "summary": ""}, "lvs": {"match": True, "final": []}, "antenna": {"failures": []},
            "bias": {"bad": []}, "timing": {"failures": timing_failures, "tt": {"x": list(range(300))}}}


@pytest.mark.parametrize("fails", [[], ["max slew at u1/A_P: 2900 > 2400", "max capacitance at u1/X_P",
                                        "setup slack -3.2 ns at r1/D_P\n(ss)"]])
def test_verdict_is_one_line_and_the_result_in_files(tmp_path, monkeypatch, capsys, fails):
    monkeypatch.setattr(orfs, "RUNS", tmp_path)
    monkeypatch.setattr(orfs, "run_orfs", lambda top, *a, **k: (tmp_path / top).mkdir() or dict(_CLEAN))
    monkeypatch.setattr(orfs, "signoff", lambda top, log=print: _signoff(list(fails)))
    rc = orfs.main([TOP, "--signoff"])
    cap = capsys.readouterr()
    lines = cap.out.strip().splitlines()
    assert "{" not in cap.out and cap.err == "", cap  # no JSON on the terminal
    res = json.loads((tmp_path / TOP / "result.json").read_text())
    assert res["signoff"]["timing"]["failures"] == fails and len(res["signoff"]["timing"]["tt"]["x"]) == 300
    listed = (tmp_path / TOP / "failures.txt").read_text().splitlines()
    if not fails:
        assert rc == 0 and listed == []
        assert re.fullmatch(rf"{TOP}: sign-off clean \(details: \S*{TOP}/result\.json\)", lines[-1]), lines
    else:
        assert rc == 1
        assert listed == ["timing: max slew at u1/A_P: 2900 > 2400", "timing: max capacitance at u1/X_P",
                          "timing: setup slack -3.2 ns at r1/D_P (ss)"]
        assert lines[-1].startswith(f"{TOP}: sign-off FAILED, 3 failures, first: timing: max slew at u1/A_P: "
                                    "2900 > 2400 (all: "), lines
        assert lines[-1].endswith(f"{TOP}/failures.txt)"), lines
    assert len(lines) == 1, lines


# ---------------------------------------------------------------------------
# synthesis: file modes and its recorded state

def test_synthesised_files_readable_by_all(tmp_path):
    old = os.umask(0o022)
    try:
        synth.synthesise([CASES / "synth_dff.v"], "synth_dff", tmp_path, log=lambda *a: None)
        synth.write_status(tmp_path, "synth_dff", [CASES / "synth_dff.v"], "ok")
    finally:
        os.umask(old)
    for f in ("synth_dff.v", "status.json", "report.txt"):
        assert (tmp_path / f).stat().st_mode & 0o777 == 0o644, (f, oct((tmp_path / f).stat().st_mode))
    assert not [f for f in tmp_path.iterdir() if f.name.startswith(".")], "a temporary file left"
    rep = json.loads((tmp_path / "report.txt").read_text())
    assert rep["rtl"] == [str((CASES / "synth_dff.v").resolve())]


def test_synth_cli_records_its_state(tmp_path):
    out = tmp_path / "s"
    assert synth.main([str(CASES / "synth_dff.v"), "--top", "synth_dff", "--out", str(out)]) == 0
    st = json.loads((out / "status.json").read_text())
    assert st["state"] == "ok" and st["rtl"] == [str((CASES / "synth_dff.v").resolve())], st
    # a failed synthesis into the same folder: the good netlist stays, its state says failed
    bad = tmp_path / "synth_dff.v"
    bad.write_text((CASES / "synth_bad_syntax.v").read_text())
    assert synth.main([str(bad), "--top", "synth_dff", "--out", str(out)]) == 1
    st = json.loads((out / "status.json").read_text())
    assert st["state"] == "failed" and "syntax error" in st["error"], st
    with pytest.raises(FlowError, match=r"the last `make synth` of synth_dff failed: .*syntax error"):
        orfs.synth_state(out / "synth_dff.v", "synth_dff")


def test_make_synth_records_a_failed_placement(tmp_path, monkeypatch):
    """stscl/flow/sizing.py (what `make synth` runs): running while the passes run, failed with a
    placement's FlowError, which make orfs then names; ok only at the very end."""
    seen = []

    def place(netlist, top, run, util, log=print):
        seen.append(json.loads((tmp_path / "status.json").read_text())["state"])
        raise FlowError(f"{top}: ORFS placement failed (exit 2): no room")
    monkeypatch.setattr(sizing, "place", place)
    with pytest.raises(FlowError):
        sizing.synthesise_placed([CASES / "synth_dff.v"], "synth_dff", tmp_path, log=lambda *a, **k: None)
    st = json.loads((tmp_path / "status.json").read_text())
    assert seen == ["running"] and st["state"] == "failed", (seen, st)
    assert st["error"] == "synth_dff: ORFS placement failed (exit 2): no room"
    assert (tmp_path / "synth_dff.v").is_file()  # the first pass's netlist, not to be routed
    with pytest.raises(FlowError, match="failed: synth_dff: ORFS placement failed"):
        orfs.synth_state(tmp_path / "synth_dff.v", "synth_dff")
    # all passes through: ok at the end
    def place_all(netlist, top, run, util, log=print):  # every pin at one spot: no wire
        seen.append(json.loads((tmp_path / "status.json").read_text())["state"])
        return {(i.name, pin): (1.0, 1.0) for i in sizing._netlist(netlist).insts for pin in i.conn}
    monkeypatch.setattr(sizing, "place", place_all)
    rep = sizing.synthesise_placed([CASES / "synth_dff.v"], "synth_dff", tmp_path, passes=2,
                                   log=lambda *a, **k: None)
    assert seen == ["running"] * 3 and json.loads((tmp_path / "status.json").read_text())["state"] == "ok", seen
    assert rep["rtl"] == [str((CASES / "synth_dff.v").resolve())]
    orfs.synth_state(tmp_path / "synth_dff.v", "synth_dff")


def test_orfs_imports_neither_sizing_nor_rtlcheck():
    """The import circle orfs -> sizing/rtlcheck -> orfs is gone: RTL to a checked block is
    stscl/flow/rtlflow.py."""
    tree = ast.parse((paths.ROOT / "stscl" / "flow" / "orfs.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            names |= {node.module or ""} | {f"{node.module}.{a.name}" for a in node.names}
        elif isinstance(node, ast.Import):
            names |= {a.name for a in node.names}
    assert not {n for n in names if n.endswith(("sizing", "rtlcheck", "rtlflow"))}, names
    r = subprocess.run([sys.executable, "-m", "stscl.flow.rtlflow", "x"], capture_output=True, text=True,
                       cwd=paths.ROOT, timeout=300)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and "--rtl" in r.stderr, r.stderr
    # the flags that moved: one line saying where to
    r = subprocess.run([sys.executable, "-m", "stscl.flow.orfs", "x", "--rtl", "x.v", "--check", "x.json"],
                       capture_output=True, text=True, cwd=paths.ROOT, timeout=300)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and "stscl.flow.rtlflow" in r.stderr, r.stderr
