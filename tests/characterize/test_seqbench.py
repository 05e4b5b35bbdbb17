"""The clocked bench of the datasheet's latch / flip-flop rows (stscl/characterize/cellbench.py):
ours on its extracted netlist, hd on the kit's netlist, measured the same way.  The checks below
are bounds of several clock-to-Q delays, so the setup and hold searches stop at RES_FRAC of the
clock-to-Q delay, not the datasheet's 2 % (`make ring-datasheet` runs the bench at that)."""
import pytest

from stscl.characterize import cellbench

pytestmark = pytest.mark.slow
RES_FRAC = 0.25


@pytest.mark.parametrize("cell", ["scl_dff", "dfxtp_1"])
def test_seq_bench_one_flip_flop(cell):
    r = cellbench.seq_bench(cell, "tt", res_frac=RES_FRAC)
    ours = cell.startswith("scl_")
    scale = 1e-6 if ours else 1e-9  # our clock-to-Q is ~0.4 us at 10 nA, hd's ~0.3 ns
    assert 0 < r["c2q_rise_s"] < 3 * scale and 0 < r["c2q_fall_s"] < 3 * scale, r
    # a capture window of positive width, within a few clock-to-Q delays of the edge
    assert r["setup_s"] + r["hold_s"] > 0, r
    assert abs(r["setup_s"]) < 3 * r["c2q_s"] and abs(r["hold_s"]) < 3 * r["c2q_s"], r
    if ours:  # two tails of ISS = 10 nA (master and slave), from the replica bias
        assert 15e-9 < r["istat_a"] < 30e-9, r
    else:  # CMOS: leakage only
        assert r["istat_a"] < 5e-9, r
