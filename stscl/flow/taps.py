"""The tap grid of the block flow and the ORFS platform (platform/stscl/tapcell.tcl places it).

Neither our cells nor hd's hold a p-tap: every n-diff relies on ``tapvpwrvgnd_1`` columns for
Magic's LU.2 (n-diff within 15 um of a p-tap licon).  That tap is single height, so a double-height
cell fits only where both its rows are free: checkerboard taps 22.08 um apart left 21.62 um, too
little for the x2/x4 SFB cells and the flip-flops.  The taps stand in aligned columns instead
(every row at the same x): a column pitch P leaves a window P - 0.46 um in both rows of a double
row, and every point of a window lies within P/2 of a column's licon centre.

:func:`tap_pitch` derives P from the cells actually placed: the narrowest site-grid pitch whose
window holds the widest of them, then checks LU.2 reach cell by cell from the layout
(:func:`ndiff_spans`: the n-diff of the cell's GDS; :func:`gap_reach`: the farthest any of it can
be from a column's licon wherever the cell sits in a window) and raises one clear line when no
grid works.  Pre-placed cells (the bias cell) are not counted: tapcell.tcl puts taps flush against
both their sides.
"""
from __future__ import annotations

import math
from functools import lru_cache
from pathlib import Path

from stscl.flow.views import HD, SITE_W, TAP, FlowError, cell_dir, kit

LU2_REACH = 15.0  # um from a p-tap licon to any n-diff (Magic sky130A.tech LU.2; ptap_reach grows psc)
# GDS layers of sky130 (drawing): diffusion, tap, n+ implant, n-well, licon, met1, cell boundary
DIFF, TAPL, NSDM, NWELL, LICON, MET1, BOUNDARY = (65, 20), (65, 44), (93, 44), (64, 20), (66, 44), (68, 20), (235, 4)


def _gds(cell: str) -> Path:
    return kit(f"gds/{HD}.gds") if cell.startswith(HD) else cell_dir(cell) / f"{cell}.gds"


@lru_cache(maxsize=None)
def ndiff_spans(cell: str) -> tuple[float, tuple[tuple[float, float], ...]]:
    """(cell width, x extents of its n-diff outside n-well) in um, from its GDS (origin at the
    cell's lower left; width from its boundary layer, or from the met1 rails in hd's GDS)."""
    import klayout.db as kdb
    path = _gds(cell)
    if not path.is_file():
        raise FlowError(f"{cell}: no GDS {path} for the LU.2 reach (run `python -m stscl.build`)")
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.cell(cell)
    if top is None:
        raise FlowError(f"{cell}: no cell {cell} in {path}")

    def region(layer):
        li = ly.find_layer(*layer)
        return kdb.Region(top.begin_shapes_rec(li)) if li is not None else kdb.Region()

    nd = (region(DIFF) & region(NSDM)) - region(NWELL)
    box = region(BOUNDARY).bbox()
    box = box if not box.empty() else region(MET1).bbox()
    spans = tuple(sorted({(b.left * ly.dbu, b.right * ly.dbu) for b in (p.bbox() for p in nd.merged().each())}))
    return round(box.right * ly.dbu, 3), spans


def edge_reach(cell: str) -> float:
    """Farthest n-diff point of ``cell`` from its nearer left/right edge (um)."""
    w, spans = ndiff_spans(cell)
    return gap_reach(spans, w, w) if spans else 0.0


def gap_reach(spans, w: float, gap: float) -> float:
    """Farthest an n-diff point of a cell ``w`` wide can be from the window's nearer edge,
    wherever the cell sits in a window ``gap`` wide (um)."""
    worst = 0.0
    for a, b in spans:
        c = min(max(gap / 2, a), gap - w + b)  # the reachable x nearest the window's middle
        worst = max(worst, min(c, gap - c))
    return worst


@lru_cache(maxsize=None)
def tap_licon_inset() -> float:
    """Distance from the tap cell's edge to its p-tap licon centre (um), from the kit's GDS."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(_gds(TAP)))
    top = ly.cell(TAP)
    reg = kdb.Region(top.begin_shapes_rec(ly.find_layer(*LICON)))
    reg &= kdb.Region(top.begin_shapes_rec(ly.find_layer(*TAPL)))
    xs = [b.center().x * ly.dbu for b in (p.bbox() for p in reg.each())]
    w = ndiff_spans(TAP)[0]
    return min(min(x, w - x) for x in xs)


def tap_pitch(cells) -> tuple[float, dict]:
    """Column pitch (um) for the cells placed between the columns (the pre-placed ones left
    out) and each cell's worst LU.2 distance (um, from a tap licon) in that grid."""
    tap_w, inset = ndiff_spans(TAP)[0], tap_licon_inset()
    widths = {c: ndiff_spans(c)[0] for c in cells}
    wide = max(widths, key=widths.get)
    widest = widths[wide]
    pitch = math.ceil(round((widest + tap_w) / SITE_W, 6)) * SITE_W
    gap = pitch - tap_w
    dist = {c: round(gap_reach(ndiff_spans(c)[1], ndiff_spans(c)[0], gap) + inset, 3) for c in widths}
    far = {c: d for c, d in dist.items() if d >= LU2_REACH}
    if far:
        c = max(far, key=far.get)
        raise FlowError(f"no tap grid: the widest cell, {wide} ({widest:g} um), needs columns {pitch:.2f} um apart, "
                        f"and then an n-diff of {c} can lie {far[c]:.2f} um from a p-tap (LU.2 < {LU2_REACH:g} um; "
                        f"{len(far)} cells too far): such a cell needs a p-tap of its own")
    return round(pitch, 3), dist
