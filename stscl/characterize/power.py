"""Internal energy of a switching event and the capacitance of the bias pins.

Internal energy (the Liberty ``internal_power`` tables)
-------------------------------------------------------
An STSCL gate draws its tail current whatever it does; what an event adds is small
and was measured wrongly by the first bench, which gave negative tables
(72 of them; 15 of 16 entries of scl_buf at tt).  The causes, all in the bench:

* The static current the event was measured against stepped from the old
  state's to the new state's at the *output* crossing, and the window of each
  edge ended before every internal node had recharged.  Charge an edge takes
  from an internal node's capacitance (a BDD node that loses its current
  discharges into the tail, so VPWR supplies less) is given back on the other
  edge; split between two windows it showed as a negative energy on one edge
  and a positive one on the other (scl_and3 C: -0.79 / +0.70 fJ at 80 ns, 1 fF).
  Here the energy of a whole cycle (input up, settle, input down, settle) is
  measured and half of it is given to each edge: what one edge borrows the
  other returns inside the same integral.
* The cycle must be closed: it must end in the state it starts in.  It started from
  the DC solution, in which a BDD node that no current flows through (scl_and3's nodes
  above C_P while C is low; in scl_xor2 one side's node in either state) has recharged by
  leakage for ever, and ended one settling window after the last edge, the node part
  recharged: the charge still owed showed as a negative energy (scl_and3 C, 3000 ns,
  1 fF: -0.132 fJ an edge; scl_xor2 B: -0.046 fJ; it fell with a longer window, +0.002 fJ
  with 60 us).  The input now rises (from the DC solution), falls and rises again, one
  segment apart (arcs.arc_deck); the energy is that of the fall-rise cycle, which ends a
  segment after its last edge as it started, as in a gate switching with a period of two
  segments (scl_and3 C: -0.0002 fJ, scl_xor2 B: -0.0003 fJ, below the Liberty's 0.001 fJ
  resolution; reltol 1e-4 / 1e-5 / 1e-6 give the same figures to 0.001 fJ).
* While an input pair is balanced the gate draws less: the tail's drain
  (the common source of the on pair) sits lower and the tail carries ~2 % less
  (scl_buf tt: 9.62 nA at balance against 9.83 nA settled, an operating-point
  sweep).  Over a 5 us input ramp this is -0.64 fJ, proportional to the slew:
  a *static* current of the intermediate input state, which the Liberty cannot
  state as leakage (its ``when`` states are logic states).  The baseline
  here is therefore the quasi-static current: the supply current of an
  operating point with the inputs held at their instantaneous value
  (:func:`quasi_static`, 21 points along the ramp); what remains is the energy
  the event costs beyond it.  The dip itself is left out of the power total, which
  therefore overstates the power of slowly switching gates by up to 2 % of
  their static power while their inputs move.
  This holds for every cell with an STSCL input, scl2cmos too: its current moves
  with its input pair along the ramp (ss: 27.5 nA with A low, 18.8 with A high, 16.8 at
  two thirds of the ramp), and the settled states' currents switched at the output
  crossing, 1.1 us after the input at the 3000 ns slew, gave -9.0 fJ; its output
  inverter's crowbar current while the input is held is 2.4 nA over 1 % of the ramp
  (a 201-point sweep), so the quasi-static baseline leaves its switching crowbar
  (180 nA peaks) in the internal energy.  A CMOS input (cmos2scl A, ns edges) keeps the
  settled states' currents as the baseline, switched at the output crossings: the
  crowbar of its input inverter while A crosses mid-rail is a real cost of its edge.
  A CMOS output's own load energy (C VDD^2 per cycle) is left to the
  tool's switching power, as Liberty wants.  An STSCL output takes no net charge from VPWR
  over a cycle (one rail rises as the other falls); a tool still adds 0.5 C VDD^2 per toggle
  of an STSCL net as switching power, an overestimate the Liberty cannot correct.

Each output rail carries half of the cell's event energy (``internal_power`` on
X_P and on X_N): a tool adds the internal power of every output that toggles,
and both rails toggle on every event.

Bias pins
---------
VBN, VBP (every gate) and IREF (the bias cell) are gates of long fets; their
capacitance is measured by a small-signal AC analysis at the operating point
(:func:`bias_pin_caps`): a 1 V AC source in series with the pin (VBN/VBP,
the bias cell's output impedance of a few Mohm is negligible beside the
pin's ~1e11 ohm at 1 kHz) or an AC current into the IREF node, C = Im(Y)/omega.
"""
from __future__ import annotations

import numpy as np

from stscl.cells.logic import CCell
from stscl.characterize import spice
from stscl.characterize.netlists import BIAS, Netlists, conn_of, supply
from stscl.tech.oppoint import TEMP, VDD

QS_POINTS = 21  # operating points along a ramp (the current is smooth in the input)
AC_FREQ = 1e3  # Hz: far below every pole of a 10 nA gate loaded by fF


def uses_quasi_static(c: CCell) -> bool:
    """An STSCL input: the baseline is the quasi-static current (see the module notes)."""
    return c.in_diff


def _dc_inputs(c: CCell, i: str, side: dict, k: int, lv, vdd: float, frac: float = 0.0) -> tuple[str, dict]:
    """DC sources of copy k: input i at ramp fraction ``frac``, the others at ``side``."""
    hi, lo = lv if c.in_diff else (vdd, 0.0)
    body, ins = "", {}
    for j in c.inputs:
        f = frac if j == i else float(side[j])
        if c.in_diff:
            for r, (a, b) in {"P": (lo, hi), "N": (hi, lo)}.items():
                body += f"V{j}{r.lower()}{k} {j.lower()}{r.lower()}{k} 0 DC {a + (b - a) * f}\n"
                ins[f"{j}_{r}"] = f"{j.lower()}{r.lower()}{k}"
        else:
            body += f"V{j}{k} {j.lower()}{k} 0 DC {vdd * f}\n"
            ins[j] = f"{j.lower()}{k}"
    return body, ins


def quasi_static(nl: Netlists, c: CCell, corner: str, lv, i: str, sides: list,
                 vdd: float = VDD, temp: float = TEMP) -> list[tuple[np.ndarray, np.ndarray]]:
    """Per side: (ramp fractions, supply current in A) with input i held along its ramp.
    VBN/VBP ideal at the bias cell's DC outputs, as in the transient decks whose current this is
    the baseline of (arcs.arc_deck).  With the extracted 180-site bias cell in the deck each
    operating point took ~1.5 s, half of a whole arc deck (scl_xor2 A, tt: 32 of 69 s)."""
    hi, lo = lv if c.in_diff else (vdd, 0.0)
    fr = np.linspace(0.0, 1.0, QS_POINTS)
    body = nl.includes(c.name) + supply("vdd", vdd=vdd) + nl.dc_bias("", corner, vdd, temp)
    for k, side in enumerate(sides):
        b, ins = _dc_inputs(c, i, side, k, lv, vdd)
        body += b + supply(f"vdd{k}", vdd=vdd)
        outs = {p: f"{p.lower()}{k}" for p in c.out_pins}
        body += nl.inst(f"dut{k}", c.name, conn_of(c, "", f"vdd{k}", ins, outs, ""))
    states = []
    for f in fr:
        st = {}
        for k in range(len(sides)):
            if c.in_diff:
                st[f"V{i}p{k}"] = lo + (hi - lo) * f
                st[f"V{i}n{k}"] = hi - (hi - lo) * f
            else:
                st[f"V{i}{k}"] = vdd * f
        states.append(st)
    probes = {f"c{k}_": f"i(vdd{k})" for k in range(len(sides))}
    r = spice.run(body, spice.op_states(states, probes), cell=f"{c.name}({i} quasi-static)", corner=corner,
                  want=tuple(f"c{k}_{n}" for k in range(len(sides)) for n in range(len(fr))), temp=temp)
    return [(fr, np.array([-r[f"c{k}_{n}"] for n in range(len(fr))])) for k in range(len(sides))]


def ramp_fraction(t: np.ndarray, edges, tr: float) -> np.ndarray:
    """Where input i is on its ramp: 0 (low) .. 1 (high), starting low, up at edges[0], down at
    edges[1], up at edges[2] ... (linear ramps of tr)."""
    f = np.zeros_like(t)
    for k, te in enumerate(edges):
        r = np.clip((t - te) / tr, 0.0, 1.0)
        f = np.where(t >= te, r if k % 2 == 0 else 1.0 - r, f)
    return f


def cycle_energy(t: np.ndarray, idd: np.ndarray, base: np.ndarray, t_from: float, vdd: float) -> float:
    """Energy (J) drawn from VPWR beyond ``base`` from t_from to the end of the run (one whole cycle)."""
    m = t >= t_from
    return vdd * float(np.trapezoid(idd[m] - base[m], t[m]))


def load_energy(c_load: float, vdd: float) -> float:
    """What a CMOS output's load takes from VPWR per cycle, C * VDD^2: a tool adds it as switching
    power (0.5 C V^2 per toggle), so the Liberty's internal energy leaves it out."""
    return c_load * vdd * vdd


def step_baseline(t: np.ndarray, idd: np.ndarray, t1: float, t2: float, tout_1: float,
                  tout_2: float) -> np.ndarray:
    """The settled currents of a cycle with input edges at t1 and t2 and output crossings at
    tout_1 and tout_2: the state's before t1 outside the crossings, the other state's (just
    before t2) between them."""
    i0 = idd[np.searchsorted(t, t1) - 1]
    i1 = idd[np.searchsorted(t, t2) - 1]
    return np.where((t >= tout_1) & (t < tout_2), i1, i0)


def bias_pin_caps(nl: Netlists, c: CCell | None, corner: str, lv, vdd: float = VDD,
                  temp: float = TEMP) -> dict[str, float]:
    """Capacitance (pF) of the bias pins of cell ``c`` (VBN, VBP) or of the bias cell
    (``c`` None: IREF), at the operating point with every input low."""
    w = 2 * np.pi * AC_FREQ
    body = nl.includes(*(() if c is None else (c.name,))) + supply("vdd", vdd=vdd)
    probes = {}
    if c is None:
        body += f"Iref vdd iref {nl.iref}\nIac 0 iref DC 0 AC 1\n"
        body += nl.inst("b", BIAS, {"IREF": "iref", "VBN": "vbn", "VBP": "vbp", "VGND": "0", "VNB": "0",
                                     "VPWR": "vdd"})
        probes["IREF"] = "iref"
    else:
        pins = [p for p in ("VBN", "VBP") if p in c.pins]
        for k, p in enumerate(pins):  # one copy per pin, each with its own bias cell
            body += nl.bias(f"_{k}")
            b, ins = _dc_inputs(c, c.inputs[0] if c.inputs else "", {j: 0 for j in c.inputs}, k, lv, vdd)
            outs = {q: f"{q.lower()}{k}" for q in c.out_pins}
            conn = conn_of(c, "", "vdd", ins, outs, f"_{k}")
            conn[p] = f"pin{k}"
            body += b + f"Vac{k} pin{k} {p.lower()}_{k} DC 0 AC 1\n" + nl.inst(f"dut{k}", c.name, conn)
            probes[p] = f"vac{k}"
    ctl = f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}\n"
    for p, node in probes.items():
        if p == "IREF":  # Y = I / V with I = 1 A into the node
            ctl += f"let y_{p} = 1 / v({node})\n"
        else:  # current into the pin through the series source (ngspice: into its + node)
            ctl += f"let y_{p} = -i({node})\n"
        ctl += f"let c_{p} = imag(y_{p})\necho RES c{p} $&c_{p}\n"
    name = BIAS if c is None else c.name
    r = spice.run(body, ctl, cell=f"{name}(bias pins)", corner=corner, want=tuple(f"c{p}" for p in probes),
                  temp=temp)
    return {p: abs(r[f"c{p.lower()}"]) / w * 1e12 for p in probes}
