"""Ring-oscillator macros (issue 6): two macros rebuilt from source are DRC
clean (Magic drc(full), KLayout sky130A_mr.drc) and LVS clean against the
hand CDL, and the plain ring's tt frequency on the extracted macro matches the
committed datasheet within 10 %."""
import json
import re
from pathlib import Path

import pytest

from stscl.macros import ring
from stscl.macros import ringsim

pytestmark = [pytest.mark.slow, pytest.mark.layout]
from stscl.tech.paths import ROOT
CHECK_CL = 10


@pytest.fixture(scope="module")
def built():
    return {v: ring.build_macro(v, CHECK_CL) for v in ("plain", "sfb_g050")}


@pytest.mark.parametrize("variant", ["plain", "sfb_g050"])
def test_macro_drc_lvs_clean(built, variant):
    r = built[variant]
    assert r["magic_drc"]["count"] == 0, r["magic_drc"]["summary"]
    assert r["klayout_drc"]["count"] == 0, r["klayout_drc"]["summary"]
    assert r["lvs"]["match"], r["lvs"]["log"]
    d = ring.BUILD / r["macro"]
    for suffix in (".gds", ".lef", "_pex.spice"):
        assert (d / f"{r['macro']}{suffix}").stat().st_size > 0


def _datasheet_check() -> dict:
    text = (ROOT / "reports" / "datasheet.md").read_text()
    m = re.search(r"<!-- ring-check (\{.*?\}) -->", text)
    assert m, "reports/datasheet.md has no ring-check line (regenerate with `make ring`)"
    return json.loads(m.group(1))


def test_plain_ring_frequency_matches_datasheet(built):
    want = _datasheet_check()[f"plain_c{CHECK_CL:03d}_tt_hz"]
    got = ringsim.oscillate("plain", CHECK_CL, "tt")["freq_hz"]
    assert abs(got / want - 1) < 0.10, f"ring8_plain c{CHECK_CL} tt: {got:.4g} Hz vs datasheet {want:.4g} Hz"
