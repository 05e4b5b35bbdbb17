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


@pytest.mark.parametrize("name", build.LAYOUT_CELLS)
def test_signal_pins_cross_two_met1_tracks(built, name):
    """Each li1 signal pin is a vertical strip spanning >= 2 met1 tracks (y = 0.17 + 0.34 k),
    with room for an mcon (0.17) centred on each, so the router finds access points."""
    built(name)
    pins = lefcheck.parse_lef(library.LEF.read_text()).get(name, {})
    for pin, rects in pins.items():
        li = [r for layer, r in rects if layer == "li1"]
        if not li:
            continue
        best = 0
        for x1, y1, x2, y2 in li:
            tracks = [0.17 + 0.34 * k for k in range(int(y2 / 0.34) + 2)]
            n = sum(1 for t in tracks if y1 <= t - 0.085 + 1e-9 and t + 0.085 <= y2 + 1e-9)
            if x2 - x1 >= 0.17 - 1e-9:
                best = max(best, n)
        assert best >= 2, f"{name}: pin {pin} li1 {li} crosses {best} met1 track(s), want >= 2"


@pytest.mark.parametrize("name", build.LAYOUT_CELLS)
def test_openroad_reaches_every_pin(built, name):
    """OpenROAD's pin_access finds an access point on every signal pin, in both row orientations."""
    from stscl import pinaccess

    built(name)
    res = pinaccess.check(name, build.BUILD / name / f"{name}.lef")
    fails = {o: p for o, p in res.items() if p}
    assert not fails, f"{name}: pins without an OpenROAD access point: {fails} (LEF {build.BUILD / name / name}.lef)"
