"""Schematic-level design sweeps of the replica bias (issue 12, items 1 and 2).

The hand CDL of ``scl_replica_bias`` biases a chain of hand-CDL gates: two
``scl_buf`` drivers (ideal inputs at VDD and VDD - 0.3 V), the DUTs ``scl_buf``
(A) and ``scl_and2`` (A, B), each loaded by a ``scl_buf``.  Every input state is
solved; a point passes when both DUTs give the right logic with
|X_P - X_N| >= VSW in every state.

* :func:`grid` -- one deck per corner, VDD x temperature x IREF swept with
  ``alter``/``option temp`` (5 corners x 3 x 3 x 2 = 90 points).
* :func:`mc` -- one Monte-Carlo sample: the corner's ``*_mm`` section
  (``spice.run(seed=k)``), every ``m=k`` instance of the CDL split into k
  instances so that each finger draws its own Vt (an instance with ``m=k``
  draws one value for all k fingers: measured, sigma(ln I) equal for m=1 and m=4).

    python -m stscl.characterize.biasdesign report [samples]   # rewrites its section of reports/circuit.md
"""
from __future__ import annotations

import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from stscl.characterize import spice
from stscl.tech import paths
from stscl.tech.oppoint import VSW

CORNERS5 = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40.0, 27.0, 125.0)
VDDS = (0.7, 1.0, 1.8)
IREFS = (1e-9, 10e-9)
VIN_LO = 0.3  # ideal driver inputs: VDD and VDD - 0.3 V
CELLS = ("scl_replica_bias", "scl_buf", "scl_and2")
MARK = "## Operating range and mismatch (replica bias)"
_M = re.compile(r"^(X\S+)(\s.*?)\s+m=(\d+)\s*$", re.I)


def expand_m(text: str) -> str:
    """CDL text with every ``X... m=k`` line split into k instances (names X..._f<i>)."""
    out = []
    for ln in text.splitlines():
        m = _M.match(ln)
        if m and int(m.group(3)) > 1:
            out += [f"{m.group(1)}_f{i}{m.group(2)}" for i in range(int(m.group(3)))]
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def _cdl(split: bool) -> str:
    text = "".join((paths.CDL / f"{c}.cdl").read_text() for c in CELLS)
    return expand_m(text) if split else text


def _bench(split: bool = False) -> str:
    return _cdl(split) + (
        "Vdd vdd 0 DC 1\nIref vdd iref DC 10n\nXbias iref vbn vbp 0 0 vdd scl_replica_bias\n"
        "Vap ap 0 1\nVan an 0 1\nVbp bp 0 1\nVbn bn 0 1\n"
        "XDA ap an a1 a0 vbn vbp 0 0 vdd scl_buf\nXDB bp bn b1 b0 vbn vbp 0 0 vdd scl_buf\n"
        "XU1 a1 a0 x1 x0 vbn vbp 0 0 vdd scl_buf\nXU2 a1 a0 b1 b0 y1 y0 vbn vbp 0 0 vdd scl_and2\n"
        "XL1 x1 x0 l1 l0 vbn vbp 0 0 vdd scl_buf\nXL2 y1 y0 m1 m0 vbn vbp 0 0 vdd scl_buf\n")


_PROBES = (("x", "v(x1)-v(x0)"), ("y", "v(y1)-v(y0)"), ("p", "v(vbp)"), ("n", "v(vbn)"),
           ("r", "v(xbias.rep)"), ("i", "i(vdd)"))


def _states(tag: str, vdd: float) -> tuple[str, list]:
    ctl, keys = "", []
    for a, b in itertools.product((0, 1), repeat=2):
        hi, lo = vdd, vdd - VIN_LO
        ctl += (f"alter vap dc={hi if a else lo}\nalter van dc={lo if a else hi}\n"
                f"alter vbp dc={hi if b else lo}\nalter vbn dc={lo if b else hi}\nop\n")
        k = f"{tag}{a}{b}"
        keys.append((k, a, b))
        ctl += "".join(f"let t_={ex}\necho RES {nm}{k} $&t_\n" for nm, ex in _PROBES)
    return ctl, keys


def _point(r: spice.Result, keys: list, vdd: float) -> dict:
    sw, wrong = 9.0, False
    for k, a, b in keys:
        x, y = r[f"x{k}"], r[f"y{k}"]
        wrong |= (x > 0) != bool(a) or (y > 0) != bool(a and b)
        sw = min(sw, abs(x), abs(y))
    k0 = keys[0][0]
    return {"swing": sw, "wrong": wrong, "ok": not wrong and sw >= VSW, "vbp": r[f"p{k0}"], "vbn": r[f"n{k0}"],
            "vsw_rep": vdd - r[f"r{k0}"], "idd": -r[f"i{k0}"]}


def grid(corner: str) -> dict:
    """(temp, vdd, iref) -> point dict for one corner (one deck)."""
    ctl, idx = "", []
    for ti, t in enumerate(TEMPS):
        ctl += f"option temp={t}\n"
        for vi, v in enumerate(VDDS):
            ctl += f"alter vdd dc={v}\n"
            for ii, i in enumerate(IREFS):
                ctl += f"alter iref dc={i}\n"
                c, keys = _states(f"g{ti}{vi}{ii}_", v)
                ctl += c
                idx.append(((t, v, i), keys))
    r = spice.run(_bench(), ctl, cell="scl_replica_bias(grid)", corner=corner)
    return {key: _point(r, keys, key[1]) for key, keys in idx}


def mc(seed: int, corner: str = "tt", vdd: float = 1.0, temp: float = 27.0) -> dict:
    """One mismatch sample (gates and bias cell): iref -> point dict."""
    ctl, idx = f"alter vdd dc={vdd}\n", []
    for ii, i in enumerate(IREFS):
        ctl += f"alter iref dc={i}\n"
        c, keys = _states(f"m{ii}_", vdd)
        ctl += c
        idx.append((i, keys))
    r = spice.run(_bench(split=True), ctl, cell=f"scl_replica_bias(mc {seed})", corner=corner, temp=temp,
                  seed=seed)
    return {i: _point(r, keys, vdd) for i, keys in idx}


def tran(corner: str, vdd: float, temp: float, iref: float, t_end: float = 1e-3) -> dict:
    """Power-up (VDD 0 -> vdd in 10 us) and a +100 mV VDD step at t_end/2 (back at 3/4):
    the DUT scl_buf holds A = 1, scl_and2 A = B = 1; returns the worst wrong-sign
    excursion after the ramp (mV, > 0 means a wrong output), the time after which
    both DUT swings stay >= VSW, the swing 5 % before each step edge and the time after
    each step edge from which the swing stays within 5 mV of that value."""
    h, q = t_end / 2, 3 * t_end / 4
    body = _bench().replace("Vdd vdd 0 DC 1", f"Vdd vdd 0 PWL(0 0 10u {vdd} {h} {vdd} {h + 1e-7} {vdd + 0.1} "
                                               f"{q} {vdd + 0.1} {q + 1e-7} {vdd})")
    body = body.replace("Iref vdd iref DC 10n", f"Iref vdd iref DC {iref}")
    body = (body.replace("Vap ap 0 1", "Bap ap 0 V=v(vdd)").replace("Van an 0 1", f"Ban an 0 V=v(vdd)-{VIN_LO}")
            .replace("Vbp bp 0 1", "Bbp bp 0 V=v(vdd)").replace("Vbn bn 0 1", f"Bbn bn 0 V=v(vdd)-{VIN_LO}"))
    r = spice.run(body, f"tran {t_end / 2000:g} {t_end:g}\nwrdata w.txt v(x1)-v(x0) v(y1)-v(y0) v(vbp)\n",
                  cell=f"scl_replica_bias(tran {vdd} V {temp:g} C {iref * 1e9:g} nA)", corner=corner, temp=temp,
                  files=("w.txt",))
    a = r.data["w.txt"]
    t, x, y = a[:, 0], a[:, 1], a[:, 3]
    m = t > 20e-6
    low = np.where(m & (np.minimum(x, y) < VSW))[0]
    sw = np.minimum(x, y)
    at = lambda tt: float(sw[np.searchsorted(t, tt)])  # noqa: E731

    def settle(t0: float, t1: float) -> float:
        """time after the edge at t0 from which sw stays within 5 mV of its value at t1"""
        w = np.where((t > t0) & (t < t1) & (np.abs(sw - at(t1)) > 5e-3))[0]
        return float(t[w[-1] + 1] - t0) if len(w) else 0.0

    return {"wrong_mv": float(-sw[m].min() * 1e3), "t_ok": float(t[min(low[-1] + 1, len(t) - 1)]) if len(low) else 20e-6,
            "sw_before_step": at(0.95 * h), "sw_after_step": at(0.95 * q), "sw_end": at(0.99 * t_end),
            "t_step_up": settle(h, 0.95 * q), "t_step_down": settle(q, 0.99 * t_end)}


def run(samples: int = 200, workers: int = 2) -> dict:
    with ThreadPoolExecutor(max_workers=workers) as ex:
        g = dict(zip(CORNERS5, ex.map(grid, CORNERS5)))
        print(f"grid: {sum(p['ok'] for c in g.values() for p in c.values())} of "
              f"{sum(len(c) for c in g.values())} points pass", file=sys.stderr)
        m = []
        for k, res in enumerate(ex.map(mc, range(1, samples + 1))):
            m.append(res)
            if (k + 1) % 20 == 0:
                print(f"mc: {k + 1} of {samples} samples", file=sys.stderr)
    return {"grid": g, "mc": m}


def section(res: dict) -> str:
    g, m = res["grid"], res["mc"]
    L = [MARK, "",
         "Written by `python -m stscl.characterize.biasdesign report` (hand CDL: `scl_replica_bias` biasing two "
         "`scl_buf` drivers, the DUTs `scl_buf` and `scl_and2`, each loaded by a `scl_buf`; every input state).  "
         "Cell: min |X_P − X_N| over both DUTs and all states (mV); `W` = wrong logic; `*` = below 200 mV.", ""]
    n_ok = sum(p["ok"] for c in g.values() for p in c.values())
    L += [f"Grid: **{n_ok} of {sum(len(c) for c in g.values())} points pass** "
          "(5 corners × VDD 0.7/1.0/1.8 V × −40/27/125 °C × IREF 1/10 nA).", "",
          "| corner | T (°C) | " + " | ".join(f"{v:.1f} V {i * 1e9:.0f} nA" for v in VDDS for i in IREFS) + " |",
          "|---|---|" + "---|" * (len(VDDS) * len(IREFS))]
    for c, pts in g.items():
        for t in TEMPS:
            cells = []
            for v in VDDS:
                for i in IREFS:
                    p = pts[(t, v, i)]
                    cells.append(f"{p['swing'] * 1e3:.0f}" + ("W" if p["wrong"] else "" if p["ok"] else "*"))
            L.append(f"| {c} | {t:.0f} | " + " | ".join(cells) + " |")
    L += ["", "Bias cell at the grid: VBP (V) / replica swing VDD − REP (mV) / supply current of the whole bench "
          "(bias + 6 gates, nA), tt:", "",
          "| T (°C) | " + " | ".join(f"{v:.1f} V {i * 1e9:.0f} nA" for v in VDDS for i in IREFS) + " |",
          "|---|" + "---|" * (len(VDDS) * len(IREFS))]
    for t in TEMPS:
        L.append(f"| {t:.0f} | " + " | ".join(
            f"{g['tt'][(t, v, i)]['vbp']:.3f} / {g['tt'][(t, v, i)]['vsw_rep'] * 1e3:.0f} / "
            f"{g['tt'][(t, v, i)]['idd'] * 1e9:.0f}" for v in VDDS for i in IREFS) + " |")
    L += ["", f"Monte-Carlo (tt_mm, 1.0 V, 27 °C, {len(m)} samples, `.option seed=1..{len(m)}`, every finger "
          "its own Vt draw, gates and bias cell mismatched):", "",
          "| IREF | mean min swing (mV) | σ (mV) | min (mV) | samples ≥ 200 mV | wrong logic |", "|---|---|---|---|---|---|"]
    for i in IREFS:
        s = np.array([x[i]["swing"] for x in m])
        w = sum(x[i]["wrong"] for x in m)
        L.append(f"| {i * 1e9:.0f} nA | {s.mean() * 1e3:.1f} | {s.std() * 1e3:.1f} | {s.min() * 1e3:.1f} | "
                 f"{int((s >= VSW).sum())} of {len(s)} ({100 * (s >= VSW).mean():.1f} %) | {w} |")
    return "\n".join(L) + "\n"


def write_section(text: str) -> None:
    """Replace (or append) this section of reports/circuit.md; the rest of the file is kept."""
    rep = paths.REPORTS / "circuit.md"
    old = rep.read_text() if rep.is_file() else ""
    head = old.split(MARK)[0].rstrip() + "\n\n" if old else ""
    tmp = rep.with_suffix(".md.tmp")
    tmp.write_text(head + text)
    tmp.replace(rep)


def main(argv: list[str]) -> int:
    if not argv or argv[0] != "report":
        print("usage: python -m stscl.characterize.biasdesign report [samples]", file=sys.stderr)
        return 2
    res = run(int(argv[1]) if len(argv) > 1 else 200)
    text = section(res)
    write_section(text)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
