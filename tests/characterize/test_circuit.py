"""Schematic-level circuit benches (ngspice, sky130A tt and ss, 27 C).

All benches run once per session (in parallel, stscl.design.run_all); the
tests below only check the results.  DUTs are the hand-written CDL in cdl/.
"""
import numpy as np
import pytest

from stscl.cells import celltable
from stscl.characterize import design
from stscl.characterize import spice

pytestmark = pytest.mark.circuit
CORNERS = spice.CORNERS


@pytest.fixture(scope="session")
def res():
    return design.run_all(workers=2)


# ---- pure-python pieces -----------------------------------------------------
def test_fit_slope_factor_recovers_n():
    ut = design.ut()
    vgs = np.linspace(0, 0.6, 121)
    for n in (1.1, 1.32, 1.6):
        ids = 1e-14 * np.exp(vgs / (n * ut))
        assert design.fit_slope_factor(vgs, ids) == pytest.approx(n, rel=1e-6)


def test_fit_slope_factor_rejects_non_exponential():
    vgs = np.linspace(0, 0.6, 121)
    with pytest.raises(ValueError):
        design.fit_slope_factor(vgs, 1e-9 * (1 + vgs) ** 2 * (vgs > 0.3) + 1e-10 * vgs ** 4)
    with pytest.raises(ValueError):  # no points in the window
        design.fit_slope_factor(vgs, np.full_like(vgs, 1e-6))


def test_eval_function():
    assert design.eval_function("S_P ? B_P : A_P", {"A": 1, "B": 0, "S": 0})
    assert not design.eval_function("S_P ? B_P : A_P", {"A": 1, "B": 0, "S": 1})
    assert design.eval_function("A_P ^ B_P", {"A": 1, "B": 0})
    assert not design.eval_function("A_P & B_P", {"A": 1, "B": 0})


def test_sizes_within_layout_limits_and_bins():
    devs = []
    for c in celltable.CELLS.values():
        devs += [(c.name, role, d) for role, d in c.sizes.items()]
        if c.name in ("scl_buf",):
            assert c.sizes["pair"].w == c.sizes["tail"].w  # one strip in the layout
    for c in celltable.CIRCUITS.values():
        devs += [(c.name, n, d) for n, *_, d in c.devices]
    for cell, role, d in devs:
        assert 0.42 <= d.w <= 0.84, (cell, role, d)
        assert d.l >= 0.15, (cell, role, d)
        if cell in celltable.CELLS:
            if role == "pair":
                assert 0.15 <= d.l <= 0.5
            if role in ("tail", "sftail"):
                assert d.l <= 2.0
            if role.startswith("load"):
                assert d.l <= 1.2


def test_spice_error_names_cell_corner_and_line():
    with pytest.raises(spice.SpiceError) as e:
        spice.run("XM1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.1 L=0.15\nVd d 0 1\nVg g 0 1\n",
                  "op\n", cell="badcell", corner="tt")
    s = str(e.value)
    assert "badcell" in s and "tt" in s
    with pytest.raises(spice.SpiceError) as e:
        spice.run("R1 a 0 1k\nV1 a 0 1\n", "op\n", cell="nomeas", corner="ss", want=("vout",))
    assert "vout" in str(e.value) and "nomeas" in str(e.value) and "ss" in str(e.value)


# ---- subthreshold slope ------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_slope_factor_and_swing_bound(res, corner):
    n = res[("n", corner)]
    assert 1.0 < n["n"] < 2.0
    assert design.VSW > n["4nUT"], f"200 mV does not exceed 4nUT = {n['4nUT']*1e3:.1f} mV"


# ---- logic cells -------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", design.LOGIC)
def test_logic_cell_truth_and_swing(res, name, corner):
    r = res[(name, corner)]
    for row in r["rows"]:
        assert (row["vdiff"] > 0) == bool(row["expect"]), (name, corner, row)
        assert abs(row["vdiff"]) >= design.VSW, (name, corner, row)
    assert r["ok"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", design.LOGIC)
def test_logic_cell_static_current(res, name, corner):
    c = celltable.cell(name)
    units = 1 + 2 * celltable.follower_fingers(c) / c.sizes["tail"].m  # core tail = 1 unit
    i = res[(name, corner)]["idd"]
    assert 0.6 * units * design.ISS < i < 1.2 * units * design.ISS, i


# ---- replica bias --------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_replica_bias_dc(res, corner):
    b = res[("bias", corner)]
    assert 0.2 < b["vbp"] < 0.6 and 0.25 < b["vbn"] < 0.5
    assert b["vsw_rep"] >= design.VSW
    assert b["vsw_rep"] > res[("n", corner)]["4nUT"]
    assert b["idd"] < 120e-9


@pytest.mark.parametrize("corner", CORNERS)
def test_replica_bias_transient(res, corner):
    t = res[("bias_tran", corner)]
    assert t["t_settle"] < 50e-6, t  # settles after the 10 us VDD ramp
    assert abs(t["vsw_final"] - res[("bias", corner)]["vsw_rep"]) < 2e-3
    assert abs(t["vsw_step"] - t["vsw_final"]) < 10e-3  # +50 mV VDD: swing held
    assert t["vbp_pp_toggle"] < 5e-3  # load Cgd kicks do not move VBP
    assert t["y_min_abs_late"] >= design.VSW  # the toggling chain keeps its swing


def test_replica_bias_same_cell_both_corners(res):
    a, b = res[("bias", "tt")], res[("bias", "ss")]
    assert abs(a["vsw_rep"] - b["vsw_rep"]) < 15e-3
    assert a["vbp"] != b["vbp"]  # the loop, not a fixed VBP, sets the swing


# ---- scl_buf VTC ---------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_buf_gain_and_noise_margin(res, corner):
    v = res[("vtc", corner)]
    assert v["gain"] > 2
    assert v["nm"] > 0  # the paper's 130 mV is reported, not a pass mark


# ---- converters -----------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_cmos2scl(res, corner):
    v = res[("cmos2scl", corner)]
    assert v["d_low"] <= -design.VSW and v["d_high"] >= design.VSW
    assert v["idd"] < 1.2 * design.ISS
    assert 0 < v["tpd_r"] < 2e-6 and 0 < v["tpd_f"] < 2e-6


@pytest.mark.parametrize("corner", CORNERS)
def test_scl2cmos(res, corner):
    v = res[("scl2cmos", corner)]
    assert v["x_low"] < 0.05 * design.VDD and v["x_high"] > 0.95 * design.VDD
    assert v["idd"] < 5 * design.ISS
    assert 0 < v["tpd_r"] < 5e-6 and 0 < v["tpd_f"] < 5e-6
