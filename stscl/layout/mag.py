"""Write a Cell as a Magic .mag file (sky130A, magscale 1 2: 1 unit = 5 nm).

Shapes are painted in list order when Magic reads the file, so later shapes
win where types of one plane overlap (contacts over diffusion, explicit
transistor types over poly/diffusion).  Each shape gets its own section
header so that order is kept exactly.  Instances become ``use`` blocks (the
child's .mag is written beside the parent by the caller), plain labels
``rlabel`` lines, ports ``flabel`` + ``port`` lines.
"""
from __future__ import annotations

from pathlib import Path

from stscl.layout.geom import Cell, Rect
from stscl.tech import paths
from stscl.tech.rules import MAG_UNIT


def _u(v: int) -> int:
    if v % MAG_UNIT:
        raise ValueError(f"coordinate {v} nm is off the {MAG_UNIT} nm Magic grid")
    return v // MAG_UNIT


def _rect(r: Rect) -> str:
    return f"{_u(r.x1)} {_u(r.y1)} {_u(r.x2)} {_u(r.y2)}"


def mag_text(cell: Cell) -> str:
    out = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    last = None
    for layer, r in cell.shapes:
        if layer != last:
            out.append(f"<< {layer} >>")
            last = layer
        out.append(f"rect {_rect(r)}")
    for i in cell.instances:
        a, b, c, d, e, f = i.transform()
        out += [f"use {i.cell}  {i.name}", "timestamp 0",
                f"transform {a} {b} {_u(c)} {d} {e} {_u(f)}",
                f"box {_rect(Rect(0, 0, i.w, i.h))}"]
    out.append("<< labels >>")
    for lb in cell.labels:
        out.append(f"rlabel {lb.layer} {_rect(lb.rect)} 0 {lb.text}")
    for p in cell.ports:
        use = f"{p.use} {p.cls}" + (" abutment" if p.abutment else "")
        out.append(f"flabel {p.layer} s {_rect(p.rect)} 0 FreeSans 200 0 0 0 {p.name}")
        out.append(f"port {p.index} nsew {use}")
    out.append("<< properties >>")
    out.append(f"string FIXED_BBOX {_rect(cell.bbox)}")
    for k, v in cell.props.items():
        out.append(f"string {k} {v}")
    for layer, rs in sorted(cell.hints.items()):
        out.append(f"string MASKHINTS_{layer} " + " ".join(_rect(r) for r in rs))
    out.append("<< end >>")
    return "\n".join(out) + "\n"


def write_mag(cell: Cell, path: Path) -> Path:
    """Write atomically: a failed write never leaves a half file where a good one stood."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    return paths.atomic_write(path, mag_text(cell))
