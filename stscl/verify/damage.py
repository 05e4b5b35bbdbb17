"""Damaged copies of a cell, checked by the real checks (for the fault tests).

Each mutation takes the generated geom.Cell and returns a damaged one; the
copy goes through the build pipeline (written, extracted, DRC-checked and
compared by LVS) in a folder the caller gives (never in build/ or the sources).
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

from stscl import build
from stscl.cells import celltable
from stscl.layout.geom import Cell, Rect
from stscl.layout.prims import LI, NTAPC, NTAP, PC, POLY


def swap_pins(cell: Cell, pairs: dict[str, str]) -> Cell:
    """Exchange pin labels (e.g. S_P<->A_P): the wiring stays, the names move."""
    m = {**pairs, **{v: k for k, v in pairs.items()}}
    cell.ports = [replace(p, name=m.get(p.name, p.name)) for p in cell.ports]
    return cell


def cut_bulk_tie(cell: Cell) -> Cell:
    """Remove the contact of the first load island's n-tap: its well no longer
    reaches the drain (the drain-bulk tie is cut)."""
    isl_taps = [(i, rr) for i, (l, rr) in enumerate(cell.shapes) if l == NTAPC and rr.x1 > 1000 and
                rr.x2 < cell.width - 1000]
    if not isl_taps:
        raise ValueError(f"{cell.name}: no island tap contact to cut")
    i, rr = isl_taps[0]
    cell.shapes[i] = (NTAP, rr)
    return cell


def remove_only_contact(cell: Cell, pin: str) -> Cell:
    """Turn the poly contact under an input pin's strip into plain poly: the pin's
    only contact to its gates is gone (an open)."""
    p = next(p for p in cell.ports if p.name == pin)
    for i, (l, rr) in enumerate(cell.shapes):
        if l == PC and p.rect.overlaps(rr):
            cell.shapes[i] = (POLY, rr)
            return cell
    raise ValueError(f"{cell.name}: no poly contact under pin {pin}")


def cut_spacing(cell: Cell, pin: str, by: int = 5) -> Cell:
    """Move an input pin's li1 strip sideways until it sits `by` nm under li.3
    from its neighbour (the pin strips are drawn exactly li.3 from the stubs)."""
    k = next(k for k, p in enumerate(cell.ports) if p.name == pin)
    p = cell.ports[k]
    moved = Rect(p.rect.x1 - by, p.rect.y1, p.rect.x2 - by, p.rect.y2)
    cell.shapes = [(l, rr) for l, rr in cell.shapes if not (l == LI and rr == p.rect)] + [(LI, moved)]
    cell.ports[k] = replace(p, rect=moved)
    return cell


def swap_hold_gates(name: str, core: str = "") -> Cell:
    """The layout of latch/flip-flop ``name`` drawn from its table row with the gates of a
    hold pair (the pair gated by the core's own output; ``core``: that output, default the
    cell's) exchanged: the cross-coupling becomes negative feedback and the core no longer
    holds.  Use as ``check_copy(name, lambda _: swap_hold_gates(name), d)``."""
    from stscl.layout import scl as layout_scl
    row = celltable.cell(name)
    q = core or row.output
    hold = [k for k, p in enumerate(row.pairs) if p.gate == q]
    if len(hold) != 1:
        raise ValueError(f"{name}: {len(hold)} pairs gated by {q}, not one hold pair")
    pairs = list(row.pairs)
    p = pairs[hold[0]]
    pairs[hold[0]] = replace(p, drain_p=p.drain_n, drain_n=p.drain_p)  # = its _P and _N gates swapped
    return layout_scl.scl_core(replace(row, pairs=tuple(pairs)))


def check_copy(name: str, mutate, d: Path, drc: bool = False) -> dict:
    """Generate `name`, damage it, and run it through the build pipeline
    (stscl.build.build_cell) in folder d/<name>: extraction, DRC, LVS."""
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    res = build.build_cell(name, cell=mutate(build.generate(name)), folder=d / name)
    out = {"result": res, "folder": d / name, "failures": build.failures(res)}
    out["lvs_match"] = res["lvs"]["match"]
    out["lvs_text"] = Path(res["lvs"]["log"]).read_text(errors="replace")
    out["extracted"] = (d / name / f"{name}_lvs.spice").read_text()
    if drc:
        out["magic"] = res["drc_taps"]
        out["klayout"] = res["klayout_array"]
    return out
