"""The sequential procedure: latches and flip-flops on their extracted netlists, beside
the combinational one (:mod:`.arcs`), with the same netlists, bias cells, driver levels,
delay threshold (zero crossing of a pair's difference) and 20..80 % transitions.

Pin roles as CharLib's: the cell's ``clock`` (CLK; a latch is transparent while CLK_P is
high, a flip-flop takes its function at the rising edge of CLK_P) and its data inputs (D,
and RESET of scl_dffr, a synchronous reset: a data input of the function D & !RESET).

* clock-to-Q: Q rising and falling after the clock edge, vs clock slew and load (the
  combinational index, :data:`arcs.SLEWS_NS` x :data:`arcs.LOADS_PF`); a latch also
  D-to-Q while transparent, vs data slew and load.  One deck per slew (its step limit is a
  quarter of that slew's ramp, not of the fastest one).  Q's crossing is searched from the
  start of the clock ramp: on a 3 us ramp at 1 fF a flip-flop's Q crosses before the clock
  pair does (the slave steers before the zero crossing), a negative delay.
* setup, hold and minimum pulse width: :mod:`.seqsearch` (a bracket from the clock-to-Q
  delay, then a k-section search to a stated resolution on a 10 % push-out).

Settling: every copy waits a settling window after each event (:data:`SETTLE_SHORT` by
load).  After the run each window before a measured event is checked (:func:`drift`): the
move still to come, extrapolated from Q at 1/3, 2/3 and the end of the window, must be less
than :data:`DRIFT` (2 %) of |Q|; a deck with a copy that has not settled runs again with
:data:`SETTLE_LONG` (the windows the procedure had before), and a copy that has not settled
then either stops the run with a CharError.  (With a window too short the 100 fF clock-to-Q
copies left 6.75 % to move after 10 us; after 14 us 1.3 %, measured on scl_dff at tt.)

Every copy of a deck has its own supply; VBN/VBP are ideal at the DC outputs of the extracted bias
cell, as in :mod:`.arcs`.  A copy whose output swing settles below 200 mV, or whose
reference arc does not switch, stops the run with a CharError naming the cell.
"""
from __future__ import annotations

import time

import numpy as np

from stscl.cells import celltable
from stscl.cells.logic import ccell, eval_function
from stscl.characterize import spice
from stscl.characterize.arcs import LOADS_PF, REF_LOAD_PF, REF_SLEW_NS, SETTLE_MORE, SLEWS_NS, T_SETTLE, _cross
from stscl.characterize.netlists import CharError, Netlists, conn_of
from stscl.tech.oppoint import TEMP, VDD, VSW as VSW_MIN

T0 = 2e-6  # first event
# settling windows after each event, by load: tried first (SHORT), and again when a copy has
# not settled (LONG, the windows of the first version of this procedure).  Q's time constant
# is its load plus ~5 fF of its own times ~VSW / ISS.
SETTLE_SHORT = {0.001: 3e-6, 0.01: 3e-6, 0.03: 6e-6, 0.1: T_SETTLE}
SETTLE_LONG = {0.001: 6e-6, 0.01: 6e-6, 0.03: 9e-6, 0.1: T_SETTLE}
DRIFT = 0.02  # settled: Q has less than 2 % of |Q| still to move at the end of a window (drift)


def ramp(ns: float) -> float:
    """A linear ramp whose 20..80 % takes ns."""
    return ns * 1e-9 / 0.6


class Copy:
    """One DUT copy: the waveforms of its inputs (logic events) and its load."""

    def __init__(self, c: celltable.Cell, init: dict, load: float):
        self.c, self.load = c, load
        self.init = dict(init)
        self.events: dict[str, list] = {i: [] for i in c.inputs}  # input -> [(t start, value, duration)]
        self.quiet: list = []  # settling windows (start, end): Q must have settled by their end
        self.t = T0

    def at(self, pin: str, value: float, t: float, slew_ns: float) -> float:
        """Input ``pin`` ramps to ``value`` from t; returns its zero crossing."""
        self.events[pin].append((t, value, ramp(slew_ns)))
        return t + ramp(slew_ns) / 2

    def rest(self, t: float, wait: float, check: bool = True) -> None:
        """Nothing moves from t for ``wait``: a settling window (``check``: Q must have settled
        at its end, see :func:`drift`); the copy's time is its end."""
        if check:
            self.quiet.append((t, t + wait))
        self.t = t + wait

    def then(self, pin: str, value: int, slew_ns: float, wait: float) -> float:
        """The next event at the copy's time, then a settling window; returns its crossing."""
        x = self.at(pin, value, self.t, slew_ns)
        self.rest(self.t + ramp(slew_ns), wait)
        return x

    def pulse(self, pin: str, t: float, width: float, slew_ns: float) -> None:
        """A pulse away from the pin's value and back, crossing zero at t and t + width.
        Narrower than its ramp it is a triangle of the same slopes, short of the other level
        (time points going back would make ngspice draw a full pulse of another width)."""
        tr, v0 = ramp(slew_ns), self.value(pin)
        if width >= tr:
            self.at(pin, 1 - v0, t - tr / 2, slew_ns)
            self.at(pin, v0, t + width - tr / 2, slew_ns)
            return
        peak = v0 + (1 - 2 * v0) * (0.5 + width / (2 * tr))
        self.events[pin] += [(t - tr / 2, peak, (tr + width) / 2), (t + width / 2, v0, (tr + width) / 2)]

    def pwl(self, pin: str, hi: float, lo: float) -> tuple[str, str]:
        def lvl(b, a, z):
            return a if b == 1 else z if b == 0 else z + b * (a - z)
        v = self.init[pin]
        pts = [("0.000000e+00", v)]
        for t, val, tr in sorted(self.events[pin]):
            for tt, b in ((t, v), (t + tr, val)):
                ts = f"{tt:.6e}"
                if float(ts) < float(pts[-1][0]) or (ts == pts[-1][0] and b != pts[-1][1]):
                    raise ValueError(f"{self.c.name}: {pin} events overlap at {ts} s")
                if ts != pts[-1][0]:  # a ramp right after another: one point
                    pts.append((ts, b))
            v = val
        fp = " ".join(f"{t} {lvl(b, hi, lo)}" for t, b in pts)
        fn = " ".join(f"{t} {lvl(b, lo, hi)}" for t, b in pts)
        return f"PWL({fp})", f"PWL({fn})"

    def value(self, pin: str) -> float:
        """The pin's value after its last event."""
        return sorted(self.events[pin])[-1][1] if self.events[pin] else self.init[pin]

    def swing_time(self) -> float:
        """The time the fastest slope of the copy takes for a whole swing (its shortest ramp)."""
        out = float("inf")
        for pin, ev in self.events.items():
            v = self.init[pin]
            for _, val, tr in sorted(ev):
                if val != v:
                    out = min(out, tr / abs(val - v))
                v = val
        return out

    @property
    def end(self) -> float:
        return max([self.t] + [t + tr for ev in self.events.values() for t, _, tr in ev])


def run_deck(nl: Netlists, c: celltable.Cell, corner: str, lv, copies: list[Copy], label: str,
             vdd: float = VDD, temp: float = TEMP, currents: bool = False, tmax: float | None = None) -> list[dict]:
    """Simulate every copy in one deck (to the end of the longest); per copy the time and the
    differences of Q and of each input pair, the supply current and (``currents``) each input
    source's current.  Step limit: ``tmax``, at most a quarter of the fastest input ramp."""
    hi, lo = lv
    cc = ccell(c.name)
    q = c.output
    body = nl.includes(c.name) + f"Vdd vdd 0 DC {vdd}\n"
    tstop = max(cp.end for cp in copies)
    vecs = []
    for k, cp in enumerate(copies):
        btag = ""
        body += f"Vdd{k} vdd{k} 0 DC {vdd}\n"
        if k == 0:
            body += nl.dc_bias(btag, corner, vdd, temp)  # ideal at the bias cell's DC (arcs.py)
        ins = {}
        for i in c.inputs:
            sp, sn = cp.pwl(i, hi, lo)
            body += f"V{i}p{k} {i.lower()}p{k} 0 {sp}\nV{i}n{k} {i.lower()}n{k} 0 {sn}\n"
            ins.update({f"{i}_P": f"{i.lower()}p{k}", f"{i}_N": f"{i.lower()}n{k}"})
        outs = {f"{q}_P": f"qp{k}", f"{q}_N": f"qn{k}"}
        body += f"Cqp{k} qp{k} 0 {cp.load * 1e-12:.6e}\nCqn{k} qn{k} 0 {cp.load * 1e-12:.6e}\n"
        body += nl.inst(f"dut{k}", c.name, conn_of(cc, "", f"vdd{k}", ins, outs, btag))
        vecs.append([f"v(qp{k})-v(qn{k})", f"i(vdd{k})"] + [f"v({i.lower()}p{k})-v({i.lower()}n{k})"
                                                             for i in c.inputs]
                    + ([f"i(v{i.lower()}{r}{k})" for i in c.inputs for r in "pn"] if currents else []))
    step = min([cp.swing_time() / 4 for cp in copies] + ([tmax] if tmax else []))
    ctl = f"tran 5n {tstop:.6e} 0 {step:.6e}\n"
    ctl += "".join(f"wrdata w{k}.txt " + " ".join(v) + "\n" for k, v in enumerate(vecs))
    r = spice.run(body, ctl, cell=f"{c.name}({label})", corner=corner, klu=True, temp=temp,
                  files=tuple(f"w{k}.txt" for k in range(len(copies))))
    out = []
    for k in range(len(copies)):
        a = r.data[f"w{k}.txt"]
        d = {"t": a[:, 0], "q": a[:, 1], "idd": -a[:, 3]}
        for j, i in enumerate(c.inputs):
            d[i] = a[:, 5 + 2 * j]
            if currents:
                for m, rr in enumerate("PN"):
                    d[f"i_{i}_{rr}"] = a[:, 5 + 2 * len(c.inputs) + 2 * (2 * j + m)]
        out.append(d)
    return out


def drift(cp: Copy, w: dict) -> float:
    """The largest move of Q still to come after a settling window of the copy, over |Q| there:
    an exponential through Q at 1/3, 2/3 and the end of the window, extrapolated (a window
    whose last third moves as much as its middle third has not started settling: its whole
    last-third move counts, twice)."""
    worst = 0.0
    for a, b in cp.quiet:
        q1, q2, q3 = (_at(w, "q", a + (b - a) * k / 3) for k in (1, 2, 3))
        d1, d2 = q2 - q1, q3 - q2
        rho = d2 / d1 if d1 else 0.0
        rest = abs(d2) * rho / (1 - rho) if 0 <= rho < 0.5 else 2 * abs(d2)
        worst = max(worst, rest / max(abs(q3), VSW_MIN))
    return worst


def settled_deck(nl: Netlists, c: celltable.Cell, corner: str, lv, build, load: float, label: str,
                 vdd: float, temp: float, log=None, currents: bool = False, tmax: float | None = None):
    """``build(settle)`` -> (copies, anything); run with the SHORT window of ``load``, and again
    with the LONG one if a copy has not settled (:func:`drift`), then with SETTLE_MORE times
    LONG (a cell slower at another operating point: scl_dff at tt 0.70 V left 9.9 % after 14 us at
    100 fF).  Returns (copies, anything, waves)."""
    for settle in (SETTLE_SHORT[load] * nl.tscale, SETTLE_LONG[load] * nl.tscale,
                   SETTLE_MORE * SETTLE_LONG[load] * nl.tscale):
        copies, meta = build(settle)
        ws = run_deck(nl, c, corner, lv, copies, label, vdd, temp, currents, tmax)
        moved = max(drift(cp, w) for cp, w in zip(copies, ws))
        if moved <= DRIFT:
            return copies, meta, ws
        if log:
            log(f"{c.name} @ {corner}: {label}: Q still moves {100 * moved:.2f} % at the end of a "
                f"{1e6 * settle:g} us window", flush=True)
    raise CharError(c.name, corner, f"{label}: Q still moves {100 * moved:.2f} % (> {100 * DRIFT:g} %) at the end "
                    f"of the {1e6 * settle:g} us settling window")


def _at(w: dict, key: str, t: float) -> float:
    return float(w[key][max(0, np.searchsorted(w["t"], t) - 1)])


def q_edge(w: dict, t_from: float, t_to: float, rising: bool, t_before: float | None = None) -> dict | None:
    """Q's zero crossing in t_from..t_to in the given direction, its 20..80 % transition
    and the settled levels (before: at t_before, default t_from); None if it does not cross."""
    before, after = _at(w, "q", t_from if t_before is None else t_before), _at(w, "q", t_to)
    tq = _cross(w["t"], w["q"], 0.0, t_from, rising)
    if tq is None or tq > t_to:
        return None
    t_lo = t_from if t_before is None else t_before
    t20 = _cross(w["t"], w["q"], before + 0.2 * (after - before), t_lo, rising)
    t80 = _cross(w["t"], w["q"], before + 0.8 * (after - before), t_lo, rising)
    return {"t": tq, "trans": (t80 - t20) if t20 and t80 else None, "before": before, "after": after}


# --------------------------------------------------------------------------
# the sequences: a preamble to a known state, then the measured events
# --------------------------------------------------------------------------
def data_inputs(c: celltable.Cell) -> tuple[str, ...]:
    return tuple(i for i in c.inputs if i != c.clock)


def side_of(c: celltable.Cell, pin: str) -> dict:
    """Values of the other data inputs for which ``pin`` alone sets the function (the first)."""
    others = [i for i in data_inputs(c) if i != pin]
    for k in range(2 ** len(others)):
        side = {i: (k >> j) & 1 for j, i in enumerate(others)}
        if eval_function(c.function, {**side, pin: 0}) != eval_function(c.function, {**side, pin: 1}):
            return side
    raise ValueError(f"{c.name}: {pin} never sets the function")


def f_of(c: celltable.Cell, side: dict, pin: str, v: int) -> int:
    return int(eval_function(c.function, {**side, pin: v}))


def prep(c: celltable.Cell, side: dict, pin: str, v: int, load: float, settle: float,
         clk_ns: float = REF_SLEW_NS) -> Copy:
    """A copy holding Q = f(side, pin = v) with the clock low: a flip-flop after one
    rising edge; a latch from transparent (the operating point) through its closing edge."""
    clk = c.clock
    cp = Copy(c, {**side, pin: v, clk: 1 if c.seq == "latch" else 0}, load)
    if c.seq == "ff":
        cp.then(clk, 1, clk_ns, settle)
    cp.then(clk, 0, clk_ns, settle)
    return cp


def c2q_copy(c: celltable.Cell, slew: float, load: float, settle: float) -> tuple[Copy, list]:
    """Q falls, then rises, each at a rising clock edge (slew ``slew``) after the data moved
    with the clock low; a latch then, transparent, follows D down and up (data slew ``slew``).
    Returns the copy and its events: (arc, reference crossing, data pin, Q direction)."""
    pin, side = "D", side_of(c, "D")
    one = next(v for v in (1, 0) if f_of(c, side, pin, v))
    cp = prep(c, side, pin, one, load, settle, slew)
    ev = []
    for v in (1 - one, one):
        cp.then(pin, v, REF_SLEW_NS, settle)
        ev.append(("c2q", cp.then(c.clock, 1, slew, settle), c.clock, f_of(c, side, pin, v)))
        cp.then(c.clock, 0, slew, settle)
    if c.seq == "latch":  # transparent: D -> Q
        cp.then(c.clock, 1, slew, settle)
        for v in (1 - one, one):
            ev.append(("d2q", cp.then(pin, v, slew, settle), pin, f_of(c, side, pin, v)))
    return cp, ev


def c2q_events(c: celltable.Cell, corner: str, s: float, copies, evs, ws) -> list:
    """(arc, Q edge, slew, load, delay s, transition s, idd A) of each event of a clock-to-Q deck."""
    out = []
    for cp, ev, w in zip(copies, evs, ws):
        cl = cp.load
        for arc, t_ref, _pin, new in ev:
            nxt = min([t for _, t, _, _ in ev if t > t_ref] + [cp.t])
            e = q_edge(w, t_ref - ramp(s) / 2, nxt - ramp(max(s, REF_SLEW_NS)) / 2 - 1e-8, bool(new), t_ref - ramp(s))
            if e is None or e["trans"] is None:
                raise CharError(c.name, corner, f"{arc} slew {s} ns load {cl} pF: Q does not switch")
            if min(abs(e["before"]), abs(e["after"])) < VSW_MIN:
                raise CharError(c.name, corner, f"{arc} slew {s} ns load {cl} pF: |Q_P-Q_N| settles at "
                                f"{1e3 * min(abs(e['before']), abs(e['after'])):.1f} mV < 200 mV")
            out.append((arc, "rise" if new else "fall", s, cl, e["t"] - t_ref, e["trans"],
                        _at(w, "idd", t_ref - ramp(s))))
    return out


def c2q_tables(nl: Netlists, c: celltable.Cell, corner: str, lv, vdd: float, temp: float, log=None) -> dict:
    """{(arc, Q edge): {"delay"/"trans": [slew][load]}}, the static currents (A) seen and the
    fastest Q transition at each load (s).  One deck per slew, its step limit a quarter of
    its input ramps and of the fastest Q transition seen in the decks before; again at a sixth
    of the fastest Q transition of its own when that is faster (as :func:`arcs.arc_deck`)."""
    tabs: dict = {}
    idd = []
    windows: dict = {}  # slew -> the settling window its deck ran with (s)
    fastest = {cl: float("inf") for cl in LOADS_PF}
    for s in SLEWS_NS:
        def build(settle, s=s):
            built = [c2q_copy(c, s, cl, settle) for cl in LOADS_PF]
            return [cp for cp, _ in built], [ev for _, ev in built]
        # first step limit: a sixth of the fastest Q transition of the faster slews' decks
        seen = min(fastest.values())
        tmax = seen / 6 if seen < float("inf") else None
        for _ in range(3):
            copies, evs, ws = settled_deck(nl, c, corner, lv, build, max(LOADS_PF), f"clock-to-Q {s:g} ns",
                                           vdd, temp, log, tmax=tmax)
            windows[s] = copies[0].quiet[0][1] - copies[0].quiet[0][0]
            ev = c2q_events(c, corner, s, copies, evs, ws)
            step = min([cp.swing_time() / 4 for cp in copies] + ([tmax] if tmax else []))
            quick = min(e[5] for e in ev)
            if step <= quick / 4:
                break
            tmax = quick / 6
        else:
            raise CharError(c.name, corner, f"clock-to-Q {s:g} ns: the step limit never reached a quarter of "
                            f"the fastest transition ({1e9 * quick:.3g} ns)")
        for arc, edge, _s, cl, delay, trans, i in ev:
            t = tabs.setdefault((arc, edge), {"delay": np.zeros((len(SLEWS_NS), len(LOADS_PF))),
                                              "trans": np.zeros((len(SLEWS_NS), len(LOADS_PF)))})
            a, b = SLEWS_NS.index(s), LOADS_PF.index(cl)
            t["delay"][a, b] = delay * 1e9
            t["trans"][a, b] = trans * 1e9
            fastest[cl] = min(fastest[cl], trans)
            idd.append(i)
    return {"tables": tabs, "idd": idd, "fastest": fastest, "windows": windows}


def pin_caps(nl: Netlists, c: celltable.Cell, corner: str, lv, vdd: float, temp: float, log=None,
             tmax: float | None = None) -> dict:
    """Input capacitance (pF) of every input pair's rails in both directions: the charge each
    source gives while its pair moves (REF_SLEW_NS) away from a held state and, a settling
    window later, back, over the level step.  Returns {input: {"P": (rise, fall), "N": (rise,
    fall)}}: rise when that rail rises (its pair moves to 1 for P, to 0 for N)."""
    def wait(settle):  # the pair's rails settle within 2 us (x tscale)
        return max(settle, 2e-6 * nl.tscale)

    def build(settle):
        copies = []
        for i in c.inputs:
            cp = prep(c, side_of(c, "D"), "D", 1, REF_LOAD_PF, settle)
            v0 = cp.value(i)
            cp.then(i, 1 - v0, REF_SLEW_NS, wait(settle))
            cp.then(i, v0, REF_SLEW_NS, wait(settle))
            copies.append(cp)
        return copies, None
    copies, _, ws = settled_deck(nl, c, corner, lv, build, REF_LOAD_PF, "pin caps", vdd, temp, log, currents=True,
                                tmax=tmax)
    caps = {}
    dv = lv[0] - lv[1]
    for i, cp, w in zip(c.inputs, copies, ws):
        got = {"P": {}, "N": {}}
        for t0, val, _tr in sorted(cp.events[i])[-2:]:  # the two measured moves
            m = (w["t"] >= t0) & (w["t"] <= t0 + ramp(REF_SLEW_NS) + 2e-6 * nl.tscale)
            for r in "PN":
                q = abs(float(np.trapezoid(w[f"i_{i}_{r}"][m], w["t"][m])))
                up = bool(val) == (r == "P")  # this rail rises
                got[r]["rise" if up else "fall"] = q / dv * 1e12
        caps[i] = {r: (got[r]["rise"], got[r]["fall"]) for r in "PN"}
    return caps


def characterise(nl: Netlists, name: str, corner: str, levels: dict, vdd: float = VDD, temp: float = TEMP,
                 log=None) -> dict:
    """Everything the Liberty writer needs of one sequential cell at one corner."""
    from stscl.characterize import seqsearch
    c = celltable.cell(name)
    lv = levels["plain"]
    t0 = time.time()
    arcs = c2q_tables(nl, c, corner, lv, vdd, temp, log)
    a, b = SLEWS_NS.index(REF_SLEW_NS), LOADS_PF.index(REF_LOAD_PF)
    scale = 1e-9 * max(float(t["delay"][a, b]) for t in arcs["tables"].values())
    ref = {k: 1e-9 * float(t["delay"][a, b]) for k, t in arcs["tables"].items()}
    cons = seqsearch.constraints(nl, c, corner, lv, scale, arcs["fastest"][REF_LOAD_PF] / 4, ref, vdd, temp, log)
    caps = pin_caps(nl, c, corner, lv, vdd, temp, log, arcs["fastest"][REF_LOAD_PF] / 4)
    from stscl.characterize import power
    bias_caps = power.bias_pin_caps(nl, ccell(name), corner, lv, vdd, temp)
    return {"cell": name, "corner": corner, "seq": c.seq, "levels": lv, "arcs": arcs["tables"],
            "idd": float(np.mean(arcs["idd"])), "constraints": cons["values"], "search": cons["log"],
            "caps": caps, "bias_caps": bias_caps, "c2q_windows": arcs["windows"], "seconds": time.time() - t0}
