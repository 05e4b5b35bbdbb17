"""Setup, hold and minimum pulse width of latches and flip-flops: the searches of
:mod:`.sequential`, on the same extracted netlists, bias cells and driver levels, at the
reference slews (:data:`arcs.REF_SLEW_NS` on data and clock) and load (:data:`arcs.REF_LOAD_PF`).

A search varies one offset x: setup / hold of a data input (rising and falling data), the
data crossing x before (setup) or after (hold) the clock crossing; a pulse width, the clock
pulse x wide between its crossings (a pulse narrower than its ramps is a triangle of the
same slopes, :meth:`sequential.Copy.pulse`).

* Pass criterion (:data:`PUSH_OUT`): the state taken is the right one at the end of the
  window and the clock-to-Q delay (a latch's setup: the D-to-Q delay) is at most 10 % above
  the same arc's delay far from the edge; a latch's hold: Q keeps its held value (never
  crosses zero after the closing edge); a high pulse: the state is taken.
* Bracket: scale D = the largest clock-to-Q (latch: and D-to-Q) delay at the reference
  point, from the clock-to-Q tables (measured first, the data a whole settling window
  from the edge).  The far point x_far = FAR x D + the data ramp; the low end -x_far
  (setup, hold: the data moves far on the wrong side of the edge, which must fail) or
  RES_NS (pulse widths).  Round 0 tests the low end, K points between and x_far: the delay
  at x_far is the search's reference, and it must agree within :data:`REF_TOL` with the
  same arc of the tables (else x_far was not far: it doubles and round 0 runs again, at
  most :data:`FAR_TRIES` times).
* k-section: each later round tests K points evenly inside (last failing, first passing);
  a search stops when that interval is at most :data:`RES_NS` wide, and its constraint is
  the passing end (pessimistic by less than RES_NS).  A pulse width whose low end passes is
  reported as that low end (a bound).
* All searches of a cell run in lockstep, one deck per round, with the same preamble and
  the clock edge at one time in every copy (only the moving event differs: few breakpoints).
* The written value is never on the optimistic side (:func:`verify`): the passing end plus
  :data:`GUARD_NS`, simulated again in a deck of its own beside a far reference of the same
  search, at half the search's step limit, with long settling windows (:data:`VERIFY_SETTLE`)
  and a delay criterion :data:`VERIFY_MARGIN` under the search's; a value that fails there
  moves out by RES_NS and runs again, at most :data:`VERIFY_TRIES` times.  Near the edge the push-out is steep
  (scl_dff tt hold: 10 % at -124 ns, 19 % at -132.5 ns), so a pass in one deck of the search
  could fail in another deck by more than RES_NS; before this check scl_dff's written
  hold (-132.5 ns) failed an independent re-simulation.
"""
from __future__ import annotations

from stscl.cells import celltable
from stscl.characterize.arcs import REF_LOAD_PF, REF_SLEW_NS
from stscl.characterize.netlists import CharError, Netlists
from stscl.characterize.sequential import (DRIFT, Copy, data_inputs, drift, f_of, prep, q_edge, ramp, run_deck,
                                           settled_deck, side_of, _at)
from stscl.tech.oppoint import TEMP, VDD, VSW as VSW_MIN

PUSH_OUT = 0.10  # a constraint passes while the clock-to-Q delay grows by at most 10 %
K = 3  # points tested per search and round
RES_NS = 8.0  # resolution: the final interval (last failing, first passing offset); the
# first version's fixed 12 us range in 4 rounds of 5 points resolved 9.3 ns
FAR = 1.0  # far point: FAR x the clock-to-Q scale + the data ramp
REF_TOL = 0.02  # the delay at x_far and the tables' delay of the same arc agree within 2 %
# Doublings of the far point at most.  Three were enough at the nominal point; away from it the
# reference delay needs the data further out (scl_dff tt 1 nA: 3170 against 3245 ns in the tables
# at 15 us; scl_dffr tt 0.70 V: 475.6 against 487.9 ns at 3952 ns), within 2 % further out.
FAR_TRIES = 6
GUARD_NS = RES_NS  # the written value: one resolution step beyond the search's passing end (x tscale, as the
# verification's steps and STATE_MARGIN_NS: at 1 nA six 8 ns steps did not reach a passing value where the
# delays are 10x longer; scl_dff and scl_dffr at tt 1 nA, 18 Dec)
VERIFY_TRIES = 6  # moves of RES_NS out while the verification deck fails (then a CharError)
VERIFY_STEP = 0.5  # the verification deck's step limit, in units of the search's
# The verification deck's settling window after each event (x tscale): the search's windows (3 us
# at 10 fF) are enough for Q, not for the nodes inside: scl_dff's clock-to-Q still moves 1-2 %
# between windows of 6, 20 and 60 us (387.3 / 391.0 / 394.3 ns at tt), and its high pulse width
# passed at 385.6 ns after 3 us, failed after 20 us.
VERIFY_SETTLE = 20e-6
# A delay criterion is verified this far under PUSH_OUT (10 % -> 8 %): near the edge the
# push-out rises ~0.4 % a ns (scl_dff tt hold), and the settling windows alone move it ~1 %.
VERIFY_MARGIN = 0.02
# A criterion without a delay (a high pulse width, a latch's hold: the state alone) is verified
# this much before the written value, its margin (scl_dffr tt high pulse: 390.2 ns passed in the
# verification deck, failed in the independent bench's)
STATE_MARGIN_NS = RES_NS / 2


def searches(c: celltable.Cell) -> list[tuple[str, str, int]]:
    """(kind, data pin, data edge) of every search of the cell."""
    out = [(k, i, e) for i in data_inputs(c) for k in ("setup", "hold") for e in (1, 0)]
    out.append(("mpw_high", "D", 1))
    if c.seq == "ff":
        out.append(("mpw_low", "D", 1))
    return out


def search_copy(c: celltable.Cell, kind: str, pin: str, edge: int, x: float, settle: float,
                lead: float) -> tuple[Copy, dict]:
    """One point of a search at offset x (s).  The measured clock edge starts ``lead`` after
    the preamble (lead >= |x| of every point of the deck).  Returns the copy and what to check:
    t_ref (clock crossing; a latch's setup: data crossing), t_close (a latch's closing clock
    crossing), new (the state that must be taken), end."""
    side = side_of(c, pin)
    ck, tr = c.clock, ramp(REF_SLEW_NS)
    sl = REF_SLEW_NS
    latch = c.seq == "latch"
    if kind == "setup":  # Q = f(pin = 1 - edge); pin -> edge x before the (closing) edge
        cp = prep(c, side, pin, 1 - edge, REF_LOAD_PF, settle)
        new = f_of(c, side, pin, edge)
        if latch:
            cp.then(ck, 1, sl, settle)
        t_clk = cp.t + lead + tr / 2
        t_d = cp.at(pin, edge, t_clk - x - tr / 2, sl)
        cp.at(ck, 0 if latch else 1, t_clk - tr / 2, sl)
        spec = {"t_ref": t_d if latch else t_clk, "t_close": t_clk if latch else None}
        t_last = max(t_clk, t_d)
    elif kind == "hold":  # Q = f(pin = edge); pin -> 1 - edge, captured; pin -> edge x after the edge
        cp = prep(c, side, pin, edge, REF_LOAD_PF, settle)
        new = f_of(c, side, pin, 1 - edge)
        cp.then(pin, 1 - edge, sl, settle)
        if latch:
            cp.then(ck, 1, sl, settle)
        t_clk = cp.t + lead + tr / 2
        cp.at(ck, 0 if latch else 1, t_clk - tr / 2, sl)
        cp.at(pin, edge, t_clk + x - tr / 2, sl)
        spec = {"t_ref": t_clk, "t_close": t_clk if latch else None}
        t_last = max(t_clk, t_clk + x)
    elif kind == "mpw_high":  # the data already moved; one clock pulse x wide takes it
        cp = prep(c, side, pin, 1 - edge, REF_LOAD_PF, settle)
        new = f_of(c, side, pin, edge)
        cp.then(pin, edge, sl, settle)
        t_clk = cp.t + tr / 2
        cp.pulse(ck, t_clk, x, sl)
        spec = {"t_ref": t_clk, "t_close": t_clk + x}
        t_last = t_clk + x
    else:  # mpw_low (flip-flop): clock high, the data moves, the clock low for x, then the edge
        cp = prep(c, side, pin, 1 - edge, REF_LOAD_PF, settle)
        new = f_of(c, side, pin, edge)
        cp.then(ck, 1, sl, settle)
        cp.then(pin, edge, sl, settle)
        t_low = cp.t + tr / 2
        cp.pulse(ck, t_low, x, sl)
        spec = {"t_ref": t_low + x, "t_close": None}
        t_last = t_low + x
    # the last window is not checked: near the edge Q may still resolve there, and such a
    # point fails by its push-out or its swing (the windows before the edge are checked)
    cp.rest(t_last + tr / 2, settle, check=False)
    return cp, {**spec, "new": new, "end": cp.t}


def verdict(c: celltable.Cell, kind: str, w: dict, spec: dict, ref: float | None,
            push_out: float = PUSH_OUT) -> tuple[bool, float | None]:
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
    return (ref is None or delay <= (1 + push_out) * ref), delay


def state_only(c: celltable.Cell, s: tuple) -> bool:
    """A search whose pass criterion has no delay: a high pulse width, a latch's hold."""
    return s[0] == "mpw_high" or (s[0] == "hold" and c.seq == "latch")


def table_arc(c: celltable.Cell, s: tuple) -> tuple | None:
    """The (arc, Q edge) of the clock-to-Q tables whose delay is search s's reference."""
    kind, pin, edge = s
    if kind == "mpw_high" or (kind == "hold" and c.seq == "latch"):
        return None
    new = f_of(c, side_of(c, pin), pin, 1 - edge if kind == "hold" else edge)
    return ("d2q" if kind == "setup" and c.seq == "latch" else "c2q", "rise" if new else "fall")


def constraints(nl: Netlists, c: celltable.Cell, corner: str, lv, scale: float, tmax: float, tables: dict,
                vdd: float = VDD, temp: float = TEMP, log=None) -> dict:
    """Every search of the cell (see the module notes), ``scale`` the clock-to-Q delay (s),
    ``tmax`` the step limit (a quarter of the fastest Q transition of the clock-to-Q tables at
    the reference load; the input ramps give a quarter of theirs), ``tables`` {(arc, Q edge):
    delay at the reference point (s)}.
    Returns {"values": {(kind, pin, edge): s}, "log": [(search, round, [(x, pass)])]}."""
    res = RES_NS * 1e-9
    todo = searches(c)
    far = {s: FAR * abs(scale) + ramp(REF_SLEW_NS) for s in todo}
    lo: dict = {}
    hi: dict = {}
    ref: dict = {}
    bracketing = set(todo)  # searches still in round 0 (their bracket not known)
    tries = {s: 0 for s in todo}
    out: dict = {}
    hist: list = []
    rnd = 0
    while len(out) < len(todo):
        pts = {}
        for s in todo:
            if s in out:
                continue
            if s in bracketing:
                lo[s], hi[s] = (res if s[0].startswith("mpw") else -far[s]), far[s]
                inner = [lo[s] + (hi[s] - lo[s]) * (k + 1) / (K + 1) for k in range(K)]
                pts[s] = [lo[s]] + inner + [far[s]]
            else:
                pts[s] = [lo[s] + (hi[s] - lo[s]) * (k + 1) / (K + 1) for k in range(K)]
        lead = max(abs(x) for p in pts.values() for x in p) + 1e-7

        def build(settle):
            copies, where = [], []
            for s, xs in pts.items():
                for x in xs:
                    cp, spec = search_copy(c, s[0], s[1], s[2], x, settle, lead)
                    copies.append(cp)
                    where.append((s, x, spec))
            return copies, where
        copies, where, ws = settled_deck(nl, c, corner, lv, build, REF_LOAD_PF,
                                         f"constraints round {rnd + 1}", vdd, temp, log, tmax=tmax)
        rows: dict = {s: [] for s in pts}
        for (s, x, spec), w in zip(where, ws):
            rows[s].append((x, w, spec))
        for s, r in rows.items():
            if s in bracketing:
                x1, w1, p1 = r[-1]
                ok1, d1 = verdict(c, s[0], w1, p1, None)
                if not ok1:
                    raise CharError(c.name, corner, f"{s}: the far point {1e9 * x1:.0f} ns fails")
                d2 = tables[table_arc(c, s)] if table_arc(c, s) else None
                if d2 is not None and abs(d1 - d2) > REF_TOL * abs(d2):
                    tries[s] += 1
                    if tries[s] >= FAR_TRIES:
                        raise CharError(c.name, corner, f"{s}: delay at {1e9 * x1:.0f} ns ({1e9 * d1:.1f} ns) and in "
                                        f"the tables ({1e9 * d2:.1f} ns) differ > {100 * REF_TOL:g} %")
                    far[s] *= 2
                    continue
                ref[s] = d1
                hist.append((s, "ref", round(1e9 * x1, 3), d1 and round(1e9 * d1, 3), d2 and round(1e9 * d2, 3)))
                bracketing.discard(s)
            v = [(x, verdict(c, s[0], w, spec, ref[s])[0]) for x, w, spec in sorted(r, key=lambda t: t[0])]
            hist.append((s, rnd, [(round(1e9 * x, 3), ok) for x, ok in v]))
            passing = [x for x, ok in v if ok]
            first = min(passing) if passing else hi[s]
            below = [x for x, ok in v if not ok and x < first]
            if not below and first <= lo[s]:
                if not s[0].startswith("mpw"):
                    raise CharError(c.name, corner, f"{s}: passes at {1e9 * lo[s]:.0f} ns, on the wrong side of the edge")
                out[s] = lo[s]  # a pulse width at most the low end
                continue
            lo[s], hi[s] = (max(below) if below else lo[s]), first
            if hi[s] - lo[s] <= res * (1 + 1e-9):
                out[s] = hi[s]
        rnd += 1
        if log:
            log(f"{c.name} @ {corner}: constraints round {rnd} ({len(copies)} copies, "
                f"{len(todo) - len(out)} searches left)", flush=True)
    values = verify(nl, c, corner, lv, {s: out[s] + GUARD_NS * nl.tscale * 1e-9 for s in todo}, far, tmax * VERIFY_STEP,
                    vdd, temp, log, hist)
    return {"values": values, "log": hist}


def verify(nl: Netlists, c: celltable.Cell, corner: str, lv, cand: dict, far: dict, tmax: float,
           vdd: float = VDD, temp: float = TEMP, log=None, hist: list | None = None) -> dict:
    """Each search's candidate value ``cand[s]`` (s) simulated in one deck beside the same
    search at its far point ``far[s]`` (the reference delay of the verdict); a candidate that
    fails moves out by RES_NS and runs again (:data:`VERIFY_TRIES`).  Returns the passing
    values; ``hist`` gets (search, "verify", x ns, pass, delay ns, reference ns)."""
    res = RES_NS * nl.tscale * 1e-9  # every delay of a 1 nA cell is 10x a 10 nA one's
    cand, done = dict(cand), {}
    for tries in range(VERIFY_TRIES + 1):
        todo = [s for s in cand if s not in done]
        if not todo:
            break
        lead = max(max(abs(cand[s]), abs(far[s])) for s in todo) + 1e-7

        def build(settle):
            copies, where = [], []
            for s in todo:
                for x in (far[s], cand[s] - (STATE_MARGIN_NS * nl.tscale * 1e-9 if state_only(c, s) else 0.0)):
                    cp, spec = search_copy(c, s[0], s[1], s[2], x, settle, lead)
                    copies.append(cp)
                    where.append((s, x, spec))
            return copies, where
        copies, where = build(VERIFY_SETTLE * nl.tscale)
        ws = run_deck(nl, c, corner, lv, copies, f"constraints verify {tries + 1}", vdd, temp, tmax=tmax)
        moved = max(drift(cp, w) for cp, w in zip(copies, ws))
        if moved > DRIFT:
            raise CharError(c.name, corner, f"constraints verify: Q still moves {100 * moved:.2f} % (> "
                            f"{100 * DRIFT:g} %) at the end of a {1e6 * VERIFY_SETTLE * nl.tscale:g} us window")
        for k, s in enumerate(todo):
            (_, xf, pf), (_, xc, pc) = where[2 * k], where[2 * k + 1]
            okf, dref = verdict(c, s[0], ws[2 * k], pf, None)
            if not okf:
                raise CharError(c.name, corner, f"{s}: the far point {1e9 * xf:.0f} ns fails in the verification deck")
            ok, d = verdict(c, s[0], ws[2 * k + 1], pc, dref, PUSH_OUT - VERIFY_MARGIN)
            if hist is not None:
                hist.append((s, "verify", round(1e9 * xc, 3), ok, d and round(1e9 * d, 3), dref and round(1e9 * dref, 3)))
            if ok:
                done[s] = cand[s]
            else:
                cand[s] += res
        if log:
            log(f"{c.name} @ {corner}: constraints verified {len(done)} of {len(cand)}", flush=True)
    if len(done) < len(cand):
        bad = [s for s in cand if s not in done]
        raise CharError(c.name, corner, f"{bad}: no passing value within {VERIFY_TRIES} steps of "
                        f"{1e9 * res:g} ns beyond the search's")
    return done
