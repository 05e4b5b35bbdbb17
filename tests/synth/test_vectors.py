"""The vectors of make synth-check / make rtlcheck (stscl/synth/vectors.py) and what the check
says of them (stscl/synth/equiv.py): the reset weighting, the vector file, the toggle report, and
bad input that gives one line and leaves the last result as it was."""
import re
import subprocess
import sys

import pytest

from stscl.synth import equiv, run
from stscl.synth import vectors as vec
from stscl.tech import paths

CASES = paths.CASES
PORTS = [("clk", "input", 1), ("rst", "input", 1), ("din", "input", 4), ("IREF", "input", 1),
         ("q", "output", 2), ("v", "output", 1)]


@pytest.mark.parametrize("name, level", [
    ("rst", 1), ("reset", 1), ("clr", 1), ("clear", 1), ("sys_clr", 1), ("soft_reset", 1),
    ("arst", 1), ("srst", 1), ("areset_n", 0), ("rst_n", 0), ("rstn", 0), ("resetn", 0), ("nreset", 0), ("n_rst", 0), ("reset_b", 0), ("clr_n", 0),
])
def test_reset_names(name, level):
    assert vec.find_resets([(name, "input", 1)], None) == {name: level}


@pytest.mark.parametrize("name", ["burst", "first", "clr_en", "rst2", "reset_val", "clear_cnt"])
def test_names_that_are_not_resets(name):
    assert vec.find_resets([(name, "input", 1)], None) == {}


def test_a_bus_named_reset_is_not_a_reset():
    assert vec.find_resets([("reset", "input", 2)], None) == {}


def test_reset_weighting():
    """Asserted in vector 0, then in about RESET_P of the vectors; active low inverted; the clock
    and IREF never drawn."""
    ports = PORTS + [("arst_n", "input", 1)]
    resets = vec.find_resets(ports, "clk")
    assert resets == {"rst": 1, "arst_n": 0}
    vs = vec.random_vectors(ports, 20000, seed=5, clock="clk", resets=resets)
    assert vs[0]["rst"] == 1 and vs[0]["arst_n"] == 0
    on = sum(v["rst"] for v in vs[1:])
    assert 0.6 * 20000 * vec.RESET_P < on < 1.4 * 20000 * vec.RESET_P, on
    assert sum(1 - v["arst_n"] for v in vs[1:]) < 1.4 * 20000 * vec.RESET_P
    assert all(v["clk"] == 0 and v["IREF"] == 1 for v in vs)
    assert 0.45 < sum(v["din"] & 1 for v in vs) / len(vs) < 0.55  # data at random


def test_reset_none_and_named():
    assert vec.find_resets(PORTS, "clk", ["none"]) == {}
    assert vec.find_resets(PORTS, "clk", ["rst:0"]) == {"rst": 0}
    for bad, msg in ((["nosuch"], "no input port nosuch"), (["din"], "4 bits wide"), (["rst:2"], "0 or 1"),
                     (["clk"], "no input port clk")):
        with pytest.raises(vec.VectorError, match=msg):
            vec.find_resets(PORTS, "clk", bad)


def _file(tmp_path, text):
    f = tmp_path / "v.vec"
    f.write_text(text)
    return f


def test_vector_file(tmp_path):
    f = _file(tmp_path, "# c\nrst din\n1 0\n0 0x3 *2\n\nrepeat 3\n0 0b0101\n0 r\nend\n")
    vs = vec.read_file(f, PORTS, "clk", seed=2)
    assert [v["rst"] for v in vs] == [1, 0, 0] + [0] * 6
    assert [v["din"] for v in vs[:5]] == [0, 3, 3, 5, vs[4]["din"]] and vs[5]["din"] == 5
    assert all(v["clk"] == 0 and v["IREF"] == 1 for v in vs)
    # a port the file does not name: at random, a reset weighted
    g = _file(tmp_path, "din\n1\n2\n3\n")
    vs = vec.read_file(g, PORTS, "clk", seed=2, resets={"rst": 1})
    assert [v["din"] for v in vs] == [1, 2, 3] and vs[0]["rst"] == 1


@pytest.mark.parametrize("text, msg", [
    ("nosuch\n1\n", r"v\.vec:1: nosuch is not a port the vectors drive \(inputs: rst, din\)"),
    ("clk\n1\n", r"v\.vec:1: clk is not a port .* \(the clock is clocked by the bench\)"),
    ("IREF\n1\n", r"v\.vec:1: IREF is not a port .* \(IREF is always driven\)"),
    ("rst rst\n1 1\n", r"v\.vec:1: a port named twice"),
    ("rst din\n1\n", r"v\.vec:2: 1 values for the 2 ports"),
    ("rst din\n1 x\n", r"v\.vec:2: 'x' is not a value"),
    ("rst din\n2 0\n", r"v\.vec:2: 2 does not fit in 1 bit"),
    ("rst din\n0 16\n", r"v\.vec:2: 16 does not fit in 4 bits"),
    ("rst din\n0 0 *0\n", r"v\.vec:2: '\*0': a repeat is"),
    ("rst\nrepeat 2\n1\n", r"v\.vec: the 'repeat' of line 2 has no 'end'"),
    ("rst\nend\n", r"v\.vec:2: 'end' without a 'repeat'"),
    ("rst\nrepeat 2\nrepeat 2\n", r"v\.vec:3: 'repeat' inside the repeat of line 2"),
    ("rst\nrepeat x\n", r"v\.vec:2: 'repeat N'"),
    ("# nothing\n", r"v\.vec: no vectors"),
    ("rst din\n", r"v\.vec: no vectors"),
])
def test_garbled_vector_file_is_one_error(tmp_path, text, msg):
    with pytest.raises(vec.VectorError, match=msg):
        vec.read_file(_file(tmp_path, text), PORTS, "clk")


def test_missing_vector_file(tmp_path):
    with pytest.raises(vec.VectorError, match="no such vector file"):
        vec.read_file(tmp_path / "none.vec", PORTS, "clk")


def test_toggles_and_their_words():
    ports = [("q", "output", 2), ("v", "output", 1)]
    rtl = {0: "00 0", 1: "01 0", 2: "xx 0", 3: "00 1", 4: "01 1"}
    count = vec.toggles(ports, rtl, 5)
    assert count == {"q[1]": 0, "q[0]": 3, "v": 1}  # x skipped: 01 -> (xx) -> 00 counts once
    words, never = vec.coverage_words(count)
    assert never == ["q[1]"] and words == "1 of 3 output bits never toggled: q[1]"
    # the fewest is the least count, whichever order the bits come in
    for c in ({"a": 3, "b": 1}, {"b": 1, "a": 3}):
        assert vec.coverage_words(c)[0] == "every one of the 2 output bits toggled (fewest: b, 1 times)"
    assert vec.group(["q[3]", "q[2]", "q[1]", "q[0]", "v", "r[5]", "r[3]", "r[2]"]) == "q[3:0], v, r[5], r[3:2]"


@pytest.fixture(scope="module")
def stuck(tmp_path_factory):
    d = tmp_path_factory.mktemp("stuck")
    run.synthesise([CASES / "synth_stuck.v"], "synth_stuck", d, log=lambda *a: None)
    return d


def _equiv(*args):
    p = subprocess.run([sys.executable, "-m", "stscl.synth.equiv", *map(str, args)], capture_output=True, text=True,
                       cwd=paths.ROOT)
    return p.returncode, p.stdout, p.stderr


def test_outputs_that_never_toggle_are_not_a_pass(stuck):
    """`rare` (the AND of 16 inputs) never toggles in 2000 random vectors: 0 mismatches, and still
    not a pass; the line names it.  A vector file that drives a to all ones and back toggles it:
    then the check passes."""
    rc, out, err = _equiv(CASES / "synth_stuck.v", "--top", "synth_stuck", "--netlist", stuck / "synth_stuck.v")
    assert rc == 1, (out, err)
    line = out.strip().splitlines()[-1]
    assert re.match(r"synth_stuck: synth-check NOT EXERCISED \(not a pass\): 2000 of 2000 vectors compared, "
                    r"0 mismatches, 1 of 2 output bits never toggled: rare \(details: ", line), line
    details = (stuck / "synth_check.txt").read_text()
    assert re.search(r"^  rare\s+0$", details, re.M) and re.search(r"^  any\s+[1-9]\d*$", details, re.M)
    f = stuck / "toggle.vec"
    f.write_text("a\n0\n0xffff\n0\n0xffff\n1\n")
    rc, out, err = _equiv(CASES / "synth_stuck.v", "--top", "synth_stuck", "--netlist", stuck / "synth_stuck.v",
                          "--vectors", f)
    assert rc == 0 and "synth-check PASSED: 5 of 5 vectors compared, 0 mismatches, every one of the 2 output bits " \
                       "toggled (fewest: any, 3 times)" in out, (out, err)


def test_a_wrong_netlist_fails_whatever_the_toggles(stuck, tmp_path):
    text = (stuck / "synth_stuck.v").read_text()
    m = re.search(r"(\.X_P\()(\w+)(\), \.X_N\()(\w+)\)", text)
    (tmp_path / "synth_stuck.v").write_text(text[:m.start()] + m.group(1) + m.group(4) + m.group(3) + m.group(2)
                                            + ")" + text[m.end():])
    rc, out, err = _equiv(CASES / "synth_stuck.v", "--top", "synth_stuck", "--netlist", tmp_path / "synth_stuck.v")
    assert rc == 1 and "synth-check FAILED: " in out, (out, err)


@pytest.mark.parametrize("args, msg", [
    (["--clock", "nosuch"], r"no input port nosuch to clock \(inputs: a\)"),
    (["--clock", "a"], r"the clock a is 16 bits wide"),
    (["--reset", "nosuch"], r"--reset nosuch: no input port nosuch"),
    (["--reset-p", "1.5"], r"--reset-p 1.5: a probability is between 0 and 1"),
    (["-n", "0"], r"-n 0: at least 1 vector"),
    (["--vectors", "/nonexistent.vec"], r"/nonexistent.vec: no such vector file"),
    (["--top", "nosuch"], r"no module nosuch"),
])
def test_bad_input_is_one_line_and_keeps_the_last_result(stuck, args, msg):
    """CLOCK=nosuch once gave a traceback and ~4000 iverilog lines: now one line, exit 2, and the
    last result (its details file and benches) as it was."""
    rc, out, err = _equiv(CASES / "synth_stuck.v", "--top", "synth_stuck", "--netlist", stuck / "synth_stuck.v",
                          "-n", "50")
    assert rc == 1
    before = (stuck / "synth_check.txt").read_text(), (stuck / "synth_check" / "rtl.mem").read_text()
    cmd = [CASES / "synth_stuck.v", "--netlist", stuck / "synth_stuck.v"]
    cmd += args if "--top" in args else ["--top", "synth_stuck", *args]
    rc, out, err = _equiv(*cmd)
    lines = err.strip().splitlines()
    assert rc == 2 and len(lines) == 1 and re.match(r"error: \w+: .*" + msg, lines[0]), err
    assert "Traceback" not in err + out
    assert ((stuck / "synth_check.txt").read_text(), (stuck / "synth_check" / "rtl.mem").read_text()) == before


def test_missing_rtl_and_netlist_are_one_line(stuck, tmp_path):
    rc, out, err = _equiv(tmp_path / "none.v", "--top", "synth_stuck", "--netlist", stuck / "synth_stuck.v")
    assert rc == 2 and re.fullmatch(r"error: synth_stuck: \S+none\.v: no such RTL file\n", err), err
    rc, out, err = _equiv(CASES / "synth_stuck.v", "--top", "synth_stuck", "--netlist", tmp_path / "none.v")
    assert rc == 2 and re.fullmatch(r"error: synth_stuck: \S+none\.v: no such netlist \(run `make synth` first\)\n",
                                    err), err


def test_rtl_that_does_not_compile_is_one_line(stuck, tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text("module synth_stuck (input wire [15:0] a, output wire rare, output wire any);\n  assign rare = ;\n"
                   "endmodule\n")
    _equiv(CASES / "synth_stuck.v", "--top", "synth_stuck", "--netlist", stuck / "synth_stuck.v", "-n", "5")
    before = (stuck / "synth_check" / "tb_rtl.v").read_text()
    rc, out, err = _equiv(bad, "--top", "synth_stuck", "--netlist", stuck / "synth_stuck.v", "-n", "5")
    lines = err.strip().splitlines()
    assert rc == 2 and len(lines) == 1 and re.match(r"error: synth_stuck: iverilog \(rtl\) failed: .*bad\.v:2: "
                                                    r".*\(all: \S+synth_check\.tmp/rtl\.log\)$", lines[0]), err
    assert (stuck / "synth_check" / "tb_rtl.v").read_text() == before  # the last run's benches as they were


@pytest.fixture(scope="module")
def wake_seq(tmp_path_factory):
    d = tmp_path_factory.mktemp("wake_seq")
    run.synthesise([CASES / "wake_seq.v"], "wake_seq", d, log=lambda *a: None)
    return d / "wake_seq.v"


def test_wake_seq_default_vectors_name_the_bits_they_never_toggle(wake_seq):
    """The CI design wake_seq: its hit needs the 16-bit pattern A5C3 in a row (1 in 65536 random
    vectors) and its counter's top bits 4096 hits: the default vectors compare them at 0 only,
    and the verdict says so (a row of reports/unmet.md)."""
    r = equiv.check([CASES / "wake_seq.v"], "wake_seq", wake_seq, clock="clk")
    assert r["mismatches"] == 0 and r["checked"] == 2000
    assert r["never"] == ["hit", "cnt_hi[3]", "cnt_hi[2]", "cnt_hi[1]", "cnt_hi[0]"], r["toggles"]
    assert equiv.verdict("wake_seq", r)[1] == 1
    assert "reset rst asserted in vector 0, then in 0.5 % of vectors" in r["plan"]


def test_wake_seq_vector_file_toggles_hit(wake_seq):
    """tests/cases/wake_seq_pattern.vec shifts the pattern in 40 times: hit toggles 80 times, the
    counter's top bits (4096 hits away) still never do, and the verdict names them."""
    r = equiv.check([CASES / "wake_seq.v"], "wake_seq", wake_seq, clock="clk",
                    vector_file=CASES / "wake_seq_pattern.vec")
    assert r["vectors"] == 1 + 40 * 16 + 3 and r["mismatches"] == 0
    assert r["toggles"]["hit"] == 80 and r["never"] == ["cnt_hi[3]", "cnt_hi[2]", "cnt_hi[1]", "cnt_hi[0]"]
