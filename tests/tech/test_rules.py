"""Rule table and bad-input handling (quick)."""
import pytest

from stscl.cells import celltable
from stscl.tech import rules
from stscl.layout.geom import Cell, Rect
from stscl.layout.mag import mag_text, write_mag


def test_every_rule_on_grid_and_cited():
    for name, (v, src) in rules.TABLE.items():
        assert v > 0 and src, name
        if not name.endswith((".6", ".10b")):
            assert v % rules.GRID == 0, f"rule {name} = {v} nm is off the 5 nm grid"


def test_unknown_rule_is_a_clear_error():
    with pytest.raises(rules.RuleError, match="no rule named 'poly.99'"):
        rules.r("poly.99")


@pytest.mark.parametrize("bad", [0, -5, 172, 1.5])
def test_broken_rule_value_is_refused(bad):
    with pytest.raises(rules.RuleError, match="poly.2"):
        rules._check({"poly.2": (bad, "test")})


def test_unknown_cell_is_a_clear_error():
    with pytest.raises(KeyError, match="unknown cell 'scl_nand9'"):
        celltable.cell("scl_nand9")


def test_mag_writer_keeps_paint_order_and_units(tmp_path):
    c = Cell("t", 460, 2720)
    c.paint("ndiff", Rect(0, 0, 400, 420))
    c.paint("ndiffc", Rect(60, 125, 230, 295))
    c.port("A", "locali", Rect(0, 0, 170, 340), "input", "signal")
    text = mag_text(c)
    assert text.index("<< ndiff >>") < text.index("<< ndiffc >>")
    assert "rect 12 25 46 59" in text and "string FIXED_BBOX 0 0 92 544" in text
    assert "port 1 nsew signal input" in text
    with pytest.raises(ValueError, match="off the 5 nm"):
        write_mag(Cell("u", 460, 2720, shapes=[("poly", Rect(0, 0, 3, 3))]), tmp_path / "u.mag")
    assert not (tmp_path / "u.mag").exists()
