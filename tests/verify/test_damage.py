"""Checks can fail: damaged copies (in a temporary folder) are caught for the right reason.

The request's three planted faults (tests/faults.py, ``PLANTED``) run as a fixed list
on every cell each applies to (``faults.applies``): one input's _P/_N swapped on every cell with
a differential input, a mux's select swapped with a data input on every mux, one load's
drain-bulk tie cut on every cell whose loads tie bulk to drain.  Each damaged copy is extracted
and compared with its hand CDL; netgen itself must find the difference (not only the port-order
check), for the reason the fault gives.
"""
from functools import partial

import pytest

import faults  # tests/faults.py: the damage helpers (tests/ is on sys.path: pytest puts the conftest folder there)
from stscl import build
from stscl.verify import tools

pytestmark = pytest.mark.layout


def _netgen_says_no(o) -> list[str]:
    """netgen's own verdict on the damaged copy (the port order left out): its reasons."""
    ok, why = tools.lvs_verdict(o["lvs_text"])
    assert not o["lvs_match"] and not ok, f"LVS matched the damaged copy: {o['lvs_reasons']}"
    return list(why)


@pytest.mark.slow  # every cell: an extraction and LVS each (make test; test-quick leaves them out)
@pytest.mark.parametrize("name", faults.applies("pair swapped"))
def test_planted_input_pair_swapped(tmp_path, name):
    pair = faults.first_pair(name)
    o = faults.check_copy(name, faults.mutation("pair swapped", name), tmp_path)
    why = _netgen_says_no(o)
    (p, n), = pair.items()
    named = f"{p} **Mismatch**" in o["lvs_text"] or f"{n} **Mismatch**" in o["lvs_text"]
    assert named or "Netlists do not match" in o["lvs_text"], why


@pytest.mark.slow  # every cell: an extraction and LVS each (make test; test-quick leaves them out)
@pytest.mark.parametrize("name", faults.applies("select swapped"))
def test_planted_mux_select_swapped_with_data_input(tmp_path, name):
    o = faults.check_copy(name, faults.mutation("select swapped", name), tmp_path)
    why = _netgen_says_no(o)
    assert "**Mismatch**" in o["lvs_text"] and any(f"S_{r} **Mismatch**" in o["lvs_text"] or
                                                   f"A_{r} **Mismatch**" in o["lvs_text"] for r in "PN"), why


@pytest.mark.slow  # every cell: an extraction and LVS each (make test; test-quick leaves them out)
@pytest.mark.parametrize("name", faults.applies("tie cut"))
def test_planted_load_drain_bulk_tie_cut(tmp_path, name):
    o = faults.check_copy(name, faults.mutation("tie cut", name), tmp_path)
    _netgen_says_no(o)
    assert "Netlists do not match" in o["lvs_text"]
    floating = [l for l in o["extracted"].splitlines() if "pfet_01v8" in l and l.split()[4] not in l.split()[1:4]]
    assert floating, f"{name}: extraction should show a load whose bulk is none of its terminals"


def test_planted_fault_lists_are_fixed():
    """The lists name every cell each fault applies to (the same on every run): 28 cells with a
    differential input, 4 muxes, 28 cells with island loads; an unknown fault is an error."""
    assert len(faults.applies("pair swapped")) == 28 and "scl_tie" not in faults.applies("pair swapped")
    assert faults.applies("select swapped") == ["scl_mux2", "scl_mux2_sfb_1", "scl_mux2_sfb_2", "scl_mux2_sfb_4"]
    assert len(faults.applies("tie cut")) == 28 and "scl_buf_vpwr" not in faults.applies("tie cut")
    with pytest.raises(KeyError, match="nokit"):
        faults.applies("nokit")


def test_damage_only_contact_of_a_node_removed(tmp_path):
    o = faults.check_copy("scl_buf", partial(faults.remove_only_contact, pin="A_P"), tmp_path)
    assert not o["lvs_match"]
    assert "(no matching pin)" in o["lvs_text"] and "A_P" in o["lvs_text"], o["lvs_text"][-2000:]


def test_planted_mux2_swap_caught_by_post_extraction_logic_check(tmp_path, monkeypatch):
    """The same damaged scl_mux2 (S and A pins swapped), extracted with parasitics and simulated
    against its Verilog model: some input combination no longer matches."""
    from stscl.characterize import netlists
    from stscl.characterize import pexcheck

    o = faults.check_copy("scl_mux2", partial(faults.swap_pins, pairs={"S_P": "A_P", "S_N": "A_N"}), tmp_path)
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

    o = faults.check_copy("scl_dlatch", lambda _: faults.swap_hold_gates("scl_dlatch"), tmp_path)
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
