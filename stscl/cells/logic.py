"""Boolean logic and ports of the cells, as benches and views see them.

One evaluator of the celltable functions (Verilog syntax: ``& | ^ ~ !`` and
``s ? b : a``), their Liberty spelling, unateness and sensitising states, and
:class:`CCell`: a logic cell or converter with its input/output pins.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from stscl.cells import celltable

CIRCUIT_CELLS = ("cmos2scl", "scl2cmos")  # converters (logic, CMOS on one side)

_TERNARY = re.compile(r"^\s*(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)\s*$")
_CONST = re.compile(r"1'b([01])")  # Verilog constants (the tie cell's function)


def eval_expr(expr: str, env: dict) -> bool:
    """Evaluate a celltable function (Verilog: & | ^ ~ ! and a ? b : c) on pin values ``env``."""
    m = _TERNARY.match(expr)
    py = f"({m.group(2)} if {m.group(1)} else {m.group(3)})" if m else expr
    py = _CONST.sub(r"\1", py)
    py = re.sub(r"[~!]\s*(\w+|\([^()]*\))", r"(1-\1)", py)  # a bit's complement, as Verilog binds it
    return bool(eval(py, {"__builtins__": {}}, {k: int(v) for k, v in env.items()}))  # noqa: S307


def eval_function(expr: str, values: dict) -> bool:
    """Evaluate a function on the _P rails from input base names: ``{"A": 1}`` sets ``A_P``."""
    return eval_expr(expr, {f"{k}_P": v for k, v in values.items()})


def liberty_expr(expr: str) -> str:
    """The celltable function in Liberty syntax (``!``, ``&``, ``|``, ``^``)."""
    m = _TERNARY.match(expr)
    if m:
        s, b, a = m.groups()
        return f"(({s} & {b}) | (!{s} & {a}))"
    if _CONST.fullmatch(expr.strip()):
        return _CONST.sub(r"\1", expr.strip())
    return "(" + expr.replace("~", "!") + ")"


@dataclass(frozen=True)
class CCell:
    name: str
    inputs: tuple[str, ...]  # base names
    in_diff: bool  # inputs are _P/_N pairs
    out_diff: bool  # output X_P/X_N (else single X)
    sfb: bool  # SFB input levels
    expr: str  # function on the P rails / plain pins (Verilog syntax)
    pins: tuple[str, ...]  # every port of the cell (hand CDL order)

    def in_pins(self, i: str) -> tuple[str, ...]:
        return (f"{i}_P", f"{i}_N") if self.in_diff else (i,)

    @property
    def out_pins(self) -> tuple[str, ...]:
        if not self.out_diff:
            return ("X",)
        return ("Q_P", "Q_N") if "Q_P" in self.pins else ("X_P", "X_N")

    def f(self, bits: dict) -> bool:
        return eval_expr(self.expr, {(f"{k}_P" if self.in_diff else k): v for k, v in bits.items()})

    @property
    def states(self) -> list[dict]:
        return [dict(zip(self.inputs, b)) for b in itertools.product((0, 1), repeat=len(self.inputs))]


def _drains(p) -> tuple[str, ...]:
    return (p.drain,) if isinstance(p, celltable.Fixed) else (p.drain_p, p.drain_n)


def cores(c: celltable.Cell) -> list[tuple[str, tuple, tuple[str, str]]]:
    """The cores of a cell, in table order: (tail node, pairs, (out_N, out_P)).  A core is a
    connected part of the pair network (through sources and drains, not gates); its tail node is
    the one source that no pair drains into, its outputs the drains that feed no pair."""
    drains = {d for p in c.pairs for d in _drains(p)}
    sources = {p.source for p in c.pairs}
    out = []
    for root in (p for p in c.pairs if p.source not in drains):
        nodes, part = {root.source}, []
        grew = True
        while grew:
            grew = False
            for p in c.pairs:
                if p not in part and p.source in nodes:
                    part.append(p)
                    nodes |= set(_drains(p))
                    grew = True
        leaves = sorted({d for p in part for d in _drains(p)} - sources)
        fixed = {f"{c.output}_N", f"{c.output}_P"}
        if any(isinstance(p, celltable.Fixed) for p in part) and set(leaves) <= fixed:
            leaves = sorted(fixed)  # a tie cell: one output is drained, the other only loaded
        if len(leaves) != 2 or leaves[0][:-2] != leaves[1][:-2]:
            raise ValueError(f"{c.name}: core on {root.source} ends on {leaves}, not one _N/_P pair")
        base = leaves[0][:-2]
        out.append((root.source, tuple(p for p in c.pairs if p in part), (f"{base}_N", f"{base}_P")))
    if sum(len(ps) for _, ps, _ in out) != len(c.pairs):
        raise ValueError(f"{c.name}: pairs outside every core (a node fed twice?)")
    return out


def ccell(name: str) -> CCell:
    if name in celltable.CELLS:
        from stscl.characterize import spice  # the hand CDL's port order (a text parser)
        c = celltable.CELLS[name]
        pins = spice.subckt_ports(spice.CDL_DIR / f"{name}.cdl", name)
        return CCell(name, c.inputs, True, True, c.sfb > 0, c.function, tuple(pins))
    if name in CIRCUIT_CELLS:
        c = celltable.CIRCUITS[name]
        in_diff = "A_P" in c.pins
        return CCell(name, ("A",), in_diff, "X_P" in c.pins, False, c.function, c.pins)
    raise KeyError(f"not a logic cell: {name}")


def n_rail_expr(c: CCell) -> str:
    """Function of X_N in the inputs' _N rails: X_N = !f(P) with P = !N."""
    e = liberty_expr(c.expr)
    if e in ("0", "1"):
        return str(1 - int(e))
    for i in c.inputs:
        e = re.sub(rf"\b{i}_P\b", f"(!{i}_N)", e)
    e = re.sub(r"!\(!(\w+)\)", r"\1", e)  # OpenSTA rejects "!!x"
    return f"!{e}"


def when_of(c: CCell, st: dict) -> str:
    """Liberty ``when`` condition of an input state."""
    pins = [(f"{i}_P" if c.in_diff else i) for i in c.inputs]
    return "&".join((p if st[i] else f"!{p}") for p, i in zip(pins, c.inputs))


def sense(c: CCell, i: str) -> str:
    """positive_unate / negative_unate / non_unate of the output in input i."""
    ups = downs = 0
    for st in c.states:
        if st[i]:
            continue
        lo, hi = c.f(st), c.f({**st, i: 1})
        ups += hi and not lo
        downs += lo and not hi
    if ups and not downs:
        return "positive_unate"
    if downs and not ups:
        return "negative_unate"
    return "non_unate"


def sensitising(c: CCell, i: str) -> list[dict]:
    """States of the other inputs for which input i flips the output."""
    out = []
    for st in c.states:
        if st[i] == 0 and c.f(st) != c.f({**st, i: 1}):
            out.append({k: v for k, v in st.items() if k != i})
    return out


# --------------------------------------------------------------------------
# signal levels (reports/circuit.md): a plain output (1.0 / 0.77 V) and an SFB output
# (~0.3 / 0.55 V) are different levels; every gate sees one level at all its inputs,
# and the cells whose input stage needs the plain level take nothing else.
# --------------------------------------------------------------------------
PLAIN, SFB = "plain", "sfb"
PLAIN_ONLY = ("scl2cmos", "scl_buf_vpwr")  # scl2cmos's input followers; the bulk-on-VPWR load


def out_level(cell: str) -> str:
    """The level a cell's differential output drives (cmos2scl: plain)."""
    c = celltable.CELLS.get(cell)
    return SFB if c is not None and c.sfb else PLAIN


def level_rule(cell: str, levels) -> str | None:
    """Why a cell may not take inputs at ``levels`` (a set of PLAIN/SFB), or None."""
    levels = set(levels)
    if len(levels) > 1:
        return f"{cell} inputs mix levels {sorted(levels)}"
    if cell in PLAIN_ONLY and levels - {PLAIN}:
        return f"{cell} needs plain-level inputs, got {sorted(levels)}"
    return None
