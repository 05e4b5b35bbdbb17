"""LEF pins lie on the cells' own pin shapes; a moved pin is caught."""
import re

import pytest

from stscl import build, lefcheck, library

pytestmark = pytest.mark.layout


def gds_for(m):
    return build.BUILD / m / f"{m}.gds"


@pytest.mark.parametrize("name", build.LAYOUT_CELLS)
def test_lef_pins_on_own_shapes(built, name):
    built(name)
    pins = lefcheck.parse_lef(library.LEF.read_text()).get(name)
    assert pins, f"{name}: no MACRO in {library.LEF}"
    probs = lefcheck.check_macro(name, pins, gds_for(name))
    assert not probs, "\n".join(probs)


def test_damage_lef_pin_moved_off_its_shape(built, tmp_path):
    """Damaged copy: scl_buf's X_P rectangle shifted 1 um sideways."""
    built("scl_buf")
    text = (build.BUILD / "scl_buf" / "scl_buf.lef").read_text()
    i = text.index("PIN X_P")
    m = re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;").search(text, i)
    x1, y1, x2, y2 = (float(v) for v in m.groups())
    bad = text[:m.start()] + f"RECT {x1 + 1:.3f} {y1:.3f} {x2 + 1:.3f} {y2:.3f} ;" + text[m.end():]
    (tmp_path / "bad.lef").write_text(bad)
    probs = lefcheck.check(tmp_path / "bad.lef", gds_for)
    assert any("scl_buf: pin X_P" in p and "not on the cell's own X_P shape" in p for p in probs), probs
