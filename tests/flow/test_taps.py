"""The tap grid (stscl/flow/taps.py, platform/stscl/tapcell.tcl): aligned columns whose pitch
comes from the widest cell placed, checked for LU.2 cell by cell."""
import pytest

from stscl.cells import celltable
from stscl.flow import block, taps, views


def test_gap_reach():
    # an n-diff in the middle of a cell that fills its window: half the cell
    assert taps.gap_reach([(4.0, 6.0)], 10.0, 10.0) == pytest.approx(5.0)
    # at the edges of a cell that fills its window: its distance from the nearer edge
    assert taps.gap_reach([(0.5, 1.0), (9.0, 9.5)], 10.0, 10.0) == pytest.approx(1.0)
    # the same cell in a wider window can slide its n-diff towards the middle
    assert taps.gap_reach([(0.5, 1.0)], 10.0, 20.0) == pytest.approx(10.0)
    assert taps.gap_reach([(0.5, 1.0)], 10.0, 30.0) == pytest.approx(15.0)


def test_tap_grid_holds_every_row_cell():
    cells = [c for c in celltable.CELLS if c != block.BIAS]
    pitch, lu = taps.tap_pitch(cells)
    window = pitch - views.SITE_W
    wide = {c: taps.ndiff_spans(c)[0] for c in cells if taps.ndiff_spans(c)[0] > window + 1e-6}
    assert not wide, f"tap pitch {pitch} um leaves a {window:.2f} um window: too narrow for {wide}"
    assert abs(pitch / views.SITE_W - round(pitch / views.SITE_W)) < 1e-6, f"tap pitch {pitch} um off the site grid"
    far = {c: d for c, d in lu.items() if d >= taps.LU2_REACH}
    assert not far, f"n-diff beyond LU.2 reach (um from a tap licon) at pitch {pitch} um: {far}"


def test_no_tap_grid_is_one_clear_error(monkeypatch):
    real = taps.ndiff_spans

    def fake(cell):  # a 40 um cell with an n-diff in its middle
        return (40.02, ((19.0, 21.0),)) if cell == "wide_cell" else real(cell)

    monkeypatch.setattr(taps, "ndiff_spans", fake)
    with pytest.raises(views.FlowError, match=r"no tap grid: .*wide_cell.*p-tap of its own"):
        taps.tap_pitch(["scl_buf", "wide_cell"])
