"""The generated blocks and the OpenROAD block flow (stscl/flow/block.py, stscl/flow/run.py)."""
import itertools
import json
import re
from pathlib import Path

import pytest

import faults  # tests/faults.py: the damage helpers (tests/ is on sys.path: pytest puts the conftest folder there)
from stscl.flow import block
from stscl.cells import celltable
from stscl.flow import pnr, run, views
from stscl.verify import tools


@pytest.fixture(scope="module")
def wake():
    return block.wake_block()


def test_wake_uses_every_row_cell(wake):
    used = wake.cells_used()
    missing = [c for c in celltable.CELLS if c not in used]
    assert not missing, f"stscl_wake (stscl/block.py) does not instantiate {missing}"
    assert used[block.BIAS] == 1, "stscl_wake needs exactly one scl_replica_bias"
    assert used[block.C2S] == len(wake.inputs) and used[block.S2C] == len(wake.outputs)


def test_wake_bias_nets_reach_every_gate(wake):
    bias = [i for i in wake.insts if i.cell == block.BIAS][0]
    for i in wake.insts:
        if i is bias:
            continue
        assert i.conn.get("VBN") == bias.conn["VBN"], f"{i.name} ({i.cell}) VBN not on the bias net"
        if "VBP" in views.pins_of(i.cell):
            assert i.conn.get("VBP") == bias.conn["VBP"], f"{i.name} ({i.cell}) VBP not on the bias net"


def test_wake_netlist_model_matches_spec():
    """The netlist model, stepped through the clocked sequence (every combination of the
    combinational inputs, each clocked in), against the specification; the register output
    is known from the first cycles on."""
    wake = block.wake_block()
    vecs = block.wake_vectors()
    assert {tuple(v[p] for p in block.WAKE_COMB) for v in vecs} == set(itertools.product((0, 1), repeat=5))
    known = 0
    for k, (v, want) in enumerate(zip(vecs, block.wake_reference_seq(vecs))):
        got = wake.step(v)
        assert got == want, f"stscl_wake netlist computes {got} at step {k} {v}, specification {want}"
        known += got["WAKEQ"] is not None
    assert known >= len(vecs) - 3


def test_level_rules_are_enforced():
    b = block.Block("t")
    b.add_bias(0)
    a = b.cmos_in("A")
    s = b.gate("scl_buf_sfb_1", "s", A=a)
    with pytest.raises(block.BlockError, match="scl2cmos"):
        b.cmos_out("X", s)
    with pytest.raises(block.BlockError, match="mix levels"):
        b.gate("scl_and2", "m", A=a, B=s)
    with pytest.raises(block.BlockError, match="scl_buf_vpwr"):
        b.gate("scl_buf_vpwr", "v", A=s)


def test_array_block_size_and_clusters():
    b = block.array_block(200, 20)
    assert len(b.gates()) >= 200
    assert b.cells_used()[block.BIAS] == 10
    assert set(celltable.CELLS) <= set(b.cells_used()), "array block misses row cells"


def test_floorplan_whole_double_rows():
    die, core = pnr.floorplan(1000.0, 39.56, 0.45)
    h = core[3] - core[1]
    assert abs(h / (2 * views.ROW_H) - round(h / (2 * views.ROW_H))) < 1e-6
    assert abs((core[2] - core[0]) / views.SITE_W - round((core[2] - core[0]) / views.SITE_W)) < 1e-6


@pytest.mark.circuit
# ss only: at tt the same vectors run on the extracted, routed block (post_route_spice), judged
# the same way (logic at every step, every gate >= 200 mV) in test_block_bias_reach_and_swing
@pytest.mark.parametrize("corner", ["ss"])
def test_wake_schematic_function_and_swing(wake, corner):
    r = block.schematic_check(wake, corner)
    assert not r["bad"], f"stscl_wake (hand CDL, {corner}) logic errors: {r['bad'][:4]}"
    low = {g: round(1000 * s) for g, s in r["swing"].items() if s < 0.200}
    assert not low, f"stscl_wake (hand CDL, {corner}) gates below 200 mV swing (mV): {low}"


# ---------------------------------------------------------------------------
# the routed block (slow: runs the flow once per session if build/block has no result)


@pytest.fixture(scope="session")
def routed(background_wait):
    """The block flow's result: the background job of tests/conftest.py (started with the session),
    else build/block/result.json of an earlier run, else the flow run here."""
    res_file = views.BUILD / "block" / "result.json"
    rc, log = background_wait("test_block_routes_clean")
    if rc is not None and not res_file.is_file():
        err = views.BUILD / "block" / "error.txt"
        return {"error": err.read_text() if err.is_file() else f"exit {rc}: {log}"}
    if res_file.is_file():
        return json.loads(res_file.read_text())
    b = block.wake_block()
    try:
        return run.run_block(b, pnr.Config(b.name, views.BUILD / "block"))
    except (views.FlowError, tools.ToolError) as e:
        return {"error": str(e)}


def _ok(routed):
    assert "error" not in routed, f"block flow (stscl/flow/run.py, build/block/) failed: {routed.get('error')}"


@pytest.mark.slow
def test_block_routes_clean(routed):
    _ok(routed)
    r = routed["route"]
    assert r["violations"] == 0, f"stscl_wake: {r['violations']} detailed-route violations (build/block/route_drc.rpt)"


@pytest.mark.slow
def test_block_sta_both_corners(routed):
    _ok(routed)
    for c, s in routed["sta"].items():
        assert s["unlinked"] == 0, f"OpenSTA {c}: unlinked {s['unlinked_cells']} (build/block/sta_{c}.log)"
        assert s["worst_ns"] is not None and s["worst_ns"] > 0, f"OpenSTA {c}: no worst path (build/block/sta_{c}.log)"
        if s["spef"]:
            assert s["not_annotated"] == 0, f"OpenSTA {c}: {s['not_annotated']} arcs not annotated"


@pytest.mark.slow
def test_block_drc_magic_and_klayout(routed):
    _ok(routed)
    assert routed["magic"]["drc"] == 0, f"stscl_wake Magic drc(full): {routed['magic']['summary']} (build/block/magic.log)"
    assert routed["klayout"]["drc"] == 0, \
        f"stscl_wake KLayout: {routed['klayout']['summary']} (build/block/stscl_wake.lyrdb)"


@pytest.mark.slow
def test_block_lvs(routed):
    _ok(routed)
    assert routed["lvs"]["match"], f"stscl_wake LVS: {routed['lvs']['final']} ({routed['lvs']['log']})"


@pytest.mark.slow
def test_block_bias_reach_and_swing(routed):
    _ok(routed)
    bz = routed["bias"]
    assert not bz["bad"] and bz["rails_separate"], f"stscl_wake bias nets (extracted): {bz['bad'][:5]}"
    sp = routed["spice"]
    assert not sp["bad_logic"], f"stscl_wake extracted ngspice logic: {sp['bad_logic']}"
    assert not sp["low"], f"stscl_wake extracted ngspice: gates below 200 mV: {sp['low']}"


# ---------------------------------------------------------------------------
# the block's LVS fails what it must: a cell's W beyond the tolerance, and the request's three
# planted faults in one instance each (tests/faults.py)


def _run_folder(routed):
    _ok(routed)
    return Path(routed["lvs"]["log"]).parent


@pytest.mark.slow
@pytest.mark.parametrize("factor", [1.0101, 1.0099], ids=["past", "inside"])
def test_block_lvs_fails_a_cell_w_error(routed, tmp_path, factor):
    """The block's reference with scl_and2's pair device XMAP 1.01 % wider (the kit set-up
    allows 1 %): the cell's property error, reported below the block's top, fails the block;
    0.99 % wider matches."""
    run_dir = _run_folder(routed)
    top = "stscl_wake"
    cdl = (views.CDL_DIR / "scl_and2.cdl").read_text()
    bad = re.sub(r"^(XMAP .* W=)([0-9.]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g}", cdl, flags=re.M)
    assert bad != cdl
    (tmp_path / "scl_and2.cdl").write_text(bad)
    ref = (run_dir / f"{top}_ref.spice").read_text()
    inc = re.findall(r"^\.include \S*/scl_and2\.cdl$", ref, re.M)
    assert len(inc) == 1, f"{run_dir / (top + '_ref.spice')}: {len(inc)} includes of scl_and2.cdl"
    (tmp_path / "ref.spice").write_text(ref.replace(inc[0], f".include {tmp_path / 'scl_and2.cdl'}"))
    r = tools.netgen_lvs(run_dir / f"{top}_lvs.spice", top, tmp_path / "ref.spice", top, tmp_path, "block, W error")
    if factor > 1.01:
        assert not r.match and any("property errors" in x for x in r.reasons), r.reasons
    else:
        assert r.match, r.reasons


@pytest.fixture(scope="module")
def undamaged_copy():
    """{cell: LVS of the block extracted again with that cell's layout written anew, undamaged}."""
    return {}


@pytest.mark.slow
@pytest.mark.parametrize("fault", list(faults.PLANTED), ids=[f.replace(" ", "_") for f in faults.PLANTED])
def test_block_lvs_fails_a_planted_fault_in_one_instance(routed, tmp_path, undamaged_copy, fault):
    """The routed block extracted again with one instance's cell damaged (a cell the block
    instances once, so its layout is that instance's): LVS fails, and netgen's own report says
    why (not only the port order); the same cell written undamaged (the control) matches."""
    run_dir = _run_folder(routed)
    top = "stscl_wake"
    inst, cell = faults.single_instance(run_dir / f"{top}.def", fault)
    if cell not in undamaged_copy:
        undamaged_copy[cell] = faults.check_block_copy(run_dir, top, cell, None, tmp_path / "control")
    c = undamaged_copy[cell]
    assert c["match"], f"{top}, {inst} ({cell}) extracted again undamaged: {c['reasons']}"
    r = faults.check_block_copy(run_dir, top, cell, faults.mutation(fault, cell), tmp_path / "fault")
    assert not r["match"], f"{top}: LVS matched with '{fault}' planted in {inst} ({cell})"
    assert not tools.lvs_verdict(r["text"])[0], f"only the port order caught '{fault}' in {inst}: {r['reasons']}"
