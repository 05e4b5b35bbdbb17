"""Supply disturbances on the extracted bias cell and scl_buf (issue 12): power-up, a VDD step,
supply ripple.  Every deck: the extracted ``scl_replica_bias`` fed by an ideal IREF and extracted
scl_buf cells, all on one supply; ideal inputs ride the supply (A = 1: A_P = VDD, A_N = VDD - VSW).

* :func:`powerup`: VDD ramps 0 -> VDD in ``T_RAMP``; VBN, VBP and the output settle
  (``t_settle``: last time any of them is more than ``SETTLE_TOL`` from its final value); the
  output right after settling must be >= VSW with the right sign, and the final point must be the
  DC operating point (``op_dev``: largest |VBN/VBP/output| difference; a start-up resting elsewhere
  shows here).
* :func:`step`: from the DC point, VDD steps by ``VDD_STEP`` (down at the top of the grid) and
  back; ``min_swing`` over the whole run (negative: a wrong output), settling time after each
  edge.  Passes when the output never takes the wrong sign, settles after both edges and is
  >= VSW before the step and at the end of each level (a dip below VSW during the step is shown,
  not failed: the issue asks for settling "without a wrong output").
* :func:`ripple`: ``VDD_RIPPLE_PP`` peak to peak at ``RIPPLE_HZ`` on the supply of one copy
  (driver scl_buf -> scl_buf with ``C_LOAD`` on each output), a second copy on a clean supply in
  the same deck; delay (differential zero crossings) and settled swing of every edge, ripple
  copy against clean copy.

Time scales follow IREF: a 10 nA run lasts ``T_BASE``, a 1 nA run ten times longer; a power-up or
step run that has not settled in its window runs once more ten times longer (at 0.7 V the tails
carry a fraction of IREF: 0.7 V / 10 nA needed more than 100 us at four corners).
"""
from __future__ import annotations

import math
import time

import numpy as np

from stscl.cells.logic import ccell
from stscl.characterize import spice
from stscl.characterize.arcs import _cross
from stscl.characterize.netlists import Netlists, conn_of
from stscl.tech.oppoint import GRID_VDDS, VDD_RIPPLE_PP, VDD_STEP, VSW

T_RAMP = 10e-6  # s, power-up ramp (as the post-extraction start-up check)
T_BASE = 100e-6  # s, length of a 10 nA run (the bias loop settles in ~30 us at tt)
SETTLE_TOL = 2e-3  # V, settled: within this of the final value
RIPPLE_HZ = 100e3  # ripple frequency: slow against a 10 fF delay (~0.5 us), so each edge sees one VDD
C_LOAD = 10e-15  # F, on each output of the ripple DUT (the reference load)
EDGE_PERIOD = 3.7e-6  # s between input edges (not a multiple of the ripple period: phases spread)
N_EDGES = 24  # input edges per ripple run


def _scale(iref: float) -> float:
    return max(1.0, 10e-9 / iref)


def _gate(nl: Netlists, tag: str, sup: str, a: tuple[str, str], x: tuple[str, str], btag: str = "") -> str:
    """An extracted scl_buf on supply ``sup``, biased by bias cell ``btag``."""
    return nl.inst(tag, "scl_buf", conn_of(ccell("scl_buf"), "", sup, {"A_P": a[0], "A_N": a[1]},
                                           {"X_P": x[0], "X_N": x[1]}, btag))


def _static_deck(nl: Netlists, vsrc: str) -> str:
    """Bias cell + one scl_buf with A = 1 riding the supply ``vsrc`` (a V source line for net vdd)."""
    return (nl.includes("scl_buf") + vsrc + nl.bias("", vdd="vdd")
            + f"Bap ap 0 V=v(vdd)\nBan an 0 V=max(v(vdd)-{VSW},0)\n"
            + _gate(nl, "dut", "vdd", ("ap", "an"), ("xp", "xn")))


def _settle_time(t: np.ndarray, ys: list, t_from: float) -> tuple[float, list]:
    """Last time after t_from when any waveform is further than SETTLE_TOL from its final value."""
    finals = [float(y[t > t[-1] - 0.1 * (t[-1] - t_from)].mean()) for y in ys]
    last = t_from
    for y, f in zip(ys, finals):
        bad = np.nonzero((np.abs(y - f) > SETTLE_TOL) & (t >= t_from))[0]
        if len(bad):
            last = max(last, float(t[min(bad[-1] + 1, len(t) - 1)]))
    return last, finals


def _ring(t: np.ndarray, y: np.ndarray) -> float:
    """Peak-to-peak of ``y`` over the last fifth of the run (what is left of a ringing loop)."""
    return float(np.ptp(y[t >= 0.8 * t[-1]]))


def powerup(corner: str, vdd: float, iref: float, temp: float, scale: float | None = None) -> dict:
    nl = Netlists(["scl_buf"], allow_cdl_bias=False, iref=iref)
    sc = scale or _scale(iref)
    tstop = T_BASE * sc
    try:
        dc = _static_deck(nl, f"Vdd vdd 0 DC {vdd}\n")
        op = spice.run(dc, "op\necho RES vbn $&v(vbn)\necho RES vbp $&v(vbp)\nlet d=v(xp)-v(xn)\necho RES d $&d\n",
                       cell="scl_buf+bias(powerup op)", corner=corner, want=("vbn", "vbp", "d"), temp=temp)
        tr = _static_deck(nl, f"Vdd vdd 0 PWL(0 0 {T_RAMP:.4e} {vdd})\n")
        r = spice.run(tr, f"tran {tstop / 2000:.4e} {tstop:.4e} uic\nwrdata w.txt v(vbn) v(vbp) v(xp)-v(xn)\n",
                      cell="scl_buf+bias(powerup)", corner=corner, files=("w.txt",), temp=temp)
    finally:
        nl.cleanup()
    a = r.data["w.txt"]
    t, vbn, vbp, d = a[:, 0], a[:, 1], a[:, 3], a[:, 5]
    ts, (fn, fp, fd) = _settle_time(t, [vbn, vbp, d], T_RAMP)
    settled = ts < 0.9 * tstop
    d_after = float(d[min(np.searchsorted(t, ts), len(t) - 1)])
    op_dev = max(abs(fn - op["vbn"]), abs(fp - op["vbp"]), abs(fd - op["d"]))
    if not settled and scale is None:
        return powerup(corner, vdd, iref, temp, 10 * sc)
    return {"bench": "powerup", "corner": corner, "vdd": vdd, "iref": iref, "temp": temp, "t_settle": ts,
            "settled": bool(settled), "ring_pp": _ring(t, d), "t_stop": tstop, "swing_after": d_after, "swing_final": fd, "vbn": fn, "vbp": fp,
            "op_dev": op_dev, "ok": bool(settled and d_after >= VSW and op_dev < SETTLE_TOL)}


def step(corner: str, vdd: float, iref: float, temp: float, scale: float | None = None) -> dict:
    dv = VDD_STEP if vdd + VDD_STEP <= max(GRID_VDDS) + 1e-9 else -VDD_STEP
    sc = scale or _scale(iref)
    t1, half = 10e-6 * sc, T_BASE * sc / 2
    t2, tstop = t1 + half, t1 + 2 * half
    edge = 100e-9
    nl = Netlists(["scl_buf"], allow_cdl_bias=False, iref=iref)
    try:
        src = (f"Vdd vdd 0 PWL(0 {vdd} {t1:.4e} {vdd} {t1 + edge:.4e} {vdd + dv} {t2:.4e} {vdd + dv} "
               f"{t2 + edge:.4e} {vdd})\n")
        r = spice.run(_static_deck(nl, src), f"tran {tstop / 4000:.4e} {tstop:.4e}\n"
                      "wrdata w.txt v(vbn) v(vbp) v(xp)-v(xn)\n", cell="scl_buf+bias(step)", corner=corner,
                      files=("w.txt",), temp=temp)
    finally:
        nl.cleanup()
    a = r.data["w.txt"]
    t, vbn, vbp, d = a[:, 0], a[:, 1], a[:, 3], a[:, 5]
    m1 = (t < t2)
    ts1, _ = _settle_time(t[m1], [vbn[m1], vbp[m1], d[m1]], t1)
    ts2, _ = _settle_time(t, [vbn, vbp, d], t2)
    mn = float(d.min())
    levels = [float(d[t < t1][-1]), float(d[t < t2][-1]), float(d[-1])]  # before, end of step, end
    settled = ts1 < t2 - 0.1 * half and ts2 < tstop - 0.1 * half
    if not settled and scale is None:
        return step(corner, vdd, iref, temp, 10 * sc)
    return {"bench": "step", "corner": corner, "vdd": vdd, "dv": dv, "iref": iref, "temp": temp,
            "min_swing": mn, "swing_before": levels[0], "swing_levels": levels, "settle_1": ts1 - t1,
            "ring_pp": _ring(t, d), "t_stop": tstop,
            "settle_2": ts2 - t2, "settled": bool(settled),
            "ok": bool(mn > 0 and settled and min(levels) >= VSW)}


def _ripple_copy(nl: Netlists, k: int, vsrc: str, pwl_p: str, pwl_n: str) -> str:
    """Bias cell + driver scl_buf + scl_buf with C_LOAD, all on supply vdd<k>; the driver's inputs
    are sources stacked on that supply (a behavioural source there made KLU 20x slower)."""
    s = f"vdd{k}"
    return (vsrc + nl.bias(str(k), vdd=s)
            + f"Vap{k} ap{k} {s} {pwl_p}\nVan{k} an{k} {s} {pwl_n}\n"
            + _gate(nl, f"drv{k}", s, (f"ap{k}", f"an{k}"), (f"bp{k}", f"bn{k}"), str(k))
            + _gate(nl, f"dut{k}", s, (f"bp{k}", f"bn{k}"), (f"xp{k}", f"xn{k}"), str(k))
            + f"Cp{k} xp{k} 0 {C_LOAD:g}\nCn{k} xn{k} 0 {C_LOAD:g}\n")


def ripple(corner: str, vdd: float, iref: float, temp: float) -> dict:
    sc = _scale(iref)
    per, f = EDGE_PERIOD * sc, RIPPLE_HZ / sc
    t0 = 20e-6 * sc  # the bias settles from its op point first
    n_edges = N_EDGES
    tstop = t0 + n_edges * per
    tr = 50e-9 * sc
    def pwl(p):  # input edge k goes from state k % 2 to (k + 1) % 2 (1: A_P = VDD, A_N = VDD - VSW)
        lv = (lambda b: 0.0 if b == p else -VSW)
        return "PWL(0 {} {})".format(lv(0), " ".join(f"{t0 + k * per:.5e} {lv(k % 2):g} {t0 + k * per + tr:.5e} "
                                                      f"{lv((k + 1) % 2):g}" for k in range(n_edges)))
    nl = Netlists(["scl_buf"], allow_cdl_bias=False, iref=iref)
    try:
        body = (nl.includes("scl_buf") + _ripple_copy(nl, 0, f"Vdd0 vdd0 0 DC {vdd}\n", pwl(1), pwl(0))
                + _ripple_copy(nl, 1, f"Vdd1 vdd1 0 SIN({vdd} {VDD_RIPPLE_PP / 2:g} {f:.5e} {t0 / 2:.5e})\n",
                               pwl(1), pwl(0)))
        vec = " ".join(f"v(bp{k})-v(bn{k}) v(xp{k})-v(xn{k})" for k in (0, 1))
        r = spice.run(body, f"tran {per / 400:.4e} {tstop:.4e} 0 {per / 200:.4e}\nwrdata w.txt {vec}\n",
                      cell="scl_buf(ripple)", corner=corner, files=("w.txt",), temp=temp)
    finally:
        nl.cleanup()
    a = r.data["w.txt"]
    t = a[:, 0]
    rows = []
    for k in range(1, n_edges):  # the first edge leaves the op point: skip it
        ta, tb = t0 + k * per, t0 + (k + 1) * per
        rising = k % 2 == 0
        e = {}
        for c, (ci, co) in enumerate(((1, 3), (5, 7))):
            tin = _cross(t, a[:, ci], 0.0, ta - 1e-12, rising)
            tout = _cross(t, a[:, co], 0.0, ta - 1e-12, rising)
            sw = abs(float(a[np.searchsorted(t, tb) - 1, co]))
            e[c] = (math.nan if tin is None or tout is None or tout > tb else tout - tin, sw)
        rows.append(e)
    d0 = np.array([r_[0][0] for r_ in rows])
    d1 = np.array([r_[1][0] for r_ in rows])
    s0 = np.array([r_[0][1] for r_ in rows])
    s1 = np.array([r_[1][1] for r_ in rows])
    ok_edges = np.isfinite(d0) & np.isfinite(d1)
    rel_d = (d1[ok_edges] - d0[ok_edges]) / d0[ok_edges]
    rel_s = (s1 - s0) / s0
    return {"bench": "ripple", "corner": corner, "vdd": vdd, "iref": iref, "temp": temp,
            "delay_clean": float(np.nanmean(d0)), "delay_dev_min": float(rel_d.min()) if len(rel_d) else math.nan,
            "delay_dev_max": float(rel_d.max()) if len(rel_d) else math.nan, "swing_clean": float(s0.mean()),
            "swing_dev_min": float(rel_s.min()), "swing_dev_max": float(rel_s.max()),
            "min_swing": float(min(s1.min(), s0.min())), "edges": int(ok_edges.sum()), "n_edges": len(rows),
            "ok": bool(ok_edges.all() and s1.min() >= VSW)}


BENCHES = {"powerup": powerup, "step": step, "ripple": ripple}


def disturb_jobs(corners, vdds=GRID_VDDS, irefs=(10e-9, 1e-9), temp: float = 27.0) -> list[tuple]:
    """(bench, corner, vdd, iref, temp): power-up and step at every corner x VDD x IREF, ripple at
    every corner x IREF at the middle VDD of the grid."""
    jobs = [(b, c, v, i, temp) for b in ("powerup", "step") for c in corners for v in vdds for i in irefs]
    jobs += [("ripple", c, sorted(vdds)[len(vdds) // 2], i, temp) for c in corners for i in irefs]
    return jobs


def run_job(job: tuple) -> dict:
    b, corner, vdd, iref, temp = job
    t0 = time.time()
    try:
        res = BENCHES[b](corner, vdd, iref, temp)
        res["error"] = ""
    except spice.SpiceError as e:
        res = {"bench": b, "corner": corner, "vdd": vdd, "iref": iref, "temp": temp, "ok": False, "error": str(e)}
    res["seconds"] = time.time() - t0
    return res
