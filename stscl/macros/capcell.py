"""Metal load capacitor for the ring-oscillator macros (issue 6).

One cell ``ring_cap_<L>`` is an interdigitated finger capacitor in met1, met2
and met3 between a signal terminal ``C`` (top bus) and ``VGND`` (bottom bus):

* met1 and met2 fingers at the minimum pitch (met1.1/met1.2, met2.1/met2.2),
  vertical, alternating C / VGND; the met2 finger above a met1 finger has the
  other polarity, so the met1-met2 overlap adds to the lateral coupling;
* met3 fingers at the met3 pitch (met3.1/met3.2), alternating;
* each layer's C fingers hang from the top bus and stop one spacing short of
  the bottom bus, the VGND fingers the other way round; the buses of the three
  layers are tied by via1/via2 rows.

The generator parameter is the finger length ``length`` (nm); the width is
fixed per macro column.  The capacitance is what Magic extracts from the drawn
cell (:func:`stscl.ring.calibrate_caps`), never an assumed density.
"""
from __future__ import annotations

from stscl.layout.geom import Cell, Rect
from stscl.tech.rules import r

M1, M2, M3, V1, V2 = "metal1", "metal2", "metal3", "via1", "via2"


def bus_h() -> int:
    """Bus height: a via2 with its directional met2 overlap, rounded up."""
    return 460


def via_row(cell: Cell, x1: int, x2: int, yc: int) -> None:
    """via1 and via2 stacked, in a row along a bus (x1..x2), centred on yc."""
    v1, v2 = r("via1.m"), r("via2.m")
    pitch = 600
    x = x1 + 100
    while x + v2 <= x2 - 100:
        cell.paint(V1, Rect(x, yc - v1 // 2, x + v1, yc - v1 // 2 + v1))
        cell.paint(V2, Rect(x, yc - v2 // 2, x + v2, yc - v2 // 2 + v2))
        x += pitch


def fingers(width: int, pitch: int, fw: int) -> list[tuple[int, int]]:
    """Finger x spans across ``width`` (first at 0, last ending at <= width)."""
    out, x = [], 0
    while x + fw <= width:
        out.append((x, x + fw))
        x += pitch
    return out


def cap_cell(width: int, length: int, name: str | None = None) -> Cell:
    """The capacitor: ``width`` x (2 buses + length) nm, origin lower left.

    C bus on top (y = B + length .. 2B + length), VGND bus at the bottom (0..B)."""
    if length < 1000:
        raise ValueError(f"cap finger length {length} nm < 1 um")
    B = bus_h()
    H = 2 * B + length
    c = Cell(name or f"ring_cap_{length}", width, H)
    for lay in (M1, M2, M3):
        c.paint(lay, Rect(0, 0, width, B))
        c.paint(lay, Rect(0, B + length, width, H))
    for layer, w, s, flip in ((M1, r("met1.1"), r("met1.2"), 0), (M2, r("met2.1"), r("met2.2"), 1),
                              (M3, r("met3.1"), r("met3.2"), 0)):
        for i, (x1, x2) in enumerate(fingers(width, w + s, w)):
            if (i + flip) % 2 == 0:  # VGND finger: from the bottom bus up
                c.paint(layer, Rect(x1, B, x2, B + length - s))
            else:  # C finger: from the top bus down
                c.paint(layer, Rect(x1, B + s, x2, B + length))
    via_row(c, 0, width, B // 2)
    via_row(c, 0, width, B + length + B // 2)
    c.port("C", M3, Rect(0, B + length, width, H), "bidirectional", "signal")
    c.port("VGND", M3, Rect(0, 0, width, B), "bidirectional", "ground")
    return c
