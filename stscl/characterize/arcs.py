"""Decks and measurements: driver levels, static states, transient arcs and
the tables made from them.

Every simulation uses the extracted netlists of :mod:`netlists`.  Delay
threshold: a differential pin pair switches when its difference (``X_P -
X_N``, ``A_P - A_N``) crosses zero; a single-ended CMOS pin (cmos2scl ``A``,
scl2cmos ``X``) at 50 % of VPWR.  Transitions are 20 %..80 % of the swing of
the difference (or of the CMOS pin).  Inputs are ideal linear ramps between
the levels a real driver of the same family produces (measured per corner on
the extracted scl_buf / scl_buf_sfb_1); plain cells are driven at plain
levels, SFB cells at SFB levels.

The operating point (``vdd``, ``temp``; IREF is the :class:`Netlists`') is a
parameter of every deck, defaulting to :mod:`stscl.tech.oppoint`.
"""
from __future__ import annotations

import itertools
import time

import numpy as np

from stscl.cells.logic import CCell, ccell, sense, sensitising
from stscl.characterize import power, spice
from stscl.characterize.netlists import BIAS, CharError, Netlists, conn_of, supply
from stscl.tech.oppoint import TEMP, VDD, VSW as VSW_MIN

# table indices (time_unit 1 ns, capacitive_load_unit 1 pF).  A 10 nA gate
# has R ~ VSW/ISS = 20 Mohm: 10 fF gives tau ~ 0.3 us.
# The fastest edge an STSCL cell drives is ~84 ns (scl_buf, 1 fF load), so the
# slew index starts at 80 ns: the step limit (a quarter of the fastest edge, see
# arc_deck) is then 20 ns, not the 12.5 ns a 50 ns index costs.  Versus a 4x finer
# step the delays move < 1 % and transitions < 2 % (measured on scl_buf, scl_xor2_sfb_1).
SLEWS_NS = (80.0, 300.0, 1000.0, 3000.0)
LOADS_PF = (0.001, 0.01, 0.03, 0.1)
REF_SLEW_NS, REF_LOAD_PF = 300.0, 0.01  # the point quoted in reports and specify blocks (a grid point)
# A CMOS input (cmos2scl A) is driven by a CMOS gate: edges of ns, not of STSCL's us.  At the
# STSCL slews its input inverter switched long before A reached 50 % of VPWR on the slowest
# ramps (3000 ns: cell_fall -22 ns); a CMOS pin gets its own index (the converters' own CMOS
# output, scl2cmos X, has 6..60 ns edges).
CMOS_SLEWS_NS = (2.0, 10.0, 30.0, 100.0)
CMOS_REF_SLEW_NS = 30.0
# step limit of a CMOS-input deck: the ramp's corners are simulator breakpoints (its crossing
# is exact), what needs resolving is the input inverter's edge: 2.5 ns is within 0.3 % of a
# 0.5 ns step (a quarter of the 2 ns ramp) in delay and transition, 5x faster (measured on
# cmos2scl tt, 1 fF, every CMOS slew); 20 ns was 19 % off at 100 ns.
CMOS_TMAX = 2.5e-9
# ... and through each ramp of a CMOS input (and CMOS_IN_WINDOW either side) the step is at most
# CMOS_IN_STEP: its input inverter's crowbar and charge are an energy the 2.5 ns step did not
# resolve (cmos2scl tt, 10 ns, 10 fF: 122 aJ in the tables against 463 aJ at a 0.5 ns step, which
# a 1 ns step over the whole deck repeats within 2 %; the independent bench, 18 Dec).
CMOS_IN_STEP = 0.5e-9
CMOS_IN_WINDOW = 20e-9


def slews_of(c: CCell) -> tuple[float, ...]:
    """The input-slew index of a cell: STSCL pairs or a CMOS pin."""
    return SLEWS_NS if c.in_diff else CMOS_SLEWS_NS


def ref_slew_of(c: CCell) -> float:
    return REF_SLEW_NS if c.in_diff else CMOS_REF_SLEW_NS

# An arc deck's input rises at T_LEAD (from the DC solution), falls one segment (ramp + settling
# window) later and rises again a segment after that (see arc_deck).
T_LEAD = 0.5e-6
CUBIC = True  # cubic interpolation of the crossings
TMAX = None  # transient step limit (None: see arc_deck, a quarter of the fastest edge)
MAX_STEP = 50e-9  # the longest step of a deck, whatever its edges (see slew_decks)
# Bias: every transient deck drives VBN/VBP from ideal sources at the DC outputs of the extracted
# scl_replica_bias (Netlists.dc_bias), as a Liberty takes ideal supplies.  Gates sharing one bias
# cell and switching together kick its nets: 16 copies on one extracted bias cell were 1-3 % slower
# (scl_xor2_sfb_2 ss, input A, every slew and load) and the deck 45 % longer.  BIAS_GROUP is the
# cluster a bias cell serves in a block (the synthesis and block flows read it): the kick of 16
# gates switching at once stays within that 3 %.
BIAS_GROUP = 16
T_SETTLE = 14e-6  # after the slowest ramp ends, before the next edge
# the bulk-on-VPWR load is a current source: 100 fF settles in ~50 us, not ~10
T_SETTLE_CELL = {"scl_buf_vpwr": 120e-6}
# SFB cells drive every load through a follower (100 fF: ~0.5 us delay, not ~2 us), so their
# deck first runs with a shorter window; the settling check in arc_deck catches a copy that has
# not settled, and the deck then runs again with T_SETTLE.  One window per deck, so every
# (slew, load) of a table shares one time grid.  Measured on scl_buf_sfb_1 + scl_mux2_sfb_2 (tt, ss):
# 183 -> 121 CPU s, every delay and transition within 0.3 % of the 14 us window's.
T_SETTLE_SFB = 6e-6
SETTLE_MORE = 2.0  # the last window, in units of the full one (see settled_deck)


# --------------------------------------------------------------------------
# driver levels: what a real extracted scl_buf / scl_buf_sfb_1 puts out
# --------------------------------------------------------------------------
def driver_levels(nl: Netlists, corner: str, sfb: bool,
                  vdd: float = VDD, temp: float = TEMP) -> tuple[float, float]:
    drv = "scl_buf_sfb_1" if sfb else "scl_buf"
    body = nl.includes(drv) + supply("vdd", vdd=vdd) + nl.bias("")
    body += f"Vap ap 0 DC {vdd}\nVan an 0 DC {vdd - VSW_MIN}\n"
    body += nl.inst("drv", drv, conn_of(ccell(drv), "", "vdd", {"A_P": "ap", "A_N": "an"},
                                        {"X_P": "xp", "X_N": "xn"}, ""))
    body += nl.inst("fan", drv, conn_of(ccell(drv), "", "vdd", {"A_P": "xp", "A_N": "xn"},
                                        {"X_P": "fp", "X_N": "fn"}, ""))
    r = spice.run(body, "op\necho RES hi $&v(xp)\necho RES lo $&v(xn)\n", cell=f"{drv}(levels)",
                  corner=corner, want=("hi", "lo"), temp=temp)
    hi, lo = r["hi"], r["lo"]
    if hi - lo < VSW_MIN:
        raise CharError(drv, corner, f"driver swing {1e3 * (hi - lo):.1f} mV < 200 mV")
    return hi, lo


# --------------------------------------------------------------------------
# DC: static current per input state
# --------------------------------------------------------------------------
def static_states(nl: Netlists, c: CCell, corner: str, lv: tuple[float, float],
                  vdd: float = VDD, temp: float = TEMP) -> list[dict]:
    hi, lo = lv if c.in_diff else (vdd, 0.0)
    body = nl.includes(c.name) + supply("vdd", "vdut", vdd=vdd) + nl.bias("")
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
                ctl += f"alter V{i}={vdd if b else 0.0}\n"
        out = "v(x_p)-v(x_n)" if c.out_diff else "v(x)"
        ctl += f"op\nlet o{k}={out}\necho RES o{k} $&o{k}\necho RES i{k} $&i(vdut)\n"
    want = tuple(f"{p}{k}" for k in range(len(c.states)) for p in "oi")
    r = spice.run(body, ctl, cell=c.name, corner=corner, want=want, temp=temp)
    rows = []
    for k, st in enumerate(c.states):
        o, exp = r[f"o{k}"], c.f(st)
        if c.out_diff:
            ok = (o > 0) == exp
            if abs(o) < VSW_MIN:
                raise CharError(c.name, corner, f"state {st}: |X_P-X_N| = {1e3 * abs(o):.1f} mV < 200 mV")
        else:
            ok = (o > vdd / 2) == exp
        if not ok:
            raise CharError(c.name, corner, f"state {st}: output {o:.4f} V disagrees with {c.expr}")
        rows.append({"state": st, "out": o, "idd": -r[f"i{k}"]})
    return rows


# --------------------------------------------------------------------------
# transient arcs: one deck per (input, sensitising state), one DUT copy per
# (slew, load), each with its own supply and bias cell
# --------------------------------------------------------------------------
def _pwl(t0: float, t1: float, t2: float, tr: float, v0: float, v1: float) -> str:
    """v0 until t0, up to v1, down at t1, up again at t2: linear ramps of tr."""
    return (f"PWL(0 {v0} {t0:.6e} {v0} {t0 + tr:.6e} {v1} {t1:.6e} {v1} {t1 + tr:.6e} {v0} {t2:.6e} {v0} "
            f"{t2 + tr:.6e} {v1})")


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


def first_step(c: CCell, slews) -> float:
    """The step limit a deck starts with: a quarter of its fastest input ramp, at most 25 ns
    (a CMOS input: CMOS_TMAX)."""
    return min(min(slews), 100.0) * 1e-9 / 4 if c.in_diff else CMOS_TMAX


def arc_deck(nl: Netlists, c: CCell, corner: str, lv, i: str, sides: list,
             slews=SLEWS_NS, loads=LOADS_PF, vdd: float = VDD, temp: float = TEMP,
             settle: float | None = None, tmax: float | None = None, qs=None):
    """Simulate input i rising at t0, falling at t1 and rising again at t2 for every (state of
    the other inputs in ``sides``, slew, load): one DUT copy each, all in one deck (an ngspice
    start costs seconds), VBN/VBP ideal at the bias cell's DC outputs (Netlists.dc_bias).  Each
    edge starts one segment (the slowest ramp of ``slews`` and the settling window) after the one
    before.  Delay and transition of the first two edges are the tables' (the rise from the DC
    solution, the fall a segment after it, as the decks before had them).  The internal energy
    is that of the cycle t1..end (fall, rise): it ends a segment after its last edge, as it
    started.  A cycle over the first two edges started from the DC solution, in which a BDD node
    that no current flows through (scl_and3's nodes above C_P while C is low) has recharged by
    leakage for ever, and ended with the node one window into its recharge: the charge still
    owed showed as a negative internal energy (scl_and3 C, 3000 ns, 1 fF: -0.132 fJ an edge;
    over the closed cycle -0.0002 fJ).  ``tmax``: the step limit to start with (default
    :func:`first_step`); ``qs``: the quasi-static baseline if already simulated.

    Returns a list of events: dict(slew, load, in_edge, out_edge, delay, trans, energy, q_p, q_n, swing)."""
    hi, lo = lv if c.in_diff else (vdd, 0.0)
    tr_max = max(slews) * 1e-9 / 0.6
    ts = nl.tscale
    settle = settle or T_SETTLE_CELL.get(c.name, T_SETTLE) * ts
    seg = tr_max + settle
    t0 = T_LEAD
    t1, t2, tstop = t0 + seg, t0 + 2 * seg, t0 + 3 * seg
    body = nl.includes(c.name) + supply("vdd", vdd=vdd)
    vecs = []
    combos = list(itertools.product(range(len(sides)), slews, loads))
    for k, (si, s, cl) in enumerate(combos):
        side = sides[si]
        tr = s * 1e-9 / 0.6  # linear ramp: 20..80 % takes 0.6 of it
        btag = ""
        body += supply(f"vdd{k}", vdd=vdd)
        if k == 0:
            body += nl.dc_bias(btag, corner, vdd, temp)
        ins = {}
        for j in c.inputs:
            if c.in_diff:
                pn = {"P": (lo, hi), "N": (hi, lo)}
                for r, (a, b) in pn.items():
                    if j == i:
                        src = _pwl(t0, t1, t2, tr, a, b)
                    else:
                        src = f"DC {b if side[j] else a}"
                    body += f"V{j}{r.lower()}{k} {j.lower()}{r.lower()}{k} 0 {src}\n"
                    ins[f"{j}_{r}"] = f"{j.lower()}{r.lower()}{k}"
            else:
                src = _pwl(t0, t1, t2, tr, 0.0, vdd) if j == i else f"DC {vdd if side[j] else 0.0}"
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
    crossings: list[float] = []  # every output crossing of the last run (all three edges of every copy)

    def simulate(tmax, windows=None):
        ctl = f"tran 5n {tstop:.6e} 0 {tmax:.6e}\n"
        # wrdata: one file per copy keeps lines short
        for k in range(len(combos)):
            ctl += f"wrdata w{k}.txt " + " ".join(vecs[5 * k:5 * k + 5]) + "\n"
        r = spice.run(body + (_breakpoints(windows, tstop) if windows else ""), ctl, cell=f"{c.name}({i} arc)",
                      corner=corner, klu=True, files=tuple(f"w{k}.txt" for k in range(len(combos))), temp=temp)
        crossings.clear()
        in_mid = 0.0 if c.in_diff else vdd / 2
        events = []
        for k, (si, s, cl) in enumerate(combos):
            side = sides[si]
            a = r.data[f"w{k}.txt"]
            t = a[:, 0]
            vin, vout, idd, ip, inn = a[:, 1], a[:, 3], -a[:, 5], a[:, 7], a[:, 9]
            tr = s * 1e-9 / 0.6
            touts = []
            for edge, (ta, tb) in (("rise", (t0, t1)), ("fall", (t1, t2)), ("rise", (t2, tstop))):
                tin = _cross(t, vin, in_mid, ta - 1e-12, edge == "rise")
                before = vout[np.searchsorted(t, ta) - 1]
                after = vout[np.searchsorted(t, tb - 1e-9) - 1]
                tag = f"{i} {edge} {side} slew {s} ns load {cl} pF"
                if not c.out_diff and abs(after - before) < 0.8 * vdd:  # before the settling check: a
                    # CMOS output that never switches has not "settled too slowly"
                    raise CharError(c.name, corner, f"{tag}: X moves only {after - before:.3f} V")
                drift = abs(after - vout[np.searchsorted(t, tb - 2e-6 * ts) - 1])
                # settled: < 5 % of the swing in the last 2 us.  The shared replica bias recovers
                # from the kick of its copies switching together over ~15-30 us and moves the
                # swing by 1-2 % meanwhile (measured); a DUT output still on its way moves more.
                if drift > 0.05 * abs(after - before) / 2:
                    raise CharError(c.name, corner, f"{tag}: output still moves {1e3 * drift:.2f} mV in the last "
                                    f"{2 * ts:g} us before the next edge (settling window too short)")
                if c.out_diff and min(abs(before), abs(after)) < VSW_MIN:
                    raise CharError(c.name, corner, f"{tag}: |X_P-X_N| settles at "
                                    f"{1e3 * min(abs(before), abs(after)):.1f} mV < 200 mV")
                out_rise = after > before
                mid = 0.0 if c.out_diff else vdd / 2
                tout = _cross(t, vout, mid, ta, out_rise)
                v20, v80 = before + 0.2 * (after - before), before + 0.8 * (after - before)
                t20 = _cross(t, vout, v20, ta, out_rise)
                t80 = _cross(t, vout, v80, ta, out_rise)
                if tin is None or tout is None or t20 is None or t80 is None or tout > tb:
                    raise CharError(c.name, corner, f"{tag}: output does not cross within the window")
                touts.append(tout)
                crossings.append(tout)
                # input charge over the ramp and its settling (the mid (slew, load) copy is used)
                w = (t >= ta) & (t <= ta + tr + 5 * (tout - tin) + 1e-6 * ts)
                q_p = float(np.trapezoid(ip[w], t[w]))
                q_n = float(np.trapezoid(inn[w], t[w]))
                events.append({"slew": s, "load": cl, "in_edge": edge, "out_edge": "rise" if out_rise else "fall",
                               "delay": tout - tin, "trans": t80 - t20,
                               "q_p": q_p, "q_n": q_n, "swing": min(abs(before), abs(after)), "side": side})
            # the third edge closes the energy's cycle; its delay is not a table's
            events.pop()
            # internal energy: the closed cycle t1..end beyond the baseline, half to each edge
            # (stscl.characterize.power)
            if qs is not None:
                base = np.interp(power.ramp_fraction(t, (t0, t1, t2), tr), *qs[si])
            else:
                base = power.step_baseline(t, idd, t1, t2, *touts[1:])
            e_half = power.cycle_energy(t, idd, base, t1, vdd) / 2
            if not c.out_diff:  # a CMOS output charged its load once per cycle: switching power, not internal
                e_half -= power.load_energy(cl * 1e-12, vdd) / 2
            for e in events[-2:]:
                e["energy"] = e_half
        return events

    if qs is None and power.uses_quasi_static(c):
        qs = power.quasi_static(nl, c, corner, lv, i, sides, vdd, temp)
    if not c.out_diff and not TMAX:
        return _windowed(simulate, crossings, c, corner, i, first_step(c, slews), tmax)
    tmax = TMAX or tmax or first_step(c, slews)
    # a CMOS input: CMOS_IN_STEP through each of its ramps (the slowest of the deck's, both ends)
    ramps = None if c.in_diff else [(ta - CMOS_IN_WINDOW, ta + tr_max + CMOS_IN_WINDOW, CMOS_IN_STEP)
                                    for ta in (t0, t1, t2)]
    # Checked after each run: the step at most a quarter of the fastest output transition and a
    # third of the shortest delay (scl_buf_vpwr at the 3000 ns slew, 1 fF: 79 ns of delay inside a
    # 5 us ramp and a 1.2 us edge; with 50 ns steps its delay came out 5 % long, 0.6 % at 20 ns).
    for _ in range(3):
        events = simulate(tmax, ramps)
        fastest = min(e["trans"] for e in events)
        quick = min(abs(e["delay"]) for e in events)
        if TMAX or (tmax <= fastest / 4 and tmax <= quick / 3):
            return events
        tmax = min(fastest / 6, quick / 4)
    raise CharError(c.name, corner, f"{i}: the step limit never reached a quarter of the fastest "
                    f"transition ({1e9 * fastest:.3g} ns) and a third of the shortest delay ({1e9 * quick:.3g} ns)")


def _breakpoints(windows: list[tuple[float, float, float]], tstop: float) -> str:
    """A source of no load whose PWL corners are simulator breakpoints: every ``step`` through
    each (start, end, step) window, so that no time step there is longer."""
    pts, last = [0.0], 0.0
    for a, b, step in sorted(windows):
        x = max(a, last + step)
        while x < b and x < tstop:
            pts.append(x)
            x += step
        last = pts[-1]
    pts.append(max(tstop, last + 1e-9))
    lines = ["Vbrk brk 0 PWL("]
    for k in range(0, len(pts), 8):
        lines.append("+ " + " ".join(f"{x:.6e} 0" for x in pts[k:k + 8]))
    return "\n".join(lines) + ")\nRbrk brk 0 1e9\n"


def _windowed(simulate, crossings: list, c: CCell, corner: str, i: str, coarse: float, fine: float | None) -> list:
    """A CMOS output's deck: its edges take ns, the STSCL input stage behind it us.  Run with the
    input ramp's step (``coarse``) to find the output crossings, then again with that step and
    breakpoints every ``fine`` through a window around each crossing (four coarse steps and three
    transitions each way); ``fine`` (None: from the first run) is a sixth of the fastest output
    transition, checked after each run as arc_deck checks its step.  Against a fine step over the
    whole deck (scl2cmos A, tt, 80 and 3000 ns, every load; 18 Dec): delays within 0.06 ns,
    transitions within 0.7 %, the cycle's charge within 1e-18 C, 7-10x fewer time points."""
    events = simulate(coarse)
    if not fine or fine >= coarse:  # the first slew's deck: from this run
        fine = min(e["trans"] for e in events) / 6
    for _ in range(3):
        w = 4 * coarse + 3 * max(e["trans"] for e in events)
        events = simulate(coarse, [(x - w, x + w, fine) for x in sorted(crossings)])
        fastest = min(e["trans"] for e in events)
        quick = min(abs(e["delay"]) for e in events)
        if fine <= fastest / 4 and coarse <= quick / 3:
            return events
        fine = fastest / 6
    raise CharError(c.name, corner, f"{i}: the window step never reached a quarter of the fastest transition "
                    f"({1e9 * fastest:.3g} ns) or the deck's step a third of the shortest delay ({1e9 * quick:.3g} ns)")


# --------------------------------------------------------------------------
# one cell at one corner
# --------------------------------------------------------------------------
def characterise(nl: Netlists, name: str, corner: str, levels: dict,
                 vdd: float = VDD, temp: float = TEMP) -> dict:
    c = ccell(name)
    lv = levels["sfb" if c.sfb else "plain"]
    t0 = time.time()
    static = static_states(nl, c, corner, lv, vdd=vdd, temp=temp)
    arcs = {}
    for i in c.inputs:
        arcs[i] = settled_deck(nl, c, corner, lv, i, sensitising(c, i), slews=slews_of(c), vdd=vdd, temp=temp)
    dv = (lv[0] - lv[1]) if c.in_diff else vdd
    bias_caps = power.bias_pin_caps(nl, c, corner, lv, vdd, temp)
    return {"cell": name, "corner": corner, "levels": lv, "static": static, "arcs": arcs, "slews": slews_of(c),
            "ref_slew": ref_slew_of(c), "bias_caps": bias_caps,
            "sense": {i: sense(c, i) for i in c.inputs}, "dv_in": dv, "seconds": time.time() - t0}


def slew_decks(nl: Netlists, c: CCell, corner: str, lv, i: str, sides: list, slews=SLEWS_NS,
               settle: float | None = None, qs=None, **kw) -> list:
    """The tables of input i: one :func:`arc_deck` per slew, fastest first, each with its own
    segment (its ramp and the settling window).  Step limit of each deck: a quarter of its input ramp and a
    sixth of the fastest output transition of the decks before (transitions grow with the input
    slew), at most MAX_STEP (a CMOS pin: 25 ns, or CMOS_TMAX), as :func:`sequential.c2q_tables` does for
    clock-to-Q; arc_deck runs a deck again when its own outputs were faster.

    One deck of every slew ran 35 s (scl_mux2 A, tt); per slew with the step limits above
    15 s, every delay and transition within 0.5 % of a 4 ns step (the one deck: 0.12 %)."""
    events, fastest = [], float("inf")
    for s in sorted(slews):
        ramp = min(s * 1e-9 / 4, MAX_STEP * nl.tscale) if c.in_diff and c.out_diff else first_step(c, (s,))
        ev = arc_deck(nl, c, corner, lv, i, sides, slews=(s,), settle=settle,
                      tmax=min(ramp, fastest / 6), qs=qs, **kw)
        fastest = min([fastest] + [e["trans"] for e in ev])
        events += ev
    return events


def settled_deck(nl: Netlists, c: CCell, corner: str, lv, i: str, sides: list, vdd: float = VDD,
                 temp: float = TEMP, **kw) -> list:
    """:func:`slew_decks` with the cell's settling window: SFB cells first with T_SETTLE_SFB,
    every slew again with the full window if a copy had not settled (one window per table), and
    once more with SETTLE_MORE times it (a cell slower at another operating point: cmos2scl at tt
    0.70 V, 100 fF, moved 19 mV in the last 2 us of the 14 us window)."""
    full = T_SETTLE_CELL.get(c.name, T_SETTLE) * nl.tscale
    qs = power.quasi_static(nl, c, corner, lv, i, sides, vdd, temp) if power.uses_quasi_static(c) else None
    windows = ([T_SETTLE_SFB * nl.tscale] if c.sfb and c.name not in T_SETTLE_CELL else []) + [full, SETTLE_MORE * full]
    for k, settle in enumerate(windows):
        try:
            ev = slew_decks(nl, c, corner, lv, i, sides, settle=settle, qs=qs, vdd=vdd, temp=temp, **kw)
            for e in ev:  # the window is part of the tables' definition (the Liberty header states it)
                e["settle"] = settle
            return ev
        except CharError as e:
            if "settling window too short" not in str(e) or k == len(windows) - 1:
                raise


def tables(res: dict, i: str) -> dict:
    """cell_rise / cell_fall / rise_transition / fall_transition / rise_power / fall_power tables
    of input i (worst case over the sensitising states and input edges), [slew][load]."""
    out = {}
    for q, key in (("cell", "delay"), ("transition", "trans"), ("power", "energy")):
        for oe in ("rise", "fall"):
            t = np.full((len(res["slews"]), len(LOADS_PF)), np.nan)
            for e in res["arcs"][i]:
                if e["out_edge"] != oe:
                    continue
                a, b = res["slews"].index(e["slew"]), LOADS_PF.index(e["load"])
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
    ref = [e for e in res["arcs"][i] if e["slew"] == res["ref_slew"] and e["load"] == REF_LOAD_PF]
    caps = {}
    for pin, key in (("P", "q_p"), ("N", "q_n")):
        rise = [abs(e[key]) for e in ref if (e["in_edge"] == "rise") == (pin == "P")]
        fall = [abs(e[key]) for e in ref if (e["in_edge"] == "rise") != (pin == "P")]
        caps[pin] = (max(rise) / res["dv_in"] * 1e12, max(fall) / res["dv_in"] * 1e12)
    return caps


# --------------------------------------------------------------------------
# the bias cell: DC only (no arcs)
# --------------------------------------------------------------------------
def bias_static(nl: Netlists, corner: str, vdd: float = VDD, temp: float = TEMP) -> dict:
    body = nl.includes() + supply("vdd", vdd=vdd) + nl.bias("")
    r = spice.run(body, "op\necho RES vbn $&v(vbn)\necho RES vbp $&v(vbp)\necho RES idd $&i(vdd)\n",
                  cell=BIAS, corner=corner, want=("vbn", "vbp", "idd"), temp=temp)
    return {"cell": BIAS, "corner": corner, "vbn": r["vbn"], "vbp": r["vbp"], "idd": -r["idd"],
            "bias_caps": power.bias_pin_caps(nl, None, corner, None, vdd, temp)}


