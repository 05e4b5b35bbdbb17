"""Checks can fail: damaged copies (in a temporary folder) are caught for the right reason."""
from functools import partial

import pytest

from stscl import build
from stscl.verify import damage
from stscl.verify import xorcheck

pytestmark = pytest.mark.layout


def test_planted_mux2_select_swapped_with_data_input(tmp_path):
    o = damage.check_copy("scl_mux2", partial(damage.swap_pins, pairs={"S_P": "A_P", "S_N": "A_N"}), tmp_path)
    assert not o["lvs_match"]
    assert "S_P **Mismatch**" in o["lvs_text"] and "A_P **Mismatch**" in o["lvs_text"], o["lvs_text"][-2000:]


def test_planted_and2_input_pair_swapped(tmp_path):
    o = damage.check_copy("scl_and2", partial(damage.swap_pins, pairs={"A_P": "A_N"}), tmp_path)
    assert not o["lvs_match"]
    assert "A_P **Mismatch**" in o["lvs_text"] and "A_N **Mismatch**" in o["lvs_text"], o["lvs_text"][-2000:]


def test_planted_load_drain_bulk_tie_cut(tmp_path):
    o = damage.check_copy("scl_buf", damage.cut_bulk_tie, tmp_path)
    assert not o["lvs_match"] and "Netlists do not match" in o["lvs_text"]
    floating = [l for l in o["extracted"].splitlines() if "pfet_01v8" in l and l.split()[4] not in l.split()[1:4]]
    assert floating, "extraction should show a load whose bulk is none of its terminals"


def test_damage_only_contact_of_a_node_removed(tmp_path):
    o = damage.check_copy("scl_buf", partial(damage.remove_only_contact, pin="A_P"), tmp_path)
    assert not o["lvs_match"]
    assert "(no matching pin)" in o["lvs_text"] and "A_P" in o["lvs_text"], o["lvs_text"][-2000:]


def test_damage_spacing_cut_below_rule(tmp_path):
    o = damage.check_copy("scl_buf", partial(damage.cut_spacing, pin="A_P", by=5), tmp_path, drc=True)
    assert any("(li.3)" in k for k in o["magic"]["rules"]), o["magic"]
    assert "li.3" in o["klayout"]["rules"], o["klayout"]


def test_no_project_cell_equals_a_kit_cell(built):
    for n in build.LAYOUT_CELLS:
        built(n)
    found = xorcheck.copies([build.BUILD / n / f"{n}.gds" for n in build.LAYOUT_CELLS])
    assert not found, "\n".join(found)


def test_xor_check_catches_a_kit_cell_copy(tmp_path):
    """A kit cell instanced (flattened, renamed, mirrored) into a temporary layout is found."""
    import klayout.db as db

    kit = db.Layout()
    kit.read(str(xorcheck.kit_gds()))
    ly = db.Layout()
    ly.dbu = kit.dbu
    top = ly.create_cell("scl_fake")
    top.copy_tree(kit.cell("sky130_fd_sc_hd__mux2_1"))
    top.transform(db.Trans(db.Trans.M90, 5000, 0))
    ly.write(str(tmp_path / "fake.gds"))
    found = xorcheck.copies([tmp_path / "fake.gds"])
    assert any("equals kit cell sky130_fd_sc_hd__mux2_1" in f for f in found), found


def test_planted_mux2_swap_caught_by_post_extraction_logic_check(tmp_path, monkeypatch):
    """The same damaged scl_mux2 (S and A pins swapped), extracted with parasitics and simulated
    against its Verilog model: some input combination no longer matches."""
    from stscl.characterize import netlists
    from stscl.characterize import pexcheck

    o = damage.check_copy("scl_mux2", partial(damage.swap_pins, pairs={"S_P": "A_P", "S_N": "A_N"}), tmp_path)
    bad = o["folder"] / "scl_mux2_pex.spice"
    assert bad.is_file()
    real = netlists.pex_path
    monkeypatch.setattr(netlists, "pex_path", lambda n: bad if n == "scl_mux2" else real(n))
    r = pexcheck.logic_check("scl_mux2", "tt")
    wrong = [row["in"] for row in r["rows"] if not row["match"]]
    assert not r["match"] and wrong, "the post-extraction logic check did not catch the swapped select"


def test_planted_latch_hold_swap_caught_by_post_extraction_sequence_check(tmp_path, monkeypatch):
    """scl_dlatch drawn with the gates of its hold pair swapped (the cross-coupling becomes negative
    feedback: Q is not held while CLK is low), extracted with parasitics: LVS tells it from the hand
    CDL, and the clocked vector sequence against the Verilog model (pexcheck.seq_check) fails."""
    from stscl.characterize import netlists
    from stscl.characterize import pexcheck

    o = damage.check_copy("scl_dlatch", lambda _: damage.swap_hold_gates("scl_dlatch"), tmp_path)
    assert not o["lvs_match"], "LVS matched the latch with its hold pair's gates swapped"
    bad = o["folder"] / "scl_dlatch_pex.spice"
    assert bad.is_file()
    real = netlists.pex_path
    monkeypatch.setattr(netlists, "pex_path", lambda n: bad if n == "scl_dlatch" else real(n))
    r = pexcheck.seq_check("scl_dlatch", "tt")
    wrong = [(k, row["model_q"], round(1e3 * row["vdiff"])) for k, row in enumerate(r["rows"])
             if row["known"] and not (row["match"] and row["swing_ok"])]
    assert wrong and not (r["match"] and r["swing_ok"]), \
        "the post-extraction sequence check did not catch the swapped hold pair"
