"""Pins and contacts on the met1 tracks of a double-height cell, shared by the
generators (:mod:`stscl.layout.scl`, :mod:`stscl.layout.circuits`).

Every li1 pin covers met1 tracks (an mcon, ct.1, centred on a track) so the
block router can drop its via on it; the internal router's bars run on the
tracks clear of the rails (:func:`bar_levels`).
"""
from __future__ import annotations

from stscl.layout.geom import Cell, Rect
from stscl.layout.prims import POLY, Column, poly_contact
from stscl.layout.route import track_levels
from stscl.tech.rules import ceil_to, r, snap


def tracks_cover(y_from: int, n: int = 2, up: bool = True) -> int:
    """y of the far end of an li strip from y_from that covers n met1 tracks
    (an mcon, ct.1, centred on each)."""
    p, o, h = r("track.m1.pitch"), r("track.m1.offset"), r("ct.1") // 2
    if up:
        k = -(-(y_from + h - o) // p)
        return o + (k + n - 1) * p + h
    k = (y_from - h - o) // p
    return o + (k - n + 1) * p - h


def covers_tracks(rc: Rect) -> int:
    """How many met1 tracks an li1 strip covers."""
    p, o, h = r("track.m1.pitch"), r("track.m1.offset"), r("ct.1") // 2
    return sum(1 for k in range(-2, 40) if rc.y1 <= o + k * p - h and o + k * p + h <= rc.y2)


def pin_strip(li: Rect, up: bool = True) -> Rect:
    """A pin: the li1 pad grown (up or down) to cover two met1 tracks."""
    if up:
        return Rect(li.x1, li.y1, li.x2, max(li.y2, tracks_cover(li.y1)))
    return Rect(li.x1, min(li.y1, tracks_cover(li.y2, up=False)), li.x2, li.y2)


def gate_clearance(length: int) -> int:
    """Contact-to-gate distance that keeps a pin strip on the gate (li.1 wide)
    li.3 away from the contact stubs beside it; never below licon.11."""
    need = r("li.3") + r("li.1") - length // 2 - r("licon.1") // 2
    return max(r("licon.11"), ceil_to(need))


def bar_levels() -> list[int]:
    """met1 bar levels of a double-height cell: the met1 tracks of both rows,
    clear of the rails (met1.2)."""
    rh, rail, gap = r("row.h"), r("rail.w") // 2, r("met1.2")
    return track_levels(rail + gap, rh - rail - gap) + track_levels(rh + rail + gap, 2 * rh - rail - gap)


def plate_contact(cell: Cell, cx: int, col: Column, gate: Rect) -> tuple[Rect, Rect, Rect]:
    """The poly contact of a vfet plate, left of its first column `col` (gate:
    that column's gate in cell coordinates): licon centred on a met1 track,
    poly from its pad to the plate.  Returns (licon, poly pad, li pad)."""
    vy = tracks_cover(gate.y1 + r("licon.8"), n=1) - r("ct.1")  # licon centred on a track
    lic, pad, li = poly_contact(cell, cx, vy)
    cell.paint(POLY, Rect(pad.x1, gate.y1, col.diff.x1, gate.y2))
    return lic, pad, li


def mid_term(bar: Rect) -> Rect:
    """An li.1-wide terminal in the middle of an li1 bar (where its stub starts)."""
    mid = snap(bar.cx)
    return Rect(mid - r("li.1") // 2, bar.y1, mid - r("li.1") // 2 + r("li.1"), bar.y2)
