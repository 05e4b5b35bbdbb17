"""Why a ring oscillates (issue 12, item 3): every ring stage, biased by its own
replica bias at the ring's IREF, has a small-signal gain at the balanced point
above sec(pi/8) and its full output swing, at every corner; the replica bias
holds its swing at IREF_BIAS_MIN, the floor the ring generator keeps the unit
current above; the frequency measurement rejects a ring that rings down.

Schematic benches on the hand CDL (a few seconds) and synthetic waveforms."""
import math

import numpy as np
import pytest

from stscl.characterize import design, spice
from stscl.macros import ring, ringsim
from stscl.tech.oppoint import IREF_BIAS_MIN, ISS, VDD, VSW

CORNERS = spice.CORNERS


@pytest.mark.circuit
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("variant", list(ring.VARIANTS))
def test_stage_gain_above_sec_pi_over_8(variant, corner):
    g = ringsim.stage_gain(variant, corner)
    where = f"{ring.VARIANTS[variant][0]} in ring8_{variant} @ {corner}, IREF {ring.iref(variant) * 1e9:.2f} nA"
    assert g["gain"] > ringsim.GAIN_MIN, (f"{where}: stage gain {g['gain']:.2f} <= sec(pi/8) = {ringsim.GAIN_MIN:.3f} "
                                          f"(VBP {g['vbp_v']:.3f} V, next tail node {g['tail_mid_v'] * 1e3:.0f} mV)")
    assert g["out_pp_v"] >= VSW, f"{where}: output swing {g['out_pp_v'] * 1e3:.0f} mV < {VSW * 1e3:.0f} mV"


@pytest.mark.circuit
@pytest.mark.parametrize("corner", CORNERS)
def test_bias_holds_swing_at_its_floor(corner):
    b = design.bias_dc(corner, iref=IREF_BIAS_MIN)
    assert b["vsw_rep"] >= VSW, (f"scl_replica_bias @ {corner}, IREF {IREF_BIAS_MIN * 1e9:.2f} nA: replica swing "
                                 f"{b['vsw_rep'] * 1e3:.0f} mV < {VSW * 1e3:.0f} mV (raise IREF_BIAS_MIN)")


def test_ring_unit_current_rule():
    for v, (_cell, k) in ring.VARIANTS.items():
        assert ring.iref(v) >= IREF_BIAS_MIN
        assert ring.iref(v) == pytest.approx(max(ISS / (1 + 2 * k), IREF_BIAS_MIN))
        assert ring.stage_current(v) >= ISS * (1 - 1e-12)


def _wave(amp, tau=None, f=1e5, t0=20e-6, tstop=200e-6):
    t = np.linspace(0, tstop, 40001)
    env = amp * (np.exp(-(t - t0) / tau) if tau else np.ones_like(t))
    return t, np.where(t > t0, env * np.sin(2 * math.pi * f * (t - t0)), 0.0)


def test_periods_of_a_sustained_oscillation():
    t, d = _wave(0.45)
    _tc, use, _g = ringsim.find_periods(t, d, 22e-6)
    assert use is not None and np.mean(np.diff(use)) == pytest.approx(1e-5, rel=1e-3)


def test_periods_reject_a_ring_down():
    """A ring with stage gain < sec(pi/8) after the kick: a decaying ringing whose
    zero crossings once passed for a frequency (ring8_sfb_g010 tt, 0.91 nA)."""
    t, d = _wave(7e-3, tau=5e-6)
    tc, use, growing = ringsim.find_periods(t, d, 22e-6)
    assert len(tc) >= 8 and use is None and not growing
    t, d = _wave(0.05)  # sustained but below VSW
    assert ringsim.find_periods(t, d, 22e-6)[1] is None
