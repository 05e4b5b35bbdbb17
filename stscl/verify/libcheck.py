"""An independent bench of the Liberty files: a fixed list of entries re-simulated and compared.

    python -m stscl.verify.libcheck [--workers N] [--only CELL ...] LIB [LIB ...]

Exit 0 when every entry of the list agrees with its file, 1 naming file, cell, pin, arc and
entry of each that does not, 2 when the bench cannot run (a file, a cell's extracted netlist,
ngspice missing; an unparsed file).  A check that cannot run never passes.

Written from the definitions the Liberty files state in their header, not from the
characteriser: its own decks, waveform sources and measurements.  What it shares with the
characteriser is what a user of the files shares with it: the extracted netlists
(``build/<cell>/<cell>_pex.spice``), the kit's models and the ngspice runner
(:func:`stscl.characterize.spice.run`: the models' section, options and the fatal-line checks),
and the Liberty reader (:mod:`stscl.characterize.libparse`).  Everything about the cell is read
from the file under test: operating point (library name, ``nom_voltage``,
``nom_temperature``, the header's IREF), pins, functions, ``when`` states, timing types.

The definitions (each file's header):

* Bias: IREF into the extracted ``scl_replica_bias``; the timing decks hold VBN/VBP ideal at
  its DC outputs.  Input levels: what an extracted ``scl_buf`` (plain cells) or
  ``scl_buf_sfb_1`` (SFB cells) puts out, loaded by a copy of itself, driven here by an
  extracted ``scl_buf`` from ideal levels; a CMOS input (``cmos2scl A``) 0..VPWR.
* Delay: the input pair's difference (a CMOS pin: 50 % of VPWR) crossing zero to the
  output pair's difference (scl2cmos X: 50 % of VPWR) crossing zero; a ``_N`` pin is its
  pair's difference negated.  Transition: 20 %..80 % of the output's settled span.  Input
  ramps are linear, 20..80 % in the index's slew.  ``cell_rise`` is the worst (largest) of
  every sensitising state and input edge whose output rises.
* Internal power: the energy drawn from VPWR over a closed input cycle (the input falls,
  then rises, a settling window each) beyond the quasi-static current (the supply current
  with the inputs held at their instantaneous value; a CMOS input: the settled states'
  currents, switched at the output crossings), half to each edge, shared by the output rails
  (a CMOS output's own C VPWR^2 per cycle left out); the worst (largest) sensitising state.
* Leakage: the static current drawn from VPWR in each ``when`` state, x VPWR (a latch or
  flip-flop: the mean over its held states).
* Settling windows: the header's, after each input event (:func:`windows`): a cell's inner nodes
  settle over tens of us, so delays and energies move with the window before an edge.
* Pin capacitance: the charge each rail's source gives while its pair moves at the
  reference point (a combinational cell: its arc's reference slew and 10 fF, the worst
  sensitising state; a latch or flip-flop: the pair alone moves, clock low), over the level
  step; ``rise_capacitance`` while that pin rises; ``capacitance`` the larger.
* Setup, hold, minimum pulse width (300 ns slews, 10 fF): the written value passes (the right
  state taken, the clock-to-Q delay, a latch's setup: D-to-Q, at most 10 % above its value
  with the data a settling window from the edge; a latch's hold: Q keeps its held value) and
  the value :data:`CONSTRAINT_STEP_NS` earlier fails (the value is not far on the
  pessimistic side either: a constraint halved or doubled shows).

Tolerances (:data:`TOL`): relative, with an absolute floor where values sit at the printed
resolution.  Each entry's counterpart (rise/fall, the other ``when`` state, high/low, setup of
the other data edge...) is named by :func:`counterpart`; the list is chosen so that, wherever
the library has such an entry, the two differ by more than twice the tolerance and a swap shows
(:func:`swap_visible`).
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from stscl.characterize import libparse, spice
from stscl.tech import paths

# --------------------------------------------------------------------------
# tolerances: (relative, absolute floor in the file's unit)
# --------------------------------------------------------------------------
# Each above the largest deviation seen on the committed files (reports/libcheck.md, the run at e501ffb,
# 18 Dec): delays 0.52 %, transitions 0.39 %, pin capacitance 0.51 %, leakage 0.16 % (scl_dff's mean
# held current at 1 nA; 0.04 % in the nominal files), internal power 0.75 % or the files' 1 aJ print
# step; and under half of a factor of 2, a swapped edge or a min for a max.
TOL = {
    "delay": (0.01, 0.5),  # ns
    "transition": (0.01, 0.2),  # ns (scl2cmos X: 6..9 ns edges)
    "power": (0.02, 1e-6),  # pJ: 1 aJ, twice the half print step (the files print 1 aJ)
    "leakage": (0.002, 0.02),  # nW
    "capacitance": (0.01, 1e-5),  # pF: 0.01 fF
}
CONSTRAINT_STEP_NS = 32.0  # a constraint must fail this much earlier (4 x the search's 8 ns resolution)
PUSH_OUT = 0.10  # the header's pass criterion: clock-to-Q at most 10 % above its far value
VSW = 0.200  # V: a settled output pair below this is no logic level (the library's pass mark)
REF_SLEW_NS, REF_LOAD_PF = 300.0, 0.01  # the sequential searches' point (header)
CMOS_REF_SLEW_NS = 30.0  # a CMOS input's reference slew (its own index)
STEP_S = 10e-9  # the transient step limit at 10 nA (x IREF scale), at most a 20th of the input ramp
STEPS_PER_RAMP = 20  # and at most a 20th of the input ramp
CMOS_IN_STEP_S = 0.5e-9  # through each ramp of a CMOS input (and CMOS_IN_WINDOW_S either side): its
CMOS_IN_WINDOW_S = 20e-9  # inverter's crowbar (cmos2scl 10 ns: 482 aJ at 0.83 ns steps, 463 at 0.5 or 1 ns)
FINE_STEP_S = 0.25e-9
SEQ_STEP_S = 20e-9  # a latch's / flip-flop's decks: its Q edges take >= 270 ns at 10 nA

KIND_CLASS = {"cell_rise": "delay", "cell_fall": "delay", "c2q_rise": "delay", "c2q_fall": "delay",
              "rise_transition": "transition", "fall_transition": "transition",
              "rise_power": "power", "fall_power": "power", "leakage": "leakage",
              "rise_capacitance": "capacitance", "fall_capacitance": "capacitance", "capacitance": "capacitance",
              "setup_rise": "constraint", "setup_fall": "constraint", "hold_rise": "constraint",
              "hold_fall": "constraint", "mpw_high": "constraint", "mpw_low": "constraint"}


class BenchError(RuntimeError):
    """The bench cannot run: it names the file, the cell and what is missing."""


@dataclass(frozen=True)
class Entry:
    """One value of a Liberty file: ``kind`` of :data:`KIND_CLASS`; ``pin`` the pin whose
    group holds it (the output of an arc, the input of a capacitance or constraint, the clock
    of a pulse width); ``related`` its related pin; ``point`` (slew ns, load pF) of a table;
    ``when`` a leakage state ("" for a cell's one value)."""
    lib: str
    cell: str
    kind: str
    pin: str = ""
    related: str = ""
    point: tuple = ()
    when: str = ""

    def label(self) -> str:
        at = f" @ ({self.point[0]:g} ns, {self.point[1]:g} pF)" if self.point else ""
        arc = f" {self.related} -> {self.pin}" if self.related else (f" {self.pin}" if self.pin else "")
        st = f" when {self.when}" if self.when else ""
        return f"{self.lib} {self.cell}{arc} {self.kind}{at}{st}"


# --------------------------------------------------------------------------
# the fixed list
# --------------------------------------------------------------------------
NOMINAL = ("stscl__tt_025C_1v00", "stscl__ss_025C_1v00")
CORNER_FILES = ("stscl_1na__tt_025C_1v00", "stscl__tt_025C_1v80", "stscl__tt_n40C_1v00")
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
CAP_KINDS = ("rise_capacitance", "fall_capacitance", "capacitance")  # capacitance: the larger of the two
SEQ_CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")

# (family, cell, input pair, output pin, table points): combinational cells, the input whose
# rise and fall differ (a plain and3/and2 on its lowest input, an SFB and3/and2, the converters)
COMB = (
    ("plain", "scl_and3", "C", "X_P", ((300.0, 0.03), (1000.0, 0.01))),
    ("plain", "scl_and2", "B", "X_N", ((300.0, 0.03),)),
    ("SFB x1", "scl_and3_sfb_1", "C", "X_P", ((300.0, 0.03), (1000.0, 0.03))),
    ("SFB x2", "scl_and2_sfb_2", "B", "X_P", ((300.0, 0.03),)),
    ("SFB x4", "scl_and3_sfb_4", "C", "X_P", ((300.0, 0.03),)),
    ("converters", "cmos2scl", "A", "X_P", ((10.0, 0.01), (30.0, 0.03))),
    ("converters", "scl2cmos", "A", "X", ((300.0, 0.01), (1000.0, 0.03))),
)
# a corner file's cells: every type once (the first point of each)
CORNER_CELLS = ("scl_and3", "scl2cmos", "scl_dff")
# (family, cell, clock-to-Q points): latches and flip-flops
SEQ = (
    ("latch", "scl_dlatch", ((300.0, 0.01), (3000.0, 0.001))),
    ("flip-flops", "scl_dff", ((300.0, 0.01), (3000.0, 0.001))),
    ("flip-flops", "scl_dffr", ((300.0, 0.01),)),
)


def _rel(pin: str, rail: str) -> str:
    return pin if rail is None else f"{pin}_{rail}"


def fixed_list(lib_name: str) -> list[Entry]:
    """The entries of one file: every type on every family in the nominal files, one entry of
    each type in a corner file of :data:`CORNER_FILES`.  Leakage ``when`` states and the
    clock-to-Q points are read from the file (a state it lacks is no entry)."""
    out: list[Entry] = []
    corner = lib_name in CORNER_FILES
    if lib_name not in NOMINAL + CORNER_FILES:
        raise BenchError(f"{lib_name}: not a file of the fixed list ({', '.join(NOMINAL + CORNER_FILES)})")
    comb = [c for c in COMB if c[1] in CORNER_CELLS] if corner else COMB
    for _fam, cell, i, out_pin, points in comb:
        rel = i if cell == "cmos2scl" else (f"{i}_N" if out_pin.endswith("_N") else f"{i}_P")
        for n, pt in enumerate(points[:1] if corner else points):  # internal power at the first point (its
            # largest: a plain cell's is a few aJ)
            out += [Entry(lib_name, cell, k, out_pin, rel, pt) for k in TABLE_KINDS if n == 0 or "power" not in k]
        out += [Entry(lib_name, cell, k, rel) for k in CAP_KINDS]
        out.append(Entry(lib_name, cell, "leakage", when="*"))  # every state: expanded below
    for _fam, cell, points in ([c for c in SEQ if c[1] in CORNER_CELLS] if corner else SEQ):
        for pt in points[:1] if corner else points:
            out += [Entry(lib_name, cell, k, "Q_P", "CLK_P", pt) for k in ("c2q_rise", "c2q_fall")]
            out += [Entry(lib_name, cell, k, "Q_P", "CLK_P", pt) for k in ("rise_transition", "fall_transition")]
        out += [Entry(lib_name, cell, k, "D_P", "CLK_P") for k in SEQ_CONSTRAINTS]
        out += [Entry(lib_name, cell, "mpw_high", "CLK_P")]
        if cell != "scl_dlatch":
            out.append(Entry(lib_name, cell, "mpw_low", "CLK_P"))
        out += [Entry(lib_name, cell, k, p) for p in ("D_P", "CLK_P") for k in CAP_KINDS]
        out.append(Entry(lib_name, cell, "leakage"))
    if corner:  # leakage of scl2cmos (its states differ) and scl_dff only
        out = [e for e in out if not (e.kind == "leakage" and e.cell == "scl_and3")]
    return out


# --------------------------------------------------------------------------
# reading a file
# --------------------------------------------------------------------------
_LIBNAME = re.compile(r"^stscl(?:_(\d+)na)?__(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$")


@dataclass
class LibFile:
    path: Path
    lib: libparse.Group
    name: str
    corner: str
    vdd: float
    temp: float
    iref: float

    def cell(self, name: str) -> libparse.Group:
        try:
            return self.lib.one("cell", name)
        except KeyError:
            raise BenchError(f"{self.path}: no cell {name}") from None


def read_lib(path: Path) -> LibFile:
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such Liberty file")
    text = path.read_text()
    body = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    if body.count("{") != body.count("}") or not body.rstrip().endswith("}"):
        raise BenchError(f"{path}: not a whole Liberty file ({body.count('{')} '{{' against {body.count('}')} '}}')")
    try:
        lib = libparse.parse(text)
    except (ValueError, IndexError, KeyError) as e:
        raise BenchError(f"{path}: not a Liberty file this bench can read ({e})") from None
    name = lib.args[0] if lib.args else ""
    m = _LIBNAME.match(name)
    if not m:
        raise BenchError(f"{path}: library name {name!r} does not give process, temperature and supply")
    head = text.split("library (", 1)[0]
    mi = re.search(r"IREF\s*=\s*([\d.]+)\s*nA", head)
    if not mi:
        raise BenchError(f"{path}: the header states no IREF")
    try:
        vdd, temp = float(lib.attrs["nom_voltage"]), float(lib.attrs["nom_temperature"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no nom_voltage / nom_temperature") from None
    iref = float(mi.group(1)) * 1e-9
    if m.group(1) and abs(iref - int(m.group(1)) * 1e-9) > 1e-12:
        raise BenchError(f"{path}: header IREF {iref * 1e9:g} nA and library name {name} disagree")
    t_name = (-1 if m.group(3) else 1) * int(m.group(4))
    v_name = int(m.group(5)) + int(m.group(6)) / 100
    if abs(t_name - temp) > 1e-6 or abs(v_name - vdd) > 1e-6:
        raise BenchError(f"{path}: library name {name} and nom_temperature {temp:g} / nom_voltage {vdd:g} disagree")
    return LibFile(path, lib, name, m.group(2), vdd, temp, iref)


_WIN = {
    "comb": r"combinational cells ([\d.e+]+) us \(SFB cells ([\d.e+]+) us; ([^)]*)\);",
    "seq": r"latches and flip-flops: clock-to-Q ([\d.e+]+) us, pin capacitance ([\d.e+]+) us,",
    "verify": r"constraint verification ([\d.e+]+) us; longer where a copy had not settled: (.*?)\.\s+The internal",
    "tails": r"to 5 delays \+ ([\d.e+]+) us after its\s+end \(latches and flip-flops: ([\d.e+]+) us after it\)",
}


def windows(lf: LibFile) -> dict:
    """The settling windows the file's header states (s): each table's definition holds them."""
    head = " ".join(lf.path.read_text().split("library (", 1)[0].replace("*", " ").split())
    m = {k: re.search(v, head) for k, v in _WIN.items()}
    lost = [k for k, v in m.items() if not v]
    if lost:
        raise BenchError(f"{lf.path}: the header states no settling windows ({', '.join(lost)})")
    us = 1e-6
    out = {"comb": float(m["comb"].group(1)) * us, "sfb": float(m["comb"].group(2)) * us, "cells": {},
           "c2q": float(m["seq"].group(1)) * us, "cap": float(m["seq"].group(2)) * us,
           "verify": float(m["verify"].group(1)) * us, "tail_comb": float(m["tails"].group(1)) * us,
           "tail_seq": float(m["tails"].group(2)) * us, "longer": {}}
    for part in m["comb"].group(3).split(","):
        w = part.split()
        if len(w) != 3 or w[2] != "us":
            raise BenchError(f"{lf.path}: unreadable window {part.strip()!r}")
        out["cells"][w[0]] = float(w[1]) * us
    extra = m["verify"].group(2).strip()
    for part in ([] if extra == "none" else extra.split(",")):
        w = part.split()
        if len(w) == 4 and w[3] == "us":  # cell input N us
            out["longer"][(w[0], w[1])] = float(w[2]) * us
        elif len(w) == 6 and w[1] == "clock-to-Q" and w[3] == "ns" and w[5] == "us":  # cell clock-to-Q S ns N us
            out["longer"][(w[0], float(w[2]))] = float(w[4]) * us
        else:
            raise BenchError(f"{lf.path}: unreadable window {part.strip()!r}")
    return out


def _float(g: libparse.Group, attr: str, where: str) -> float:
    try:
        return float(g.attrs[attr])
    except (KeyError, ValueError):
        raise BenchError(f"{where}: no number {attr}") from None


def _timing(lf: LibFile, cell: str, pin: str, related: str, ttype: str | None = None) -> libparse.Group:
    p = lf.cell(cell).find("pin", pin)
    if len(p) != 1:
        raise BenchError(f"{lf.path}: {cell} has no pin {pin}")
    g = [t for t in p[0].find("timing") if t.attrs.get("related_pin") == related
         and (ttype is None or t.attrs.get("timing_type") == ttype)]
    if len(g) != 1:
        raise BenchError(f"{lf.path}: {cell}/{pin}: {len(g)} timing groups from {related} ({ttype or 'any'})")
    return g[0]


def _grid(tab: libparse.Group, point: tuple, where: str) -> float:
    try:
        i1, i2, v = tab.table()
    except (KeyError, ValueError, IndexError):
        raise BenchError(f"{where}: unreadable table") from None
    a = [k for k, x in enumerate(i1) if abs(x - point[0]) < 1e-9 * max(1.0, x)]
    b = [k for k, x in enumerate(i2) if abs(x - point[1]) < 1e-9 * max(1.0, x)]
    if not a or not b or v.shape != (len(i1), len(i2)):
        raise BenchError(f"{where}: ({point[0]:g}, {point[1]:g}) is no point of the table")
    return float(v[a[0], b[0]])


def table_value(lf: LibFile, e: Entry) -> float:
    """The file's value of entry ``e``."""
    where = f"{lf.path}: {e.label()}"
    c = lf.cell(e.cell)
    if e.kind == "leakage":
        if not e.when:
            return _float(c, "cell_leakage_power", where)
        g = [x for x in c.find("leakage_power") if x.attrs.get("when") == e.when]
        if len(g) != 1:
            raise BenchError(f"{where}: {len(g)} leakage_power groups")
        return _float(g[0], "value", where)
    if e.kind in CAP_KINDS:
        p = c.find("pin", e.pin)
        if len(p) != 1:
            raise BenchError(f"{where}: no pin")
        return _float(p[0], e.kind, where)
    if e.kind.startswith("mpw"):
        p = c.find("pin", e.pin)
        if len(p) != 1:
            raise BenchError(f"{where}: no pin")
        return _float(p[0], f"min_pulse_width_{e.kind[4:]}", where)
    if e.kind in SEQ_CONSTRAINTS:
        kind, edge = e.kind.split("_")
        seq = "ff" if c.find("ff") else "latch"
        g = _timing(lf, e.cell, e.pin, e.related, f"{kind}_{'rising' if seq == 'ff' else 'falling'}")
        s = g.find(f"{edge}_constraint")
        if len(s) != 1:
            raise BenchError(f"{where}: no {edge}_constraint")
        try:
            return float(s[0].attrs["values"][0])
        except (KeyError, ValueError, IndexError):
            raise BenchError(f"{where}: unreadable constraint") from None
    if e.kind.startswith("c2q"):
        g = _timing(lf, e.cell, e.pin, e.related, "rising_edge")
        name = "cell_rise" if e.kind == "c2q_rise" else "cell_fall"
    elif e.related == "CLK_P":
        g = _timing(lf, e.cell, e.pin, e.related, "rising_edge")
        name = e.kind
    elif e.kind.endswith("_power"):
        p = c.find("pin", e.pin)
        ip = [x for x in (p[0].find("internal_power") if len(p) == 1 else []) if x.attrs.get("related_pin") == e.related]
        if len(ip) != 1:
            raise BenchError(f"{where}: {len(ip)} internal_power groups")
        g, name = ip[0], e.kind
    else:
        g, name = _timing(lf, e.cell, e.pin, e.related), e.kind
    t = g.find(name)
    if len(t) != 1:
        raise BenchError(f"{where}: no {name} table")
    return _grid(t[0], e.point, where)


def expand(lf: LibFile, entries: list[Entry]) -> list[Entry]:
    """``when="*"``: one entry per leakage state the file gives the cell."""
    out = []
    for e in entries:
        if e.when == "*":
            ws = [g.attrs.get("when", "") for g in lf.cell(e.cell).find("leakage_power")]
            if not ws or "" in ws:
                raise BenchError(f"{lf.path}: {e.cell}: leakage_power without when states")
            out += [Entry(e.lib, e.cell, "leakage", when=w) for w in ws]
        else:
            out.append(e)
    return out


# --------------------------------------------------------------------------
# counterparts and tolerances
# --------------------------------------------------------------------------
_SWAP = {"cell_rise": "cell_fall", "rise_transition": "fall_transition", "rise_power": "fall_power",
         "rise_capacitance": "fall_capacitance", "c2q_rise": "c2q_fall", "setup_rise": "setup_fall",
         "hold_rise": "hold_fall", "mpw_high": "mpw_low"}
_SWAP.update({v: k for k, v in list(_SWAP.items())})


def counterpart(lf: LibFile, e: Entry) -> Entry | None:
    """The entry a swap would put in e's place: the other edge, sense or level; for a leakage
    state the other state that differs most; None where the cell has none (a latch's low
    pulse width, a cell's one leakage value)."""
    if e.kind == "leakage":
        if not e.when:
            return None
        ws = [g.attrs.get("when") for g in lf.cell(e.cell).find("leakage_power") if g.attrs.get("when") != e.when]
        if not ws:
            return None
        me = table_value(lf, e)
        return max((Entry(e.lib, e.cell, "leakage", when=w) for w in ws),
                   key=lambda o: abs(table_value(lf, o) - me))
    if e.kind not in _SWAP:  # capacitance: the larger of rise and fall, no counterpart of its own
        return None
    o = Entry(e.lib, e.cell, _SWAP[e.kind], e.pin, e.related, e.point, e.when)
    if o.kind.startswith("mpw") and not lf.cell(e.cell).find("ff"):
        return None
    return o


def lib_tscale(lib_name: str) -> float:
    """10 nA / IREF of a library named in the kit's style (``stscl_1na__...``: 10)."""
    m = _LIBNAME.match(lib_name)
    return 10.0 / int(m.group(1)) if m and m.group(1) else 1.0


def tolerance(e: Entry, value: float) -> float:
    """The allowed |bench - table| of an entry whose table value is ``value`` (a constraint: how
    much earlier it must fail, x 10 nA / IREF as every delay)."""
    cls = KIND_CLASS[e.kind]
    if cls == "constraint":
        return CONSTRAINT_STEP_NS * lib_tscale(e.lib)
    rel, floor = TOL[cls]
    return max(rel * abs(value), floor)


def swap_visible(lf: LibFile, e: Entry) -> tuple[bool, str]:
    """Whether e and its counterpart differ by more than twice the tolerance (a swap shows)."""
    o = counterpart(lf, e)
    if o is None:
        return False, "no counterpart"
    a, b = table_value(lf, e), table_value(lf, o)
    tol = tolerance(e, a)
    return abs(a - b) > 2 * tol, f"{e.kind} {a:g} vs {o.kind}{' ' + o.when if o.when else ''} {b:g} (2 x tol {2 * tol:g})"


# --------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------
BIAS, PLAIN_DRV, SFB_DRV = "scl_replica_bias", "scl_buf", "scl_buf_sfb_1"


def pex(cell: str) -> Path:
    p = paths.BUILD / cell / f"{cell}_pex.spice"
    if not p.is_file():
        raise BenchError(f"{cell}: extracted netlist {p} missing (run `make`)")
    return p


def xline(inst: str, cell: str, conn: dict) -> str:
    """An instance of the extracted ``cell``, its ports connected by name."""
    ports = spice.subckt_ports(pex(cell), cell)
    lost = [p for p in ports if p not in conn]
    if lost:
        raise BenchError(f"{cell}: ports {lost} not connected in the bench")
    return f"X{inst} " + " ".join(conn[p] for p in ports) + f" {cell}\n"


def includes(*cells: str) -> str:
    return "".join(f".include {pex(c)}\n" for c in dict.fromkeys(cells))


@dataclass
class Point:
    """What every deck of one file shares: operating point, bias voltages, input levels."""
    lf: LibFile
    vbn: float = 0.0
    vbp: float = 0.0
    levels: dict = field(default_factory=dict)  # "plain"/"sfb" -> (hi, lo)
    memo: dict | None = None  # deck text -> result: a deck run once in a process (check_file's memo)
    win: dict = field(default_factory=dict)  # the header's settling windows (:func:`windows`)

    @property
    def tscale(self) -> float:
        return max(1.0, 10e-9 / self.lf.iref)

    def run(self, body: str, ctl: str, label: str, **kw):
        key = (self.lf.corner, self.lf.temp, body, ctl, tuple(sorted(kw.items())))
        if self.memo is not None and key in self.memo:
            return self.memo[key]
        try:
            r = spice.run(body, ctl, cell=f"libcheck {label}", corner=self.lf.corner, temp=self.lf.temp, **kw)
        except spice.SpiceError as e:
            raise BenchError(f"{self.lf.path}: {label}: {e}") from None
        if self.memo is not None:
            self.memo[key] = r
        return r

    def bias_lines(self) -> str:
        return f"Vvbn vbn 0 DC {self.vbn:.6e}\nVvbp vbp 0 DC {self.vbp:.6e}\n"


def operating_point(lf: LibFile, memo: dict | None = None) -> Point:
    """The bias cell's outputs and both drivers' levels at the file's point (one deck)."""
    vdd = lf.vdd
    pt = Point(lf, memo=memo, win=windows(lf))
    body = includes(BIAS, PLAIN_DRV, SFB_DRV) + f"Vdd vdd 0 DC {vdd}\nIref vdd iref {lf.iref:.6e}\n"
    body += xline("bias", BIAS, {"IREF": "iref", "VBN": "vbn", "VBP": "vbp", "VGND": "0", "VNB": "0", "VPWR": "vdd"})
    body += f"Va ap 0 DC {vdd}\nVb an 0 DC {vdd - 2 * VSW}\n"

    def buf(inst, cell, a, x):
        return xline(inst, cell, {"A_P": a[0], "A_N": a[1], "X_P": x[0], "X_N": x[1], "VBN": "vbn", "VBP": "vbp",
                                  "VGND": "0", "VNB": "0", "VPWR": "vdd"})
    body += buf("pre", PLAIN_DRV, ("ap", "an"), ("bp", "bn"))
    body += buf("dp", PLAIN_DRV, ("bp", "bn"), ("pp", "pn")) + buf("fp", PLAIN_DRV, ("pp", "pn"), ("qp", "qn"))
    body += buf("ds", SFB_DRV, ("bp", "bn"), ("sp", "sn")) + buf("fs", SFB_DRV, ("sp", "sn"), ("tp", "tn"))
    ctl = "op\n" + "".join(f"echo RES {n} $&v({n})\n" for n in ("vbn", "vbp", "pp", "pn", "sp", "sn"))
    r = pt.run(body, ctl, "levels", want=("vbn", "vbp", "pp", "pn", "sp", "sn"))
    pt.vbn, pt.vbp = r["vbn"], r["vbp"]
    pt.levels = {"plain": (r["pp"], r["pn"]), "sfb": (r["sp"], r["sn"])}
    for k, (hi, lo) in pt.levels.items():
        if hi - lo < VSW:
            raise BenchError(f"{lf.path}: the {k} driver swings {1e3 * (hi - lo):.1f} mV < {1e3 * VSW:.0f} mV")
    return pt


# ---- the cell as its Liberty group states it ------------------------------
def _eval(expr: str, env: dict) -> bool:
    """A Liberty function (``& | ^ ! ( )`` and pin names) at the pins' values."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    names = set(re.findall(r"[A-Za-z_]\w*", py)) - {"not", "and", "or"}
    for n in names:
        if n not in env:
            raise BenchError(f"function {expr!r}: no value for {n}")
    return bool(eval(py, {"__builtins__": {}}, {n: bool(env[n]) for n in names}))


@dataclass
class CellView:
    name: str
    inputs: list  # logic inputs: pair names ("A") or a CMOS pin
    diff_in: bool
    out: str  # "X" pair / single-ended
    diff_out: bool
    function: str  # of the P rail (or X) on the P-rail / CMOS inputs
    sfb: bool
    seq: str = ""  # "ff" / "latch"
    clock: str = ""
    next_state: str = ""


def cell_view(lf: LibFile, name: str) -> CellView:
    c = lf.cell(name)
    pins = {p.args[0]: p for p in c.find("pin")}
    ins = [p for p, g in pins.items() if g.attrs.get("direction") == "input" and p not in ("VBN", "VBP")]
    outs = [p for p, g in pins.items() if g.attrs.get("direction") == "output"]
    diff_in = all(p.endswith(("_P", "_N")) for p in ins)
    inputs = sorted({p[:-2] for p in ins}) if diff_in else sorted(ins)
    diff_out = all(p.endswith(("_P", "_N")) for p in outs)
    out = sorted({p[:-2] for p in outs})[0] if diff_out else outs[0]
    fp = pins[f"{out}_P" if diff_out else out].attrs.get("function", "")
    sfb = c.attrs.get("user_function_class", "").endswith("_sfb") or "_sfb_" in name
    cv = CellView(name, inputs, diff_in, out, diff_out, fp, sfb)
    ff, la = c.find("ff"), c.find("latch")
    if ff or la:
        g = (ff or la)[0]
        cv.seq = "ff" if ff else "latch"
        cv.clock = (g.attrs.get("clocked_on") or g.attrs.get("enable", "")).removesuffix("_P")
        cv.next_state = g.attrs.get("next_state") or g.attrs.get("data_in", "")
    return cv


def _f(cv: CellView, bits: dict) -> bool:
    env = {}
    for i, b in bits.items():
        env.update({f"{i}_P": b, f"{i}_N": not b} if cv.diff_in else {i: b})
    return _eval(cv.function if not cv.seq else cv.next_state, env)


def sensitising(cv: CellView, i: str) -> list[dict]:
    others = [j for j in cv.inputs if j != i]
    out = []
    for k in range(2 ** len(others)):
        side = {j: (k >> n) & 1 for n, j in enumerate(others)}
        if _f(cv, {**side, i: 0}) != _f(cv, {**side, i: 1}):
            out.append(side)
    if not out:
        raise BenchError(f"{cv.name}: input {i} never sets the output")
    return out


def _when_bits(cv: CellView, when: str) -> dict:
    """A ``when`` state (on the P rails) as {input: 0/1}."""
    bits = {}
    for term in when.split("&"):
        term = term.strip()
        neg = term.startswith("!")
        pin = term.lstrip("!")
        base = pin[:-2] if cv.diff_in else pin
        if base not in cv.inputs or (cv.diff_in and not pin.endswith("_P")):
            raise BenchError(f"{cv.name}: when {when!r}: unknown pin {pin}")
        bits[base] = 0 if neg else 1
    if set(bits) != set(cv.inputs):
        raise BenchError(f"{cv.name}: when {when!r} does not give every input")
    return bits


# ---- combinational decks -----------------------------------------------------
def _levels(pt: Point, cv: CellView) -> tuple[float, float]:
    return pt.levels["sfb" if cv.sfb else "plain"] if cv.diff_in else (pt.lf.vdd, 0.0)


def _inputs(pt: Point, cv: CellView, k: int, bits: dict, moving: str | None, frac: str) -> tuple[str, dict]:
    """Sources of copy k's inputs: held pins at their state's level, the ``moving`` one on the
    fraction node ``frac`` (0 = low, 1 = high) through a series source (its current: the pin's)."""
    hi, lo = _levels(pt, cv)
    body, conn = "", {}
    for j in cv.inputs:
        rails = (("P", lo, hi), ("N", hi, lo)) if cv.diff_in else ((None, lo, hi),)
        for r, v0, v1 in rails:
            net = f"{j.lower()}{(r or '').lower()}{k}"
            conn[_rel(j, r)] = net
            if j == moving:
                body += f"Vo{net} {net}o 0 DC {v0:.6e}\nE{net} {net} {net}o {frac} 0 {v1 - v0:.6e}\n"
            else:
                body += f"V{net} {net} 0 DC {v1 if bits[j] else v0:.6e}\n"
    return body, conn


def _dut(pt: Point, cv: CellView, k: int, conn: dict, load: float) -> str:
    outs = [f"{cv.out}_P", f"{cv.out}_N"] if cv.diff_out else [cv.out]
    body = f"Vdd{k} vdd{k} 0 DC {pt.lf.vdd}\n"
    for o in outs:
        body += f"C{o}{k} {o.lower()}{k} 0 {load * 1e-12:.6e}\n"
        conn[o] = f"{o.lower()}{k}"
    conn.update({"VBN": "vbn", "VBP": "vbp", "VGND": "0", "VNB": "0", "VPWR": f"vdd{k}"})
    return body + xline(f"d{k}", cv.name, conn)


def static_currents(pt: Point, cv: CellView, states: list[dict]) -> list[float]:
    """Supply current (A) of the cell in each input state (one operating point)."""
    body = includes(BIAS, cv.name) + pt.bias_lines()
    for k, st in enumerate(states):
        src, conn = _inputs(pt, cv, k, st, None, "")
        body += src + _dut(pt, cv, k, conn, 0.0)
    ctl = "op\n" + "".join(f"echo RES i{k} $&i(vdd{k})\n" for k in range(len(states)))
    r = pt.run(body, ctl, f"{cv.name} static", want=tuple(f"i{k}" for k in range(len(states))))
    return [-r[f"i{k}"] for k in range(len(states))]


def quasi_static(pt: Point, cv: CellView, i: str, sides: list[dict]) -> tuple[np.ndarray, np.ndarray]:
    """Supply current of each sensitising state's copy vs the moving input's fraction (0..1)."""
    body = includes(BIAS, cv.name) + pt.bias_lines() + "Vfr fr 0 DC 0\n"
    for k, st in enumerate(sides):
        src, conn = _inputs(pt, cv, k, st, i, "fr")
        body += src + _dut(pt, cv, k, conn, 0.0)
    ctl = "dc Vfr 0 1 0.025\nwrdata qs.txt " + " ".join(f"i(vdd{k})" for k in range(len(sides))) + "\n"
    r = pt.run(body, ctl, f"{cv.name} {i} quasi-static", files=("qs.txt",))
    a = r.data["qs.txt"]
    return a[:, 0], -a[:, 1::2]


def _cross(t, y, level, t_from, rising):
    m = t >= t_from
    tt, yy = t[m], y[m] - level
    k = np.nonzero((yy[:-1] < 0) & (yy[1:] >= 0))[0] if rising else np.nonzero((yy[:-1] > 0) & (yy[1:] <= 0))[0]
    if not len(k):
        return None
    j = k[0]
    return float(tt[j] - yy[j] * (tt[j + 1] - tt[j]) / (yy[j + 1] - yy[j]))


def _at(t, y, x):
    return float(y[max(0, np.searchsorted(t, x) - 1)])


def comb_measure(pt: Point, cv: CellView, i: str, points: list[tuple]) -> list[dict]:
    """Input i rises (from DC), falls and rises again, a settling window apart, in every
    sensitising state at every (slew, load): per copy the events of its first two edges
    (delay, transition, output edge, input charges per rail) and the closed cycle's energy."""
    sides = sensitising(cv, i)
    vdd = pt.lf.vdd
    settle = pt.win["longer"].get((cv.name, i), pt.win["cells"].get(cv.name, pt.win["sfb" if cv.sfb else "comb"]))
    qs = quasi_static(pt, cv, i, sides) if cv.diff_in else None
    out = []
    for slew, load in points:
        ramp = slew * 1e-9 / 0.6
        seg = ramp + settle
        t0 = 1e-6
        t1, t2, t3 = t0 + seg, t0 + 2 * seg, t0 + 3 * seg
        body = includes(BIAS, cv.name) + pt.bias_lines()
        body += (f"Vfr fr 0 PWL(0 0 {t0:.6e} 0 {t0 + ramp:.6e} 1 {t1:.6e} 1 {t1 + ramp:.6e} 0 {t2:.6e} 0 "
                 f"{t2 + ramp:.6e} 1)\n")
        probes = []
        for k, st in enumerate(sides):
            src, conn = _inputs(pt, cv, k, st, i, "fr")
            body += src + _dut(pt, cv, k, conn, load)
            o = f"v({cv.out.lower()}_p{k})-v({cv.out.lower()}_n{k})" if cv.diff_out else f"v({cv.out.lower()}{k})"
            ins = ([f"i(vo{i.lower()}p{k})", f"i(vo{i.lower()}n{k})"] if cv.diff_in else [f"i(vo{i.lower()}{k})"] * 2)
            probes.append([o, f"i(vdd{k})"] + ins)
        step = min(STEP_S * pt.tscale, ramp / STEPS_PER_RAMP)
        ctl = f"tran {step:.3e} {t3:.6e} 0 {step:.3e}\n"
        ctl += "".join(f"wrdata w{k}.txt " + " ".join(p) + "\n" for k, p in enumerate(probes))
        label = f"{cv.name} {i} {slew:g} ns {load:g} pF"
        files = tuple(f"w{k}.txt" for k in range(len(sides)))
        if not cv.diff_in:  # a CMOS input: its inverter switches in ns, FINE_STEP_S through each ramp
            body += _breakpoints([t0 + ramp / 2, t1 + ramp / 2, t2 + ramp / 2], ramp / 2 + CMOS_IN_WINDOW_S, t3,
                                 CMOS_IN_STEP_S)
        r = pt.run(body, ctl, label, files=files)
        if not cv.diff_out:  # a CMOS output's ns edges: again, FINE_STEP_S around each crossing
            cross = []
            for k in range(len(sides)):
                a = r.data[f"w{k}.txt"]
                for ta, up in ((t0, True), (t1, False), (t2, True)):
                    x = _cross(a[:, 0], a[:, 1], vdd / 2, ta, up)
                    if x is None:
                        raise BenchError(f"{pt.lf.path}: {label}: X does not switch")
                    cross.append(x)
            r = pt.run(body + _breakpoints(cross, 4 * step + 300e-9, t3), ctl, label, files=files)
        for k, st in enumerate(sides):
            a = r.data[f"w{k}.txt"]
            t, y, idd, ip, inn = a[:, 0], a[:, 1], -a[:, 3], a[:, 5], a[:, 7]
            mid = 0.0 if cv.diff_out else vdd / 2
            evs = []
            for edge, ta, tb in (("rise", t0, t1), ("fall", t1, t2), ("rise", t2, t3)):
                before, after = _at(t, y, ta), _at(t, y, tb - 1e-9)
                if cv.diff_out and min(abs(before), abs(after)) < VSW:
                    raise BenchError(f"{pt.lf.path}: {cv.name} {i} {edge} {st}: output settles at "
                                     f"{1e3 * min(abs(before), abs(after)):.1f} mV")
                up = after > before
                tin = ta + ramp / 2
                tout = _cross(t, y, mid, ta, up)
                t20 = _cross(t, y, before + 0.2 * (after - before), ta, up)
                t80 = _cross(t, y, before + 0.8 * (after - before), ta, up)
                if None in (tout, t20, t80) or tout > tb:
                    raise BenchError(f"{pt.lf.path}: {cv.name} {i} {edge} {st} ({slew:g} ns, {load:g} pF): "
                                     f"the output does not switch")
                w = (t >= ta) & (t <= ta + ramp + 5 * (tout - tin) + pt.win["tail_comb"])
                evs.append({"in": edge, "out": "rise" if up else "fall", "delay": tout - tin, "trans": t80 - t20,
                            "tout": tout, "q_p": abs(float(np.trapezoid(ip[w], t[w]))),
                            "q_n": abs(float(np.trapezoid(inn[w], t[w])))})
            # the closed cycle t1..t3 beyond the baseline, half to each edge, shared by the rails
            m = t >= t1
            if qs is not None:
                frac = np.interp(t, [0, t0, t0 + ramp, t1, t1 + ramp, t2, t2 + ramp, t3], [0, 0, 1, 1, 0, 0, 1, 1])
                base = np.interp(frac, qs[0], qs[1][:, k])
            else:  # CMOS input: the settled states' currents (each window's end), switched at the output crossings
                hi_i, lo_i = _at(t, idd, t1 - 1e-9), _at(t, idd, t2 - 1e-9)
                base = np.where((t >= evs[1]["tout"]) & (t < evs[2]["tout"]), lo_i, hi_i)
            e = float(np.trapezoid((idd - base)[m], t[m])) * vdd / 2
            if not cv.diff_out:
                e -= load * 1e-12 * vdd ** 2 / 2
            e /= 2 if cv.diff_out else 1
            for ev in evs[:2]:
                out.append({**ev, "slew": slew, "load": load, "side": st, "energy": e})
    return out


def _breakpoints(centres: list[float], half: float, tstop: float, step: float = FINE_STEP_S) -> str:
    """A source of no load whose PWL corners (simulator breakpoints) lie every ``step``
    within ``half`` of each centre: no step there is longer."""
    pts = [0.0]
    for c in sorted(centres):
        x = max(c - half, pts[-1] + step)
        while x < min(c + half, tstop):
            pts.append(x)
            x += step
    pts.append(max(tstop, pts[-1] + 1e-9))
    rows = [" ".join(f"{x:.7e} 0" for x in pts[k:k + 8]) for k in range(0, len(pts), 8)]
    return "Vbrk brk 0 PWL(\n+ " + "\n+ ".join(rows) + ")\nRbrk brk 0 1e9\n"


# ---- sequential decks ---------------------------------------------------------
class Wave:
    """One input pair's logic events: (time the ramp starts, value 0..1 at its end, ramp s)."""

    def __init__(self, v0: float):
        self.v0, self.ev = v0, []

    def move(self, t: float, v: float, ramp: float):
        self.ev.append((t, v, ramp))

    def pwl(self, lo: float, hi: float) -> str:
        pts, v = [(0.0, self.v0)], self.v0
        for t, nv, tr in sorted(self.ev):
            if t < pts[-1][0] - 1e-15:
                raise BenchError(f"overlapping events at {t:.4e} s")
            if t > pts[-1][0] + 1e-15:  # a ramp right after another: one corner
                pts.append((t, v))
            pts.append((t + tr, nv))
            v = nv
        return "PWL(" + " ".join(f"{t:.7e} {lo + x * (hi - lo):.6e}" for t, x in pts) + ")"


def _ramp(ns: float) -> float:
    return ns * 1e-9 / 0.6


@dataclass
class SeqCopy:
    waves: dict
    load: float
    tstop: float
    check: dict  # what to measure


def _pulse(w: Wave, tc: float, width: float, to: float, ramp: float):
    """A pulse toward ``to`` crossing mid-level at tc and back at tc + width (a triangle of the
    same slopes when narrower than the ramp)."""
    back = 1 - to
    if width >= ramp:
        w.move(tc - ramp / 2, to, ramp)
        w.move(tc + width - ramp / 2, back, ramp)
    else:
        peak = back + (to - back) * (0.5 + width / (2 * ramp))
        half = (ramp + width) / 2
        w.move(tc - ramp / 2, peak, half)
        w.move(tc - ramp / 2 + half, back, half)


def seq_copies(cv: CellView, entries: list[Entry], values: dict, win: dict) -> list[SeqCopy]:
    """The copies of one latch / flip-flop deck: clock-to-Q (and a latch's D-to-Q) at each
    point, each constraint at its written value and CONSTRAINT_STEP_NS earlier, the pin
    capacitances (each pair up and back, clock low)."""
    ck, latch = cv.clock, cv.seq == "latch"
    data = [j for j in cv.inputs if j != ck]
    hold0 = {j: 0 for j in data}  # other data inputs (a reset) inactive: D alone sets Q
    tr = _ramp(REF_SLEW_NS)
    out = []

    def base(d0: int, clk0: int) -> dict:
        return {**{j: Wave(hold0[j]) for j in data}, "D": Wave(d0), ck: Wave(clk0)}

    pts = sorted({e.point for e in entries if e.point} | {(REF_SLEW_NS, REF_LOAD_PF)})
    for slew, load in pts:  # clock-to-Q: Q falls then rises; a latch then follows D down and up
        settle = win["longer"].get((cv.name, slew), win["c2q"])
        w = base(0, 0)
        t = 1e-6
        evs = []
        for d in (0, 1, 0, 1):
            w["D"].move(t, d, tr)
            t += tr + settle
            w[ck].move(t, 1, _ramp(slew))
            # (arc, reference crossing, new Q, the end of the window it settles in)
            evs.append(("c2q", t + _ramp(slew) / 2, bool(d), t + _ramp(slew) + settle))
            t += _ramp(slew) + settle
            w[ck].move(t, 0, _ramp(slew))
            t += _ramp(slew) + settle
        evs = evs[2:]  # the first two set a known state
        if latch and (slew, load) == (REF_SLEW_NS, REF_LOAD_PF):
            w[ck].move(t, 1, tr)
            t += tr + settle
            for d in (0, 1):
                w["D"].move(t, d, tr)
                evs.append(("d2q", t + tr / 2, bool(d), t + tr + settle))
                t += tr + settle
        out.append(SeqCopy(w, load, t, {"kind": "c2q", "slew": slew, "events": evs}))
    settle = win["verify"]
    for e in entries:
        if KIND_CLASS[e.kind] != "constraint":
            continue
        v = values[e] * 1e-9
        for x, expect in ((v, True), (v - tolerance(e, values[e]) * 1e-9, False)):
            edge = e.kind.endswith("rise")
            t = 1e-6
            if e.kind.startswith("setup"):  # Q = f(1 - edge); D -> edge x before the (closing) edge
                w = base(1 - edge, 1 if latch else 0)
                if not latch:
                    w[ck].move(t, 1, tr)
                    w[ck].move(t + tr + settle, 0, tr)
                    t += 2 * (tr + settle)
                else:
                    t += settle
                t += max(x, 0) + tr
                tc = t + tr / 2
                w["D"].move(tc - x - tr / 2, edge, tr)
                w[ck].move(tc - tr / 2, 0 if latch else 1, tr)
                chk = {"t_ref": tc - x if latch else tc, "new": edge, "ref": ("d2q" if latch else "c2q", edge)}
            elif e.kind.startswith("hold"):  # Q = f(1 - edge) captured; D -> edge x after the edge
                w = base(edge, 1 if latch else 0)
                if latch:
                    w[ck].move(t + settle, 0, tr)  # closes holding f(edge)
                    t += settle + tr + settle
                else:
                    w[ck].move(t, 1, tr)
                    w[ck].move(t + tr + settle, 0, tr)
                    t += 2 * (tr + settle)
                w["D"].move(t, 1 - edge, tr)
                t += tr + settle
                if latch:
                    w[ck].move(t, 1, tr)
                    t += tr + settle
                t += max(-x, 0) + tr
                tc = t + tr / 2
                w[ck].move(tc - tr / 2, 0 if latch else 1, tr)
                w["D"].move(tc + x - tr / 2, edge, tr)
                chk = {"t_ref": tc, "new": 1 - edge, "ref": None if latch else ("c2q", 1 - edge), "keep": latch}
            elif e.kind == "mpw_high":  # D moved; one clock pulse x wide takes it
                w = base(0, 1 if latch else 0)
                if latch:
                    w[ck].move(t + settle, 0, tr)
                    t += settle + tr + settle
                else:
                    w[ck].move(t, 1, tr)
                    w[ck].move(t + tr + settle, 0, tr)
                    t += 2 * (tr + settle)
                w["D"].move(t, 1, tr)
                t += tr + settle
                tc = t + tr / 2
                _pulse(w[ck], tc, x, 1, tr)
                chk = {"t_ref": tc, "new": 1, "ref": None}
            else:  # mpw_low: clock high, D moves, the clock low for x, then its rising edge
                w = base(0, 0)
                w[ck].move(t, 1, tr)
                w[ck].move(t + tr + settle, 0, tr)
                t += 2 * (tr + settle)
                w[ck].move(t, 1, tr)
                t += tr + settle
                w["D"].move(t, 1, tr)
                t += tr + settle
                tc = t + tr / 2
                _pulse(w[ck], tc, x, 0, tr)
                chk = {"t_ref": tc + x, "new": 1, "ref": ("c2q", 1)}
            t_end = max(tc, tc + x) + tr + settle
            out.append(SeqCopy(w, REF_LOAD_PF, t_end, {"kind": "constraint", "entry": e, "x": x, "expect": expect, **chk}))
    settle = win["cap"]
    for pin in sorted({e.pin[:-2] for e in entries if e.kind in CAP_KINDS}):  # pin capacitance
        w = base(1, 1 if latch else 0)  # Q = f(D = 1), the clock low: taken at an edge, or a latch closed on it
        t = 1e-6
        if not latch:
            w[ck].move(t, 1, tr)
        w[ck].move(t + (0 if latch else tr + settle), 0, tr)
        t += (1 if latch else 2) * (tr + settle)
        v0 = w[pin].ev[-1][1] if w[pin].ev else w[pin].v0
        moves = []
        for v in (1 - v0, v0):
            w[pin].move(t, v, tr)
            moves.append((t, v))
            t += tr + settle
        out.append(SeqCopy(w, REF_LOAD_PF, t, {"kind": "cap", "pin": pin, "moves": moves}))
    return out


def seq_measure(pt: Point, cv: CellView, entries: list[Entry], values: dict) -> dict:
    """Run one deck of :func:`seq_copies`; returns the measured clock-to-Q / D-to-Q events,
    constraint verdicts, capacitances and the mean held current."""
    hi, lo = pt.levels["plain"]
    copies = seq_copies(cv, entries, values, pt.win)
    # one deck per clock-to-Q point (their lengths differ 4x), one for the constraints and capacitances
    groups = [[cp] for cp in copies if cp.check["kind"] == "c2q"] + [[cp for cp in copies if cp.check["kind"] != "c2q"]]
    res = {"arcs": [], "constraints": [], "caps": {}, "held": []}
    for g in groups:
        _seq_deck(pt, cv, g, res)
    return _seq_verdicts(res)


def _seq_deck(pt: Point, cv: CellView, copies: list[SeqCopy], res: dict) -> None:
    hi, lo = pt.levels["plain"]
    body = includes(BIAS, cv.name) + pt.bias_lines()
    probes = []
    for k, cp in enumerate(copies):
        conn = {}
        for j, w in cp.waves.items():
            for r, (a, b) in (("P", (lo, hi)), ("N", (hi, lo))):
                net = f"{j.lower()}{r.lower()}{k}"
                body += f"V{net} {net} 0 {w.pwl(a, b)}\n"
                conn[f"{j}_{r}"] = net
        body += f"Vdd{k} vdd{k} 0 DC {pt.lf.vdd}\n"
        for r in "PN":
            body += f"Cq{r}{k} q{r.lower()}{k} 0 {cp.load * 1e-12:.6e}\n"
            conn[f"{cv.out}_{r}"] = f"q{r.lower()}{k}"
        conn.update({"VBN": "vbn", "VBP": "vbp", "VGND": "0", "VNB": "0", "VPWR": f"vdd{k}"})
        body += xline(f"d{k}", cv.name, conn)
        pr = [f"v(qp{k})-v(qn{k})", f"i(vdd{k})"]
        if cp.check["kind"] == "cap":
            p = cp.check["pin"].lower()
            pr += [f"i(v{p}p{k})", f"i(v{p}n{k})"]
        probes.append(pr)
    tstop = max(cp.tstop for cp in copies)
    step = SEQ_STEP_S * pt.tscale
    ctl = f"tran {step:.3e} {tstop:.6e} 0 {step:.3e}\n"
    ctl += "".join(f"wrdata w{k}.txt " + " ".join(p) + "\n" for k, p in enumerate(probes))
    kinds = sorted({cp.check["kind"] for cp in copies})
    # KLU: these decks hold tens of copies (3-4x faster); the small combinational decks keep ngspice's
    # default solver, whose operating point converges where KLU's gmin stepping failed (scl2cmos, tt 1 nA)
    r = pt.run(body, ctl, f"{cv.name} {'+'.join(kinds)}", files=tuple(f"w{k}.txt" for k in range(len(copies))), klu=True)
    dv = hi - lo
    for k, cp in enumerate(copies):
        a = r.data[f"w{k}.txt"]
        t, q, idd = a[:, 0], a[:, 1], -a[:, 3]
        ch = cp.check
        if ch["kind"] == "c2q":
            for arc, tref, new, t_to in ch["events"]:
                t_from = tref - _ramp(max(ch["slew"], REF_SLEW_NS)) / 2
                before = _at(t, q, t_from - 1e-8)
                after = _at(t, q, t_to - 1e-8)
                if min(abs(before), abs(after)) < VSW or (after > 0) != new:
                    raise BenchError(f"{pt.lf.path}: {cv.name} {arc} ({ch['slew']:g} ns, {cp.load:g} pF): Q settles "
                                     f"at {1e3 * before:.0f} / {1e3 * after:.0f} mV")
                tq = _cross(t, q, 0.0, t_from, new)
                t20 = _cross(t, q, before + 0.2 * (after - before), t_from, new)
                t80 = _cross(t, q, before + 0.8 * (after - before), t_from, new)
                if None in (tq, t20, t80):
                    raise BenchError(f"{pt.lf.path}: {cv.name} {arc} ({ch['slew']:g} ns): Q does not switch")
                res["arcs"].append({"arc": arc, "edge": "rise" if new else "fall", "slew": ch["slew"], "load": cp.load,
                                    "delay": tq - tref, "trans": t80 - t20})
                res["held"].append(_at(t, idd, t_from - 1e-8))
        elif ch["kind"] == "cap":
            got = {}
            for t0, v in ch["moves"]:
                m = (t >= t0) & (t <= t0 + _ramp(REF_SLEW_NS) + pt.win["tail_seq"])
                for col, rr in ((5, "P"), (7, "N")):
                    qc = abs(float(np.trapezoid(a[:, col][m], t[m])))
                    up = bool(v) == (rr == "P")
                    got[(rr, "rise" if up else "fall")] = qc / dv * 1e12
            res["caps"][ch["pin"]] = got
        else:
            res["constraints"].append((ch, t, q))


def _seq_verdicts(res: dict) -> dict:
    # constraint verdicts: each against its far reference (the clock-to-Q copy at the reference point)
    ref = {(x["arc"], x["edge"]): x["delay"] for x in res["arcs"] if x["slew"] == REF_SLEW_NS and x["load"] == REF_LOAD_PF}
    verdicts = []
    for ch, t, q in res["constraints"]:
        final = _at(t, q, float(t[-1]) - 1e-8)
        ok = (final > 0) == bool(ch["new"]) and abs(final) >= VSW
        why = f"Q ends at {1e3 * final:.0f} mV"
        if ok and ch.get("keep"):
            crossed = _cross(t, q, 0.0, ch["t_ref"], bool(ch["new"]) is False) is not None
            ok = not crossed
            why = "Q crosses after the closing edge" if crossed else "Q keeps its value"
        elif ok and ch["ref"]:
            kind, new = ch["ref"]
            r0 = ref[(kind, "rise" if new else "fall")]
            tq = _cross(t, q, 0.0, ch["t_ref"] - 1e-9, bool(ch["new"]))
            if tq is None:
                ok, why = False, "Q does not cross"
            else:
                d = tq - ch["t_ref"]
                ok = d <= (1 + PUSH_OUT) * r0
                why = f"{kind} {1e9 * d:.1f} ns, {100 * (d / r0 - 1):+.1f} % of {1e9 * r0:.1f} ns"
        verdicts.append({"entry": ch["entry"], "x": ch["x"], "expect": ch["expect"], "ok": ok, "why": why})
    res["verdicts"] = verdicts
    return res


# --------------------------------------------------------------------------
# the bench: measure, compare
# --------------------------------------------------------------------------
@dataclass
class Result:
    entry: Entry
    table: float
    bench: float | None  # None: a constraint (pass/fail at two points)
    ok: bool
    note: str = ""
    swap: str = ""  # "yes" / "-" / "n/a": the entry and its counterpart differ by > 2 x tolerance

    def line(self) -> str:
        if self.bench is None:
            return f"{'ok  ' if self.ok else 'FAIL'} {self.entry.label()}: table {self.table:g}; {self.note}"
        dev = (self.table / self.bench - 1) * 100 if self.bench else float("inf")
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.entry.label()}: table {self.table:g}, bench {self.bench:.5g} "
                f"({dev:+.2f} %, tol {tolerance(self.entry, self.bench):.3g}){' ' + self.note if self.note else ''}")


def _comb_results(pt: Point, cv: CellView, entries: list[Entry], values: dict) -> list[Result]:
    out = []
    timing = [e for e in entries if e.kind in TABLE_KINDS or e.kind in CAP_KINDS]
    leak = [e for e in entries if e.kind == "leakage"]
    if leak:
        states = [_when_bits(cv, e.when) for e in leak]
        cur = static_currents(pt, cv, states)
        for e, i in zip(leak, cur):
            b = i * pt.lf.vdd * 1e9
            out.append(Result(e, values[e], b, agrees(e, values[e], b)))
    by_input: dict = {}
    for e in timing:
        rel = e.related if e.kind in TABLE_KINDS else e.pin
        i = rel[:-2] if cv.diff_in else rel
        pts = by_input.setdefault(i, set())
        if e.kind in TABLE_KINDS:
            pts.add(e.point)
        else:
            pts.add(((REF_SLEW_NS if cv.diff_in else CMOS_REF_SLEW_NS), REF_LOAD_PF))
    evs = {i: comb_measure(pt, cv, i, sorted(p)) for i, p in by_input.items()}
    for e in timing:
        rel = e.related if e.kind in TABLE_KINDS else e.pin
        i = rel[:-2] if cv.diff_in else rel
        neg_in = cv.diff_in and rel.endswith("_N")
        if e.kind in CAP_KINDS:
            pt0 = ((REF_SLEW_NS if cv.diff_in else CMOS_REF_SLEW_NS), REF_LOAD_PF)
            ev = [x for x in evs[i] if (x["slew"], x["load"]) == pt0]
            rail = "n" if neg_in else "p"
            dv = (_levels(pt, cv)[0] - _levels(pt, cv)[1])

            def cap(rising):  # this pin rises when its pair rises (P) or falls (N)
                return worst(x[f"q_{rail}"] for x in ev if (x["in"] == "rise") == (rising != neg_in)) / dv * 1e12
            b = worst([cap(True), cap(False)]) if e.kind == "capacitance" else cap(e.kind == "rise_capacitance")
        else:
            neg_out = e.pin.endswith("_N")
            ev = [x for x in evs[i] if (x["slew"], x["load"]) == e.point]
            # an _N pin's edge is its pair's opposite
            want = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise", "fall_transition": "fall",
                    "rise_power": "rise", "fall_power": "fall"}[e.kind]
            if neg_out:
                want = "fall" if want == "rise" else "rise"
            sel = [x for x in ev if x["out"] == want]
            if neg_in != neg_out:  # an arc between a P and an N rail: never written
                raise BenchError(f"{e.label()}: arcs join rails of one kind")
            if not sel:
                raise BenchError(f"{pt.lf.path}: {e.label()}: no {want} output event simulated")
            key = {"cell": "delay", "transition": "trans", "power": "energy"}[
                "cell" if e.kind.startswith("cell") else e.kind.split("_")[1]]
            scale = 1e12 if key == "energy" else 1e9
            b = worst(x[key] for x in sel) * scale
        out.append(Result(e, values[e], b, agrees(e, values[e], b)))
    return out


def _seq_results(pt: Point, cv: CellView, entries: list[Entry], values: dict) -> list[Result]:
    r = seq_measure(pt, cv, entries, values)
    out = []
    for e in entries:
        if e.kind in ("c2q_rise", "c2q_fall", "rise_transition", "fall_transition"):
            edge = "rise" if "rise" in e.kind else "fall"
            key = "delay" if e.kind.startswith("c2q") else "trans"
            sel = [x for x in r["arcs"] if x["arc"] == "c2q" and x["edge"] == edge and (x["slew"], x["load"]) == e.point]
            if not sel:
                raise BenchError(f"{pt.lf.path}: {e.label()}: not simulated")
            b = worst(x[key] for x in sel) * 1e9
            out.append(Result(e, values[e], b, agrees(e, values[e], b)))
        elif e.kind in CAP_KINDS:
            got = r["caps"][e.pin[:-2]]
            b = (worst([got[(e.pin[-1], "rise")], got[(e.pin[-1], "fall")]]) if e.kind == "capacitance"
                 else got[(e.pin[-1], "rise" if e.kind == "rise_capacitance" else "fall")])
            out.append(Result(e, values[e], b, agrees(e, values[e], b)))
        elif e.kind == "leakage":
            b = float(np.mean(r["held"])) * pt.lf.vdd * 1e9
            out.append(Result(e, values[e], b, agrees(e, values[e], b)))
        else:
            vs = [v for v in r["verdicts"] if v["entry"] == e]
            if len(vs) != 2:
                raise BenchError(f"{pt.lf.path}: {e.label()}: {len(vs)} constraint copies")
            ok = all(v["ok"] == v["expect"] for v in vs)
            note = "; ".join(f"at {1e9 * v['x']:.1f} ns {'passes' if v['ok'] else 'fails'} ({v['why']}), must "
                             f"{'pass' if v['expect'] else 'fail'}" for v in vs)
            out.append(Result(e, values[e], None, ok, note))
    return out


def check_file(path: Path, workers: int = 1, only: tuple = (), log=None, memo: dict | None = None) -> list[Result]:
    """Every entry of the fixed list of one file, re-simulated (cells on ``workers`` threads).
    ``memo``: decks already run in this process, by their text (a deck is deterministic: the
    same text gives the same waveforms), e.g. those of the committed file when a damaged copy
    of it is checked."""
    lf = read_lib(path)
    entries = expand(lf, fixed_list(lf.name))
    if only:
        entries = [e for e in entries if e.cell in only]
    values = {e: table_value(lf, e) for e in entries}
    pt = operating_point(lf, memo)
    cells = list(dict.fromkeys(e.cell for e in entries))

    def one(cell):
        t0 = time.time()
        cv = cell_view(lf, cell)
        es = [e for e in entries if e.cell == cell]
        res = _seq_results(pt, cv, es, values) if cv.seq else _comb_results(pt, cv, es, values)
        if log:
            log(f"libcheck {lf.name}: {cell} {sum(r.ok for r in res)} of {len(res)} agree ({time.time() - t0:.0f} s)")
        return res
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        got = list(ex.map(one, cells))
    out = [r for rs in got for r in rs]
    for r in out:
        o = counterpart(lf, r.entry)
        r.swap = "n/a" if o is None else ("yes" if swap_visible(lf, r.entry)[0] else "-")
    return out


def agrees(e: Entry, table: float, bench: float) -> bool:
    """The verdict of one re-simulated value: within :func:`tolerance` of the bench's."""
    return abs(table - bench) <= tolerance(e, bench)


def worst(values) -> float:
    """The worst (largest) of several simulated values: a table holds the worst sensitising
    state, input edge or event (``cell_rise``, internal power, pin capacitance)."""
    vs = list(values)
    if not vs:
        raise BenchError("no value to take the worst of")
    return max(vs)


REPORT = paths.REPORTS / "libcheck.md"


def report(results: dict, run: str) -> str:
    """reports/libcheck.md: every entry of the fixed list with its table and bench values."""
    L = ["# Liberty files against the independent bench", "",
         "Written by `python -m stscl.verify.libcheck --report` (stscl/verify/libcheck.py): the fixed list of",
         "entries of each file re-simulated with the bench's own decks and compared with the file.  Tolerances:",
         ", ".join(f"{k} {100 * r:g} % (at least {f:g})" for k, (r, f) in TOL.items()) +
         f" in the files' units (ns, pJ, nW, pF); a constraint passes at its value and fails {CONSTRAINT_STEP_NS:g} ns x 10 nA / IREF",
         "earlier.  Swap: the entry and its counterpart (the other edge, state or level) differ by more than twice",
         "the tolerance, so a swap of the two shows (`-`: they do not, `n/a`: no counterpart).", "",
         f"Run: {run}", ""]
    for name, rs in results.items():
        n_ok = sum(r.ok for r in rs)
        L += [f"## {name}: {n_ok} of {len(rs)} entries agree", "",
              "| cell | pin | related | entry | index (ns, pF) / state | table | bench | deviation | swap | verdict |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for r in rs:
            e = r.entry
            idx = f"{e.point[0]:g}, {e.point[1]:g}" if e.point else (e.when or "-")
            if r.bench is None:
                bench, dev = r.note.replace("|", "/"), "-"
            else:
                bench = f"{r.bench:.5g}"
                dev = f"{100 * (r.table / r.bench - 1):+.2f} %" if r.bench else "-"
            vis = r.swap if r.swap else "-"
            L.append(f"| {e.cell} | {e.pin or '-'} | {e.related or '-'} | {e.kind} | {idx} | {r.table:g} | {bench} | "
                     f"{dev} | {vis} | {'agrees' if r.ok else 'DIFFERS'} |")
        L.append("")
    return "\n".join(L)


UNMET_ROW = re.compile(r"^\| Liberty bench: ")


def unmet_rows(results: dict) -> list[str]:
    """The rows of reports/unmet.md this bench writes: entries whose counterpart lies within twice
    the tolerance (a swap there cannot show), by type, and entries that differ from the bench."""
    quiet: dict = {}
    for rs in results.values():
        for r in rs:
            if r.swap == "-":
                quiet.setdefault(r.entry.kind, []).append(r.entry.cell)
    rows = []
    if quiet:
        by = "; ".join(f"{k}: {', '.join(dict.fromkeys(cs))}" for k, cs in quiet.items())
        power = [k for k in quiet if k.endswith("_power")]
        rows.append(
            "| Liberty bench: entries whose counterpart lies within twice the tolerance (a swap of the two "
            "cannot show) | each entry of the fixed list and its counterpart (the other edge, state or level) "
            "differ by more than twice the bench's tolerance | "
            + (f"{', '.join(power)} equal by the library's definition (half the closed cycle's energy to "
               "each edge); " if power else "")
            + "the others within twice the tolerance: a differential gate's rise and fall mirror each other "
            "(transitions, pin capacitance, a flip-flop's clock-to-Q at 300 ns), an STSCL gate draws its tail "
            "current in every state (leakage), rising and falling data meet a constraint within one 8 ns "
            f"search step of each other (against 2 x {CONSTRAINT_STEP_NS:g} ns). By type: {by} "
            "| `python -m stscl.verify.libcheck --report`, reports/libcheck.md |")
    bad = [r for rs in results.values() for r in rs if not r.ok]
    if bad:
        rows.append("| Liberty bench: entries that differ from the bench | every entry within its tolerance | "
                    + "; ".join(r.line().replace("|", "/") for r in bad)
                    + " | `python -m stscl.verify.libcheck --report`, reports/libcheck.md |")
    return rows


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m stscl.verify.libcheck", description=__doc__.split("\n")[0])
    ap.add_argument("libs", nargs="*", type=Path, help="Liberty files (default with --report: the list's files)")
    ap.add_argument("--workers", type=int, default=1)
    ap.add_argument("--only", nargs="*", default=())
    ap.add_argument("--report", action="store_true", help=f"write {REPORT.relative_to(paths.ROOT)}")
    a = ap.parse_args(argv)
    libs = a.libs or ([paths.LIB_DIR / f"{n}.lib" for n in NOMINAL + CORNER_FILES] if a.report else [])
    if not libs:
        ap.error("no Liberty file given")
    bad, got = 0, {}
    for p in libs:
        try:
            rs = check_file(p, a.workers, tuple(a.only), log=lambda m: print(m, flush=True))
        except BenchError as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        for r in rs:
            print(r.line())
        bad += sum(not r.ok for r in rs)
        got[Path(p).stem] = rs
        print(f"libcheck {p}: {sum(r.ok for r in rs)} of {len(rs)} entries agree", flush=True)
    if a.report:
        import datetime
        import subprocess
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=paths.ROOT, capture_output=True,
                              text=True).stdout.strip() or "unknown"
        run = (f"`python -m stscl.verify.libcheck --report`, {datetime.date.today().isoformat()}, "
               f"commit {head}")
        tmp = REPORT.with_suffix(".md.tmp")
        tmp.write_text(report(got, run))
        tmp.replace(REPORT)
        from stscl.characterize.rangedoc import replace_unmet_rows
        n = replace_unmet_rows(UNMET_ROW, unmet_rows(got))
        print(f"libcheck: {REPORT.relative_to(paths.ROOT)} written; {n} row(s) in reports/unmet.md", flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
