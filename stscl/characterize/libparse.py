"""A small reader of the Liberty files this project writes (groups, simple and
complex attributes), enough to look tables up for the Verilog specify blocks
and the tests."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

_TOKEN = re.compile(r'/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)  # name -> value (str) or list of args
    groups: list = field(default_factory=list)

    def find(self, kind: str, arg: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def one(self, kind: str, arg: str | None = None) -> "Group":
        r = self.find(kind, arg)
        if len(r) != 1:
            raise KeyError(f"{self.kind}({', '.join(self.args)}): {len(r)} groups {kind}({arg})")
        return r[0]

    def table(self) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """(index_1, index_2, values) of a 2-D table group."""
        i1 = _nums(self.attrs["index_1"][0])
        i2 = _nums(self.attrs["index_2"][0])
        vals = np.array([_nums(r) for r in self.attrs["values"]])
        return i1, i2, vals


def _nums(s: str) -> np.ndarray:
    return np.array([float(x) for x in s.split(",")])


def _unq(t: str) -> str:
    return t[1:-1] if t.startswith('"') else t


def parse(text: str) -> Group:
    toks = [t for t in _TOKEN.findall(text) if not t.startswith("/*") and t != "\\\n"]
    pos = 0

    def group_body(g: Group):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            name = t
            pos += 1
            if toks[pos] == ":":
                val = []
                pos += 1
                while toks[pos] != ";":
                    val.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                g.attrs[name] = " ".join(val)
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = Group(name, args)
                    group_body(sub)
                    g.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.attrs[name] = args
            else:
                raise ValueError(f"Liberty parse error near token {pos}: {toks[pos - 1:pos + 3]}")

    top = Group("", [])
    group_body(top)
    if len(top.groups) != 1 or top.groups[0].kind != "library":
        raise ValueError("not a single Liberty library")
    return top.groups[0]


def read(path: Path) -> Group:
    return parse(Path(path).read_text())


def arc(lib: Group, cell: str, pin: str, related: str, timing_type: str | None = None) -> Group:
    """The timing group of (cell, pin, related pin[, timing_type])."""
    p = lib.one("cell", cell).one("pin", pin)
    arcs = [g for g in p.find("timing") if g.attrs.get("related_pin") == related
            and timing_type in (None, g.attrs.get("timing_type"))]
    if len(arcs) != 1:
        raise KeyError(f"{cell}/{pin}: {len(arcs)} arcs from {related}")
    return arcs[0]


def lookup(tab: Group, slew: float, load: float) -> float:
    """Bilinear interpolation in a table (as STA does inside the grid)."""
    i1, i2, v = tab.table()
    a = int(np.clip(np.searchsorted(i1, slew) - 1, 0, len(i1) - 2))
    b = int(np.clip(np.searchsorted(i2, load) - 1, 0, len(i2) - 2))
    x = (slew - i1[a]) / (i1[a + 1] - i1[a])
    y = (load - i2[b]) / (i2[b + 1] - i2[b])
    return float(v[a, b] * (1 - x) * (1 - y) + v[a + 1, b] * x * (1 - y)
                 + v[a, b + 1] * (1 - x) * y + v[a + 1, b + 1] * x * y)
