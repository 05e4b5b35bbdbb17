"""Damaged copies of a cell, checked by the real checks (the fault tests' helpers; they live
with the tests, not in the product).

Each mutation takes the generated geom.Cell and returns a damaged one; the copy goes
through the build pipeline (written, extracted, compared by LVS; with ``drc=True`` also
the DRC steps) in a folder the caller gives (never in build/ or the sources).

The request's three planted faults (:data:`PLANTED`) and the cells each applies to
(:func:`applies`): the fixed list the tests run on every cell.

DRC at its limits (:class:`Spot`, :func:`gap_spots`, :func:`enclosure_spots`, :func:`width_spots`,
:func:`damage`, :func:`check_drc`): the spots a generated cell draws exactly at a rule value, each
with the damage that puts it one grid step (5 nm) under the rule, and the DRC steps of the build
(no LVS) run on the damaged copy.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, replace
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
    extraction and LVS (stscl.build's own steps), and the DRC steps when ``drc``.  The files are
    where the pipeline put the folder (d/<name>.failed when a check found something: "folder")."""
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    cell = mutate(build.generate(name))
    if drc:
        res = build.build_cell(name, cell=cell, folder=d / name)
    else:
        steps = [s for s in build.cell_steps(name, cell, build.CDL / f"{name}.cdl")
                 if s[0] in ("magic_views", "netgen_lvs", "loads")]
        res = build.pipeline(name, d / name, [cell], steps, {"cell": name})
    folder = Path(res["lvs"]["log"]).parent
    out = {"result": res, "folder": folder, "failures": build.failures(res)}
    out["lvs_match"] = res["lvs"]["match"]
    out["lvs_reasons"] = res["lvs"].get("reasons", [])
    out["lvs_text"] = Path(res["lvs"]["log"]).read_text(errors="replace")
    out["extracted"] = (folder / f"{name}_lvs.spice").read_text()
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


# ---------------------------------------------------------------------------
# DRC at its limits: a spot the generator draws exactly at a rule value, damaged one grid step
# (5 nm) under it (tests/verify/test_drc_limits.py)

# the Magic types Magic writes to each mask layer of the GDS (sky130A tech's cifoutput)
FETS = ("nfet", "pfet", "nfetlvt", "pfetlvt")
DIFF_TYPES = ("ndiff", "pdiff", "nsubdiff", "psubdiff", "ndiffc", "pdiffc", "nsubdiffcont", "psubdiffcont") + FETS
POLY_TYPES = ("poly", "polycont") + FETS
LICON_TYPES = ("ndiffc", "pdiffc", "nsubdiffcont", "psubdiffcont", "polycont")


@dataclass(frozen=True)
class Spot:
    """One damage: each (shape index, Magic type, before, after) of ``changes`` (one shape, or the
    shapes that share the edge moved); ``at`` is the region that sits at the rule in the undamaged
    cell (the gap of a spacing, the shape that has the rule's width, the enclosure's margin)."""
    changes: tuple[tuple[int, str, Rect, Rect], ...]
    at: Rect

    @property
    def before(self) -> Rect:
        return self.changes[0][2]


def damage(cell: Cell, spot: Spot) -> Cell:
    """``cell`` with ``spot`` applied (each changed shape must be the one the spot was found on)."""
    for i, layer, before, after in spot.changes:
        if cell.shapes[i] != (layer, before):
            raise ValueError(f"{cell.name}: shape {i} is {cell.shapes[i]}, not {layer} {before}")
        cell.shapes[i] = (layer, after)
    return cell


def _facing(a: Rect, b: Rect) -> tuple[int, int, Rect] | None:
    """(dx, dy, gap) of two rectangles facing each other across a gap along x or y (their
    projections on the other axis overlap): (dx, dy) the unit step from ``a`` toward ``b``."""
    if a.y1 < b.y2 and b.y1 < a.y2:
        y1, y2 = max(a.y1, b.y1), min(a.y2, b.y2)
        if a.x2 <= b.x1:
            return 1, 0, Rect(a.x2, y1, b.x1, y2)
        if b.x2 <= a.x1:
            return -1, 0, Rect(b.x2, y1, a.x1, y2)
    if a.x1 < b.x2 and b.x1 < a.x2:
        x1, x2 = max(a.x1, b.x1), min(a.x2, b.x2)
        if a.y2 <= b.y1:
            return 0, 1, Rect(x1, a.y2, x2, b.y1)
        if b.y2 <= a.y1:
            return 0, -1, Rect(x1, b.y2, x2, a.y1)
    return None


def _step(a: Rect, dx: int, dy: int, by: int, move: bool) -> Rect:
    """``a`` moved (``move``) or grown ``by`` nm along the unit step (dx, dy)."""
    if move:
        return Rect(a.x1 + dx * by, a.y1 + dy * by, a.x2 + dx * by, a.y2 + dy * by)
    return Rect(a.x1 - by * (dx < 0), a.y1 - by * (dy < 0), a.x2 + by * (dx > 0), a.y2 + by * (dy > 0))


def gap_spots(cell: Cell, types, value: int, to=None, by: int = 5, move: bool = False) -> list[Spot]:
    """Every shape of ``types`` (one mask layer: the Magic types Magic writes to it) that faces a
    shape of ``to`` (default the same layer) exactly ``value`` nm away along x or y, nothing of
    either layer in the gap, in shape order; each as the damage that brings it ``by`` nm closer:
    grown toward the other, or with ``move`` moved toward it (its size kept, e.g. a contact).
    Only a shape of a plain type (not a transistor) is changed."""
    to = types if to is None else to
    sa = [(i, l, rr) for i, (l, rr) in enumerate(cell.shapes) if l in types]
    sb = [(i, l, rr) for i, (l, rr) in enumerate(cell.shapes) if l in to]
    both = [rr for _i, (l, rr) in enumerate(cell.shapes) if l in types or l in to]
    out = []
    for i, la, a in sa:
        if la in FETS:
            continue
        for j, _lb, b in sb:
            f = _facing(a, b)
            if i == j or not f:
                continue
            dx, dy, gap = f
            if (gap.w if dx else gap.h) != value or sum(rr.overlaps(gap) for rr in both):
                continue
            out.append(Spot(((i, la, a, _step(a, dx, dy, by, move)),), gap))
    return out


def enclosure_spots(cell: Cell, outer, inner, value: int, by: int = 5) -> list[Spot]:
    """Every side on which shapes of ``outer`` enclose a shape of ``inner`` by exactly ``value`` nm
    (the margin covered by no shape of ``outer`` that reaches further), in shape order; each as the
    damage that pulls that side ``by`` nm in: of every ``outer`` shape whose edge it is there."""
    so = [(i, l, rr) for i, (l, rr) in enumerate(cell.shapes) if l in outer and l not in FETS]
    out, seen = [], set()
    for i, lo, o in so:
        for c in (rr for l, rr in cell.shapes if l in inner):
            if not (o.x1 <= c.x1 and c.x2 <= o.x2 and o.y1 <= c.y1 and c.y2 <= o.y2):
                continue
            for side, margin in (("x1", Rect(o.x1, c.y1, c.x1, c.y2)), ("x2", Rect(c.x2, c.y1, o.x2, c.y2)),
                                 ("y1", Rect(c.x1, o.y1, c.x2, c.y1)), ("y2", Rect(c.x1, c.y2, c.x2, o.y2))):
                if (margin.w if side[0] == "x" else margin.h) != value or (side, margin) in seen:
                    continue
                edge = getattr(o, side)
                cover = [(k, l2, rr) for k, l2, rr in so if rr.overlaps(margin)]
                if any(getattr(rr, side) != edge for _k, _l2, rr in cover):
                    continue  # another shape reaches further: the margin is not at the rule
                seen.add((side, margin))
                sgn = 1 if side.endswith("1") else -1
                out.append(Spot(tuple((k, l2, rr, replace(rr, **{side: edge + sgn * by})) for k, l2, rr in cover),
                                margin))
    return out


def width_spots(cell: Cell, types, value: int, by: int = 5) -> list[Spot]:
    """Every shape of ``types`` (one mask layer: the Magic types Magic writes to it) exactly
    ``value`` nm wide (or high) and at least twice as long, whose strip along its right (or top)
    edge no other shape of the layer covers over at least ``value`` nm, in shape order; each as the damage that pulls that
    edge ``by`` nm in."""
    sh = [(i, l, rr) for i, (l, rr) in enumerate(cell.shapes) if l in types]
    out = []
    for i, l, rr in sh:
        if l in FETS:
            continue
        if rr.w == value and rr.h >= 2 * value:
            new = replace(rr, x2=rr.x2 - by)
            cut = Rect(new.x2, rr.y1, rr.x2, rr.y2)
        elif rr.h == value and rr.w >= 2 * value:
            new = replace(rr, y2=rr.y2 - by)
            cut = Rect(rr.x1, new.y2, rr.x2, rr.y2)
        else:
            continue
        # the stretches of the cut no other shape covers: one at least ``value`` long stays narrow
        x = cut.w < cut.h
        lo, hi = (cut.y1, cut.y2) if x else (cut.x1, cut.x2)
        cov = sorted((o.y1, o.y2) if x else (o.x1, o.x2) for k, _l, o in sh if k != i and o.overlaps(cut))
        free, at = 0, lo
        for a, b in cov + [(hi, hi)]:
            free = max(free, min(a, hi) - at)
            at = max(at, b)
        if free >= value:
            out.append(Spot(((i, l, rr, new),), rr))
    return out


DRC_STEPS = ("magic_views", "drc_taps", "klayout_array")  # GDS (klayout_array reads it), Magic and KLayout DRC


def check_drc(name: str, mutate, d: Path, steps=DRC_STEPS, cell: Cell | None = None) -> dict:
    """Generate ``name`` (or take ``cell``, a generated copy), damage it (``mutate``; None:
    undamaged) and run the DRC steps of its build on the copy in folder d/<name> (no extraction
    check, no LVS): its GDS, Magic drc(full) between tap cells and the kit deck on the abutment
    array; ``steps`` may add "drc_array" (Magic in the array).  The result's paths are where the
    pipeline put the folder (d/<name>.failed when a check found something)."""
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    cell = cell if cell is not None else build.generate(name)
    if mutate:
        cell = mutate(cell)
    keep = [s for s in build.cell_steps(name, cell, build.CDL / f"{name}.cdl") if s[0] in steps]
    res = build.pipeline(name, d / name, [cell], keep, {"cell": name})
    out = {"result": res, "failures": build.failures(res), "magic": res["drc_taps"], "klayout": res["klayout_array"]}
    if "drc_array" in res:
        out["magic_array"] = res["drc_array"]
    return out
