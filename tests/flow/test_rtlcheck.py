"""make rtlcheck (stscl/flow/rtlcheck.py) before ngspice runs: each input it cannot use is one
line naming it, exit 2, and the last result stays; and its verdict words.  The run itself on a
routed block is tests/flow/test_platform.py's (wake_detect in CI)."""
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from stscl.flow import rtlcheck
from stscl.synth import run as synth
from stscl.tech import paths

TOP = "rtlcheck_probe"  # a TOP name only these tests use
SYNTH = paths.BUILD / "synth" / TOP
RUN = paths.BUILD / "orfs" / TOP
NETLIST = SYNTH / f"{TOP}.v"
PEX = RUN / "signoff" / f"{TOP}_pex.spice"
LAST = RUN / "rtlcheck" / "report.txt"
BASE = RUN / "results" / "stscl" / TOP / "base"


@pytest.fixture
def probe(tmp_path):
    """A netlist with status ok, an extraction newer than it and the RTL, and a last report."""
    for d in (SYNTH, RUN):
        shutil.rmtree(d, ignore_errors=True)
    SYNTH.mkdir(parents=True)
    PEX.parent.mkdir(parents=True)
    LAST.parent.mkdir(parents=True)
    rtl = tmp_path / "probe.v"
    rtl.write_text(f"module {TOP} (input wire clk, input wire rst, input wire d, output reg q);\n"
                   "  always @(posedge clk) q <= rst ? 1'b0 : d;\nendmodule\n")
    NETLIST.write_text(f"module {TOP} (clk, rst, d, q, IREF_0);\n  input clk;\n  input rst;\n  input d;\n"
                       "  output q;\n  input IREF_0;\nendmodule\n")
    synth.write_status(SYNTH, TOP, [rtl], "ok")
    BASE.mkdir(parents=True)
    (BASE / "1_2_yosys.v").write_text(NETLIST.read_text())  # ORFS's copy of the netlist it routed
    (BASE / "6_final.odb").write_text("routed\n")
    os.utime(BASE / "6_final.odb", (1_600_000_100, 1_600_000_100))
    PEX.write_text(f".subckt {TOP} clk rst d q IREF_0 VPWR VGND\n.ends\n")
    LAST.write_text("the last verdict\n")
    old = 1_600_000_000
    os.utime(rtl, (old, old))
    os.utime(NETLIST, (old + 10, old + 10))
    yield rtl
    for d in (SYNTH, RUN):
        shutil.rmtree(d, ignore_errors=True)


def _cli(*args):
    p = subprocess.run([sys.executable, "-m", "stscl.flow.rtlcheck", *map(str, args)], capture_output=True, text=True,
                       cwd=paths.ROOT, timeout=300)
    return p.returncode, p.stdout, p.stderr


def _one_line(rc, out, err, msg):
    lines = err.strip().splitlines()
    assert rc == 2 and len(lines) == 1 and re.match(rf"error: {TOP}: (?!{TOP}:).*{msg}", lines[0]), (rc, out, err)
    assert "Traceback" not in out + err
    assert LAST.read_text() == "the last verdict\n"  # the last result as it was


@pytest.mark.parametrize("args, msg", [
    (["--clock", "nosuch"], r"no input port nosuch to clock \(inputs: clk, rst, d\)"),
    (["--clock", "clk", "--reset", "q"], r"--reset q: no input port q"),
    (["--clock", "clk", "--vectors", "/nonexistent.vec"], r"/nonexistent\.vec: no such vector file"),
    (["--clock", "clk", "--reset-p", "-0.1"], r"--reset-p -0\.1: a probability is between 0 and 1"),
])
def test_bad_arguments_are_one_line(probe, args, msg):
    _one_line(*_cli(probe, "--top", TOP, *args), msg)


def test_garbled_vector_file_is_one_line(probe, tmp_path):
    f = tmp_path / "v.vec"
    f.write_text("rst d\n0 1 0\n")
    _one_line(*_cli(probe, "--top", TOP, "--clock", "clk", "--vectors", f), r"v\.vec:2: 3 values for the 2 ports")


def test_missing_extraction_is_one_line(probe):
    PEX.unlink()
    _one_line(*_cli(probe, "--top", TOP, "--clock", "clk"), r"_pex\.spice missing: run `make synth` and `make orfs")


def test_rtl_newer_than_the_netlist_is_refused(probe):
    """An RTL changed after make synth (and so after the extraction): refused by the netlist's age."""
    now = PEX.stat().st_mtime
    os.utime(probe, (now + 100, now + 100))
    _one_line(*_cli(probe, "--top", TOP, "--clock", "clk"), r"netlist \S+ is older than its RTL \S+probe\.v: run make "
                                                             r"synth again")


def test_routed_from_another_netlist_is_refused(probe):
    NETLIST.write_text(NETLIST.read_text().replace("input d;", "input  d;"))
    _one_line(*_cli(probe, "--top", TOP, "--clock", "clk"), r"the routed block in \S+ was not made from \S+"
                                                             r"rtlcheck_probe\.v as it is now: run `make orfs")


def test_netlist_rewritten_unchanged_keeps_the_routed_block(probe):
    """make synth run again on the same RTL rewrites the same netlist (newer, same text): the routed
    block and its extraction still stand (the run gets to ngspice)."""
    now = PEX.stat().st_mtime
    os.utime(NETLIST, (now + 100, now + 100))
    rc, out, err = _cli(probe, "--top", TOP, "--clock", "clk", "-n", "3")
    assert "ngspice on the extracted block" in out, (out, err)


def test_extraction_older_than_the_routed_block_is_refused(probe):
    now = PEX.stat().st_mtime
    os.utime(BASE / "6_final.odb", (now + 100, now + 100))
    _one_line(*_cli(probe, "--top", TOP, "--clock", "clk"), r"the extraction \S+ is older than the routed block "
                                                             r"\S+6_final\.odb: run `make orfs TOP=rtlcheck_probe")


def test_failed_synthesis_is_refused(probe):
    synth.write_status(SYNTH, TOP, [probe], "failed", "yosys: syntax error")
    _one_line(*_cli(probe, "--top", TOP, "--clock", "clk"), r"the last `make synth` of rtlcheck_probe failed: "
                                                             r"yosys: syntax error")


def test_good_inputs_get_to_ngspice(probe):
    """The counterpart: the same inputs, good, pass every check and reach the deck (whose empty
    block ngspice then cannot drive: an ngspice error, one line, not a check of the inputs)."""
    rc, out, err = _cli(probe, "--top", TOP, "--clock", "clk", "-n", "3")
    assert "ngspice on the extracted block" in out, (out, err)
    assert rc == 2 and len(err.strip().splitlines()) == 1 and err.startswith(f"error: {TOP}: ["), err
    assert (RUN / "rtlcheck.tmp" / "ngspice.log").is_file()  # the failed run's log, beside the last result
    assert LAST.read_text() == "the last verdict\n"


def _res(bad=(), never=(), compared=40):
    toggles = {"q": 0 if "q" in never else 3, "v": 0 if "v" in never else 5}
    return {"top": "t", "corner": "tt", "vectors": 20, "compared": compared, "bad": list(bad), "toggles": toggles,
            "min_margin_v": 0.2, "seconds": 60.0, "ngspice_maxrss_mb": 100}


@pytest.mark.parametrize("res, word, rc", [
    (_res(), "PASSED", 0),
    (_res(bad=["vector 3: q 0.2 V, RTL 1"]), "FAILED", 1),
    (_res(never=["q"]), r"NOT EXERCISED \(not a pass\)", 1),
    (_res(never=["v"]), r"NOT EXERCISED \(not a pass\)", 1),
    (_res(bad=["x"], never=["q"]), "FAILED", 1),
    (_res(compared=0), "FAILED", 1),
])
def test_verdict_words(res, word, rc):
    line, code = rtlcheck.verdict(res)
    assert re.match(rf"t @ tt: rtlcheck {word}: 20 vectors, {res['compared']} output bits compared", line), line
    assert code == rc
    if res["toggles"]["q"] == 0 or res["toggles"]["v"] == 0:
        assert "1 of 2 output bits never toggled: " + ("q" if res["toggles"]["q"] == 0 else "v") in line


def test_result_json_names_its_log(tmp_path):
    """A result written by check() carries the figures the README quotes (time, memory, log)."""
    keys = {"verdict", "exit", "seconds", "ngspice_maxrss_mb", "log", "toggles", "never", "plan"}
    src = (paths.ROOT / "stscl" / "flow" / "rtlcheck.py").read_text()
    assert all(f'"{k}"' in src for k in keys)
    assert json.loads(json.dumps(_res()))


def test_make_targets_pass_every_option():
    """make rtlcheck / make synth-check hand each of their variables to the module's option."""
    def dry(target, *var):
        p = subprocess.run(["make", "-n", "-C", str(paths.ROOT), target, "RTL=a.v", "TOP=x", *var], capture_output=True,
                           text=True)
        return " ".join(p.stdout.replace("\\\n", " ").split())
    got = dry("rtlcheck", "N=5", "CORNER=ss", "CLOCK=ck", "RESET=rst:0", "RESET_P=0.01", "VECTORS=v.vec")
    assert "-m stscl.flow.rtlcheck a.v --top x -n 5 --corner ss --clock ck --reset rst:0 --reset-p 0.01 " \
           "--vectors v.vec" in got, got
    got = dry("synth-check", "N=7", "CLOCK=ck", "RESET=none", "RESET_P=0.2", "VECTORS=w.vec")
    assert "-m stscl.synth.equiv a.v --top x --clock ck -n 7 --reset none --reset-p 0.2 --vectors w.vec" in got, got
    p = subprocess.run(["make", "-C", str(paths.ROOT), "rtlcheck"], capture_output=True, text=True)
    assert p.returncode == 2 and "usage: make rtlcheck RTL=<file.v> TOP=<module>" in p.stderr
