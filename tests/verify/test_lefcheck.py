"""LEF pins lie on the cells' own pin shapes; a moved pin is caught."""
import re

import pytest

from stscl import build
from stscl.verify import lefcheck
from stscl.views import library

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
    """Damaged copy: scl_buf's first li1 X_P rectangle shifted 1 um sideways."""
    built("scl_buf")
    text = (build.BUILD / "scl_buf" / "scl_buf.lef").read_text()
    i = text.index("LAYER li1", text.index("PIN X_P"))
    m = re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;").search(text, i)
    x1, y1, x2, y2 = (float(v) for v in m.groups())
    bad = text[:m.start()] + f"RECT {x1 + 1:.3f} {y1:.3f} {x2 + 1:.3f} {y2:.3f} ;" + text[m.end():]
    (tmp_path / "bad.lef").write_text(bad)
    probs = lefcheck.check(tmp_path / "bad.lef", gds_for)
    assert any("scl_buf: pin X_P: LEF rect li1" in p and ("not on the cell's own X_P shape" in p or
               "lies on no drawn li1" in p) for p in probs), probs


@pytest.mark.parametrize("name", build.LAYOUT_CELLS)
def test_signal_pins_cross_two_met1_tracks(built, name):
    """Each li1 signal pin holds a vertical strip spanning >= 2 met1 tracks (y = 0.17 + 0.34 k),
    with room for an mcon (0.17) centred on each at one x, so the router finds access points."""
    import klayout.db as db

    built(name)
    pins = lefcheck.parse_lef(library.LEF.read_text()).get(name, {})
    for pin, rects in pins.items():
        li = [r for layer, r in rects if layer == "li1"]
        if not li or pin in ("VPWR", "VGND"):
            continue
        reg = db.Region()
        for x1, y1, x2, y2 in li:
            reg.insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
        reg.merge()
        best = 0
        for x1, y1, x2, y2 in li:
            cx = round((x1 + x2) * 500)
            n = 0
            for k in range(0, 17):
                t = 170 + 340 * k
                if (db.Region(db.Box(cx - 85, t - 85, cx + 85, t + 85)) - reg).is_empty():
                    n += 1
            best = max(best, n)
        assert best >= 2, f"{name}: pin {pin} li1 {li} crosses {best} met1 track(s) at one x, want >= 2"


@pytest.mark.parametrize("name", build.LAYOUT_CELLS)
def test_openroad_reaches_every_pin(built, name):
    """OpenROAD's pin_access finds an access point on every signal pin, in both row orientations."""
    from stscl.verify import pinaccess

    built(name)
    res = pinaccess.check(name, build.BUILD / name / f"{name}.lef")
    fails = {o: p for o, p in res.items() if p}
    assert not fails, f"{name}: pins without an OpenROAD access point: {fails} (LEF {build.BUILD / name / name}.lef)"


def test_every_pin_has_a_met2_way_out(built, tmp_path):
    """In the detailed abstract the block flow routes with (Magic's LEF without -hide), every
    signal pin takes a via1 with a met2 wire straight out of the cell: the flip-flops' met2 bars
    (CLK, M) stay clear of the columns under their li1 pins (stscl/layout/route.py,
    reserve_escape).  Without that the detailed router could leave D_N, Q_N and RESET of
    scl_dff/scl_dffr only by met1 across a rail and never converged."""
    from stscl.flow.views import detailed_lef

    cells = [c for c in build.LAYOUT_CELLS if built(c)]
    lef = detailed_lef(cells, tmp_path)
    probs = lefcheck.escape_problems(lef.read_text())
    assert not probs, "\n".join(probs)


def test_damage_met2_bar_over_a_pin_is_caught(built, tmp_path):
    """Damaged copy: met2 obstructions across scl_dlatch's bottom row, below and above its
    pins (as the flip-flops' CLK and M bars were), close D_N's columns."""
    from stscl.flow.views import detailed_lef

    built("scl_dlatch")
    text = detailed_lef(["scl_dlatch"], tmp_path).read_text()
    macro = lefcheck.parse_abstract(text)["scl_dlatch"]
    assert lefcheck.met2_escape(macro, "D_N") is not None
    w = macro["size"][0]
    macro["obs"].setdefault("met2", []).extend([(0, 300, w, 440), (0, 1300, w, 1440)])
    assert lefcheck.met2_escape(macro, "D_N") is None
