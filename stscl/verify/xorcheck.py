"""No kit cell copied, nor nearly copied: each project cell against every sky130_fd_sc_hd cell.

The four layers are diffusion (65/20), poly (66/20), li1 (67/20) and met1 (68/20), each cell
flattened and merged.  A kit cell is placed on ours in each orientation a placer makes (R0, MX,
MY, R180) and at each candidate alignment, and the two are compared by the area of their XOR:

    d = sum over layers of area(ours XOR kit) / sum over layers of (area(ours) + area(kit))

d is 0 for an exact copy and 1 for cells with no shape in common; the cell's d against a kit
cell is the smallest over the orientations and alignments.  A cell is a *near copy* of a kit
cell when d <= THRESHOLD (0.10).  Extents need not be equal.

Candidate alignments: every x that lines up the left or the right edge, and every y that lines
up the bottom or the top edge, of the bounding box of one layer present in both cells or of the
whole cell (each x with each y).  An added sliver or piece moves one side of one layer's box
only, so another box still lines the copy up exactly; a whole cell moved by a grid step is lined
up again by any box; one layer moved by a grid step leaves the others lined up, and the moved
layer costs only its edges times the step.

Why 0.10: every edit that keeps a kit cell's drawing stays far below it, and a cell drawn anew
stays far above it.  Measured with this module on the kit mux2_1 (tests/verify/test_xorcheck.py):
a 5 nm x 1 um li1 sliver gives d = 0.00015, li1 alone moved by 5 nm 0.0048, the whole cell moved
0; a disjoint added area reaches d = 0.10 only at 2T/(1-T) = 22 % of the kit cell's own area on
these layers.  The 32 project cells (build/<cell>/<cell>.gds, `python -m stscl.verify.xorcheck`)
are at smallest d 0.4356 (scl_buf_vpwr) to 0.886, so the margin is over 0.33.

Exact bounds, no false negative: on each layer, area(A XOR B) = area(A) + area(B) - 2 area(A AND
B), and area(A AND B) is at most the smaller area, and at most the most of either cell's layer
inside any band as wide (or as tall) as the other cell's box of that layer.  Kit cells are taken in
increasing order of the area bound sum |dA| / sum (A + B); one whose bound is above both the
threshold and the best d so far is not compared, and a comparison adds layers largest first and
stops once its bound is past both.  So the smallest d reported for each cell is exact over the
candidate alignments above (exact=True, the command line).  exact=False (copies()) stops at the
threshold: the near copies are the same, and the kit cells not compared are only known to be at
d >= Verdict.floor.  Time,
measured here with `taskset -c 2,3`: the exact smallest d of all 32 project cells about 40 s, the
near-copy check alone about 1 s (the area bound rules out every kit cell), reading the kit 1.5 s.

Shapes are compared as rectangles (each merged polygon cut into boxes), the overlap of all
rectangle pairs at all candidate shifts at once.  When either cell has a shape that is not
rectilinear the pair is compared with KLayout's boolean AND at each candidate shift instead.

Bad input is an error, never a pass: a missing or unreadable GDS, a GDS with no top cell, or one
whose top cells hold no shape on any of the four layers raise :class:`GdsError` (one ``error:``
line, exit status 2 at the command line).

    python -m stscl.verify.xorcheck [GDS ...]     (default: build/<cell>/<cell>.gds of every cell)

Exit status 0 when no near copy is found, 1 when one is, 2 on bad input.
"""
from __future__ import annotations

import argparse
import functools
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from stscl import InputError
from stscl.tech import paths

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]
LAYER_NAMES = ["diffusion 65/20", "poly 66/20", "li1 67/20", "met1 68/20"]
THRESHOLD = 0.10  # d at or below this: a near copy (see the module docstring for why)
KIT_PREFIX = "sky130_fd_sc_hd__"
# placer orientations: name, KLayout's db.Trans constant, (x sign, y sign)
ORIENTS = (("R0", "R0", (1, 1)), ("MX", "M0", (1, -1)), ("MY", "M90", (-1, 1)), ("R180", "R180", (-1, -1)))


class GdsError(InputError):
    """A GDS the check cannot use: missing, unreadable, no top cell, no shape on the four layers."""


class MissingGds(GdsError, FileNotFoundError):
    pass


class UnknownKitCell(InputError):
    pass


def kit_gds() -> Path:
    return paths.hd_gds()


@dataclass
class Drawing:
    """One cell on the four layers: merged regions, their areas and bounding boxes, and each
    layer's shapes as rectangles (n x 4: x0 y0 x1 y1), or None when a shape is not rectilinear."""
    name: str
    regions: list
    areas: tuple
    boxes: np.ndarray  # 4 layers x (x0 y0 x1 y1); zeros for an empty layer
    rects: list | None  # per layer: an int64 array n x 4
    _oriented: tuple | None = None
    bands: dict = field(default_factory=dict)  # (layer, axis, width): _band_max

    @property
    def total(self) -> int:
        return sum(self.areas)

    @property
    def present(self) -> np.ndarray:
        return np.array([a > 0 for a in self.areas])

    def empty(self) -> bool:
        return self.total == 0

    def oriented(self):
        """(boxes: 4 orientations x 4 layers x 4, rectangles: per layer 4 orientations x n x 4, or
        None), in ORIENTS order."""
        if self._oriented is None:
            boxes = np.stack([_flip(self.boxes, sx, sy) for _, _, (sx, sy) in ORIENTS])
            rects = None if self.rects is None else [
                np.stack([_flip(r, sx, sy) for _, _, (sx, sy) in ORIENTS]) for r in self.rects]
            self._oriented = (boxes, rects)
        return self._oriented


def _flip(r: np.ndarray, sx: int, sy: int) -> np.ndarray:
    """Rectangles (x0 y0 x1 y1 rows) mirrored by the signs sx, sy, still as x0 y0 x1 y1."""
    x = r[:, [0, 2]] * sx
    y = r[:, [1, 3]] * sy
    return np.stack([x.min(1), y.min(1), x.max(1), y.max(1)], axis=1)


@dataclass(frozen=True)
class Match:
    kit: str
    orient: str
    d: float
    shift: tuple  # (dx, dy) in dbu: where the oriented kit cell lies on ours


@dataclass
class Verdict:
    """One top cell of one GDS: its best match over every kit cell and each near copy (d <= threshold)."""
    cell: str
    gds: Path
    best: Match | None
    near: list = field(default_factory=list)
    compared: int = 0  # kit cells compared shape by shape (the others are ruled out by the bounds)
    floor: float | None = None  # exact=False: the kit cells not compared to the end have d >= floor

    def lines(self) -> list[str]:
        return [finding(self.cell, self.gds, m) for m in self.near]


def finding(cell: str, gds: Path, m: Match) -> str:
    what = "equals kit cell" if m.d == 0 else "is a near copy of kit cell"
    return f"{cell} in {Path(gds).name} {what} {m.kit} ({m.orient}, d = {m.d:.5f})"


def _drawing(ly, cell) -> Drawing:
    import klayout.db as db

    regions, boxes, rects = [], [], []
    for l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = (db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()).merged()
        regions.append(r)
        b = r.bbox()
        boxes.append((b.left, b.bottom, b.right, b.top) if not r.is_empty() else (0, 0, 0, 0))
        if rects is None:
            continue
        cut = []
        for p in r.each():
            for t in p.decompose_trapezoids():
                if not t.is_box():
                    rects = None
                    break
                b = t.bbox()
                cut.append((b.left, b.bottom, b.right, b.top))
            if rects is None:
                break
        else:
            rects.append(np.array(cut, dtype=np.int64).reshape(-1, 4))
    return Drawing(cell.name, regions, tuple(r.area() for r in regions), np.array(boxes, dtype=np.int64), rects)


def _read(gds: Path):
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        if gds.exists():
            raise GdsError(f"{gds}: not a GDS file")
        raise MissingGds(f"no such GDS file: {gds}")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        first = (str(e).strip().splitlines() or ["unreadable"])[0]
        raise GdsError(f"{gds}: cannot be read as GDS ({first})") from None
    return ly


def read_cells(gds: Path) -> list[Drawing]:
    """Every top cell of a GDS that has a shape on one of the four layers; an error when none has."""
    ly = _read(gds)
    tops = ly.top_cells()
    if not tops:
        raise GdsError(f"{gds}: no top cell (empty GDS)")
    cells = [c for c in (_drawing(ly, t) for t in tops) if not c.empty()]
    if not cells:
        raise GdsError(f"{gds}: no shape on {', '.join(LAYER_NAMES)} in any top cell "
                       f"({', '.join(t.name for t in tops)})")
    return cells


@functools.lru_cache(maxsize=2)
def _kit_cells(path: str, mtime: float) -> tuple:
    ly = _read(Path(path))
    return tuple(c for c in (_drawing(ly, k) for k in ly.each_cell() if k.name.startswith(KIT_PREFIX))
                 if not c.empty())


def kit_cells(names: list[str] | None = None) -> list[Drawing]:
    """The kit's sky130_fd_sc_hd cells with a shape on the four layers (read once per process)."""
    g = kit_gds()
    cells = _kit_cells(str(g), g.stat().st_mtime)
    if names is None:
        return list(cells)
    by = {c.name: c for c in cells}
    unknown = [n for n in names if n not in by]
    if unknown:
        raise UnknownKitCell(f"no kit cell {', '.join(unknown)} with shapes on the four layers in {g}")
    return [by[n] for n in names]


def _band_max(r: np.ndarray, axis: int, w: int) -> int:
    """The most area of rectangles r (disjoint) inside any band of width w across axis (0: a band
    x..x+w, 1: a band y..y+w).  Each rectangle's area in the band [s, s+w] is a trapezoid in s
    whose only downward bends are at s = lo and s = hi - w; the sum's largest value is at one of
    those."""
    lo, hi = r[:, axis], r[:, axis + 2]
    other = r[:, 3 - axis] - r[:, 1 - axis]
    if w >= hi.max() - lo.min():
        return int(((hi - lo) * other).sum())
    starts = np.concatenate([lo, hi - w])
    best = 0
    for s in range(0, len(starts), 512):
        b = starts[s:s + 512, None]
        best = max(best, int(((np.minimum(hi, b + w) - np.maximum(lo, b)).clip(0) * other).sum(1).max()))
    return best


def _band(c: Drawing, layer: int, axis: int, w: int) -> int:
    key = (layer, axis, int(w))
    if key not in c.bands:
        c.bands[key] = _band_max(c.rects[layer], axis, int(w))
    return c.bands[key]


def caps(a: Drawing, b: Drawing) -> list[int]:
    """For each layer, the most the two cells' shapes can overlap in any placement: the smaller
    area, and (rectangles known) the most of one cell's layer inside a band as wide (and one as
    tall) as the other cell's box of that layer."""
    out = []
    for i in range(len(LAYERS)):
        c = min(a.areas[i], b.areas[i])
        if c and a.rects is not None and b.rects is not None:
            for p, q in ((a, b), (b, a)):
                w, h = q.boxes[i][2] - q.boxes[i][0], q.boxes[i][3] - q.boxes[i][1]
                c = min(c, _band(p, i, 0, w), _band(p, i, 1, h))
        out.append(c)
    return out


def area_bound(a: Drawing, b: Drawing) -> float:
    """A lower bound of d in any orientation and alignment: sum |area a - area b| / sum (a + b)."""
    return sum(abs(x - y) for x, y in zip(a.areas, b.areas)) / (a.total + b.total)


def _candidates(ours: Drawing, kit: Drawing, mask: np.ndarray):
    """The candidate shifts of the kit cell in each orientation: (TX, TY), each 4 x K.  TX lines up
    the left or the right edge of a layer's box (a layer drawn in both cells) or of the whole
    cell's box; TY the bottom or the top edge.  Every x is tried with every y.  Each row is sorted,
    without repeats, padded with its own first value."""
    kb = kit.oriented()[0][:, mask]  # 4 x k x 4
    ob = ours.boxes[mask]  # k x 4
    oall = np.array([ob[:, 0].min(), ob[:, 1].min(), ob[:, 2].max(), ob[:, 3].max()])
    kall = np.stack([kb[:, :, 0].min(1), kb[:, :, 1].min(1), kb[:, :, 2].max(1), kb[:, :, 3].max(1)], axis=1)
    out = []
    for j in (0, 1):
        t = np.concatenate([ob[None, :, j] - kb[:, :, j], ob[None, :, j + 2] - kb[:, :, j + 2],
                            (oall[j] - kall[:, j])[:, None], (oall[j + 2] - kall[:, j + 2])[:, None]], axis=1)
        rows = [np.unique(r) for r in t]
        k = max(len(r) for r in rows)
        out.append(np.stack([np.concatenate([r, np.full(k - len(r), r[0])]) for r in rows]))
    return out[0], out[1]


def _overlap_rects(a: np.ndarray, b: np.ndarray, tx: np.ndarray, ty: np.ndarray) -> np.ndarray:
    """Area of a AND (b[o] moved by (tx[o, x], ty[o, y])): an array 4 x X x Y.  a: n x 4 (ours),
    b: 4 x m x 4 (the kit cell's rectangles in each orientation).  Only the rectangle pairs that
    meet at some candidate shift are computed."""
    o = b.shape[0]
    out = np.zeros((o, tx.shape[1], ty.shape[1]))
    lo_x, hi_x = tx.min(1)[:, None, None], tx.max(1)[:, None, None]
    lo_y, hi_y = ty.min(1)[:, None, None], ty.max(1)[:, None, None]
    meet = ((a[None, :, None, 2] > b[:, None, :, 0] + lo_x) & (a[None, :, None, 0] < b[:, None, :, 2] + hi_x) &
            (a[None, :, None, 3] > b[:, None, :, 1] + lo_y) & (a[None, :, None, 1] < b[:, None, :, 3] + hi_y))
    k, i, j = np.nonzero(meet)  # sorted by orientation
    if not len(k):
        return out
    p, q = a[i], b[k, j]
    ox = (np.minimum(p[:, 2, None], q[:, 2, None] + tx[k]) - np.maximum(p[:, 0, None], q[:, 0, None] + tx[k])).clip(0)
    oy = (np.minimum(p[:, 3, None], q[:, 3, None] + ty[k]) - np.maximum(p[:, 1, None], q[:, 1, None] + ty[k])).clip(0)
    ox, oy = ox.astype(float), oy.astype(float)
    ends = np.searchsorted(k, np.arange(o + 1))
    for n in range(o):
        if ends[n + 1] > ends[n]:  # sums of pair overlaps: integers below 2**53, exact
            out[n] = ox[ends[n]:ends[n + 1]].T @ oy[ends[n]:ends[n + 1]]
    return out


def _overlap_boolean(ours: Drawing, kit: Drawing, mask, tx, ty) -> np.ndarray:
    """The same sums with KLayout's boolean AND, one placement at a time (any shape)."""
    import klayout.db as db

    out = np.zeros((len(ORIENTS), tx.shape[1], ty.shape[1]))
    for o, (_, rot, _) in enumerate(ORIENTS):
        for i in np.flatnonzero(mask):
            rb = kit.regions[i].transformed(getattr(db.Trans, rot))
            for x, dx in enumerate(tx[o]):
                for y, dy in enumerate(ty[o]):
                    out[o, x, y] += (ours.regions[i] & rb.moved(int(dx), int(dy))).area()
    return out


def compare(ours: Drawing, kit: Drawing, stop: tuple | None = None, cap: list | None = None) -> Match | None:
    """The kit cell's best placement on ours: smallest d over orientations and candidate alignments
    (the first in ORIENTS order, then candidate order, among equals).

    stop = (threshold, best): give up (None) once d is sure to be above the threshold and above
    best.  Layers are added largest first; a layer not yet added overlaps by at most the smaller of
    its two areas, so each placement's bound on d rises towards its d as layers are added, and a
    placement (or an orientation, or the whole kit cell) whose bound is past both is dropped."""
    s = ours.total + kit.total
    mask = ours.present & kit.present
    if not mask.any():  # no layer drawn in both: nothing overlaps
        return Match(kit.name, ORIENTS[0][0], 1.0, (0, 0))
    tx, ty = _candidates(ours, kit, mask)
    orients = np.arange(len(ORIENTS))
    if ours.rects is not None and kit.rects is not None:
        kr = kit.oriented()[1]
        cap = cap or caps(ours, kit)
        layers = sorted(np.flatnonzero(mask), key=lambda i: -cap[i])
        left = sum(cap[i] for i in layers)
        inter = 0
        for i in layers:
            inter = inter + _overlap_rects(ours.rects[i], kr[i][orients], tx, ty)
            left -= cap[i]
            if stop is None:
                continue
            low = (s - 2 * (inter + left)) / s  # d of each placement is at least this
            alive = (low <= stop[0]) | (low <= stop[1])
            if not alive.all():
                if not alive.any():
                    return None
                ko, kx, ky = alive.any((1, 2)), alive.any((0, 2)), alive.any((0, 1))
                orients, inter = orients[ko], inter[ko][:, kx][:, :, ky]
                tx, ty = tx[ko][:, kx], ty[ko][:, ky]
    else:
        inter = _overlap_boolean(ours, kit, mask, tx, ty)
    o, x, y = np.unravel_index(np.argmax(inter), inter.shape)  # the first of the largest overlaps
    xor = s - 2 * int(round(inter[o, x, y]))
    return Match(kit.name, ORIENTS[orients[o]][0], xor / s, (int(tx[o, x]), int(ty[o, y])))


def check_cell(ours: Drawing, gds: Path, kits: list[Drawing], threshold: float = THRESHOLD,
               exact: bool = True) -> Verdict:
    """Our cell against the kit cells: every near copy, and the best match.  exact: the best match
    over every kit cell (its d is the cell's margin); otherwise only the near copies are sure, and
    the kit cells left out are only known to be at d >= floor."""
    order = sorted(((area_bound(ours, k), i) for i, k in enumerate(kits)))
    v = Verdict(ours.name, Path(gds), None)

    def past(low):  # d >= low rules the kit cell out
        return low > threshold and (not exact or (v.best is not None and low > v.best.d))

    def left_out(low):
        v.floor = low if v.floor is None else min(v.floor, low)

    for n, (bound, i) in enumerate(order):
        if past(bound):  # this and every later kit cell: d >= bound
            for later, _ in order[n:]:
                left_out(later)
            break
        s = ours.total + kits[i].total
        cap = caps(ours, kits[i])
        low = (s - 2 * sum(cap)) / s
        if past(low):
            left_out(low)
            continue
        stop = (threshold, v.best.d) if exact and v.best else (threshold, -1.0) if not exact else None
        m = compare(ours, kits[i], stop, cap)
        v.compared += 1
        if m is None:  # left partway: d above the threshold (and above the best)
            left_out(low)
            continue
        if v.best is None or (m.d, m.kit) < (v.best.d, v.best.kit):
            v.best = m
        if m.d <= threshold:
            v.near.append(m)
    v.near.sort(key=lambda m: (m.d, m.kit))
    if exact:
        v.floor = None
    return v


def scan(gds_files: list[Path], kit_names: list[str] | None = None, threshold: float = THRESHOLD,
         exact: bool = True) -> list[Verdict]:
    """A verdict for every top cell (with shapes on the four layers) of every GDS.  Every file is
    read and checked for shapes before the kit is read: bad input fails first."""
    cells = [(g, c) for g in gds_files for c in read_cells(g)]
    kits = kit_cells(kit_names)
    return [check_cell(c, g, kits, threshold, exact) for g, c in cells]


def copies(gds_files: list[Path]) -> list[str]:
    """One line per (our cell, kit cell) near copy: cell, GDS file, kit cell, orientation, d.
    (Near copies only: the smallest d of a cell that has none is not worked out.)"""
    return [line for v in scan(gds_files, exact=False) for line in v.lines()]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m stscl.verify.xorcheck",
                                 description="no sky130_fd_sc_hd cell copied or nearly copied (XOR on "
                                             "diffusion, poly, li1, met1)")
    ap.add_argument("gds", nargs="*", type=Path, help="default: build/<cell>/<cell>.gds of every cell")
    ap.add_argument("--threshold", type=float, default=THRESHOLD, help=f"near copy at d <= this ({THRESHOLD})")
    args = ap.parse_args(argv)
    files = args.gds
    if not files:
        from stscl import build
        files = [build.BUILD / n / f"{n}.gds" for n in build.LAYOUT_CELLS]
    verdicts = scan(files, threshold=args.threshold)
    found = []
    for v in verdicts:
        b = v.best
        print(f"{v.cell} in {v.gds}: smallest d = {b.d:.5f} ({b.kit}, {b.orient}), margin "
              f"{b.d - args.threshold:+.5f} to the threshold {args.threshold} "
              f"({v.compared} of {len(kit_cells())} kit cells compared shape by shape, the rest ruled out "
              f"by the bounds)")
        found += v.lines()
    print("\n".join(found) if found else f"no near copy of a {paths.HD} cell (d <= {args.threshold}) "
          f"in {len(verdicts)} cells")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
