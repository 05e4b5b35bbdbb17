"""A minimal x-y line plot written as PNG with numpy and zlib only (matplotlib
is not a project dependency).  Log or linear axes, lines, markers, tick labels
and a legend in a built-in 5x7 pixel font (upper case, digits, . - = / ( ) _ :)."""
from __future__ import annotations

import math
import struct
import zlib
from pathlib import Path

import numpy as np

_F = {  # 5x7 glyphs, one string of 7 rows of 5 bits
    "0": "01110100011001110101110011000101110", "1": "00100011000010000100001000010001110",
    "2": "01110100010000100010001000100011111", "3": "11111000100010000010000011000101110",
    "4": "00010001100101010010111110001000010", "5": "11111100001111000001000011000101110",
    "6": "00110010001000011110100011000101110", "7": "11111000010001000100010000100001000",
    "8": "01110100011000101110100011000101110", "9": "01110100011000101111000010001001100",
    ".": "00000000000000000000000000110001100", "-": "00000000000000011111000000000000000",
    "=": "00000000001111100000111110000000000", "/": "00000000010001000100010001000000000",
    "(": "00010001000100001000010000010000010", ")": "01000001000001000010000100010001000",
    "_": "00000000000000000000000000000011111", ":": "00000011000110000000011000110000000",
    " ": "0" * 35,
    "A": "01110100011000111111100011000110001", "B": "11110100011000111110100011000111110",
    "C": "01110100011000010000100001000101110", "D": "11100100101000110001100011001011100",
    "E": "11111100001000011110100001000011111", "F": "11111100001000011110100001000010000",
    "G": "01110100011000010111100011000101111", "H": "10001100011000111111100011000110001",
    "I": "01110001000010000100001000010001110", "J": "00111000100001000010000101001001100",
    "K": "10001100101010011000101001001010001", "L": "10000100001000010000100001000011111",
    "M": "10001110111010110101100011000110001", "N": "10001100011100110101100111000110001",
    "O": "01110100011000110001100011000101110", "P": "11110100011000111110100001000010000",
    "Q": "01110100011000110001101011001001101", "R": "11110100011000111110101001001010001",
    "S": "01111100001000001110000010000111110", "T": "11111001000010000100001000010000100",
    "U": "10001100011000110001100011000101110", "V": "10001100011000110001100010101000100",
    "W": "10001100011000110101101011010101010", "X": "10001100010101000100010101000110001",
    "Y": "10001100011000101010001000010000100", "Z": "11111000010001000100010001000011111",
}
COLORS = [(0, 0, 0), (200, 30, 30), (30, 120, 200), (20, 150, 60), (150, 60, 170), (230, 140, 0)]


class Canvas:
    def __init__(self, w: int, h: int):
        self.w, self.h = w, h
        self.a = np.full((h, w, 3), 255, np.uint8)

    def px(self, x, y, c, s=1):
        x, y = int(round(x)), int(round(y))
        self.a[max(0, y - s // 2):min(self.h, y + s - s // 2), max(0, x - s // 2):min(self.w, x + s - s // 2)] = c

    def line(self, x1, y1, x2, y2, c, s=2, dash=0):
        n = int(max(abs(x2 - x1), abs(y2 - y1))) + 1
        for k in range(n):
            if dash and (k // dash) % 2:
                continue
            t = k / max(1, n - 1)
            self.px(x1 + (x2 - x1) * t, y1 + (y2 - y1) * t, c, s)

    def text(self, x, y, s, c=(0, 0, 0), scale=2, anchor="l"):
        s = s.upper()
        wpx = len(s) * 6 * scale
        if anchor == "c":
            x -= wpx // 2
        elif anchor == "r":
            x -= wpx
        for k, ch in enumerate(s):
            g = _F.get(ch, _F[" "])
            for row in range(7):
                for col in range(5):
                    if g[row * 5 + col] == "1":
                        self.a[y + row * scale:y + (row + 1) * scale,
                               x + (k * 6 + col) * scale:x + (k * 6 + col + 1) * scale] = c

    def save(self, path: Path):
        raw = b"".join(b"\x00" + self.a[y].tobytes() for y in range(self.h))

        def chunk(t, d):
            return struct.pack(">I", len(d)) + t + d + struct.pack(">I", zlib.crc32(t + d) & 0xFFFFFFFF)
        png = (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", self.w, self.h, 8, 2, 0, 0, 0))
               + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))
        Path(path).write_bytes(png)


def _ticks(lo, hi, log):
    if log:
        out = []
        for e in range(math.floor(math.log10(lo)), math.ceil(math.log10(hi)) + 1):
            for m in (1, 2, 5):
                v = m * 10 ** e
                if lo <= v <= hi:
                    out.append(v)
        return out
    step = 10 ** math.floor(math.log10((hi - lo) / 4))
    for m in (1, 2, 5, 10):
        if (hi - lo) / (m * step) <= 8:
            step *= m
            break
    v = math.ceil(lo / step) * step
    out = []
    while v <= hi + 1e-12:
        out.append(round(v, 10))
        v += step
    return out


def plot(path: Path, series: list[dict], xlabel: str, ylabel: str, title: str,
         xlog=True, ylog=False, w=900, h=620, hline: float | None = None):
    """series: {x, y, label, color (index), style ('line', 'marker', 'dash')}."""
    cv = Canvas(w, h)
    L, R, T, B = 110, 30, 50, 90
    xs = np.concatenate([np.asarray(s["x"], float) for s in series])
    ys = np.concatenate([np.asarray(s["y"], float) for s in series])
    x0, x1 = xs.min(), xs.max()
    y0, y1 = ys.min(), ys.max()
    if hline is not None:
        y0, y1 = min(y0, hline), max(y1, hline)
    if ylog:
        y0, y1 = y0 / 1.3, y1 * 1.3
    else:
        pad = 0.08 * (y1 - y0 or 1)
        y0, y1 = y0 - pad, y1 + pad
    if xlog:
        x0, x1 = x0 / 1.2, x1 * 1.2

    def X(v):
        f = (math.log10(v) - math.log10(x0)) / (math.log10(x1) - math.log10(x0)) if xlog else (v - x0) / (x1 - x0)
        return L + f * (w - L - R)

    def Y(v):
        f = (math.log10(v) - math.log10(y0)) / (math.log10(y1) - math.log10(y0)) if ylog else (v - y0) / (y1 - y0)
        return h - B - f * (h - T - B)

    cv.line(L, h - B, w - R, h - B, (0, 0, 0))
    cv.line(L, T, L, h - B, (0, 0, 0))
    for v in _ticks(x0, x1, xlog):
        cv.line(X(v), h - B, X(v), h - B + 6, (0, 0, 0))
        cv.line(X(v), T, X(v), h - B, (225, 225, 225), 1)
        cv.text(int(X(v)), h - B + 12, f"{v:g}", anchor="c")
    for v in _ticks(y0, y1, ylog):
        cv.line(L - 6, Y(v), L, Y(v), (0, 0, 0))
        cv.line(L, Y(v), w - R, Y(v), (225, 225, 225), 1)
        cv.text(L - 10, int(Y(v)) - 7, f"{v:g}", anchor="r")
    if hline is not None:
        cv.line(L, Y(hline), w - R, Y(hline), (120, 120, 120), 1, dash=6)
    cv.text(w // 2, h - 40, xlabel, anchor="c")
    cv.text(L, 15, f"{title}   Y: {ylabel}", anchor="l")
    ly = T + 8
    for s in series:
        c = COLORS[s.get("color", 0) % len(COLORS)]
        pts = [(X(a), Y(b)) for a, b in zip(s["x"], s["y"]) if (not xlog or a > 0) and (not ylog or b > 0)]
        st = s.get("style", "line")
        if st in ("line", "dash"):
            for (a1, b1), (a2, b2) in zip(pts, pts[1:]):
                cv.line(a1, b1, a2, b2, c, 2, dash=8 if st == "dash" else 0)
        if st == "marker":
            for a, b in pts:
                cv.px(a, b, c, 9)
            for (a1, b1), (a2, b2) in zip(pts, pts[1:]):
                cv.line(a1, b1, a2, b2, c, 1)
        if s.get("label"):
            cv.line(w - R - 330, ly + 7, w - R - 290, ly + 7, c, 3 if st != "dash" else 2, dash=8 if st == "dash" else 0)
            cv.text(w - R - 280, ly, s["label"], c)
            ly += 20
    cv.save(path)
