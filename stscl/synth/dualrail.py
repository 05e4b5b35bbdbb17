"""From Yosys's mapped single-rail netlist (JSON) to the library's dual-rail netlist.

What no tool does, and only that:

* every net becomes a pair of rails ``<net>_p`` / ``<net>_n``; a cell pin ``A``
  of the synthesis view becomes ``A_P`` / ``A_N``, ``X`` becomes ``X_P`` / ``X_N``;
* an inversion (:data:`stscl.synth.libview.SWAP`) is folded into the wiring:
  its output is its input's pair with the rails exchanged (no cell);
* a constant is a pair from ``scl_tie`` (rails exchanged for the other value);
  without a tie cell in the library a constant is an error naming the net;
* every CMOS input port enters through ``cmos2scl``, every output bit leaves
  through ``scl2cmos``; the ports keep the RTL's names and widths;
* one ``scl_replica_bias`` per cluster of at most ``cluster`` cells that take
  VBN/VBP, each with its own IREF port (``IREF`` alone for one cluster, else
  ``IREF_0`` ...) and nets ``vbn_<k>`` / ``vbp_<k>``;
* the level rule (:func:`stscl.cells.logic.level_rule`) is checked on every
  cell input.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field

from stscl.cells import celltable
from stscl.cells.logic import PLAIN, level_rule, out_level
from stscl.synth.libview import SWAP

BIAS, C2S, S2C = "scl_replica_bias", "cmos2scl", "scl2cmos"
TIE = "scl_tie"


class SynthError(RuntimeError):
    """One line naming the file and the construct."""


@dataclass(frozen=True)
class Pair:
    p: str
    n: str
    level: str

    def __invert__(self) -> "Pair":
        return Pair(self.n, self.p, self.level)


@dataclass
class Inst:
    name: str
    cell: str
    conn: dict  # pin -> net
    cluster: int = -1


@dataclass
class Netlist:
    top: str
    ports: list  # (name, direction, width, range text or "")
    insts: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    irefs: list = field(default_factory=list)
    fanout: list = field(default_factory=list)  # nets given a buffer tree (stscl.synth.fanout)

    def cells_used(self) -> dict[str, int]:
        out: dict[str, int] = {}
        for i in self.insts:
            out[i.cell] = out.get(i.cell, 0) + 1
        return out

    def verilog(self, header: str = "") -> str:
        names = [p[0] for p in self.ports] + self.irefs
        L = [f"// {self.top}: {header}" if header else f"// {self.top}",
             f"module {self.top} (", ",\n".join(f"    {n}" for n in names), ");"]
        for name, d, _, rng in self.ports:
            L.append(f"  {d} {rng + ' ' if rng else ''}{name};")
        L += [f"  input {p};" for p in self.irefs]
        L += [f"  wire {w};" for w in self.wires]
        for i in self.insts:
            L.append(f"  {i.cell} {i.name} (" + ", ".join(f".{p}({n})" for p, n in i.conn.items()) + ");")
        L.append("endmodule")
        return "\n".join(L) + "\n"


def _ident(s: str) -> str:
    s = re.sub(r"[^A-Za-z0-9_]", "_", s.lstrip("\\")).strip("_") or "n"
    return s if not s[0].isdigit() else f"n{s}"


def _src(attrs: dict) -> str:
    """Yosys's source location of a cell (file:line.col-line.col), or ''."""
    return attrs.get("src", "").split("|")[0]


def _bit_names(mod: dict) -> dict:
    """A readable name per net bit: the first public netname that holds it."""
    out = {}
    for name, nn in mod["netnames"].items():
        if nn.get("hide_name"):
            continue
        bits = nn["bits"]
        for k, b in enumerate(bits):
            if isinstance(b, int) and b not in out:
                out[b] = _ident(name) + (f"_{k + nn.get('offset', 0)}" if len(bits) > 1 else "")
    return out


def _port_range(p: dict) -> str:
    w, off = len(p["bits"]), p.get("offset", 0)
    if w == 1 and not off and not p.get("upto"):
        return ""
    return f"[{off}:{off + w - 1}]" if p.get("upto") else f"[{off + w - 1}:{off}]"


def _port_bit(name: str, p: dict, k: int) -> str:
    if not _port_range(p):
        return name
    off = p.get("offset", 0)
    return f"{name}[{off + k}]"


def build(mod: dict, top: str, rtl: str, cluster: int, limits=None, pos: dict | None = None) -> Netlist:
    """The dual-rail netlist of Yosys JSON module ``mod``; with ``limits``
    (:func:`stscl.synth.fanout.limits`) every pair over its driver's load limit gets the
    library's buffer tree (:func:`stscl.synth.fanout.buffer_tree`, listed in ``nl.fanout``), cut by
    place when ``pos`` holds a placement of an earlier pass ({(instance, pin): (x, y) um})."""
    nl = Netlist(top, [])
    names = _bit_names(mod)
    used_names: set[str] = set()
    pairs: dict = {}  # bit -> Pair
    swaps: dict = {}  # out bit -> in bit
    consts: dict = {}  # "0"/"1" -> Pair

    def fresh(base: str) -> str:
        b, k = base, 1
        while b in used_names or f"{b}_p" in ports or f"{b}_n" in ports:
            b, k = f"{base}_{k}", k + 1
        used_names.add(b)
        return b

    def new_pair(bit, level: str) -> Pair:
        base = fresh(names.get(bit, f"n{bit}") if isinstance(bit, int) else f"n{bit}")
        p, n = f"{base}_p", f"{base}_n"
        nl.wires += [p, n]
        return Pair(p, n, level)

    for pname, p in mod["ports"].items():
        if p["direction"] not in ("input", "output"):
            raise SynthError(f"{rtl}: port {pname} is {p['direction']}: STSCL ports are CMOS inputs or outputs")
        nl.ports.append((_ident(pname), p["direction"], len(p["bits"]), _port_range(p)))
    ports = {q[0] for q in nl.ports} | {"IREF"} | {f"IREF_{k}" for k in range(len(mod["cells"]) + 1)}
    # CMOS inputs
    for pname, p in mod["ports"].items():
        if p["direction"] != "input":
            continue
        for k, b in enumerate(p["bits"]):
            if not isinstance(b, int):
                continue
            pr = new_pair(b, PLAIN)
            pairs[b] = pr
            nl.insts.append(Inst(f"in_{_ident(pname)}_{k}", C2S, {"A": _port_bit(_ident(pname), p, k),
                                                                  "X_P": pr.p, "X_N": pr.n}))
    # cells: swaps are aliases; gates get new pairs
    gates = []
    for cname, c in mod["cells"].items():
        if c["type"] == SWAP:
            swaps[c["connections"]["X"][0]] = c["connections"]["A"][0]
            continue
        if c["type"] not in celltable.CELLS and c["type"] not in celltable.CIRCUITS:
            raise SynthError(f"{_src(c['attributes']) or rtl}: cell {c['type']} is not a cell of this library")
        gates.append((cname, c))
        for pin, bits in c["connections"].items():
            if c["port_directions"][pin] == "output":
                pairs[bits[0]] = new_pair(bits[0], out_level(c["type"]))

    def pair_of(bit, where: str) -> Pair:
        seen = 0
        inv = False
        while bit in swaps:
            bit, inv, seen = swaps[bit], not inv, seen + 1
            if seen > len(swaps):
                raise SynthError(f"{where}: a loop of inversions")
        if isinstance(bit, str):
            if bit not in ("0", "1"):
                raise SynthError(f"{where}: an undriven or x value ({bit}) reaches it")
            pr = const(bit, where)
        elif bit in pairs:
            pr = pairs[bit]
        else:
            raise SynthError(f"{where}: net {names.get(bit, bit)} has no driver")
        return ~pr if inv else pr

    def const(v: str, where: str) -> Pair:
        if v in consts:
            return consts[v]
        if TIE not in celltable.CELLS and TIE not in celltable.CIRCUITS:
            raise SynthError(f"{where}: constant {v}: the library has no {TIE} cell yet "
                             "(write the RTL without constants reaching logic or outputs)")
        pr = new_pair(f"tie{v}", out_level(TIE))
        nl.insts.append(Inst(f"tie_{len(consts)}", TIE, {"X_P": pr.p, "X_N": pr.n}))
        hi = _tie_value() == 1
        consts["1"], consts["0"] = (pr, ~pr) if hi else (~pr, pr)
        return consts[v]

    for cname, c in gates:
        where = f"{_src(c['attributes']) or rtl}: {c['type']} {_ident(cname)}"
        conn, levels = {}, set()
        for pin, bits in c["connections"].items():
            if c["port_directions"][pin] == "input":
                pr = pair_of(bits[0], where)
                conn[f"{pin}_P"], conn[f"{pin}_N"] = pr.p, pr.n
                levels.add(pr.level)
            else:
                pr = pairs[bits[0]]
                conn[f"{pin}_P"], conn[f"{pin}_N"] = pr.p, pr.n
        why = level_rule(c["type"], levels)
        if why:
            raise SynthError(f"{where}: {why}")
        nl.insts.append(Inst(f"g{len(nl.insts)}", c["type"], conn))
    # CMOS outputs
    for pname, p in mod["ports"].items():
        if p["direction"] != "output":
            continue
        for k, b in enumerate(p["bits"]):
            where = f"{rtl}: output {_port_bit(_ident(pname), p, k)}"
            pr = pair_of(b, where)
            why = level_rule(S2C, {pr.level})
            if why:
                raise SynthError(f"{where}: {why}")
            nl.insts.append(Inst(f"out_{_ident(pname)}_{k}", S2C, {"A_P": pr.p, "A_N": pr.n,
                                                                    "X": _port_bit(_ident(pname), p, k)}))
    if limits is not None:
        from stscl.synth import fanout

        def add(cell: str, conn: dict, name: str) -> Inst:
            inst = Inst(fresh(name), cell, conn)
            nl.insts.append(inst)
            return inst

        def pair(base: str) -> tuple[str, str]:
            b = fresh(base)
            nl.wires += [f"{b}_p", f"{b}_n"]
            return f"{b}_p", f"{b}_n"
        nl.fanout = fanout.buffer_tree(nl, limits, pair, add, pos)
    _bias(nl, cluster)
    return nl


def _tie_value() -> int:
    """The value on scl_tie's X_P (from its table row)."""
    c = celltable.CELLS.get(TIE) or celltable.CIRCUITS.get(TIE)
    f = (c.function or "1").strip().strip("()")
    return 0 if f in ("0", "1'b0") else 1


def _bias(nl: Netlist, cluster: int) -> None:
    """As few bias cells as give each at most ``cluster`` of the cells that take VBN/VBP, the cells
    shared out evenly in netlist order."""
    users = [i for i in nl.insts if i.cell != BIAS and _bias_pins(i.cell)]
    n = max(1, -(-len(users) // cluster))
    for k in range(n):
        port = "IREF" if n == 1 else f"IREF_{k}"
        nl.irefs.append(port)
        vbn, vbp = f"vbn_{k}", f"vbp_{k}"
        nl.wires += [vbn, vbp]
        nl.insts.insert(k, Inst(f"bias_{k}", BIAS, {"IREF": port, "VBN": vbn, "VBP": vbp}, k))
    for j, i in enumerate(users):  # n even clusters (65 cells, 16 per bias cell at most: 13 each)
        k = j * n // max(1, len(users))
        i.cluster = k
        for pin in _bias_pins(i.cell):
            i.conn[pin] = f"{pin.lower()}_{k}"


@functools.lru_cache(maxsize=None)
def _bias_pins(cell: str) -> tuple[str, ...]:
    """VBN/VBP among the cell's ports (its hand CDL, the one list of its pins)."""
    from stscl.characterize import spice
    return tuple(p for p in ("VBN", "VBP") if p in spice.subckt_ports(spice.CDL_DIR / f"{cell}.cdl", cell))
