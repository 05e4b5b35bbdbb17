"""Operating range of the extracted cells (issue 12): static swing, logic and current of every
logic cell and both converters over the grid of :mod:`stscl.tech.oppoint` (``PROCESS_CORNERS`` x
``GRID_VDDS`` x ``GRID_TEMPS`` x ``GRID_IREFS``).

One deck per (cell, corner): ``build/<cell>/<cell>_pex.spice`` (R and C) biased by the extracted
``scl_replica_bias`` fed by an ideal IREF (never its hand CDL).  Inside the deck the control block
walks the grid without reloading the models: ``option temp=T``, ``alter`` of every supply and of
IREF, then one ``op`` per input state.  Supplies: the cell under test ``vdut`` (its current is the
cell's), the bias cell ``vb`` (its current includes IREF), drivers ``vdd``.

Inputs: plain cells and scl2cmos from ideal sources at VDD and VDD - VSW; SFB cells from an
extracted scl_buf_sfb_1 per input fed with those ideal levels (the SFB level a real driver gives at
that very point, as the post-extraction check does); cmos2scl's A at 0 and VDD.

A point passes when every input state gives the right logic (against :mod:`stscl.cells.logic`) and
|X_P - X_N| >= VSW (scl2cmos: X below 10 % / above 90 % of VDD).  ``min_swing`` is the smallest
signed output over the states (negative: wrong logic; scl2cmos: lowest high level minus highest
low level).  A deck that does not converge is rerun one point per deck; a point that still has no
DC solution at the bench's gmin (``spice.GMIN``, 1e-15 S) is solved once more at ngspice's
default gmin ``GMIN_RETRY`` (1e-12 S): its figures are kept as a measurement of a point that
fails (``ok`` False, ``error`` keeps ngspice's line, ``gmin_retry`` says where they come from), as
the bias loop there runs on currents near the gmin level, not as a pass.  A point without a
solution even then is recorded as failing with ngspice's line, never given a made-up value.
"""
from __future__ import annotations

import itertools
import time

from stscl.cells import celltable
from stscl.cells.logic import CIRCUIT_CELLS, CCell, ccell
from stscl.characterize import spice
from stscl.characterize.netlists import CharError, Netlists, conn_of, supply
from stscl.tech.oppoint import GRID_IREFS, GRID_TEMPS, GRID_VDDS, PROCESS_CORNERS, VSW

# every combinational cell and both converters; latches and flip-flops hold a state that a DC
# sweep of the inputs does not set (their range is not measured yet: reports/unmet.md)
GRID_CELLS = tuple(n for n, c in celltable.CELLS.items() if not c.seq) + CIRCUIT_CELLS
SFB_DRIVER = "scl_buf_sfb_1"
# S, ngspice's default gmin: the one retry of a point without a DC solution at spice.GMIN
GMIN_RETRY = 1e-12


def _gmin_option(gmin: float | None) -> str:
    return f"option gmin={gmin:g}\n" if gmin else ""


def _with_gmin_retry(run):
    """``run(None)`` at the bench's gmin; without a DC solution there, ``run(GMIN_RETRY)`` once.
    Returns (result, the first SpiceError or None); raises the first error when both fail."""
    try:
        return run(None), None
    except spice.SpiceError as e:
        try:
            return run(GMIN_RETRY), e
        except spice.SpiceError:
            raise e from None


def grid_points(vdds=GRID_VDDS, temps=GRID_TEMPS, irefs=GRID_IREFS) -> list[tuple[float, float, float]]:
    """(vdd, temp, iref) of every grid point, temperature outermost (one ``option temp`` each)."""
    return [(v, t, i) for t in temps for v in vdds for i in irefs]


def point_tag(vdd: float, temp: float, iref: float) -> str:
    """One spelling of a grid point for reports, expectations and unmet rows: '1.8 V 125 °C 10 nA'."""
    return f"{vdd:g} V {temp:g} °C {iref * 1e9:g} nA"


def _driver_of(c: CCell) -> str | None:
    return SFB_DRIVER if c.sfb else None


def _deck(nl: Netlists, c: CCell, ideal_vbp: bool = False) -> str:
    """Netlist of one cell under test, its drivers and the bias cell (levels set by ``_alters``).
    ``ideal_vbp``: VBP of the cell and its drivers from the source ``vvbp`` (the bias cell's own VBP
    left on net vbp_bias), VBN still from the bias cell."""
    drv = _driver_of(c)
    body = nl.includes(c.name, *((drv,) if drv else ())) + supply("vdd", "vdut", "vb", vdd=1.0)
    if ideal_vbp:
        body += (f"Iref vb iref {nl.iref}\n" + "Vvbp vbp 0 DC 0\n"
                 + nl.inst("bias", "scl_replica_bias", {"IREF": "iref", "VBN": "vbn", "VBP": "vbp_bias", "VGND": "0",
                                                        "VNB": "0", "VPWR": "vb"}))
    else:
        body += nl.bias("", vdd="vb")
    ins = {}
    for i in c.inputs:
        li = i.lower()
        if not c.in_diff:
            body += f"V{li} {li} 0 DC 0\n"
            ins[i] = li
            continue
        src = "_in" if drv else ""  # a driver sits between the ideal source and the pin
        body += f"V{li}p {li}p{src} 0 DC 0\nV{li}n {li}n{src} 0 DC 0\n"
        if drv:
            body += nl.inst(f"drv{li}", drv, conn_of(ccell(drv), "", "vdd", {"A_P": f"{li}p_in", "A_N": f"{li}n_in"},
                                                    {"X_P": f"{li}p", "X_N": f"{li}n"}, ""))
        ins.update({f"{i}_P": f"{li}p", f"{i}_N": f"{li}n"})
    outs = {"X_P": "xp", "X_N": "xn"} if c.out_diff else {"X": "x"}
    return body + nl.inst("dut", c.name, conn_of(c, "", "vdut", ins, outs, ""))


def _alters(c: CCell, st: dict, vdd: float) -> dict:
    """Source values for input state ``st`` at supply ``vdd``."""
    out = {}
    for i in c.inputs:
        li, b = i.lower(), st[i]
        if c.in_diff:
            hi, lo = vdd, vdd - VSW
            out[f"v{li}p"], out[f"v{li}n"] = (hi, lo) if b else (lo, hi)
        else:
            out[f"v{li}"] = vdd if b else 0.0
    return out


def _at_point(vdd: float, t: float, iref: float, temp_now: float | None) -> str:
    """Control lines that move a deck to a grid point (``option temp`` only when it changes)."""
    return ((f"option temp={t:g}\n" if t != temp_now else "")
            + "".join(f"alter {s}={vdd:g}\n" for s in ("vdd", "vdut", "vb")) + f"alter iref={iref:g}\n")


def _control(c: CCell, points: list) -> tuple[str, tuple]:
    out = "v(xp)-v(xn)" if c.out_diff else "v(x)"
    ctl, want, temp = "", [], None
    for p, (vdd, t, iref) in enumerate(points):
        ctl += _at_point(vdd, t, iref, temp)
        temp = t
        ctl += spice.op_states([_alters(c, st, vdd) for st in c.states], {f"o{p}s": out, f"i{p}s": "i(vdut)"})
        ctl += f"echo RES vbn{p} $&v(vbn)\necho RES vbp{p} $&v(vbp)\necho RES ib{p} $&i(vb)\n"
        want += [f"{q}{p}s{k}" for k in range(len(c.states)) for q in "oi"] + [f"{q}{p}" for q in ("vbn", "vbp", "ib")]
    return ctl, tuple(want)


def _point(c: CCell, r, p: int, vdd: float, temp: float, iref: float) -> dict:
    rows, signed = [], []
    for k, st in enumerate(c.states):
        o, exp = r[f"o{p}s{k}"], c.f(st)
        rows.append({"state": st, "out": o, "idd": -r[f"i{p}s{k}"], "expect": int(exp)})
        if c.out_diff:
            signed.append(o if exp else -o)
    if c.out_diff:
        ms = min(signed)
        ok = ms >= VSW
        wrong = sum(s <= 0 for s in signed)
    else:
        hi = [x["out"] for x in rows if x["expect"]]
        lo = [x["out"] for x in rows if not x["expect"]]
        ms = min(hi) - max(lo)
        ok = max(lo) < 0.1 * vdd and min(hi) > 0.9 * vdd
        wrong = sum(x < vdd / 2 for x in hi) + sum(x > vdd / 2 for x in lo)
    return {"vdd": vdd, "temp": temp, "iref": iref, "states": rows, "min_swing": ms, "ok": bool(ok),
            "wrong": int(wrong), "idd": max(x["idd"] for x in rows), "vbn": r[f"vbn{p}"], "vbp": r[f"vbp{p}"],
            "ibias": -r[f"ib{p}"], "error": ""}


def _failed_point(vdd, temp, iref, e: Exception) -> dict:
    return {"vdd": vdd, "temp": temp, "iref": iref, "states": [], "min_swing": float("nan"), "ok": False,
            "wrong": 0, "idd": float("nan"), "vbn": float("nan"), "vbp": float("nan"), "ibias": float("nan"),
            "error": str(e)}


def grid_job(name: str, corner: str, points=None) -> dict:
    """Every grid point of one cell at one corner (one deck; one deck per point if it fails)."""
    points = list(points or grid_points())
    c = ccell(name)
    drv = _driver_of(c)
    t0 = time.time()
    nl = Netlists(sorted({name} | ({drv} if drv else set())), allow_cdl_bias=False)
    try:
        body = _deck(nl, c)

        def solve(pts, gmin=None):
            ctl, want = _control(c, pts)
            return spice.run(body, _gmin_option(gmin) + ctl, cell=f"{name}(range)", corner=corner, want=want)
        try:
            r = solve(points)
            res = [_point(c, r, p, *pt) for p, pt in enumerate(points)]
        except spice.SpiceError:
            res = []
            for pt in points:
                try:
                    r, err = _with_gmin_retry(lambda g: solve([pt], g))
                except spice.SpiceError as e:
                    res.append(_failed_point(*pt, e))
                    continue
                q = _point(c, r, 0, *pt)
                if err:  # figures at GMIN_RETRY: a failing point, marked
                    q.update(ok=False, error=str(err), gmin_retry=GMIN_RETRY)
                res.append(q)
    finally:
        nl.cleanup()
    return {"cell": name, "corner": corner, "points": res, "seconds": time.time() - t0}


def grid_jobs(cells=GRID_CELLS, corners=PROCESS_CORNERS) -> list[tuple[str, str]]:
    """(cell, corner) of every deck, the slowest cells first (more input states, a driver)."""
    for n in cells:
        if n not in GRID_CELLS:
            raise CharError(n, "-", f"not a grid cell (known: {', '.join(GRID_CELLS)})")
    cost = {n: len(ccell(n).states) * (3 if ccell(n).sfb else 1) for n in cells}
    return sorted(itertools.product(cells, corners), key=lambda j: -cost[j[0]])


# --------------------------------------------------------------------------
# reach: what any VBP could give (is a failing point the bias cell's or the cell's?)
# --------------------------------------------------------------------------
# The failing classes of the grid whose cause is the cell, not the bias: at 125 degC the loads'
# p+ source / n-well junction, forward biased by the swing, carries the 1 nA tail by itself near
# 0.2 V; at 0.7 V -40 degC the pfet_01v8 load cannot carry a 10 nA tail with VSG <= VDD.
# SFB cells (scl_buf_sfb_1, its driver on the same VBP): at 0.7 V the follower's V_GS, the driven
# pair's V_GS and the tail's saturation share the supply; at -40 degC and 1 nA they miss by a little.
REACH_CELLS = ("scl_buf", "scl_and2", "scl_buf_sfb_1")
REACH_POINTS = tuple((v, 125.0, 1e-9) for v in GRID_VDDS) + ((0.7, -40.0, 10e-9),)
REACH_POINTS_SFB = ((0.7, 27.0, 10e-9), (0.7, 27.0, 1e-9), (1.0, -40.0, 1e-9), (1.0, -40.0, 10e-9),
                    (1.0, 125.0, 1e-9))


def reach_points(name: str) -> tuple:
    return REACH_POINTS_SFB if ccell(name).sfb else REACH_POINTS
REACH_STEP = 0.02  # V, VBP sweep step


def _reach_control(c: CCell, point: tuple) -> tuple[str, int]:
    """One point, VBP stepped from 0 to VDD: probes o0v<k>s<state>; returns (control, last k)."""
    vdd, t, iref = point
    ctl = _at_point(vdd, t, iref, None)
    n = int(round(vdd / REACH_STEP))
    for k in range(n + 1):
        ctl += f"alter vvbp={k * REACH_STEP:.4f}\n"
        ctl += spice.op_states([_alters(c, st, vdd) for st in c.states], {f"o0v{k}s": "v(xp)-v(xn)"})
    return ctl, n


def reach_job(name: str, corner: str, points=None) -> dict:
    """Per point: the largest smallest-signed swing (over the input states) that ``name`` reaches for
    any VBP from 0 to VDD (an ideal source; VBN from the extracted bias fed by IREF), and that VBP.
    A point whose best is below VSW is out of reach of any bias cell: the load or pair limits it."""
    points = list(points or reach_points(name))
    c = ccell(name)
    if not c.out_diff or not c.in_diff:
        raise CharError(name, corner, "reach: differential cells only")
    t0 = time.time()
    drv = _driver_of(c)
    nl = Netlists(sorted({name} | ({drv} if drv else set())), allow_cdl_bias=False)
    try:
        body = _deck(nl, c, ideal_vbp=True)
        res = []
        for pt in points:  # one deck per point: a point without a solution stays one point
            ctl, n = _reach_control(c, pt)
            try:  # as the grid: once more at ngspice's default gmin, marked
                r, err = _with_gmin_retry(lambda g: spice.run(body, _gmin_option(g) + ctl, cell=f"{name}(reach)",
                                                              corner=corner))
            except spice.SpiceError as e:
                res.append({"vdd": pt[0], "temp": pt[1], "iref": pt[2], "best": None, "vbp": None, "error": str(e)})
                continue
            best, at = -9.0, 0.0
            for k in range(n + 1):
                sw = min((r[f"o0v{k}s{j}"] if c.f(st) else -r[f"o0v{k}s{j}"]) for j, st in enumerate(c.states))
                if sw > best:
                    best, at = sw, k * REACH_STEP
            res.append({"vdd": pt[0], "temp": pt[1], "iref": pt[2], "best": best, "vbp": at, "error": "",
                        **({"gmin_retry": GMIN_RETRY} if err else {})})
    finally:
        nl.cleanup()
    return {"cell": name, "corner": corner, "points": res, "seconds": time.time() - t0}
