"""Layout checks, one test id per cell and check."""
import pytest

from stscl import build
from stscl.cells import celltable

pytestmark = pytest.mark.layout
CELLS = build.LAYOUT_CELLS


@pytest.mark.parametrize("name", CELLS)
def test_size_whole_sites_and_rows(built, name):
    r = built(name)
    assert r["width_um"] == pytest.approx(r["sites"] * 0.46) and r["rows"] in (1, 2), r


@pytest.mark.parametrize("name", CELLS)
def test_magic_drc_between_taps(built, name):
    d = built(name)["drc_taps"]
    assert d["count"] == 0, f"{name}: Magic drc(full) between taps: {d['count']} errors: {d['summary']}"


@pytest.mark.parametrize("name", CELLS)
def test_magic_drc_abutment_array(built, name):
    d = built(name)["drc_array"]
    assert d["count"] == 0, f"{name}: Magic drc(full) on the abutment array: {d['count']} errors: {d['summary']}"


@pytest.mark.parametrize("name", CELLS)
def test_klayout_drc_abutment_array(built, name):
    d = built(name)["klayout_array"]
    assert d["count"] == 0, f"{name}: KLayout sky130A_mr.drc on the abutment array: {d['count']} errors: {d['summary']}"


@pytest.mark.parametrize("name", CELLS)
def test_lvs_matches_hand_cdl(built, name):
    r = built(name)
    assert r["lvs"]["match"], f"{name}: netgen LVS against cdl/{name}.cdl does not match uniquely; see {r['lvs']['log']}"


@pytest.mark.parametrize("name", build.STSCL_CELLS)
def test_load_bulk_on_own_output(built, name):
    """Each load's bulk is its own drain (island), or VPWR for the comparison variant."""
    r = built(name)
    pf = r["pfets"]
    assert pf, f"{name}: no pfet in the extracted netlist"
    want = celltable.cell(name).load
    for t1, t2, bulk in pf:
        if want == "island":
            assert bulk in (t1, t2) and bulk != "VPWR", f"{name}: load {t1}/{t2} has its bulk on {bulk}"
        else:
            assert bulk == "VPWR", f"{name}: load {t1}/{t2} has its bulk on {bulk}, expected VPWR"
    if want == "island":
        bulks = [b for _, _, b in pf]
        assert len(set(bulks)) == len(bulks), f"{name}: load islands share a net (merged wells?): {bulks}"
