"""LEF pins lie on the cells' own pin shapes; a moved pin is caught; a damaged or incomplete
LEF, a missing LEF or GDS never passes (one line naming the cell and the file)."""
import os
import re
import subprocess
import sys

import pytest

from stscl import build
from stscl.verify import lefcheck
from stscl.tech.paths import ROOT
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


def test_library_lef_passes_whole():
    """The installed library LEF holds every library cell, all readable, pins on their shapes."""
    assert lefcheck.expected_cells(library.LEF) == build.LAYOUT_CELLS
    assert lefcheck.check(library.LEF, gds_for, build.LAYOUT_CELLS) == []


FIRST_RECT = "RECT 3.715 0.425 3.885 1.230 ;"  # scl_buf's A_P strip, the library LEF's first RECT


def damaged(tmp_path, how: str):
    """A damaged copy of the library LEF, named stscl.lef (a library LEF wherever it is)."""
    text = library.LEF.read_text()
    assert text.count(FIRST_RECT) == 1 and text.index(FIRST_RECT) < text.index("MACRO scl_and2")
    if how == "garbled RECT":
        text = text.replace(FIRST_RECT, "RECT 3.715 0.425 x 1.230 ;")
    elif how == "RECT with 3 numbers":
        text = text.replace(FIRST_RECT, "RECT 3.715 0.425 3.885 ;")
    elif how == "POLYGON":
        text = text.replace(FIRST_RECT, "POLYGON 3.715 0.425 3.885 0.425 3.885 1.230 ;")
    elif how == "macro deleted":
        text = re.sub(r"^MACRO scl_and2\n.*?^END scl_and2\n", "", text, flags=re.S | re.M)
    elif how == "cut to 1 macro":
        text = text[:text.index("\n", text.index("END scl_buf")) + 1]
    elif how == "empty":
        text = ""
    f = tmp_path / "stscl.lef"
    f.write_text(text)
    return f


# damage -> (the cell named, a text of the line)
DAMAGE = {"garbled RECT": ("scl_buf", "stscl.lef:18: pin A_P: cannot read 'RECT 3.715 0.425 x 1.230 ;'"),
          "RECT with 3 numbers": ("scl_buf", "stscl.lef:18: pin A_P: cannot read 'RECT 3.715 0.425 3.885 ;'"),
          "POLYGON": ("scl_buf", "a geometry statement this check does not read: 'POLYGON"),
          "macro deleted": ("scl_and2", "no MACRO scl_and2 in"),
          "empty": (None, "no MACRO in it")}


@pytest.mark.parametrize("how", DAMAGE)
def test_damaged_lef_fails_with_one_line(tmp_path, how):
    f = damaged(tmp_path, how)
    probs = lefcheck.check(f, gds_for, lefcheck.expected_cells(f))
    cell, want = DAMAGE[how]
    assert len(probs) == 1 and want in probs[0] and str(f) in probs[0], probs
    assert cell is None or probs[0].startswith(f"{cell}: "), probs


def test_lef_cut_to_one_macro_names_every_missing_cell(tmp_path):
    f = damaged(tmp_path, "cut to 1 macro")
    probs = lefcheck.check(f, gds_for, lefcheck.expected_cells(f))
    assert all(str(f) in p for p in probs), probs
    for c in build.LAYOUT_CELLS[1:]:
        assert [p for p in probs if p.startswith(f"{c}: ")] == [f"{c}: no MACRO {c} in {f}"], probs
    assert f"{f}:{len(f.read_text().splitlines())}: no END LIBRARY (cut short?)" in probs, probs
    assert len(probs) == len(build.LAYOUT_CELLS), probs


def test_unexpected_macro_pinless_macro_and_pin_without_metal(tmp_path):
    """A macro the LEF should not hold; a macro with no PIN; a pin only on nwell; a pin with no
    RECT: one line each."""
    text = library.LEF.read_text()
    buf = text[text.index("MACRO scl_buf"):text.index("\n", text.index("END scl_buf")) + 1]
    extra = re.sub(r"^  PIN .*?^  END \S+\n", "", buf.replace("scl_buf", "scl_nosuch"), flags=re.S | re.M)
    i = text.index("PIN A_N")
    j = text.index("END A_N")
    a_n = "PIN A_N\n    DIRECTION INPUT ;\n    PORT\n      LAYER nwell ;\n        RECT 1 1 2 2 ;\n    END\n  "
    text = text[:i] + a_n + text[j:]
    text = text.replace("END LIBRARY", extra + "END LIBRARY")
    i = text.index("PIN VPWR", text.index("MACRO scl_and2"))
    j = text.index("END VPWR", i)
    text = text[:i] + "PIN VPWR\n  " + text[j:]
    f = tmp_path / "stscl.lef"
    f.write_text(text)
    probs = lefcheck.check(f, gds_for, build.LAYOUT_CELLS)
    assert sorted(probs) == sorted([
        f"scl_nosuch: MACRO scl_nosuch in {f} is not one of the {len(build.LAYOUT_CELLS)} cells it should hold",
        f"scl_buf: pin A_N has no RECT on li1 or met1 in {f}",
        f"scl_and2: pin VPWR has no RECT in {f}"]), probs
    assert lefcheck.pin_problems("scl_nosuch", {}, "x.lef") == ["scl_nosuch: MACRO scl_nosuch has no PIN in x.lef"]


def gds_dir_without(tmp_path, cell):
    """A GDS folder like build/ (links to the built GDS) without ``cell``'s."""
    d = tmp_path / "gds"
    for c in build.LAYOUT_CELLS:
        (d / c).mkdir(parents=True)
        if c != cell:
            (d / c / f"{c}.gds").symlink_to(gds_for(c))
    return d


def test_missing_gds_and_lef_raise_naming_cell_and_file(tmp_path):
    d = gds_dir_without(tmp_path, "scl_mux2")
    with pytest.raises(FileNotFoundError) as e:
        lefcheck.check(library.LEF, lambda m: d / m / f"{m}.gds", build.LAYOUT_CELLS)
    assert str(e.value) == f"scl_mux2: no GDS {d / 'scl_mux2' / 'scl_mux2.gds'} for MACRO scl_mux2 of {library.LEF}"
    with pytest.raises(FileNotFoundError, match=f"no LEF {tmp_path / 'no.lef'}"):
        lefcheck.check(tmp_path / "no.lef", gds_for, build.LAYOUT_CELLS)


def cli(*args, **env):
    e = {**os.environ, **env}
    # timeout: a hang guard, not a budget (the check of the whole library LEF takes about a second)
    return subprocess.run([sys.executable, "-m", "stscl.verify.lefcheck", *map(str, args)], cwd=ROOT, env=e, capture_output=True, text=True, timeout=120)


def test_cli_missing_files_exit_2_with_one_line(tmp_path):
    d = gds_dir_without(tmp_path, "scl_mux2")
    for args, want in (((tmp_path / "no.lef", build.BUILD), f"error: no LEF {tmp_path / 'no.lef'}"),
                       ((library.LEF, d), f"error: scl_mux2: no GDS {d / 'scl_mux2' / 'scl_mux2.gds'}"),
                       ((library.LEF, tmp_path / "nodir"), f"error: no GDS folder {tmp_path / 'nodir'}")):
        p = cli(*args)
        assert p.returncode == 2 and p.stdout == "", (args, p.returncode, p.stdout, p.stderr)
        assert p.stderr.count("\n") == 1 and p.stderr.startswith(want) and "Traceback" not in p.stderr, p.stderr


@pytest.mark.parametrize("how", [*DAMAGE, "cut to 1 macro"])
def test_cli_damaged_lef_exits_1(tmp_path, how):
    f = damaged(tmp_path, how)
    p = cli(f, build.BUILD)
    assert p.returncode == 1 and p.stderr == "", (p.returncode, p.stdout, p.stderr)
    lines = p.stdout.splitlines()
    assert lines and all(str(f) in line for line in lines), lines
    assert len(lines) == (len(build.LAYOUT_CELLS) if how == "cut to 1 macro" else 1), lines


def test_cli_library_lef_passes():
    p = cli(library.LEF, build.BUILD)
    assert p.returncode == 0 and p.stderr == "", (p.returncode, p.stdout, p.stderr)
    assert p.stdout == f"{library.LEF}: {len(build.LAYOUT_CELLS)} macros read, LEF pins all on their shapes\n"


def test_damage_lef_pin_moved_off_its_shape(built, tmp_path):
    """Damaged copy: scl_buf's first li1 X_P rectangle shifted 1 um sideways."""
    built("scl_buf")
    text = (build.BUILD / "scl_buf" / "scl_buf.lef").read_text()
    i = text.index("LAYER li1", text.index("PIN X_P"))
    m = re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;").search(text, i)
    x1, y1, x2, y2 = (float(v) for v in m.groups())
    bad = text[:m.start()] + f"RECT {x1 + 1:.3f} {y1:.3f} {x2 + 1:.3f} {y2:.3f} ;" + text[m.end():]
    (tmp_path / "bad.lef").write_text(bad)
    probs = lefcheck.check(tmp_path / "bad.lef", gds_for, ["scl_buf"])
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
