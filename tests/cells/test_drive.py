"""The SFB drive strengths (stscl/cells/drive.py): eq. (8) recomputed, the rows of the
cell table made from it, the rounding to whole follower-tail fingers.  No tools needed."""
import math

import numpy as np
import pytest

from stscl.cells import celltable, drive

LOGIC = [row[0] for row in celltable._LOGIC]
M = drive.measured()


def gamma_d(gi: float, gc: float, a: float) -> float:
    """Eq. (7) as derived from eq. (6) (reports/datasheet.md): gamma_I / ((1 + gamma_I)(gamma_C + alpha gamma_I))."""
    return gi / ((1 + gi) * (gc + a * gi))


def test_optimum_is_the_maximum_of_eq7():
    """eq. (8) against a brute-force maximum of eq. (7): the function is the optimum, not a formula copied."""
    cm, n, vsw, t = 5e-15, 1.38, 0.24, 25.0
    a = drive.alpha(n, vsw, t)
    for cl in (20e-15, 50e-15, 200e-15):
        i_b = drive.optimum_follower(cl, cm, n, vsw, 2.0, t)
        gis = np.geomspace(0.01, 10, 200001)
        best = gis[np.argmax(gamma_d(gis, cm / cl, a))]
        assert 2.0 / (2 * i_b) == pytest.approx(best, rel=1e-3)
        assert drive.optimum_load(i_b, cm, n, vsw, 2.0, t) == pytest.approx(cl)


@pytest.mark.parametrize("cm,n,vsw", [(2e-15, 1.2, 0.2), (5e-15, 1.38, 0.24), (20e-15, 1.6, 0.3)])
def test_follower_current_grows_as_sqrt_s(cm, n, vsw):
    """C_M, n and the swing set the load each drive is optimum for; the current ratio is sqrt(S)."""
    x1 = drive.follower_fingers(1, 2, 2, cm, n, vsw, 25.0)
    assert x1.exact == pytest.approx(2.0)
    for s in (2, 4, 8):
        d = drive.follower_fingers(s, 2, 2, cm, n, vsw, 25.0)
        assert d.exact / x1.exact == pytest.approx(math.sqrt(s))
        assert d.c_l_opt == pytest.approx(s * x1.c_l_opt)
        assert abs(d.fingers - d.exact) <= 0.5 and d.error == pytest.approx(d.fingers / d.exact - 1)


@pytest.mark.parametrize("fn", LOGIC)
def test_rows_come_from_the_rule(fn):
    x1 = celltable.CELLS[f"scl_{fn}_sfb_1"]
    assert celltable.follower_fingers(x1) == 2 and x1.drive == 1
    for s in drive.DRIVES:
        c = celltable.CELLS[f"scl_{fn}_sfb_{s}"]
        d = drive.drive_of(fn, s, celltable.follower_fingers(x1), x1.sizes["tail"].m)
        assert celltable.follower_fingers(c) == d.fingers, c.name
        assert c.drive == s and c.hd == f"{x1.hd.rsplit('_', 1)[0]}_{s}"
        # core and follower unchanged: only the follower tail differs
        assert (c.function, c.inputs, c.pairs, c.load) == (x1.function, x1.inputs, x1.pairs, x1.load)
        assert {k: v for k, v in c.sizes.items() if k != "sftail"} == \
            {k: v for k, v in x1.sizes.items() if k != "sftail"}
        assert c.sizes["sftail"] == celltable.SFTAIL.__class__(**{**celltable.SFTAIL.__dict__, "m": 1})


def test_rounding_reported():
    """x2: 2 sqrt(2) = 2.83 fingers -> 3 (+6.1 %); x4: exactly 4."""
    errs = {s: drive.drive_of("buf", s, 2, 2).error for s in drive.DRIVES}
    assert errs[2] == pytest.approx(3 / (2 * math.sqrt(2)) - 1)
    assert errs[4] == pytest.approx(0.0, abs=1e-12)


def test_measured_inputs_are_sane():
    assert 1.0 < M["n_sf"] < 2.0
    assert set(M["cells"]) == set(LOGIC)
    for fn, d in M["cells"].items():
        assert 1e-15 < d["c_m"] < 20e-15, fn
        assert 0.2 <= d["vsw"] < 0.4, fn
