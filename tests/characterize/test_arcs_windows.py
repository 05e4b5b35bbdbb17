"""The windowed decks of a CMOS output (stscl/characterize/arcs.py, _windowed, _breakpoints)."""
import re

import pytest

from stscl.characterize import arcs
from stscl.cells.logic import ccell
from stscl.characterize.netlists import CharError


def _times(text):
    nums = [float(x) for x in re.findall(r"([-\d.e+]+) 0(?=[ )])", text.replace("\n+", " "))]
    return nums


def test_breakpoints_every_step_through_each_window_only():
    text = arcs._breakpoints([(1e-6, 1.1e-6, 1e-8), (1.05e-6, 1.2e-6, 1e-8), (5e-6, 5.05e-6, 1e-8)], 1e-5)
    assert text.startswith("Vbrk brk 0 PWL(") and text.rstrip().endswith("Rbrk brk 0 1e9")
    t = _times(text)
    assert t[0] == 0.0 and t[-1] == pytest.approx(1e-5)
    assert all(b > a for a, b in zip(t, t[1:])), "PWL times must increase"
    inner = t[1:-1]
    assert min(inner) == pytest.approx(1e-6) and max(inner) < 5.05e-6
    gaps = [b - a for a, b in zip(inner, inner[1:]) if b - a < 1e-6]
    assert max(gaps) == pytest.approx(1e-8, rel=1e-6)  # overlapping windows merge, one step apart
    assert not [x for x in inner if 1.2e-6 + 1e-12 < x < 5e-6], "a breakpoint between the windows"


def _events(trans, delay=500e-9):
    return [{"trans": trans, "delay": delay}]


def test_windowed_runs_coarse_then_windows_round_every_crossing():
    calls = []
    crossings = []

    def simulate(step, windows=None):
        calls.append((step, windows))
        crossings[:] = [1e-6, 20e-6]
        return _events(6e-9)
    out = arcs._windowed(simulate, crossings, ccell("scl2cmos"), "tt", "A", 20e-9, None)
    assert out == _events(6e-9)
    assert calls[0] == (20e-9, None)
    step, windows = calls[1]
    assert step == 20e-9 and len(windows) == 2
    w = 4 * 20e-9 + 3 * 6e-9
    assert windows[0] == pytest.approx((1e-6 - w, 1e-6 + w, 1e-9))


def test_windowed_fails_when_its_step_never_fits():
    crossings = []

    def simulate(step, windows=None):  # each run faster than the last: the step never fits
        simulate.k = getattr(simulate, "k", 1) * 10
        crossings[:] = [1e-6]
        return _events(6e-9 / simulate.k)
    with pytest.raises(CharError, match="never reached a quarter"):
        arcs._windowed(simulate, crossings, ccell("scl2cmos"), "tt", "A", 20e-9, None)
