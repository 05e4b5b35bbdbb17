"""The sequential procedure: latches and flip-flops on their extracted netlists, beside
the combinational one (:mod:`.arcs`), with the same netlists, bias cells, driver levels,
delay threshold (zero crossing of a pair's difference) and 20..80 % transitions.

Pin roles as CharLib's: the cell's ``clock`` (CLK; a latch is transparent while CLK_P is
high, a flip-flop takes its function at the rising edge of CLK_P) and its data inputs (D,
and RESET of scl_dffr, a synchronous reset: a data input of the function D & !RESET).

* clock-to-Q: Q rising and falling after the clock edge, vs clock slew and load (the
  combinational index, :data:`arcs.SLEWS_NS` x :data:`arcs.LOADS_PF`); a latch also
  D-to-Q while transparent, vs data slew and load.  Q's crossing is searched from the
  start of the clock ramp: on a 3 us ramp at 1 fF a flip-flop's Q crosses ~10 ns before
  the clock pair does (the slave steers before the zero crossing), a negative delay.
* setup and hold of every data input, rising and falling data, at the reference
  slews (:data:`arcs.REF_SLEW_NS` on data and clock) and load (:data:`arcs.REF_LOAD_PF`),
  by a k-section search (:data:`K` points a round, :data:`ROUNDS` rounds; a bisection
  that tests K points per deck) on the data-to-clock offset.  Pass criterion
  (:data:`PUSH_OUT`): the state taken is the right one at the end of the window and the
  clock-to-Q delay (a latch's setup: the D-to-Q delay) is at most 10 % above the same
  arc's delay with the data far from the edge; a latch's hold: Q keeps its held value
  (never crosses zero after the closing edge).  The constraint is the offset between
  the data crossing and the clock crossing at the smallest passing point.
* minimum pulse width: the shortest clock pulse (high; a flip-flop also low) after which
  the state taken is right (a flip-flop's low pulse: clock-to-Q within the push-out).

Every copy of a deck has its own supply; BIAS_GROUP copies share one extracted bias
cell, as in :mod:`.arcs`.  A copy whose output swing settles below 200 mV, or whose
reference arc does not switch, stops the run with a CharError naming the cell.
"""
from __future__ import annotations

import time

import numpy as np

from stscl.cells import celltable
from stscl.cells.logic import eval_function
from stscl.characterize import spice
from stscl.characterize.arcs import (BIAS_GROUP, LOADS_PF, REF_LOAD_PF, REF_SLEW_NS, SLEWS_NS, T_SETTLE,
                                     _cross)
from stscl.characterize.netlists import CharError, Netlists, conn_of
from stscl.cells.logic import ccell
from stscl.tech.oppoint import TEMP, VDD, VSW as VSW_MIN

PUSH_OUT = 0.10  # a constraint passes while the clock-to-Q delay grows by at most 10 %
K = 5  # points tested per search and round (one deck)
ROUNDS = 4  # the interval shrinks (K + 1)^ROUNDS = 1296 times (12 us -> 9 ns)
SETUP_RANGE_US = (-4.0, 8.0)  # data-to-clock offset searched (setup and hold)
MPW_RANGE_US = (0.02, 12.0)  # clock pulse widths searched
T0 = 2e-6  # first event
# settling window after each event, by load (the windows the sequential procedure was written
# with; arcs.py no longer has them since the revert of its per-load decks)
SETTLE_BY_LOAD = {0.001: 6e-6, 0.01: 6e-6, 0.03: 9e-6, 0.1: T_SETTLE}


def ramp(ns: float) -> float:
    """A linear ramp whose 20..80 % takes ns."""
    return ns * 1e-9 / 0.6


class Copy:
    """One DUT copy: the waveforms of its inputs (logic events) and its load."""

    def __init__(self, c: celltable.Cell, init: dict, load: float):
        self.c, self.load = c, load
        self.init = dict(init)
        self.events: dict[str, list] = {i: [] for i in c.inputs}  # input -> [(t start, value, ramp)]
        self.t = T0

    def at(self, pin: str, value: int, t: float, slew_ns: float) -> float:
        """Input ``pin`` ramps to ``value`` from t; returns its zero crossing."""
        self.events[pin].append((t, value, ramp(slew_ns)))
        return t + ramp(slew_ns) / 2

    def then(self, pin: str, value: int, slew_ns: float, wait: float) -> float:
        """The next event, ``wait`` after the previous one ends; returns its crossing."""
        x = self.at(pin, value, self.t, slew_ns)
        self.t += ramp(slew_ns) + wait
        return x

    def pwl(self, pin: str, hi: float, lo: float) -> tuple[str, str]:
        v = self.init[pin]
        pts_p, pts_n = [(0.0, v)], [(0.0, v)]
        for t, val, tr in sorted(self.events[pin]):
            pts_p += [(t, v), (t + tr, val)]
            v = val
        fp = " ".join(f"{t:.6e} {hi if b else lo}" for t, b in pts_p)
        fn = " ".join(f"{t:.6e} {lo if b else hi}" for t, b in pts_p)
        return f"PWL({fp})", f"PWL({fn})"

    def value(self, pin: str) -> int:
        """The pin's value after its last event."""
        return self.events[pin][-1][1] if self.events[pin] else self.init[pin]

    @property
    def end(self) -> float:
        return max([self.t] + [t + tr for ev in self.events.values() for t, _, tr in ev])


def run_deck(nl: Netlists, c: celltable.Cell, corner: str, lv, copies: list[Copy], settle: float, label: str,
             vdd: float = VDD, temp: float = TEMP, currents: bool = False) -> list[dict]:
    """Simulate every copy in one deck; per copy the time and the differences of Q and of
    each input pair, the supply current and (``currents``) each input source's current."""
    hi, lo = lv
    cc = ccell(c.name)
    q = c.output
    body = nl.includes(c.name) + f"Vdd vdd 0 DC {vdd}\n"
    tstop = max(cp.end for cp in copies) + settle
    vecs = []
    for k, cp in enumerate(copies):
        btag = f"_{k // BIAS_GROUP}"
        body += f"Vdd{k} vdd{k} 0 DC {vdd}\n"
        if k % BIAS_GROUP == 0:
            body += nl.bias(btag)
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
    fastest = min([tr for cp in copies for ev in cp.events.values() for _, _, tr in ev] + [ramp(80.0)])
    ctl = f"tran 5n {tstop:.6e} 0 {fastest / 4:.6e}\n"
    ctl += "".join(f"wrdata w{k}.txt " + " ".join(v) + "\n" for k, v in enumerate(vecs))
    r = spice.run(body, ctl, cell=f"{c.name}({label})", corner=corner, klu=True, temp=temp, timeout=1800,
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


def search_copy(c: celltable.Cell, kind: str, pin: str, edge: int, x: float, settle: float) -> tuple[Copy, dict]:
    """One point of a search: kind setup / hold (data ``pin`` moving to ``edge``) at offset x
    (s), or mpw_high / mpw_low (the clock pulse x wide).  Returns the copy and what to check:
    t_ref (clock crossing; a latch's setup: data crossing), t_close (a latch's closing clock
    crossing), new (the state that must be taken)."""
    side = side_of(c, pin)
    ck, tr_c, tr_d = c.clock, ramp(REF_SLEW_NS), ramp(REF_SLEW_NS)
    load = REF_LOAD_PF
    if kind == "setup":  # Q = f(pin = 1 - edge); pin -> edge x before the (closing) edge
        cp = prep(c, side, pin, 1 - edge, load, settle)
        new = f_of(c, side, pin, edge)
        if c.seq == "latch":  # open, then the data crossing x before the closing crossing
            cp.then(ck, 1, REF_SLEW_NS, settle)
            t_close = cp.t + max(x, 0.0) + tr_d + 1e-7
            t_ref = cp.at(pin, edge, t_close - x - tr_d / 2, REF_SLEW_NS)
            cp.at(ck, 0, t_close - tr_c / 2, REF_SLEW_NS)
            cp.t = t_close + tr_c + settle
            return cp, {"t_ref": t_ref, "t_close": t_close, "new": new}
        t_clk = cp.t + max(x, 0.0) + tr_d + 1e-7
        cp.at(pin, edge, t_clk - x - tr_d / 2, REF_SLEW_NS)
    elif kind == "hold":  # Q = f(pin = edge); pin -> 1 - edge, captured; pin -> edge x after the edge
        cp = prep(c, side, pin, edge, load, settle)
        new = f_of(c, side, pin, 1 - edge)
        cp.then(pin, 1 - edge, REF_SLEW_NS, settle)
        if c.seq == "latch":
            cp.then(ck, 1, REF_SLEW_NS, settle)
            t_close = cp.t + tr_c / 2
            cp.at(ck, 0, cp.t, REF_SLEW_NS)
            cp.at(pin, edge, t_close + x - tr_d / 2, REF_SLEW_NS)
            cp.t = t_close + max(x, 0.0) + tr_d + settle
            return cp, {"t_ref": t_close, "t_close": t_close, "new": new}
        t_clk = cp.t + max(-x, 0.0) + tr_d + 1e-7
        cp.at(pin, edge, t_clk + x - tr_d / 2, REF_SLEW_NS)
    elif kind == "mpw_high":  # the data already moved; one clock pulse x wide takes it
        cp = prep(c, side, pin, 1 - edge, load, settle)
        new = f_of(c, side, pin, edge)
        cp.then(pin, edge, REF_SLEW_NS, settle)
        t_clk = cp.t + tr_c / 2
        cp.at(ck, 1, cp.t, REF_SLEW_NS)
        cp.at(ck, 0, t_clk + x - tr_c / 2, REF_SLEW_NS)
        cp.t = t_clk + x + tr_c + settle
        return cp, {"t_ref": t_clk, "t_close": t_clk + x, "new": new}
    else:  # mpw_low (flip-flop): clock high, the data moves, the clock low for x, then the edge
        cp = prep(c, side, pin, 1 - edge, load, settle)
        new = f_of(c, side, pin, edge)
        cp.then(ck, 1, REF_SLEW_NS, settle)
        cp.then(pin, edge, REF_SLEW_NS, settle)
        t_low = cp.t + tr_c / 2
        cp.at(ck, 0, cp.t, REF_SLEW_NS)
        t_clk = t_low + x
        cp.at(ck, 1, t_clk - tr_c / 2, REF_SLEW_NS)
        cp.t = t_clk + tr_c + settle
        return cp, {"t_ref": t_clk, "t_close": None, "new": new}
    cp.at(ck, 1, t_clk - tr_c / 2, REF_SLEW_NS)
    cp.t = t_clk + tr_c + settle
    return cp, {"t_ref": t_clk, "t_close": None, "new": new}


# --------------------------------------------------------------------------
# evaluation, searches, tables
# --------------------------------------------------------------------------
def searches(c: celltable.Cell) -> list[tuple[str, str, int]]:
    """(kind, data pin, data edge) of every search of the cell."""
    out = [(k, i, e) for i in data_inputs(c) for k in ("setup", "hold") for e in (1, 0)]
    out.append(("mpw_high", "D", 1))
    if c.seq == "ff":
        out.append(("mpw_low", "D", 1))
    return out


def verdict(c: celltable.Cell, kind: str, w: dict, spec: dict, ref: float | None) -> tuple[bool, float | None]:
    """(pass, delay) of one search point; ``ref`` is the same search's delay far from the edge."""
    end = spec["end"] - 1e-7
    final = _at(w, "q", end)
    ok = (final > 0) == bool(spec["new"]) and abs(final) >= VSW_MIN
    if kind == "hold" and c.seq == "latch":
        return ok and q_edge(w, spec["t_close"], end, not spec["new"]) is None, None
    if kind == "mpw_high":
        return ok, None
    e = q_edge(w, spec["t_ref"] - 1e-9, end, bool(spec["new"]))
    delay = (e["t"] - spec["t_ref"]) if e else None
    if not ok or delay is None:
        return False, delay
    return (ref is None or delay <= (1 + PUSH_OUT) * ref), delay


def constraints(nl: Netlists, c: celltable.Cell, corner: str, lv, vdd: float, temp: float, log=None) -> dict:
    """Every search of the cell, in lockstep: one deck per round.  {(kind, pin, edge): value s}."""
    settle = SETTLE_BY_LOAD[REF_LOAD_PF]
    todo = searches(c)
    rng = {s: (MPW_RANGE_US if s[0].startswith("mpw") else SETUP_RANGE_US) for s in todo}
    lo = {s: rng[s][0] * 1e-6 for s in todo}
    hi = {s: rng[s][1] * 1e-6 for s in todo}
    ref: dict = {}
    for rnd in range(ROUNDS):
        pts = {s: (list(np.linspace(lo[s], hi[s], K + 2)) if rnd == 0 else
                   list(np.linspace(lo[s], hi[s], K + 2)[1:-1])) for s in todo}
        copies, where = [], []
        for s in todo:
            for x in pts[s]:
                cp, spec = search_copy(c, s[0], s[1], s[2], float(x), settle)
                spec["end"] = cp.t
                copies.append(cp)
                where.append((s, float(x), spec))
        ws = run_deck(nl, c, corner, lv, copies, settle, f"constraints round {rnd + 1}", vdd, temp)
        res: dict = {s: [] for s in todo}
        for (s, x, spec), w in zip(where, ws):
            res[s].append((x, w, spec))
        for s in todo:
            rows = sorted(res[s], key=lambda t: t[0])
            if rnd == 0:
                ok, d = verdict(c, s[0], rows[-1][1], rows[-1][2], None)
                if not ok:
                    raise CharError(c.name, corner, f"{s}: the reference point {1e6 * rows[-1][0]:.2f} us fails")
                ref[s] = d
            v = [(x, verdict(c, s[0], w, spec, ref[s])[0]) for x, w, spec in rows]
            passing = [x for x, ok in v if ok]
            first = min(passing) if passing else hi[s]
            below = [x for x, ok in v if not ok and x < first]
            if rnd == 0 and not below:  # the lowest point passes: the constraint is at most lo
                lo[s] = hi[s] = first
                continue
            lo[s], hi[s] = (max(below) if below else lo[s]), first
        if log:
            log(f"{c.name} @ {corner}: constraints round {rnd + 1}/{ROUNDS} ({len(copies)} copies)", flush=True)
    return {s: hi[s] for s in todo}


def c2q_tables(nl: Netlists, c: celltable.Cell, corner: str, lv, vdd: float, temp: float) -> dict:
    """{(arc, Q edge): {"delay"/"trans": [slew][load]}} and the static currents (A) seen."""
    tabs: dict = {}
    idd = []
    for cl in LOADS_PF:
        settle = SETTLE_BY_LOAD[cl]
        built = [c2q_copy(c, s, cl, settle) for s in SLEWS_NS]
        ws = run_deck(nl, c, corner, lv, [cp for cp, _ in built], settle, f"clock-to-Q {cl} pF", vdd, temp)
        for (cp, ev), w, s in zip(built, ws, SLEWS_NS):
            for arc, t_ref, _pin, new in ev:
                nxt = min([t for _, t, _, _ in ev if t > t_ref] + [cp.t])
                e = q_edge(w, t_ref - ramp(s) / 2, nxt - ramp(max(s, REF_SLEW_NS)) / 2 - 1e-8, bool(new), t_ref - ramp(s))
                if e is None or e["trans"] is None:
                    raise CharError(c.name, corner, f"{arc} slew {s} ns load {cl} pF: Q does not switch")
                if min(abs(e["before"]), abs(e["after"])) < VSW_MIN:
                    raise CharError(c.name, corner, f"{arc} slew {s} ns load {cl} pF: |Q_P-Q_N| settles at "
                                    f"{1e3 * min(abs(e['before']), abs(e['after'])):.1f} mV < 200 mV")
                key = (arc, "rise" if new else "fall")
                t = tabs.setdefault(key, {"delay": np.zeros((len(SLEWS_NS), len(LOADS_PF))),
                                          "trans": np.zeros((len(SLEWS_NS), len(LOADS_PF)))})
                a, b = SLEWS_NS.index(s), LOADS_PF.index(cl)
                t["delay"][a, b] = (e["t"] - t_ref) * 1e9
                t["trans"][a, b] = e["trans"] * 1e9
                idd.append(_at(w, "idd", t_ref - ramp(s)))
    return {"tables": tabs, "idd": idd}


def pin_caps(nl: Netlists, c: celltable.Cell, corner: str, lv, vdd: float, temp: float) -> dict:
    """Input capacitance (pF) of every input pair's rails: the charge each source gives
    while its pair moves (REF_SLEW_NS) from a held state, / the level step."""
    settle = SETTLE_BY_LOAD[REF_LOAD_PF]
    copies = []
    for i in c.inputs:
        cp = prep(c, side_of(c, "D"), "D", 1, REF_LOAD_PF, settle)
        cp.then(i, 1 - cp.value(i), REF_SLEW_NS, settle)
        copies.append(cp)
    ws = run_deck(nl, c, corner, lv, copies, 0.0, "pin caps", vdd, temp, currents=True)
    caps = {}
    for i, cp, w in zip(c.inputs, copies, ws):
        t0 = cp.events[i][-1][0]
        m = (w["t"] >= t0) & (w["t"] <= t0 + ramp(REF_SLEW_NS) + 2e-6)
        qp, qn = (abs(float(np.trapezoid(w[f"i_{i}_{r}"][m], w["t"][m]))) for r in "PN")
        caps[i] = (qp / (lv[0] - lv[1]) * 1e12, qn / (lv[0] - lv[1]) * 1e12)
    return caps


def characterise(nl: Netlists, name: str, corner: str, levels: dict, vdd: float = VDD, temp: float = TEMP,
                 log=None) -> dict:
    """Everything the Liberty writer needs of one sequential cell at one corner."""
    c = celltable.cell(name)
    lv = levels["plain"]
    t0 = time.time()
    arcs = c2q_tables(nl, c, corner, lv, vdd, temp)
    cons = constraints(nl, c, corner, lv, vdd, temp, log)
    caps = pin_caps(nl, c, corner, lv, vdd, temp)
    return {"cell": name, "corner": corner, "seq": c.seq, "levels": lv, "arcs": arcs["tables"],
            "idd": float(np.mean(arcs["idd"])), "constraints": cons, "caps": caps, "seconds": time.time() - t0}
