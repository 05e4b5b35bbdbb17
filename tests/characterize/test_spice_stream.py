"""ngspice read as it runs (stscl/characterize/spice.py, ``log_to``): the log kept, progress,
a fatal line that stops the run, and a failed operating-point stepping that ngspice recovers
from (``recover``), with ngspice's own lines printed by the deck's ``echo``."""
import numpy as np
import pytest

from stscl.characterize import spice

RC = "V1 a 0 PWL(0 0 1m 1)\nR1 a b 1k\nC1 b 0 1u\n"
TRAN = "tran 1u 5m 0 1u\nwrdata w.txt v(b)\n"
GMIN = 'echo "Warning: Dynamic gmin stepping failed"\necho "Note: Starting source stepping"\n'


def test_streamed_run_equals_the_plain_one(tmp_path):
    plain = spice.run(RC, TRAN, cell="rc", corner="tt", files=("w.txt",))
    seen = []
    r = spice.run(RC, TRAN, cell="rc", corner="tt", files=("w.txt",), log_to=tmp_path / "ng.log", progress=seen.append)
    assert np.array_equal(plain.data["w.txt"], r.data["w.txt"]) and plain.counts == r.counts
    log = (tmp_path / "ng.log").read_text()
    assert "Circuit Equations = 4" in log and "Reference value" not in log
    assert r.maxrss_kb and r.maxrss_kb > 1000
    assert seen == sorted(seen) and all(0 <= f <= 1 for f in seen)


def test_progress_reaches_the_end(tmp_path):
    seen = []
    spice.run(RC, "tran 1n 20m 0 25n\n", cell="rc", corner="tt", log_to=tmp_path / "ng.log", progress=seen.append)
    assert seen and seen == sorted(seen) and seen[-1] > 0.5, seen


def test_a_fatal_line_stops_the_run_at_once(tmp_path):
    """The fatal line comes before a transient of 20000 steps: the run stops there (the log has no
    data rows) and the error names the line and the log."""
    with pytest.raises(spice.SpiceError, match=r"\[rc @ tt\] ngspice stopped at a fatal line \(log \S+ng\.log\): "
                                               r"Warning: singular matrix: check node b"):
        spice.run(RC, 'echo "Warning: singular matrix: check node b"\ntran 1n 20m 0 1n\n', cell="rc", corner="tt",
                  log_to=tmp_path / "ng.log")
    assert "No. of Data Rows" not in (tmp_path / "ng.log").read_text()


@pytest.mark.parametrize("then", ['echo "Note: Source stepping completed"\n',
                                  'echo "Warning: source stepping failed"\necho "Note: Transient op started"\n'
                                  'echo "Note: Transient op finished successfully"\n'])
def test_a_recovered_stepping_failure(tmp_path, then):
    """Recovered (a later method completed, or the transient op finished): fatal without
    ``recover``, not with it, streamed or not."""
    ctl = GMIN + then + TRAN
    for kw in ({}, {"log_to": tmp_path / "ng.log"}):
        with pytest.raises(spice.SpiceError, match="gmin stepping failed"):
            spice.run(RC, ctl, cell="rc", corner="tt", files=("w.txt",), **kw)
        r = spice.run(RC, ctl, cell="rc", corner="tt", files=("w.txt",), recover=True, **kw)
        assert r.data["w.txt"].shape[0] > 100


def test_an_unrecovered_stepping_failure_stays_fatal(tmp_path):
    for kw in ({}, {"log_to": tmp_path / "ng.log"}):
        with pytest.raises(spice.SpiceError, match="Dynamic gmin stepping failed"):
            spice.run(RC, GMIN + TRAN, cell="rc", corner="tt", files=("w.txt",), recover=True, **kw)
        with pytest.raises(spice.SpiceError, match="gmin stepping failed"):  # the first of the two
            spice.run(RC, GMIN + 'echo "Warning: source stepping failed"\n' + TRAN, cell="rc", corner="tt",
                      files=("w.txt",), recover=True, **kw)


def test_fatal_line_words():
    assert spice.fatal_line("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n", True) is None
    assert spice.fatal_line("Note: True gmin stepping completed\nWarning: Dynamic gmin stepping failed\n", True) \
        == "Warning: Dynamic gmin stepping failed"  # a completion before the failure recovers nothing
    assert spice.fatal_line("Warning: Dynamic gmin stepping failed\nError: unknown subckt: x\n"
                            "Note: Source stepping completed\n", True) == "Error: unknown subckt: x"


@pytest.mark.parametrize("tok, val", [("20m", 0.02), ("1.5meg", 1.5e6), ("2.4e-3", 2.4e-3), ("10ns", 1e-8),
                                      ("3", 3.0), ("5u", 5e-6), ("7p", 7e-12)])
def test_spice_numbers(tok, val):
    assert spice.spice_number(tok) == pytest.approx(val, rel=1e-12)


def test_garbled_spice_number():
    with pytest.raises(ValueError, match="not a SPICE number"):
        spice.spice_number("abc")


def test_the_hang_guard_is_on_silence_not_on_the_whole_run(tmp_path, monkeypatch):
    """The streamed run's hang guard: a clock that moves 5 s each time it is read makes the run
    last far longer than a guard of 30 s, yet ngspice prints (its progress every 0.25 s) more
    often than that, so it ends; with a guard of 0.5 s the first silence stops it, naming it."""
    t = iter(range(0, 10 ** 9, 5))
    monkeypatch.setattr(spice, "_clock", lambda: float(next(t)))
    r = spice.run(RC, "tran 1n 20m 0 25n\nwrdata w.txt v(b)\n", cell="rc", corner="tt", files=("w.txt",),
                  log_to=tmp_path / "ng.log", timeout=30)
    assert next(t) > 30 and r.data["w.txt"].shape[0] > 100  # longer than the guard in all
    with pytest.raises(spice.SpiceError, match=r"\[rc @ tt\] ngspice hung: nothing printed for 0.5 s, not even its "
                                               r"progress \(a hang guard, not a budget; log \S+ng\.log\)"):
        spice.run(RC, TRAN, cell="rc", corner="tt", log_to=tmp_path / "ng.log", timeout=0.5)
