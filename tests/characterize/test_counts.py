"""The regeneration's budget is a count of ngspice's work, not seconds: every deck's counts
(stscl.characterize.spice ``Result.counts``) and the limits that the committed counts file
sets per deck, per cell and in total (stscl.characterize.charlib.check_counts)."""
import re

import pytest

from stscl.characterize import charlib, spice
from stscl.characterize.netlists import CharError

RC = "V1 a 0 PULSE(0 1 1n 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n"
TRAN = "op\ntran 0.1n 20n\nmeas tran vb FIND v(b) AT=10n\n"
FILE = "views/lib/stscl_counts.json"
STOP = "characterisation stopped at "  # CharError's words
W = charlib.MEASURE


def _deck(label="scl_x(A arc)"):
    return spice.run(RC, TRAN, cell=label, corner="tt", want=("vb",))


def test_deck_counts_are_ngspices_and_repeat():
    """Every count of a deck comes from ngspice's own printout, summed over its analyses (the op,
    then the transient's own DC point and its steps), and a second run counts the same."""
    a, b = _deck(), _deck()
    assert set(a.counts) == set(spice.COUNTS.values())
    assert a.counts == b.counts
    c = a.counts
    assert c["iterations"] > c["tran_iterations"] > 0 and c["timepoints"] >= c["accepted"] > 0, c
    assert c["equations"] == 4, c  # ngspice: nodes 0, a, b and the branch of V1
    op = spice.run(RC, "op\necho RES va $&v(a)\n", cell="op", corner="tt", want=("va",)).counts
    assert 0 < op["iterations"] < c["iterations"] and op["tran_iterations"] == op["timepoints"] == 0, op
    assert op["equations"] == c["equations"], op
    with spice.counting() as decks:
        _deck("scl_x(A arc)")
        _deck("scl_x(A arc)")
        _deck("scl_x")
    w = {**c, W: c["iterations"] * c["equations"]}
    assert charlib.deck_ids("tt", decks) == {"tt scl_x(A arc) #1": w, "tt scl_x(A arc) #2": w, "tt scl_x #1": w}


@pytest.mark.parametrize("ctl", ["op\necho RES va $&v(a)\nquit\n",
                                 "op\necho RES va $&v(a)\nrusage totiter\nquit\n"])
def test_missing_counts_is_an_error(ctl):
    """A deck that ends before ngspice prints its counts (its own quit), or prints only some, is
    an error naming the deck and the missing count: never a zero."""
    with pytest.raises(spice.SpiceError, match=r"\[rc @ tt\] ngspice printed no work counts: "
                                                r"\(no 'Transient iterations = N' line\)"
                       if "totiter" in ctl else r"no 'Total iterations = N' line"):
        spice.run(RC, ctl, cell="rc", corner="tt", want=("va",))


def test_iteration_limits_are_in_every_deck():
    """ngspice's iteration limits, stated at its defaults: a deck that does not converge stops by count."""
    assert ".option itl1=100 itl2=50 itl4=10\n" in spice.header("tt")


def test_hang_guard_names_the_deck():
    with pytest.raises(spice.SpiceError, match=r"\[rc @ tt\] ngspice hung: no end after 0.001 s \(a hang guard, "
                                                r"not a budget"):
        spice.run(RC, TRAN, cell="rc", corner="tt", want=("vb",), timeout=0.001)


def _file(decks, cell_total=None, total=None):
    """A counts file of ``decks`` ({cell: {deck id: work}}), its totals replaced where given."""
    doc = charlib.counts_doc(_run(decks))
    for n, t in (cell_total or {}).items():
        doc["cells"][n]["total"] = t
    if total is not None:
        doc["total"] = total
    return doc


def _run(decks):
    """{cell: {deck id: counts}} of a run whose decks had ``decks``' work (one equation each)."""
    return {n: {k: {"iterations": v, "equations": 1, W: v} for k, v in d.items()} for n, d in decks.items()}


def test_a_real_deck_at_its_count_passes_one_over_fails():
    with spice.counting() as ran:
        _deck()
    decks = {"scl_x": charlib.deck_ids("tt", ran)}
    c = decks["scl_x"]["tt scl_x(A arc) #1"]
    assert c[W] == c["iterations"] * c["equations"] > 0, c
    charlib.check_counts(decks, charlib.counts_doc(decks), FILE)  # at its count
    less = charlib.counts_doc({"scl_x": {"tt scl_x(A arc) #1": {**c, W: c[W] - 1}}})
    with pytest.raises(CharError, match=re.escape(
            STOP + f"scl_x @ tt: deck 'tt scl_x(A arc) #1': {W} {c[W]} ({c['iterations']} Newton iterations x "
            f"{c['equations']} equations) > {c[W] - 1}, its count in {FILE}")):
        charlib.check_counts(decks, less, FILE)


def test_deck_over_its_count_fails():
    lim = _file({"scl_x": {"tt scl_x(A arc) #1": 100, "ss scl_x(A arc) #1": 120}})
    charlib.check_counts(_run({"scl_x": {"tt scl_x(A arc) #1": 100, "ss scl_x(A arc) #1": 120}}), lim, FILE)
    charlib.check_counts(_run({"scl_x": {"ss scl_x(A arc) #1": 119}}), lim, FILE)  # one job's decks, under
    with pytest.raises(CharError, match=re.escape(
            STOP + f"scl_x @ ss: deck 'ss scl_x(A arc) #1': {W} 121 (121 Newton iterations x 1 equations) > 120, "
            f"its count in {FILE}")):
        charlib.check_counts(_run({"scl_x": {"tt scl_x(A arc) #1": 100, "ss scl_x(A arc) #1": 121}}), lim, FILE)


def test_deck_not_in_the_file_fails():
    lim = _file({"scl_x": {"tt scl_x(A arc) #1": 100}})
    for cell, deck in (("scl_x", "tt scl_x(A arc) #2"), ("scl_y", "tt scl_y #1")):
        with pytest.raises(CharError, match=re.escape(STOP + f"{cell} @ tt: deck '{deck}' ({W} 5) is not in {FILE}")):
            charlib.check_counts(_run({cell: {deck: 5}}), lim, FILE)


def test_cell_total_over_its_limit_fails():
    decks = {"scl_x": {"tt scl_x #1": 100, "tt scl_x #2": 100}}
    lim = _file(decks, cell_total={"scl_x": 150})
    charlib.check_counts(_run({"scl_x": {"tt scl_x #1": 100, "tt scl_x #2": 50}}), lim, FILE)  # at the limit
    with pytest.raises(CharError, match=re.escape(STOP + f"scl_x @ -: {W} 151 over the cell's decks > 150, "
                                                  f"its total in {FILE}")):
        charlib.check_counts(_run({"scl_x": {"tt scl_x #1": 100, "tt scl_x #2": 51}}), lim, FILE)


def test_grand_total_over_its_limit_fails():
    decks = {"scl_x": {"tt scl_x #1": 100}, "scl_y": {"tt scl_y #1": 100}}
    lim = _file(decks, total=150)
    charlib.check_counts(_run({"scl_x": {"tt scl_x #1": 100}, "scl_y": {"tt scl_y #1": 50}}), lim, FILE)
    with pytest.raises(CharError, match=re.escape(STOP + f"(all cells) @ -: {W} 151 over all decks > 150, "
                                                  f"the total in {FILE}")):
        charlib.check_counts(_run({"scl_x": {"tt scl_x #1": 100}, "scl_y": {"tt scl_y #1": 51}}), lim, FILE)


def test_counts_file_text_is_the_document():
    import json
    doc = _file({"scl_y": {"tt scl_y #1": 3}, "scl_x": {"tt scl_x #1": 1, "ss scl_x #1": 2}})
    assert json.loads(charlib.counts_text(doc)) == doc
    assert list(doc["cells"]) == ["scl_x", "scl_y"] and doc["cells"]["scl_x"]["total"] == 3 and doc["total"] == 6
    assert doc["measure"] == W
