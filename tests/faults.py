"""Damaged copies of a cell, checked by the real checks (the fault tests' helpers; they live
with the tests, not in the product).

Each mutation takes the generated geom.Cell and returns a damaged one; the copy goes
through the build pipeline (written, extracted, compared by LVS; with ``drc=True`` also
the DRC steps) in a folder the caller gives (never in build/ or the sources).

The request's three planted faults (:data:`PLANTED`) and the cells each applies to
(:func:`applies`): the fixed list the tests run on every cell.
"""
from __future__ import annotations

import re
from dataclasses import replace
from functools import partial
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
    """Generate `name`, damage it, and run it through the build pipeline in folder d/<name>:
    extraction and LVS (stscl.build's own steps), and the DRC steps when ``drc``."""
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    cell = mutate(build.generate(name))
    if drc:
        res = build.build_cell(name, cell=cell, folder=d / name)
    else:
        steps = [s for s in build.cell_steps(name, cell, build.CDL / f"{name}.cdl")
                 if s[0] in ("magic_views", "netgen_lvs", "loads")]
        res = build.pipeline(name, d / name, [cell], steps, {"cell": name})
    out = {"result": res, "folder": d / name, "failures": build.failures(res)}
    out["lvs_match"] = res["lvs"]["match"]
    out["lvs_reasons"] = res["lvs"].get("reasons", [])
    out["lvs_text"] = Path(res["lvs"]["log"]).read_text(errors="replace")
    out["extracted"] = (d / name / f"{name}_lvs.spice").read_text()
    if drc:
        out["magic"] = res["drc_taps"]
        out["klayout"] = res["klayout_array"]
    return out


# ---------------------------------------------------------------------------
# the request's planted faults, on every cell each applies to

def first_pair(name: str) -> dict[str, str]:
    """The first input's two rails (alphabetical: A, or CLK of a latch or flip-flop)."""
    i = sorted(celltable.cell(name).inputs)[0]
    return {f"{i}_P": f"{i}_N"}


# the request's three planted faults: (the cells each applies to, the mutation of one cell)
PLANTED = {
    # one input's _P and _N swapped, on every cell with a differential input
    "pair swapped": (lambda c: bool(c.inputs), lambda name: partial(swap_pins, pairs=first_pair(name))),
    # a mux's select pair swapped with its first data input's, on every mux
    "select swapped": (lambda c: "S" in c.inputs, lambda name: partial(swap_pins, pairs={"S_P": "A_P", "S_N": "A_N"})),
    # one load's drain-bulk tie cut, on every cell whose loads tie bulk to drain
    "tie cut": (lambda c: c.load != "vpwr", lambda name: cut_bulk_tie),
}


def _planted(fault: str):
    if fault not in PLANTED:
        raise KeyError(f"unknown planted fault {fault!r} (known: {', '.join(PLANTED)})")
    return PLANTED[fault]


def applies(fault: str) -> list[str]:
    """The cells ``fault`` applies to, in table order: a fixed list, the same on every run."""
    return [n for n, c in celltable.CELLS.items() if _planted(fault)[0](c)]


def mutation(fault: str, name: str):
    """The mutation that plants ``fault`` in a generated ``name``."""
    return _planted(fault)[1](name)


# ---------------------------------------------------------------------------
# a planted fault in one instance of a routed block

def block_components(def_file: Path) -> list[tuple[str, str]]:
    """(instance, cell) of every component of a DEF, in its order."""
    text = Path(def_file).read_text()
    comp = text[text.index("COMPONENTS"):text.index("END COMPONENTS")]
    return re.findall(r"^\s*-\s+(\S+)\s+(\S+)", comp, re.M)


def single_instance(def_file: Path, fault: str) -> tuple[str, str]:
    """(instance, cell) of the first cell ``fault`` applies to that the block instances exactly
    once: damaging that cell's layout damages that one instance.  None such is an error."""
    comps = block_components(def_file)
    for cell in applies(fault):
        inst = [i for i, c in comps if c == cell]
        if len(inst) == 1:
            return inst[0], cell
    raise ValueError(f"{def_file}: no cell that '{fault}' applies to has exactly one instance")


def check_block_copy(run: Path, top: str, cell: str, mutate, d: Path) -> dict:
    """The routed block ``top`` of folder ``run`` (its DEF and LVS reference, stscl.flow) extracted
    again (the flow's own Magic script, extraction only) with ``cell``'s layout damaged by
    ``mutate`` (``None``: undamaged, the control), then compared by netgen with the block's own
    reference, as stscl.flow.signoff does."""
    import shutil
    from stscl.flow import signoff
    from stscl.layout.mag import write_mag
    from stscl.verify import tools
    d = Path(d)
    own = d / "cell"
    own.mkdir(parents=True, exist_ok=True)
    lay = build.generate(cell)
    write_mag(mutate(lay) if mutate else lay, own / f"{cell}.mag")
    shutil.copyfile(run / f"{top}.def", d / f"{top}.def")
    cells = sorted({c for _, c in block_components(run / f"{top}.def") if c in build.LAYOUT_CELLS} - {cell})
    signoff.run_magic(d, top, cells, full=False, first_dirs=[own])
    r = tools.netgen_lvs(d / f"{top}_lvs.spice", top, run / f"{top}_ref.spice", top, d, f"{top}: netgen LVS")
    return {"match": r.match, "reasons": r.reasons, "text": r.text}
