"""No kit cell copied or nearly copied (stscl/verify/xorcheck.py): the project cells stay far from
every sky130_fd_sc_hd cell, and kit cells copied whole, with a sliver, moved by a grid step, or with
added area up to the threshold are found; bad GDS input is an error, never a pass.

Every test GDS is written in tmp_path from the kit GDS read in place."""
import math
import subprocess
import sys

import pytest

from stscl import build
from stscl.tech import paths
from stscl.verify import xorcheck

pytestmark = pytest.mark.layout

MUX = "sky130_fd_sc_hd__mux2_1"
FAR = "sky130_fd_sc_hd__dfxtp_1"  # a kit cell far from mux2_1 (d is printed and asserted below)
T = xorcheck.THRESHOLD
LI1 = (67, 20)


@pytest.fixture(scope="module")
def kit():
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(xorcheck.kit_gds()))
    return ly


@pytest.fixture(scope="module")
def mux_area():
    """Sum of mux2_1's merged areas on the four layers (dbu^2)."""
    return xorcheck.kit_cells([MUX])[0].total


def layout(kit, cells):
    """A new layout holding top cells {name: (kit cell, whole-cell Trans or None, li1-only Trans or
    None, [(layer, Box or Polygon), ...] added)}, in the order given, each flattened."""
    import klayout.db as db

    ly = db.Layout()
    ly.dbu = kit.dbu
    for name, (src, trans, li1_trans, extra) in cells.items():
        top = ly.create_cell(name)
        if src is not None:
            top.copy_tree(kit.cell(src))
            top.flatten(True)
        if trans is not None:
            top.transform(trans)
        if li1_trans is not None:
            top.shapes(ly.layer(*LI1)).transform(li1_trans)
        for (l, d), shape in extra:
            top.shapes(ly.layer(l, d)).insert(shape)
    return ly


def write(tmp_path, kit, file="fake.gds", **cells):
    p = tmp_path / file
    layout(kit, cells).write(str(p))
    return p


def only(verdicts):
    (v,) = verdicts
    return v


def cli(*args):
    return subprocess.run([sys.executable, "-m", "stscl.verify.xorcheck", *map(str, args)], capture_output=True,
                          text=True, cwd=paths.ROOT, timeout=600)


def test_no_project_cell_is_a_near_copy(built):
    """Every project cell, against every kit cell: no near copy.  Its margin printed is a proven
    lower bound of its smallest d (the best d of the kit cells compared, and the bound of the
    others), the quick mode copies() uses; `python -m stscl.verify.xorcheck` works the smallest d
    out exactly (about 40 s for the 32 cells)."""
    for n in build.LAYOUT_CELLS:
        built(n)
    verdicts = xorcheck.scan([build.BUILD / n / f"{n}.gds" for n in build.LAYOUT_CELLS], exact=False)
    assert sorted(v.cell for v in verdicts) == sorted(build.LAYOUT_CELLS)
    margins = {}
    for v in verdicts:
        assert not v.near, v.lines()
        margins[v.cell] = min(v.best.d if v.best else math.inf, v.floor if v.floor is not None else math.inf)
        print(f"{v.cell}: d >= {margins[v.cell]:.4f} from every kit cell (threshold {T})")
    low = min(margins, key=margins.get)
    print(f"smallest margin: {low}, d >= {margins[low]:.4f}")
    assert margins[low] > T


def test_exact_smallest_d_agrees_with_the_quick_bound(built):
    """scl_buf_vpwr (the smallest exact d of the project cells, measured with the CLI): worked out
    exactly, its smallest d is above the threshold and not below the quick mode's bound."""
    built("scl_buf_vpwr")
    g = build.BUILD / "scl_buf_vpwr" / "scl_buf_vpwr.gds"
    exact, quick = only(xorcheck.scan([g])), only(xorcheck.scan([g], exact=False))
    print(f"scl_buf_vpwr: smallest d = {exact.best.d:.4f} ({exact.best.kit}, {exact.best.orient}); "
          f"quick bound {quick.floor:.4f}")
    assert not exact.near and exact.best.d > T and exact.floor is None
    assert exact.best.d >= quick.floor


@pytest.mark.parametrize("trans,orient", [("R0", "R0"), ("M0", "MX"), ("M90", "MY"), ("R180", "R180")])
def test_kit_cell_copied_whole_is_found_with_d_zero(tmp_path, kit, trans, orient):
    """mux2_1 flattened, renamed, placed in each orientation (and moved off the origin)."""
    import klayout.db as db

    g = write(tmp_path, kit, scl_fake=(MUX, db.Trans(5000, -700) * getattr(db.Trans, trans), None, []))
    v = only(xorcheck.scan([g]))
    assert v.best.kit == MUX and v.best.d == 0 and v.best.orient == orient, v.best
    assert [m.kit for m in v.near] == [MUX], v.near
    assert f"scl_fake in fake.gds equals kit cell {MUX} ({orient}, d = 0.00000)" in v.lines()
    assert any(f"equals kit cell {MUX}" in line for line in xorcheck.copies([g]))


def test_kit_cell_with_a_5nm_li1_sliver_is_found(tmp_path, kit, mux_area):
    """A 5 nm x 1 um li1 sliver outside mux2_1's right edge: d = 5000 / (2 S + 5000)."""
    import klayout.db as db

    g = write(tmp_path, kit, scl_fake=(MUX, None, None, [(LI1, db.Box(4140, 1000, 4145, 2000))]))
    v = only(xorcheck.scan([g]))
    print(f"sliver: d = {v.best.d:.6f}")
    assert v.best.kit == MUX and v.best.orient == "R0"
    assert v.best.d == 5000 / (2 * mux_area + 5000) and v.best.d <= T
    assert [m.kit for m in v.near] == [MUX]


def test_kit_cell_moved_by_one_grid_step_is_found(tmp_path, kit):
    """The whole cell moved by 5 nm: the same drawing, d = 0."""
    import klayout.db as db

    g = write(tmp_path, kit, scl_fake=(MUX, db.Trans(5, 5), None, []))
    v = only(xorcheck.scan([g]))
    assert v.best.kit == MUX and v.best.d == 0 and v.best.shift == (5, 5), v.best


def test_kit_cell_with_li1_alone_moved_by_one_grid_step_is_found(tmp_path, kit):
    """li1 alone moved 5 nm right: found; d at the reported placement equals KLayout's own XOR."""
    import klayout.db as db

    g = write(tmp_path, kit, scl_fake=(MUX, None, db.Trans(5, 0), []))
    v = only(xorcheck.scan([g]))
    print(f"li1 moved 5 nm: d = {v.best.d:.6f} at shift {v.best.shift}")
    assert v.best.kit == MUX and 0 < v.best.d <= T and v.best.orient == "R0"
    assert [m.kit for m in v.near] == [MUX]
    ours, ref = xorcheck.read_cells(g)[0], xorcheck.kit_cells([MUX])[0]
    xor = sum((a ^ b.moved(*v.best.shift)).area() for a, b in zip(ours.regions, ref.regions))
    assert v.best.d == xor / (ours.total + ref.total)
    assert v.best.shift in ((0, 0), (5, 0))  # lined up by the other layers or by li1


@pytest.mark.parametrize("side", ["under", "over"])
def test_added_area_just_either_side_of_the_threshold(tmp_path, kit, mux_area, side):
    """mux2_1 plus a disjoint li1 rectangle 1 um wide above the cell.  d = X / (2 S + X) for an added
    area X; X = 2 S T / (1 - T) gives d = T.  The height is rounded down to the 5 nm grid (d just
    under T: found) or one grid step more (just over: not found, by mux2_1 nor any kit cell)."""
    import klayout.db as db

    w = 1000
    h = 5 * math.floor(2 * mux_area * T / (1 - T) / w / 5) + (5 if side == "over" else 0)
    want = w * h / (2 * mux_area + w * h)
    g = write(tmp_path, kit, scl_fake=(MUX, None, None, [(LI1, db.Box(0, 3500, w, 3500 + h))]))
    v = only(xorcheck.scan([g]))
    print(f"{side}: added {w} x {h} nm, d = {v.best.d:.6f} (threshold {T})")
    assert v.best.kit == MUX and v.best.d == want
    if side == "under":
        assert T - 0.001 < v.best.d <= T and [m.kit for m in v.near] == [MUX]
    else:
        assert T < v.best.d < T + 0.001 and v.near == [] and xorcheck.copies([g]) == []


def test_non_rectilinear_shape_compared_by_klayout_booleans(tmp_path, kit, mux_area):
    """mux2_1 mirrored (MY) with a 45-degree octagon added on li1 away from the cell: the boolean
    comparison path; d as the measure gives it, in the right orientation."""
    import klayout.db as db

    octagon = db.Polygon([db.Point(x, y) for x, y in
                          ((300, 4000), (700, 4000), (1000, 4300), (1000, 4700), (700, 5000), (300, 5000),
                           (0, 4700), (0, 4300))])
    g = write(tmp_path, kit, scl_fake=(MUX, db.Trans.M90, None, [(LI1, octagon)]))
    ours = xorcheck.read_cells(g)[0]
    assert ours.rects is None
    m = xorcheck.compare(ours, xorcheck.kit_cells([MUX])[0])
    x = octagon.area()
    print(f"octagon: d = {m.d:.6f}")
    assert m.d == x / (2 * mux_area + x) and m.orient == "MY"


def test_best_kit_cell_in_either_order(tmp_path, kit):
    """The smallest d is taken over kit cells: the near one wins whichever comes first."""
    import klayout.db as db

    g = write(tmp_path, kit, scl_fake=(MUX, None, None, [(LI1, db.Box(4140, 1000, 4145, 2000))]))
    a = only(xorcheck.scan([g], kit_names=[MUX, FAR]))
    b = only(xorcheck.scan([g], kit_names=[FAR, MUX]))
    far = xorcheck.compare(xorcheck.read_cells(g)[0], xorcheck.kit_cells([FAR])[0])
    print(f"near {a.best.d:.6f}, far ({FAR}) {far.d:.4f}")
    assert far.d > T
    for v in (a, b):
        assert v.best.kit == MUX and v.best.d == a.best.d < T and [m.kit for m in v.near] == [MUX]


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_near_and_far_cells_in_one_gds_either_order(tmp_path, kit, order):
    """Two top cells in one GDS, a near copy and a cell drawn unlike any kit cell, written in both
    orders: each keeps its own verdict."""
    import klayout.db as db

    grid = [(lay, db.Box(x, y, x + 300, y + 300)) for lay in xorcheck.LAYERS
            for x in range(0, 3000, 700) for y in range(0, 3000, 700)]
    cells = {"near": (MUX, None, None, [(LI1, db.Box(4140, 1000, 4145, 2000))]), "far": (None, None, None, grid)}
    g = write(tmp_path, kit, **{n: cells[n] for n in order})
    by = {v.cell: v for v in xorcheck.scan([g], kit_names=[MUX, FAR])}
    print(f"{order}: near d = {by['near'].best.d:.6f}, far d = {by['far'].best.d:.4f}")
    assert by["near"].best.kit == MUX and by["near"].best.d < T and len(by["near"].near) == 1
    assert by["far"].best.d > T and by["far"].near == []


def _empty(tmp_path, kit):
    import klayout.db as db

    p = tmp_path / "empty.gds"
    db.Layout().write(str(p))
    return p


def _other_layers(tmp_path, kit):
    import klayout.db as db

    return write(tmp_path, kit, "other.gds", scl_fake=(None, None, None, [((69, 20), db.Box(0, 0, 1000, 1000)),
                                                                          ((64, 20), db.Box(0, 0, 1000, 1000))]))


def _missing(tmp_path, kit):
    return tmp_path / "missing.gds"


def _garbage(tmp_path, kit):
    p = tmp_path / "garbage.gds"
    p.write_bytes(b"not a gds file\n" * 10)
    return p


@pytest.mark.parametrize("make,why", [(_empty, "no top cell"), (_other_layers, "no shape on"),
                                      (_missing, "no such GDS file"), (_garbage, "cannot be read")])
def test_bad_gds_fails(tmp_path, kit, make, why):
    """No top cell, shapes only on other layers, no file, not a GDS: an error naming the file, in
    the library and at the command line (exit 2, one stderr line, no traceback)."""
    g = make(tmp_path, kit)
    with pytest.raises(xorcheck.GdsError, match=why) as e:
        xorcheck.scan([g])
    assert str(g) in str(e.value)
    if make is _missing:
        assert isinstance(e.value, FileNotFoundError)
    r = cli(g)
    lines = r.stderr.strip().splitlines()
    assert r.returncode == 2 and len(lines) == 1 and lines[0].startswith("error:"), r.stderr
    assert str(g) in lines[0] and why in lines[0] and "Traceback" not in r.stderr


def test_cli_reports_a_near_copy_and_its_d(tmp_path, kit):
    """The command line: the finding (cell, file, kit cell, orientation, d), the smallest d, exit 1."""
    import klayout.db as db

    g = write(tmp_path, kit, scl_fake=(MUX, db.Trans(db.Trans.M90), None, []))
    r = cli(g)
    assert r.returncode == 1, r.stdout + r.stderr
    assert f"scl_fake in fake.gds equals kit cell {MUX} (MY, d = 0.00000)" in r.stdout
    assert f"scl_fake in {g}: smallest d = 0.00000 ({MUX}, MY)" in r.stdout
