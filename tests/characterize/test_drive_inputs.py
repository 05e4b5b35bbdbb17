"""The measured inputs of the square-root rule (stscl/cells/drive_inputs.json), re-measured
on the extracted cells of build/ (stscl/characterize/drivemeas.py), and the follower
currents of the built drives beside the rule."""
import math

import pytest

from stscl.cells import celltable, drive
from stscl.characterize import drivemeas

pytestmark = pytest.mark.layout
LOGIC = [row[0] for row in celltable._LOGIC]


@pytest.fixture(scope="module")
def remeasured():
    return drivemeas.measure()


def test_committed_inputs_equal_the_measurement(remeasured):
    committed = drive.measured()
    new = drivemeas.rounded(remeasured)
    assert new["n_sf"] == pytest.approx(committed["n_sf"], rel=2e-3), "n of the follower device moved"
    for fn in LOGIC:
        for k in ("c_m", "vsw"):
            assert new["cells"][fn][k] == pytest.approx(committed["cells"][fn][k], rel=2e-3), (
                f"scl_{fn}_sfb_1: {k} re-measured {new['cells'][fn][k]:.4g}, committed "
                f"{committed['cells'][fn][k]:.4g} (stscl/cells/drive_inputs.json): "
                "`python3 -m stscl.characterize.drivemeas --write`")


def test_rows_from_remeasured_inputs(remeasured):
    """The table's finger counts are what the rule gives on the re-measured inputs."""
    for fn in LOGIC:
        x1 = celltable.CELLS[f"scl_{fn}_sfb_1"]
        for s in drive.DRIVES:
            d = drive.drive_of(fn, s, celltable.follower_fingers(x1), x1.sizes["tail"].m, remeasured)
            assert celltable.follower_fingers(celltable.CELLS[f"scl_{fn}_sfb_{s}"]) == d.fingers


@pytest.mark.parametrize("fn", ["buf", "mux2"])
def test_follower_current_follows_the_fingers(fn):
    """Extracted x2 / x4: I_B over the x1's within 3 % of the built finger ratio (1.5, 2),
    which is sqrt(S) within the reported rounding."""
    ib = {s: drivemeas.cell_point(f"scl_{fn}_sfb_{s}")["i_b"] for s in (1,) + drive.DRIVES}
    for s in drive.DRIVES:
        c = celltable.CELLS[f"scl_{fn}_sfb_{s}"]
        built = celltable.follower_fingers(c) / 2
        assert ib[s] / ib[1] == pytest.approx(built, rel=0.03), (fn, s, ib)
        assert abs(built / math.sqrt(s) - 1) < 0.07
