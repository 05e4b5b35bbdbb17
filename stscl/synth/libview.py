"""The synthesis view of the Liberty: what Yosys (``dfflibmap``) and ABC map onto.

Written from the real Liberty (views/lib/stscl__tt_025C_1v00.lib), never by hand:

* only the cells a synthesised netlist may use: the plain STSCL gates of the cell
  table (one level family, so every gate's inputs share one level: see
  :func:`stscl.cells.logic.level_rule`) and every cell with an ``ff`` or
  ``latch`` group (the sequential cells, once they are in the Liberty);
* only the P rails: ``A_P`` becomes ``A``, ``X_P`` becomes ``X``; the _N pins,
  VBN, VBP, the pg_pins and the power tables are left out.  ABC counts every
  input pin: with the _N rails and the arc-less bias pins in the library
  ``yosys-abc`` crashed (``&nf``, exit 139) or asserted ``Delay > 0``
  (../shared/notes/sky130-range-and-synthesis-facts.md);
* a zero-area inverter :data:`SWAP` that stands for a rail swap: an inversion
  in a dual-rail netlist is free (the two rails exchange places), so ABC may
  use as many as it likes; :mod:`stscl.synth.dualrail` folds them away.  ABC
  asserts every delay > 0, so the swap has a token delay of :data:`SWAP_DELAY_NS`.

An expression on the N rail of an input (``RESET_N`` in a sequential cell) becomes
the complement of the P pin (``!RESET``).
"""
from __future__ import annotations

import re
from pathlib import Path

from stscl.cells import celltable
from stscl.characterize import libparse

SWAP = "scl__swap"
SWAP_DELAY_NS = 0.001
SEQ_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
_HEADER = ("delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
           "pulling_resistance_unit", "capacitive_load_unit", "default_max_transition",
           "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
           "output_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
           "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "nom_process", "nom_temperature",
           "nom_voltage")
_EXPR = ("function", "when", "next_state", "clocked_on", "clocked_on_also", "enable", "data_in", "clear",
         "preset", "related_pin", "clear_preset_var1", "clear_preset_var2")
_DROP_GROUPS = ("pg_pin", "internal_power", "leakage_power")
_DROP_ATTRS = ("related_power_pin", "related_ground_pin", "user_function_class", "dont_use")


class SynthViewError(RuntimeError):
    pass


def is_sequential(cell: libparse.Group) -> bool:
    return any(cell.find(k) for k in SEQ_GROUPS)


def chosen_cells(lib: libparse.Group) -> list[str]:
    """Plain STSCL gates and sequential cells present in the Liberty, in Liberty order."""
    plain = {n for n, c in celltable.CELLS.items() if not c.sfb and c.load == "island"}
    return [g.args[0] for g in lib.find("cell") if g.args[0] in plain or is_sequential(g)]


def _rename(expr: str, inputs: set[str]) -> str:
    """P rails lose their suffix; an input's N rail becomes the complement of its P pin."""
    expr = re.sub(r"\b(\w+)_P\b", r"\1", expr)
    return re.sub(r"\b(\w+)_N\b", lambda m: f"(!{m.group(1)})" if m.group(1) in inputs else m.group(0), expr)


def _q(v: str) -> str:
    return v if re.fullmatch(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?", v) else f'"{v}"'


def emit(g: libparse.Group, ind: str = "") -> list[str]:
    """A parsed Liberty group written back (every string argument quoted)."""
    L = [f"{ind}{g.kind} ({', '.join(_q(a) for a in g.args)}) {{"]
    for k, v in g.attrs.items():
        if isinstance(v, list):
            if k == "values":
                L.append(f"{ind}    values (" + ", ".join(f'"{r}"' for r in v) + ");")
            else:
                L.append(f"{ind}    {k} (" + ", ".join(_q(x) for x in v) + ");")
        else:
            L.append(f"{ind}    {k} : {_q(v)};")
    for s in g.groups:
        L += emit(s, ind + "    ")
    L.append(f"{ind}}}")
    return L


def p_rail_cell(cell: libparse.Group) -> libparse.Group:
    """The cell with only its P-rail pins (renamed), arcs from P inputs, no power."""
    pins = [p for p in cell.find("pin")]
    inputs = {p.args[0][:-2] for p in pins if p.args[0].endswith("_P") and p.attrs.get("direction") == "input"}
    out = libparse.Group("cell", list(cell.args))
    out.attrs = {k: v for k, v in cell.attrs.items() if k not in _DROP_ATTRS}
    for g in cell.groups:
        if g.kind in _DROP_GROUPS:
            continue
        if g.kind == "pin":
            name = g.args[0]
            if not name.endswith("_P"):  # _N rails, VBN, VBP, IREF
                continue
            out.groups.append(_p_rail_group(g, name[:-2], inputs))
        else:
            out.groups.append(_p_rail_group(g, None, inputs))
    return out


def _p_rail_group(g: libparse.Group, rename: str | None, inputs: set[str]) -> libparse.Group:
    new = libparse.Group(g.kind, [rename] if rename else list(g.args))
    for k, v in g.attrs.items():
        if k in _DROP_ATTRS:
            continue
        new.attrs[k] = _rename(v, inputs) if k in _EXPR and isinstance(v, str) else v
    for s in g.groups:
        if s.kind in _DROP_GROUPS:
            continue
        if s.kind == "timing" and s.attrs.get("related_pin", "").endswith("_N"):
            continue  # the N-rail arcs repeat the P-rail ones
        new.groups.append(_p_rail_group(s, None, inputs))
    return new


def swap_cell(template: str, index_1: list, index_2: list) -> list[str]:
    row = ", ".join([str(SWAP_DELAY_NS)] * len(index_2.split(",")))
    tab = [f'                values ({", ".join([chr(34) + row + chr(34)] * len(index_1.split(",")))});']

    def table(kind):
        return ([f'            {kind} ("{template}") {{', f'                index_1 ("{index_1}");',
                 f'                index_2 ("{index_2}");'] + tab + ["            }"])
    L = [f'    cell ("{SWAP}") {{',
         "        /* a rail swap: free in a dual-rail netlist; never in a written netlist */",
         "        area : 0;",
         '        pin ("A") {', '            direction : "input";', "            capacitance : 0;", "        }",
         '        pin ("X") {', '            direction : "output";', '            function : "!A";',
         "            timing () {", '                related_pin : "A";',
         '                timing_sense : "negative_unate";']
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        L += ["    " + x for x in table(kind)]
    L += ["            }", "        }", "    }"]
    return L


def synth_liberty(real: Path, out: Path) -> dict:
    """Write the synthesis view of Liberty ``real`` to ``out``; returns {"cells": [...], "sequential": [...]}."""
    try:
        lib = libparse.read(real)
    except (OSError, ValueError) as e:
        raise SynthViewError(f"{real}: cannot read the Liberty ({e})") from None
    cells = chosen_cells(lib)
    if not cells:
        raise SynthViewError(f"{real}: no plain STSCL gate to map onto")
    L = [f"/* Synthesis view of {real.name}, written by stscl/synth/libview.py: P rails only, no bias or",
         " * power pins, plus a zero-area inverter scl__swap standing for a rail swap.  For Yosys and ABC;",
         " * never for timing or place and route. */",
         f'library ("{lib.args[0]}_synth") {{']
    for k in _HEADER:
        if k in lib.attrs:
            v = lib.attrs[k]
            L.append(f"    {k} (" + ", ".join(_q(x) for x in v) + ");" if isinstance(v, list) else f"    {k} : {_q(v)};")
    templates = lib.find("lu_table_template")
    for t in templates:
        L += emit(t, "    ")
    seq = []
    for name in cells:
        c = lib.one("cell", name)
        if is_sequential(c):
            seq.append(name)
        L += emit(p_rail_cell(c), "    ")
    t0 = templates[0]
    L += swap_cell(t0.args[0], t0.attrs["index_1"][0], t0.attrs["index_2"][0])
    L.append("}")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text("\n".join(L) + "\n")
    tmp.replace(out)
    return {"cells": cells, "sequential": seq}
