"""Characterisation of the Magic-extracted cells (R and C) with ngspice, and the
Liberty files written from it.

    python -m stscl.characterize.charlib            # both corners -> views/lib/stscl__<corner>_025C_1v00.lib

Every simulation uses ``build/<cell>/<cell>_pex.spice`` (the extracted
netlist with parasitics) biased by ``scl_replica_bias`` fed by an ideal
10 nA IREF: its extracted netlist when ``build/scl_replica_bias/`` exists,
otherwise its hand CDL -- the Liberty header says which (and a test fails
until it is the extracted one).

Delay threshold (stated in every Liberty file): a differential pin pair
switches when its difference (``X_P - X_N``, ``A_P - A_N``) crosses zero; a
single-ended CMOS pin (cmos2scl ``A``, scl2cmos ``X``) at 50 % of VPWR.
Transitions are 20 %..80 % of the swing of the difference (or of the CMOS
pin).  Inputs are ideal linear ramps between the levels a real driver of
the same family produces (measured per corner on the extracted scl_buf /
scl_buf_sfb_1); plain cells are driven at plain levels, SFB cells at SFB
levels.

A cell whose extracted netlist is missing, whose LVS did not match, whose
simulation fails or whose output swing stays below 200 mV stops the run
with a :class:`CharError` naming it; nothing is ever written from a
made-up value.
"""
from __future__ import annotations

import itertools
import json
import os
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stscl.tech import paths
from stscl.cells import celltable
from stscl.characterize import spice
from stscl.tech.oppoint import CORNERS, IREF, TEMP, VDD, VSW as VSW_MIN

from stscl.tech.paths import ROOT
BUILD = paths.BUILD
LIB_DIR = paths.LIB_DIR
LIBRARY = "stscl"
BIAS = "scl_replica_bias"

# table indices (time_unit 1 ns, capacitive_load_unit 1 pF).  A 10 nA gate
# has R ~ VSW/ISS = 20 Mohm: 10 fF gives tau ~ 0.3 us.
# The fastest edge an STSCL cell drives is ~84 ns (scl_buf, 1 fF load), so the
# slew index starts at 80 ns: the step limit (a quarter of the fastest edge, see
# arc_deck) is then 20 ns, not the 12.5 ns a 50 ns index costs.  Versus a 4x finer
# step the delays move < 1 % and transitions < 2 % (measured on scl_buf, scl_xor2_sfb_1).
SLEWS_NS = (80.0, 300.0, 1000.0, 3000.0)
LOADS_PF = (0.001, 0.01, 0.03, 0.1)
REF_SLEW_NS, REF_LOAD_PF = 300.0, 0.01  # the point quoted in reports and specify blocks (a grid point)

T_EDGE1 = 2e-6
CUBIC = True  # cubic interpolation of the crossings
TMAX = None  # transient step limit (None: see arc_deck, a quarter of the fastest edge)
# DUT copies sharing one extracted bias cell (a flow gives one bias cell ~10
# gates); here all of them switch at once.  Versus a bias cell per copy the
# delays move < 1 % (measured on scl_buf / scl_xor2 with 4 and 16); 16 versus
# 8 moves them < 0.7 % (scl_mux2, scl_buf_sfb_1) and saves a fifth of the run:
# the 69-transistor bias cell outweighs 8 small gates.  16 = one (slew, load)
# table, so each sensitising state has its own bias cell.
BIAS_GROUP = 16
T_SETTLE = 14e-6  # after the slowest ramp ends, before the next edge
# the bulk-on-VPWR load is a current source: 100 fF settles in ~50 us, not ~10
T_SETTLE_CELL = {"scl_buf_vpwr": 120e-6}

LOGIC_CELLS = tuple(celltable.CELLS)  # STSCL cells
CIRCUIT_CELLS = ("cmos2scl", "scl2cmos")  # converters (logic, CMOS on one side)
ALL_CELLS = LOGIC_CELLS + CIRCUIT_CELLS + (BIAS,)


class CharError(RuntimeError):
    """Characterisation cannot produce a trustworthy value for a cell."""

    def __init__(self, cell: str, corner: str, msg: str):
        self.cell, self.corner = cell, corner
        super().__init__(f"characterisation stopped at {cell} @ {corner}: {msg}")


# --------------------------------------------------------------------------
# cells as the characteriser sees them
# --------------------------------------------------------------------------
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
        return ("X_P", "X_N") if self.out_diff else ("X",)

    def f(self, bits: dict) -> bool:
        return eval_expr(self.expr, {(f"{k}_P" if self.in_diff else k): v for k, v in bits.items()})

    @property
    def states(self) -> list[dict]:
        return [dict(zip(self.inputs, b)) for b in itertools.product((0, 1), repeat=len(self.inputs))]


def ccell(name: str) -> CCell:
    if name in celltable.CELLS:
        c = celltable.CELLS[name]
        pins = spice.subckt_ports(spice.CDL_DIR / f"{name}.cdl", name)
        return CCell(name, c.inputs, True, True, c.sfb > 0, c.function, tuple(pins))
    if name in CIRCUIT_CELLS:
        c = celltable.CIRCUITS[name]
        in_diff = "A_P" in c.pins
        return CCell(name, ("A",), in_diff, "X_P" in c.pins, False, c.function, c.pins)
    raise KeyError(f"not a logic cell: {name}")


_TERNARY = re.compile(r"^\s*(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)\s*$")


def eval_expr(expr: str, env: dict) -> bool:
    """Evaluate a celltable function (Verilog: & | ^ ~ ! and a ? b : c)."""
    m = _TERNARY.match(expr)
    py = f"({m.group(2)} if {m.group(1)} else {m.group(3)})" if m else expr
    py = py.replace("~", " not ").replace("!", " not ")
    return bool(eval(py, {"__builtins__": {}}, {k: int(v) for k, v in env.items()}))  # noqa: S307


def liberty_expr(expr: str) -> str:
    """The celltable function in Liberty syntax (``!``, ``&``, ``|``, ``^``)."""
    m = _TERNARY.match(expr)
    if m:
        s, b, a = m.groups()
        return f"(({s} & {b}) | (!{s} & {a}))"
    return "(" + expr.replace("~", "!") + ")"


def n_rail_expr(c: CCell) -> str:
    """Function of X_N in the inputs' _N rails: X_N = !f(P) with P = !N."""
    e = liberty_expr(c.expr)
    for i in c.inputs:
        e = re.sub(rf"\b{i}_P\b", f"(!{i}_N)", e)
    e = re.sub(r"!\(!(\w+)\)", r"\1", e)  # OpenSTA rejects "!!x"
    return f"!{e}"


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
# netlists: snapshot of the extracted views (others may rebuild build/ meanwhile)
# --------------------------------------------------------------------------
def pex_path(name: str) -> Path:
    return BUILD / name / f"{name}_pex.spice"


def extracted_bias_available() -> bool:
    return pex_path(BIAS).is_file()


class Netlists:
    """Copies of the netlists used by one run, in a private folder."""

    def __init__(self, cells, allow_cdl_bias: bool = True):
        self.dir = Path(tempfile.mkdtemp(prefix="stscl_char_"))
        self.paths: dict[str, Path] = {}
        self.results: dict[str, dict] = {}  # build/<cell>/result.json, read now
        for name in cells:
            src = pex_path(name)
            if not src.is_file():
                raise CharError(name, "-", f"extracted netlist {src} missing (run `python3 -m stscl.build {name}`)")
            res = BUILD / name / "result.json"
            if not res.is_file():
                raise CharError(name, "-", f"{res} missing (cell being rebuilt?)")
            self.results[name] = json.loads(res.read_text())
            if not self.results[name].get("lvs", {}).get("match", False):
                raise CharError(name, "-", f"LVS of {name} did not match ({res}): extraction not trusted")
            self.paths[name] = self.dir / src.name
            shutil.copyfile(src, self.paths[name])
        if extracted_bias_available():
            self.bias_kind = "extracted"
            self.results[BIAS] = json.loads((BUILD / BIAS / "result.json").read_text())
            self.paths[BIAS] = self.dir / pex_path(BIAS).name
            shutil.copyfile(pex_path(BIAS), self.paths[BIAS])
        elif allow_cdl_bias:
            self.bias_kind = "cdl"
            self.paths[BIAS] = spice.CDL_DIR / f"{BIAS}.cdl"
        else:
            raise CharError(BIAS, "-", f"extracted {pex_path(BIAS)} missing")

    def includes(self, *cells: str) -> str:
        seen = []
        for c in (BIAS,) + cells:
            if c not in seen:
                seen.append(c)
        return "".join(f".include {self.paths[c]}\n" for c in seen)

    def inst(self, iname: str, name: str, conn: dict) -> str:
        return spice.instance(iname, name, self.paths[name], conn)

    def bias(self, tag: str, vdd: str = "vdd") -> str:
        """IREF + bias cell; nets vbn<tag>, vbp<tag>."""
        return (f"Iref{tag} {vdd} iref{tag} {IREF}\n"
                + self.inst(f"bias{tag}", BIAS, {"IREF": f"iref{tag}", "VBN": f"vbn{tag}", "VBP": f"vbp{tag}",
                                                 "VGND": "0", "VNB": "0", "VPWR": vdd}))

    def cleanup(self):
        shutil.rmtree(self.dir, ignore_errors=True)


def conn_of(c: CCell, tag: str, vdd: str, inputs: dict, outputs: dict, bias_tag: str) -> dict:
    conn = {"VGND": "0", "VNB": "0", "VPWR": vdd, "VBN": f"vbn{bias_tag}"}
    if "VBP" in c.pins:
        conn["VBP"] = f"vbp{bias_tag}"
    conn.update(inputs)
    conn.update(outputs)
    return conn


# --------------------------------------------------------------------------
# driver levels: what a real extracted scl_buf / scl_buf_sfb_1 puts out
# --------------------------------------------------------------------------
def driver_levels(nl: Netlists, corner: str, sfb: bool) -> tuple[float, float]:
    drv = "scl_buf_sfb_1" if sfb else "scl_buf"
    body = nl.includes(drv) + "Vdd vdd 0 DC 1.0\n" + nl.bias("")
    body += f"Vap ap 0 DC {VDD}\nVan an 0 DC {VDD - VSW_MIN}\n"
    body += nl.inst("drv", drv, conn_of(ccell(drv), "", "vdd", {"A_P": "ap", "A_N": "an"},
                                        {"X_P": "xp", "X_N": "xn"}, ""))
    body += nl.inst("fan", drv, conn_of(ccell(drv), "", "vdd", {"A_P": "xp", "A_N": "xn"},
                                        {"X_P": "fp", "X_N": "fn"}, ""))
    r = spice.run(body, "op\necho RES hi $&v(xp)\necho RES lo $&v(xn)\n", cell=f"{drv}(levels)",
                  corner=corner, want=("hi", "lo"), temp=TEMP)
    hi, lo = r["hi"], r["lo"]
    if hi - lo < VSW_MIN:
        raise CharError(drv, corner, f"driver swing {1e3 * (hi - lo):.1f} mV < 200 mV")
    return hi, lo


# --------------------------------------------------------------------------
# DC: static current per input state
# --------------------------------------------------------------------------
def static_states(nl: Netlists, c: CCell, corner: str, lv: tuple[float, float]) -> list[dict]:
    hi, lo = lv if c.in_diff else (VDD, 0.0)
    body = nl.includes(c.name) + "Vdd vdd 0 DC 1.0\nVdut vdut 0 DC 1.0\n" + nl.bias("")
    ins = {}
    for i in c.inputs:
        if c.in_diff:
            body += f"V{i}p {i.lower()}p 0 DC {lo}\nV{i}n {i.lower()}n 0 DC {hi}\n"
            ins.update({f"{i}_P": f"{i.lower()}p", f"{i}_N": f"{i.lower()}n"})
        else:
            body += f"V{i} {i.lower()} 0 DC 0\n"
            ins[i] = i.lower()
    outs = {p: p.lower() for p in c.out_pins}
    body += nl.inst("dut", c.name, conn_of(c, "", "vdut", ins, outs, ""))
    ctl = ""
    for k, st in enumerate(c.states):
        for i, b in st.items():
            if c.in_diff:
                ctl += f"alter V{i}p={hi if b else lo}\nalter V{i}n={lo if b else hi}\n"
            else:
                ctl += f"alter V{i}={VDD if b else 0.0}\n"
        out = "v(x_p)-v(x_n)" if c.out_diff else "v(x)"
        ctl += f"op\nlet o{k}={out}\necho RES o{k} $&o{k}\necho RES i{k} $&i(vdut)\n"
    want = tuple(f"{p}{k}" for k in range(len(c.states)) for p in "oi")
    r = spice.run(body, ctl, cell=c.name, corner=corner, want=want, temp=TEMP)
    rows = []
    for k, st in enumerate(c.states):
        o, exp = r[f"o{k}"], c.f(st)
        if c.out_diff:
            ok = (o > 0) == exp
            if abs(o) < VSW_MIN:
                raise CharError(c.name, corner, f"state {st}: |X_P-X_N| = {1e3 * abs(o):.1f} mV < 200 mV")
        else:
            ok = (o > VDD / 2) == exp
        if not ok:
            raise CharError(c.name, corner, f"state {st}: output {o:.4f} V disagrees with {c.expr}")
        rows.append({"state": st, "out": o, "idd": -r[f"i{k}"]})
    return rows


# --------------------------------------------------------------------------
# transient arcs: one deck per (input, sensitising state), one DUT copy per
# (slew, load), each with its own supply and bias cell
# --------------------------------------------------------------------------
def _pwl(t1: float, t2: float, tr: float, v0: float, v1: float) -> str:
    return f"PWL(0 {v0} {t1:.6e} {v0} {t1 + tr:.6e} {v1} {t2:.6e} {v1} {t2 + tr:.6e} {v0})"


def _cross(t, y, level, t_from, rising):
    """First time after t_from where y crosses level in the given direction (linear interpolation)."""
    m = t >= t_from
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        return None
    tt, yy = t[idx], y[idx] - level
    if rising:
        k = np.nonzero((yy[:-1] < 0) & (yy[1:] >= 0))[0]
    else:
        k = np.nonzero((yy[:-1] > 0) & (yy[1:] <= 0))[0]
    if not len(k):
        return None
    j = k[0]
    tl = float(tt[j] - yy[j] * (tt[j + 1] - tt[j]) / (yy[j + 1] - yy[j]))
    if not CUBIC or j < 1 or j + 2 >= len(tt):
        return tl
    # cubic through the 4 points around the crossing (ngspice's own time points
    # are accurate; a straight line between sparse points is not)
    ts = tt[j - 1:j + 3]
    x0, sc = ts[1], ts[2] - ts[1]
    pc = np.polyfit((ts - x0) / sc, yy[j - 1:j + 3], 3)
    lo, hi = 0.0, 1.0
    flo = np.polyval(pc, lo)
    if flo * np.polyval(pc, hi) > 0:
        return tl
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        fm = np.polyval(pc, mid)
        if (fm > 0) == (flo > 0):
            lo, flo = mid, fm
        else:
            hi = mid
    return float(x0 + 0.5 * (lo + hi) * sc)


def arc_deck(nl: Netlists, c: CCell, corner: str, lv, i: str, sides: list,
             slews=SLEWS_NS, loads=LOADS_PF):
    """Simulate input i rising at T_EDGE1 and falling at T_EDGE2 for every
    (state of the other inputs in ``sides``, slew, load): one DUT copy each,
    all in one deck (an ngspice start costs seconds), BIAS_GROUP copies per
    bias cell.

    Returns a list of events: dict(slew, load, in_edge, out_edge, delay, trans, energy, q_p, q_n, swing)."""
    hi, lo = lv if c.in_diff else (VDD, 0.0)
    tr_max = max(slews) * 1e-9 / 0.6
    settle = T_SETTLE_CELL.get(c.name, T_SETTLE)
    t1, t2 = T_EDGE1, T_EDGE1 + tr_max + settle
    tstop = t2 + tr_max + settle
    body = nl.includes(c.name) + "Vdd vdd 0 DC 1.0\n"
    vecs = []
    combos = list(itertools.product(range(len(sides)), slews, loads))
    for k, (si, s, cl) in enumerate(combos):
        side = sides[si]
        tr = s * 1e-9 / 0.6  # linear ramp: 20..80 % takes 0.6 of it
        btag = f"_{k // BIAS_GROUP}"
        body += f"Vdd{k} vdd{k} 0 DC 1.0\n"
        if k % BIAS_GROUP == 0:
            body += nl.bias(btag)
        ins = {}
        for j in c.inputs:
            if c.in_diff:
                pn = {"P": (lo, hi), "N": (hi, lo)}
                for r, (a, b) in pn.items():
                    if j == i:
                        src = _pwl(t1, t2, tr, a, b)
                    else:
                        src = f"DC {b if side[j] else a}"
                    body += f"V{j}{r.lower()}{k} {j.lower()}{r.lower()}{k} 0 {src}\n"
                    ins[f"{j}_{r}"] = f"{j.lower()}{r.lower()}{k}"
            else:
                src = _pwl(t1, t2, tr, 0.0, VDD) if j == i else f"DC {VDD if side[j] else 0.0}"
                body += f"V{j}{k} {j.lower()}{k} 0 {src}\n"
                ins[j] = f"{j.lower()}{k}"
        outs = {p: f"{p.lower()}{k}" for p in c.out_pins}
        for p in c.out_pins:
            body += f"C{p}{k} {p.lower()}{k} 0 {cl * 1e-12:.6e}\n"
        body += nl.inst(f"dut{k}", c.name, conn_of(c, "", f"vdd{k}", ins, outs, btag))
        vin = f"v({i.lower()}p{k})-v({i.lower()}n{k})" if c.in_diff else f"v({i.lower()}{k})"
        vout = f"v(x_p{k})-v(x_n{k})" if c.out_diff else f"v(x{k})"
        qp = f"i(v{i.lower()}p{k})" if c.in_diff else f"i(v{i.lower()}{k})"
        qn = f"i(v{i.lower()}n{k})" if c.in_diff else qp
        vecs += [vin, vout, f"i(vdd{k})", qp, qn]
    # step limit: a quarter of the fastest edge in the deck.  First a quarter of the
    # fastest input ramp (20 ns; plain outputs at 1 fF are >= 84 ns); a cell whose own
    # output is faster (the converters' CMOS sides: 6..60 ns) is run again at a sixth of
    # its fastest measured transition.  Longer steps cost up to 8 % in delay and 40 % in
    # a fast transition; a third of a CMOS-driven edge still 7 % (measured on scl_buf,
    # cmos2scl, scl2cmos against a 0.5 ns step).
    def simulate(tmax):
        ctl = f"tran 5n {tstop:.6e} 0 {tmax:.6e}\n"
        # wrdata: one file per copy keeps lines short
        for k in range(len(combos)):
            ctl += f"wrdata w{k}.txt " + " ".join(vecs[5 * k:5 * k + 5]) + "\n"
        r = spice.run(body, ctl, cell=f"{c.name}({i} arc)", corner=corner, klu=True,
                      files=tuple(f"w{k}.txt" for k in range(len(combos))), temp=TEMP, timeout=1200)
        in_mid = 0.0 if c.in_diff else VDD / 2
        events = []
        for k, (si, s, cl) in enumerate(combos):
            side = sides[si]
            a = r.data[f"w{k}.txt"]
            t = a[:, 0]
            vin, vout, idd, ip, inn = a[:, 1], a[:, 3], -a[:, 5], a[:, 7], a[:, 9]
            tr = s * 1e-9 / 0.6
            for edge, (ta, tb) in (("rise", (t1, t2)), ("fall", (t2, tstop))):
                tin = _cross(t, vin, in_mid, ta - 1e-12, edge == "rise")
                before = vout[np.searchsorted(t, ta) - 1]
                after = vout[np.searchsorted(t, tb - 1e-9) - 1]
                tag = f"{i} {edge} {side} slew {s} ns load {cl} pF"
                drift = abs(after - vout[np.searchsorted(t, tb - 2e-6) - 1])
                # settled: < 5 % of the swing in the last 2 us.  The shared replica bias recovers
                # from the kick of its copies switching together over ~15-30 us and moves the
                # swing by 1-2 % meanwhile (measured); a DUT output still on its way moves more.
                if drift > 0.05 * abs(after - before) / 2:
                    raise CharError(c.name, corner, f"{tag}: output still moves {1e3 * drift:.2f} mV in the last "
                                    "2 us before the next edge (settling window too short)")
                if c.out_diff and min(abs(before), abs(after)) < VSW_MIN:
                    raise CharError(c.name, corner, f"{tag}: |X_P-X_N| settles at "
                                    f"{1e3 * min(abs(before), abs(after)):.1f} mV < 200 mV")
                if not c.out_diff and abs(after - before) < 0.8 * VDD:
                    raise CharError(c.name, corner, f"{tag}: X moves only {after - before:.3f} V")
                out_rise = after > before
                mid = 0.0 if c.out_diff else VDD / 2
                tout = _cross(t, vout, mid, ta, out_rise)
                v20, v80 = before + 0.2 * (after - before), before + 0.8 * (after - before)
                t20 = _cross(t, vout, v20, ta, out_rise)
                t80 = _cross(t, vout, v80, ta, out_rise)
                if tin is None or tout is None or t20 is None or t80 is None or tout > tb:
                    raise CharError(c.name, corner, f"{tag}: output does not cross within the window")
                # energy from VPWR beyond the static current (before the output crossing: the old
                # state's current; after it: the new state's)
                m = (t >= ta) & (t <= tb)
                i0, i1 = idd[np.searchsorted(t, ta) - 1], idd[np.searchsorted(t, tb - 1e-9) - 1]
                base = np.where(t[m] < tout, i0, i1)
                energy = VDD * float(np.trapezoid(idd[m] - base, t[m]))
                # input charge over the ramp and its settling (the mid (slew, load) copy is used)
                w = (t >= ta) & (t <= ta + tr + 5 * (tout - tin) + 1e-6)
                q_p = float(np.trapezoid(ip[w], t[w]))
                q_n = float(np.trapezoid(inn[w], t[w]))
                events.append({"slew": s, "load": cl, "in_edge": edge, "out_edge": "rise" if out_rise else "fall",
                               "delay": tout - tin, "trans": t80 - t20, "energy": energy,
                               "q_p": q_p, "q_n": q_n, "swing": min(abs(before), abs(after)), "side": side})
        return events

    tmax = TMAX or min(min(slews), 100.0) * 1e-9 / 4
    for _ in range(3):
        events = simulate(tmax)
        fastest = min(e["trans"] for e in events)
        if TMAX or tmax <= fastest / 4:
            return events
        tmax = fastest / 6
    raise CharError(c.name, corner, f"{i}: the step limit never reached a quarter of the fastest "
                    f"transition ({1e9 * fastest:.3g} ns)")


# --------------------------------------------------------------------------
# one cell at one corner
# --------------------------------------------------------------------------
def characterise(nl: Netlists, name: str, corner: str, levels: dict) -> dict:
    c = ccell(name)
    lv = levels["sfb" if c.sfb else "plain"]
    t0 = time.time()
    static = static_states(nl, c, corner, lv)
    arcs = {}
    for i in c.inputs:
        ev = []
        ev += arc_deck(nl, c, corner, lv, i, sensitising(c, i))
        arcs[i] = ev
    dv = (lv[0] - lv[1]) if c.in_diff else VDD
    return {"cell": name, "corner": corner, "levels": lv, "static": static, "arcs": arcs,
            "sense": {i: sense(c, i) for i in c.inputs}, "dv_in": dv, "seconds": time.time() - t0}


def tables(res: dict, i: str) -> dict:
    """cell_rise / cell_fall / rise_transition / fall_transition / rise_power / fall_power tables
    of input i (worst case over the sensitising states and input edges), [slew][load]."""
    out = {}
    for q, key in (("cell", "delay"), ("transition", "trans"), ("power", "energy")):
        for oe in ("rise", "fall"):
            t = np.full((len(SLEWS_NS), len(LOADS_PF)), np.nan)
            for e in res["arcs"][i]:
                if e["out_edge"] != oe:
                    continue
                a, b = SLEWS_NS.index(e["slew"]), LOADS_PF.index(e["load"])
                v = e[key] * (1e9 if key != "energy" else 1e12)  # ns; pJ
                t[a, b] = v if np.isnan(t[a, b]) else max(t[a, b], v)
            if np.isnan(t).any():
                raise CharError(res["cell"], res["corner"], f"no {oe} event for input {i}")
            name = f"{q}_{oe}" if q == "cell" else f"{oe}_{q}"
            out[name] = t
    return out


def pin_caps(res: dict, i: str) -> dict:
    """Input capacitance (pF) of i's pins from the charge drawn during the
    reference (slew, load) edges: C = |Q| / dV."""
    ref = [e for e in res["arcs"][i] if e["slew"] == REF_SLEW_NS and e["load"] == REF_LOAD_PF]
    caps = {}
    for pin, key in (("P", "q_p"), ("N", "q_n")):
        rise = [abs(e[key]) for e in ref if (e["in_edge"] == "rise") == (pin == "P")]
        fall = [abs(e[key]) for e in ref if (e["in_edge"] == "rise") != (pin == "P")]
        caps[pin] = (max(rise) / res["dv_in"] * 1e12, max(fall) / res["dv_in"] * 1e12)
    return caps


# --------------------------------------------------------------------------
# Liberty writer
# --------------------------------------------------------------------------
def fmt(x: float) -> str:
    """Fixed number format of every Liberty value (4 significant digits)."""
    s = f"{x:.4g}"
    if "e" in s and abs(x) >= 1:  # 12345.678 -> "12350", not 1.235e+04 nor all its digits
        s = f"{float(s):.0f}"
    elif "e" in s:
        s = f"{x:.6f}".rstrip("0").rstrip(".") if abs(x) >= 1e-6 else "0"
    return "0" if s in ("-0", "0.0") else s


def _row(v) -> str:
    return ", ".join(fmt(x) for x in v)


def _table(kind: str, template: str, t: np.ndarray, ind: str) -> list[str]:
    L = [f"{ind}{kind} (\"{template}\") {{",
         f"{ind}    index_1(\"{_row(SLEWS_NS)}\");",
         f"{ind}    index_2(\"{_row(LOADS_PF)}\");",
         f"{ind}    values(" + ", \\\n".join(
             (f"{ind}        " if k else "") + f"\"{_row(r)}\"" for k, r in enumerate(t)) + ");",
         f"{ind}}}"]
    return L


def area_of(result: dict) -> float:
    return result["width_um"] * result["height_um"]


def when_of(c: CCell, st: dict) -> str:
    pins = [(f"{i}_P" if c.in_diff else i) for i in c.inputs]
    return "&".join((p if st[i] else f"!{p}") for p, i in zip(pins, c.inputs))


def liberty(corner: str, results: dict, areas: dict, bias_kind: str, missing: list[str]) -> str:
    lib = f"{LIBRARY}__{corner}_025C_1v00"
    L = [f"/* {lib}: STSCL cells for sky130A, generated by stscl/charlib.py from ngspice runs on the",
         " * Magic-extracted netlists (R and C) of every cell, at corner " + corner + f", {TEMP:g} C, VPWR = 1.0 V,",
         f" * IREF = 10 nA into scl_replica_bias ({'its extracted netlist' if bias_kind == 'extracted' else 'its HAND CDL: the extracted bias cell was not available'}).",
         " *",
         " * Delay threshold: a differential pin pair switches when the difference of its rails",
         " * (X_P - X_N, A_P - A_N) crosses zero; a single-ended CMOS pin (cmos2scl A, scl2cmos X)",
         " * at 50 % of VPWR.  input/output_threshold_pct = 50 means exactly that: 50 % of the span",
         " * from -VSW to +VSW of the difference.  Transitions: 20 % .. 80 % of that span.",
         " * Inputs are linear ramps between the levels an extracted scl_buf (plain cells) or",
         " * scl_buf_sfb_1 (SFB cells) puts out at this corner; outputs drive a capacitor on each rail.",
         " *",
         " * Differential pins: both rails are modelled explicitly.  X_P has the function of the cell",
         " * on the inputs' _P rails and timing arcs from every _P input; X_N has the complementary",
         " * function written on the _N rails and arcs from every _N input, with the same tables",
         " * (rise and fall exchanged).  OpenSTA ignores complementary_pin, so none is used.",
         " * VBN / VBP are bias inputs without arcs.  Every cell is dont_use: resizers never pick them.",
         " * Leakage = static current drawn from VPWR in each input state x VPWR.",
         " * Internal power = energy drawn from VPWR during a switching event beyond the static current.",
         ]
    if missing:
        L.append(" * Not characterised (no extracted layout yet): " + ", ".join(missing) + ".")
    L += [" */",
          f"library (\"{lib}\") {{",
          "    technology (\"cmos\");",
          "    delay_model : \"table_lookup\";",
          "    time_unit : \"1ns\";",
          "    voltage_unit : \"1V\";",
          "    current_unit : \"1mA\";",
          "    leakage_power_unit : \"1nW\";",
          "    pulling_resistance_unit : \"1kohm\";",
          "    capacitive_load_unit (1.0, \"pf\");",
          "    revision : 1.0;",
          "    default_cell_leakage_power : 0.0;",
          "    default_fanout_load : 1.0;",
          "    default_inout_pin_cap : 0.0;",
          "    default_input_pin_cap : 0.0;",
          "    default_output_pin_cap : 0.0;",
          f"    default_max_transition : {fmt(max(SLEWS_NS))};",
          f"    default_operating_conditions : \"{corner}_025C_1v00\";",
          f"    operating_conditions (\"{corner}_025C_1v00\") {{",
          "        voltage : 1.0;",
          "        process : 1.0;",
          f"        temperature : {fmt(TEMP)};",
          "        tree_type : \"balanced_tree\";",
          "    }",
          "    nom_process : 1.0;",
          f"    nom_temperature : {fmt(TEMP)};",
          "    nom_voltage : 1.0;",
          "    voltage_map (\"VPWR\", 1.0);",
          "    voltage_map (\"VGND\", 0.0);",
          "    voltage_map (\"VNB\", 0.0);",
          "    input_threshold_pct_fall : 50.0;",
          "    input_threshold_pct_rise : 50.0;",
          "    output_threshold_pct_fall : 50.0;",
          "    output_threshold_pct_rise : 50.0;",
          "    slew_lower_threshold_pct_fall : 20.0;",
          "    slew_lower_threshold_pct_rise : 20.0;",
          "    slew_upper_threshold_pct_fall : 80.0;",
          "    slew_upper_threshold_pct_rise : 80.0;",
          "    slew_derate_from_library : 1.0;",
          f"    lu_table_template (\"del_1_{len(SLEWS_NS)}_{len(LOADS_PF)}\") {{",
          "        variable_1 : \"input_net_transition\";",
          "        variable_2 : \"total_output_net_capacitance\";",
          f"        index_1 (\"{_row(SLEWS_NS)}\");",
          f"        index_2 (\"{_row(LOADS_PF)}\");",
          "    }",
          f"    power_lut_template (\"power_outputs_{len(SLEWS_NS)}_{len(LOADS_PF)}\") {{",
          "        variable_1 : \"input_transition_time\";",
          "        variable_2 : \"total_output_net_capacitance\";",
          f"        index_1 (\"{_row(SLEWS_NS)}\");",
          f"        index_2 (\"{_row(LOADS_PF)}\");",
          "    }"]
    dtpl, ptpl = f"del_1_{len(SLEWS_NS)}_{len(LOADS_PF)}", f"power_outputs_{len(SLEWS_NS)}_{len(LOADS_PF)}"
    for name in [n for n in ALL_CELLS if n in results]:
        res = results[name]
        L += [""] + cell_group(name, res, areas[name], dtpl, ptpl)
    L.append("}")
    return "\n".join(L) + "\n"


def _pg(ind: str) -> list[str]:
    return [f"{ind}pg_pin (\"VGND\") {{", f"{ind}    pg_type : \"primary_ground\";",
            f"{ind}    related_bias_pin : \"VNB\";", f"{ind}    voltage_name : \"VGND\";", f"{ind}}}",
            f"{ind}pg_pin (\"VNB\") {{", f"{ind}    pg_type : \"pwell\";",
            f"{ind}    physical_connection : \"device_layer\";", f"{ind}    voltage_name : \"VNB\";", f"{ind}}}",
            f"{ind}pg_pin (\"VPWR\") {{", f"{ind}    pg_type : \"primary_power\";",
            f"{ind}    voltage_name : \"VPWR\";", f"{ind}}}"]


def _plain_input(pin: str, ind: str, cap=None) -> list[str]:
    L = [f"{ind}pin (\"{pin}\") {{", f"{ind}    direction : \"input\";"]
    if cap is not None:
        L += [f"{ind}    capacitance : {fmt(max(cap))};", f"{ind}    rise_capacitance : {fmt(cap[0])};",
              f"{ind}    fall_capacitance : {fmt(cap[1])};", f"{ind}    max_transition : {fmt(max(SLEWS_NS))};"]
    L += [f"{ind}    related_ground_pin : \"VGND\";", f"{ind}    related_power_pin : \"VPWR\";", f"{ind}}}"]
    return L


def cell_group(name: str, res: dict, area: float, dtpl: str, ptpl: str) -> list[str]:
    ind = "        "
    L = [f"    cell (\"{name}\") {{", f"{ind}area : {fmt(area)};", f"{ind}dont_use : true;"]
    if name == BIAS:
        L += [f"{ind}cell_leakage_power : {fmt(res['idd'] * VDD * 1e9)};"] + _pg(ind)
        L += _plain_input("IREF", ind)
        for p in ("VBN", "VBP"):
            L += [f"{ind}pin (\"{p}\") {{", f"{ind}    direction : \"output\";",
                  f"{ind}    related_ground_pin : \"VGND\";", f"{ind}    related_power_pin : \"VPWR\";", f"{ind}}}"]
        L.append("    }")
        return L
    c = ccell(name)
    leak = [(when_of(c, s["state"]), s["idd"] * VDD * 1e9) for s in res["static"]]
    for w, v in leak:
        L += [f"{ind}leakage_power () {{", f"{ind}    value : {fmt(v)};", f"{ind}    when : \"{w}\";", f"{ind}}}"]
    L.append(f"{ind}cell_leakage_power : {fmt(sum(v for _, v in leak) / len(leak))};")
    L += _pg(ind)
    for i in c.inputs:
        caps = pin_caps(res, i)
        if c.in_diff:
            L += _plain_input(f"{i}_P", ind, caps["P"]) + _plain_input(f"{i}_N", ind, caps["N"])
        else:
            L += _plain_input(i, ind, caps["P"])
    L += _plain_input("VBN", ind)
    if "VBP" in c.pins:
        L += _plain_input("VBP", ind)
    tabs = {i: tables(res, i) for i in c.inputs}
    outs = [("X_P", liberty_expr(c.expr) if c.in_diff else liberty_expr(c.expr), False)]
    if c.out_diff:
        outs = [("X_P", liberty_expr(c.expr), False),
                ("X_N", n_rail_expr(c) if c.in_diff else f"!{liberty_expr(c.expr)}", True)]
    else:
        outs = [("X", liberty_expr(c.expr), False)]
    maxtr = max(float(t[k].max()) for t in tabs.values() for k in ("rise_transition", "fall_transition"))
    for pin, func, neg in outs:
        L += [f"{ind}pin (\"{pin}\") {{", f"{ind}    direction : \"output\";", f"{ind}    function : \"{func}\";",
              f"{ind}    max_capacitance : {fmt(max(LOADS_PF))};", f"{ind}    max_transition : {fmt(maxtr)};",
              f"{ind}    related_ground_pin : \"VGND\";", f"{ind}    related_power_pin : \"VPWR\";"]
        for i in c.inputs:
            t = tabs[i]
            rel = (f"{i}_N" if neg else f"{i}_P") if c.in_diff else i
            sw = (lambda a, b: (b, a)) if neg else (lambda a, b: (a, b))
            sns = res["sense"][i]
            if neg and not c.in_diff:  # cmos2scl X_N from single A: inverted sense
                sns = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(sns, sns)
            if not neg:
                L += [f"{ind}    internal_power () {{", f"{ind}        related_pin : \"{rel}\";"]
                L += _table("rise_power", ptpl, t["rise_power"], ind + "        ")
                L += _table("fall_power", ptpl, t["fall_power"], ind + "        ")
                L.append(f"{ind}    }}")
            cr, cf = sw(t["cell_rise"], t["cell_fall"])
            rt, ft = sw(t["rise_transition"], t["fall_transition"])
            L += [f"{ind}    timing () {{", f"{ind}        related_pin : \"{rel}\";",
                  f"{ind}        timing_sense : \"{sns}\";", f"{ind}        timing_type : \"combinational\";"]
            L += _table("cell_rise", dtpl, cr, ind + "        ")
            L += _table("cell_fall", dtpl, cf, ind + "        ")
            L += _table("rise_transition", dtpl, rt, ind + "        ")
            L += _table("fall_transition", dtpl, ft, ind + "        ")
            L.append(f"{ind}    }}")
        L.append(f"{ind}}}")
    L.append("    }")
    return L


# --------------------------------------------------------------------------
# the bias cell: DC only (no arcs)
# --------------------------------------------------------------------------
def bias_static(nl: Netlists, corner: str) -> dict:
    body = nl.includes() + "Vdd vdd 0 DC 1.0\n" + nl.bias("")
    r = spice.run(body, "op\necho RES vbn $&v(vbn)\necho RES vbp $&v(vbp)\necho RES idd $&i(vdd)\n",
                  cell=BIAS, corner=corner, want=("vbn", "vbp", "idd"), temp=TEMP)
    return {"cell": BIAS, "corner": corner, "vbn": r["vbn"], "vbp": r["vbp"], "idd": -r["idd"]}


# --------------------------------------------------------------------------
# driver: every available cell, both corners, 2 workers
# --------------------------------------------------------------------------
def wait_for_rebuilds(timeout: float = 600.0, log=print) -> None:
    """build.py rebuilds a cell in build/<cell>.tmp with build/<cell> removed:
    wait until no cell of ours is half-built, so none is taken for missing."""
    t0 = time.time()
    while True:
        now = time.time()
        busy = []
        for n in ALL_CELLS:  # a .tmp folder untouched for a minute is a failed build, not a running one
            d = BUILD / f"{n}.tmp"
            try:
                latest = max([d.stat().st_mtime] + [f.stat().st_mtime for f in d.iterdir()])
            except (FileNotFoundError, ValueError):
                continue
            if now - latest < 60:
                busy.append(n)
        if not busy:
            return
        if time.time() - t0 > timeout:
            raise CharError(busy[0], "-", f"still being rebuilt after {timeout:.0f} s ({BUILD / busy[0]}.tmp)")
        log(f"waiting for the rebuild of {', '.join(busy)}", flush=True)
        time.sleep(10)


def available_cells() -> tuple[list[str], list[str]]:
    have, missing = [], []
    for n in ALL_CELLS:
        (have if pex_path(n).is_file() else missing).append(n)
    return have, missing


def lib_path(corner: str) -> Path:
    return LIB_DIR / f"{LIBRARY}__{corner}_025C_1v00.lib"


def run(corners=CORNERS, cells=None, workers: int = 2, out_dir: Path | None = None, log=print) -> dict:
    t0 = time.time()
    # ngspice's OpenMP threads do not pay off on cells this small: one core per worker
    os.environ["OMP_NUM_THREADS"] = "1"
    wait_for_rebuilds(log=log)
    have, missing = available_cells()
    for n in ("scl_buf", "scl_buf_sfb_1"):  # the level drivers
        if n not in have:
            raise CharError(n, "-", f"extracted {pex_path(n)} missing: needed for the input levels")
    cells = [n for n in (cells or have) if n != BIAS or n in have]
    logic = [n for n in cells if n != BIAS]
    nl = Netlists(sorted(set(logic) | {"scl_buf", "scl_buf_sfb_1"}))
    if BIAS in cells and nl.bias_kind != "extracted":
        raise CharError(BIAS, "-", "extracted netlist vanished while starting")
    try:
        levels = {}
        with ThreadPoolExecutor(max_workers=workers) as ex:
            fl = {(corner, k): ex.submit(driver_levels, nl, corner, k == "sfb")
                  for corner in corners for k in ("plain", "sfb")}
            for (corner, k), f in fl.items():
                levels.setdefault(corner, {})[k] = f.result()
        for corner in corners:
            log(f"levels {corner}: plain {levels[corner]['plain'][0]:.4f}/{levels[corner]['plain'][1]:.4f} V, "
                f"sfb {levels[corner]['sfb'][0]:.4f}/{levels[corner]['sfb'][1]:.4f} V", flush=True)
        def cost(n):  # longest first, for an even finish on 2 workers
            if n == BIAS:
                return 0.0
            c = ccell(n)
            # a CMOS output (6 ns edges) runs again at a ~1 ns step: ~15x a plain deck (measured)
            fine = 1.0 if c.out_diff else 15.0
            return fine * sum(len(sensitising(c, i)) for i in c.inputs) * T_SETTLE_CELL.get(n, T_SETTLE) / T_SETTLE
        jobs = sorted(((n, corner) for corner in corners for n in cells), key=lambda j: -cost(j[0]))
        results: dict = {corner: {} for corner in corners}
        with ThreadPoolExecutor(max_workers=workers) as ex:
            fut = {}
            for n, corner in jobs:
                if n == BIAS:
                    fut[ex.submit(bias_static, nl, corner)] = (n, corner)
                else:
                    fut[ex.submit(characterise, nl, n, corner, levels[corner])] = (n, corner)
            left = len(fut)
            try:
                for f in as_completed(fut):
                    n, corner = fut[f]
                    r = f.result()  # a CharError / SpiceError stops the run here, naming the cell
                    results[corner][n] = r
                    left -= 1
                    log(f"[{time.time() - t0:6.1f} s] {n} @ {corner} done ({left} left)", flush=True)
            except BaseException:
                for g in fut:
                    g.cancel()
                raise
        areas = {n: area_of(nl.results[n]) for n in cells}
        texts = {corner: liberty(corner, results[corner], areas, nl.bias_kind, missing) for corner in corners}
        out_dir = out_dir or LIB_DIR
        out_dir.mkdir(parents=True, exist_ok=True)
        for corner, text in texts.items():
            (out_dir / lib_path(corner).name).write_text(text)
        dt = time.time() - t0
        log(f"characterised {len(cells)} cells x {len(corners)} corners in {dt:.1f} s "
            f"(bias: {nl.bias_kind}; missing: {', '.join(missing) or 'none'})", flush=True)
        return {"results": results, "levels": levels, "seconds": dt, "bias": nl.bias_kind,
                "missing": missing, "texts": texts}
    finally:
        nl.cleanup()


# --------------------------------------------------------------------------
# spot check: one arc per cell re-simulated against the committed tables
# --------------------------------------------------------------------------
def resimulate_arcs(corners=CORNERS, workers: int = 2) -> dict:
    """For every cell in the Liberty files: input 1, its first sensitising
    state, both edges, one copy at (REF_SLEW_NS, REF_LOAD_PF) -- a deck of its
    own (one DUT, its own bias cell).  Returns {corner: [entry]} with entry =
    dict(cell, related (X_P's related pin), table (cell_rise/cell_fall), delay_ns)."""
    have = [n for n in available_cells()[0] if n != BIAS]
    nl = Netlists(sorted(set(have) | {"scl_buf", "scl_buf_sfb_1"}))
    try:
        def one(corner, name, levels):
            c = ccell(name)
            i = c.inputs[0]
            ev = arc_deck(nl, c, corner, levels["sfb" if c.sfb else "plain"], i, sensitising(c, i)[:1],
                          slews=(REF_SLEW_NS,), loads=(REF_LOAD_PF,))
            rel = f"{i}_P" if c.in_diff else i
            return [{"cell": name, "corner": corner, "related": rel, "table": f"cell_{e['out_edge']}",
                     "in_edge": e["in_edge"], "delay_ns": e["delay"] * 1e9} for e in ev]

        with ThreadPoolExecutor(max_workers=workers) as ex:
            lv = {corner: {k: ex.submit(driver_levels, nl, corner, k == "sfb") for k in ("plain", "sfb")}
                  for corner in corners}
            lv = {corner: {k: f.result() for k, f in d.items()} for corner, d in lv.items()}
            futs = {(corner, n): ex.submit(one, corner, n, lv[corner]) for corner in corners for n in have}
            out = {corner: [] for corner in corners}
            for (corner, n), f in futs.items():
                out[corner] += f.result()
        return out
    finally:
        nl.cleanup()


def compare_arcs(lib, entries, tol: float = 0.10) -> list[str]:
    """Entries whose re-simulated delay is not within tol of the table entry."""
    from stscl.characterize import libparse
    bad = []
    for e in entries:
        out = "X_P" if ccell(e["cell"]).out_diff else "X"
        t = libparse.arc(lib, e["cell"], out, e["related"]).one(e["table"])
        v = libparse.lookup(t, REF_SLEW_NS, REF_LOAD_PF)
        if abs(v - e["delay_ns"]) > tol * e["delay_ns"]:
            bad.append(f"{e['cell']} @ {e['corner']}: {e['related']} -> {out} {e['table']}: table {v:.4g} ns, "
                       f"re-simulated {e['delay_ns']:.4g} ns ({100 * (v / e['delay_ns'] - 1):+.1f} %)")
    return bad


def main(argv: list[str]) -> int:
    out = None
    if argv and argv[0] == "--out":
        out, argv = Path(argv[1]), argv[2:]
    try:
        run(cells=argv or None, out_dir=out, log=lambda *a, **k: print(*a, flush=True))
    except (CharError, spice.SpiceError) as e:
        print(f"FAILED: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
