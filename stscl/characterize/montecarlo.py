"""Monte-Carlo mismatch of an extracted gate with its extracted bias cell (issue 12).

Models: the kit's ``<corner>_mm`` section (the corner with ``MC_MM_SWITCH=1``): every device
instance of the extracted netlists (one per finger) draws its own Vt offset, Pelgrom-scaled by
the kit (:mod:`.spice`, "Mismatch").  Sample ``k`` is the deck run with ``.option seed=k``: the
same seed gives the same sample, to the last digit.

Variants (same seed, same instance order, so the same draws): ``both`` (gate and bias cell
mismatched), ``bias`` (bias cell only: the gate's instances get ``mm_on=0``) and ``gate`` (gate
only).  Each sample is solved at every IREF of ``MC_IREFS`` in one deck:

* swing: every input state with ideal inputs at VDD / VDD - VSW (common mode VDD - VSW/2, one
  differential source per input); ``min_swing`` is the smallest signed |X_P - X_N| (negative:
  wrong logic);
* input-referred offset of the first input (the others at a sensitising state): the differential
  input at which X_P = X_N, found by one ``op`` with the input in negative feedback
  (``vid = -/+ FB_GAIN (X_P - X_N)``, a behavioural source switched on by ``Ven``).  A DC sweep
  finds the same crossing (15.26 mV both on sample 1 of scl_buf, 2 mV steps) but costs 0.2 s per
  point (ngspice falls back to gmin stepping at each), the loop 0.1 s in all.  An offset beyond
  +-VSW (or a dead gate, which the loop cannot balance) is NaN.
"""
from __future__ import annotations

import math
import time

import numpy as np

from stscl.cells.logic import ccell, sensitising
from stscl.characterize import spice
from stscl.characterize.netlists import BIAS, Netlists, conn_of, supply
from stscl.tech.oppoint import MC_CORNER, MC_IREFS, MC_VDD, VSW

MC_CELLS = ("scl_buf", "scl_and2")  # scl_buf with every variant, scl_and2 with both mismatched
VARIANTS = {"both": (True, True), "bias": (True, False), "gate": (False, True)}  # (bias, gate) mismatched
FB_GAIN = 1000.0  # V/V, loop gain of the offset op: the output is balanced to VSW/FB_GAIN


def iref_key(iref: float) -> str:
    """The key of an IREF in a sample's results (a string, so the results go to JSON unchanged)."""
    return f"{iref:g}"


def mc_netlists(cell: str, variant: str) -> Netlists:
    """Private copies of the extracted gate and bias cell, mismatch off where ``variant`` says."""
    bias_mm, gate_mm = VARIANTS[variant]
    nl = Netlists([cell], allow_cdl_bias=False)
    for name, on in ((BIAS, bias_mm), (cell, gate_mm)):
        if not on:
            p = nl.paths[name]
            p.write_text(spice.no_mismatch(p.read_text()))
    return nl


def _deck(nl: Netlists, cell: str, vdd: float) -> str:
    c = ccell(cell)
    body = nl.includes(cell) + supply("vdut", "vb", vdd=vdd) + nl.bias("", vdd="vb")
    body += f"Vcm cm 0 DC {vdd - VSW / 2}\n"
    ins = {}
    for i in c.inputs:
        li = i.lower()
        body += (f"Vid{li} id{li} 0 DC {VSW}\nE{li}p {li}p cm id{li} 0 0.5\nE{li}n {li}n cm id{li} 0 -0.5\n")
        ins.update({f"{i}_P": f"{li}p", f"{i}_N": f"{li}n"})
    # the first input's source sits behind the offset loop (off while Ven = 0)
    first = c.inputs[0].lower()
    side = sensitising(c, c.inputs[0])[0]
    sign = -1 if c.f({**side, c.inputs[0]: 1}) else 1  # negative feedback
    body = body.replace(f"Vid{first} id{first} 0 DC", f"Vid{first} idsrc 0 DC")
    body += (f"Ven en 0 DC 0\nBfb id{first} 0 V=v(idsrc){sign:+d}*{FB_GAIN:g}*v(en)*(v(xp)-v(xn))\n")
    return body + nl.inst("dut", cell, conn_of(c, "", "vdut", ins, {"X_P": "xp", "X_N": "xn"}, ""))


def _control(cell: str, irefs) -> tuple[str, tuple, tuple]:
    c = ccell(cell)
    first = c.inputs[0]
    side = sensitising(c, first)[0]
    ctl, want = "", []
    for j, iref in enumerate(irefs):
        ctl += f"alter iref={iref:g}\nalter ven=0\n"
        states = [{f"vid{i.lower()}": (VSW if st[i] else -VSW) for i in c.inputs} for st in c.states]
        ctl += spice.op_states(states, {f"d{j}s": "v(xp)-v(xn)"})
        ctl += f"echo RES vbn{j} $&v(vbn)\necho RES vbp{j} $&v(vbp)\n"
        ctl += "".join(f"alter vid{i.lower()}={VSW if side[i] else -VSW}\n" for i in side)
        ctl += (f"alter vid{first.lower()}=0\nalter ven=1\nop\necho RES os{j} $&v(id{first.lower()})\n"
                f"let fb_dx=v(xp)-v(xn)\necho RES od{j} $&fb_dx\n")
        want += [f"d{j}s{k}" for k in range(len(states))] + [f"{q}{j}" for q in ("vbn", "vbp", "os", "od")]
    return ctl, tuple(want)


def mc_sample(nl: Netlists, cell: str, seed: int, corner: str = MC_CORNER, vdd: float = MC_VDD,
              irefs=MC_IREFS) -> dict:
    """One sample (seed) of ``cell`` with its bias cell at every IREF of ``irefs``."""
    c = ccell(cell)
    ctl, want = _control(cell, irefs)
    r = spice.run(_deck(nl, cell, vdd), ctl, cell=f"{cell}(mc {seed})", corner=corner + spice.MM_SUFFIX,
                  want=want, seed=seed)
    out = {"seed": seed, "irefs": {}}
    for j, iref in enumerate(irefs):
        signed = [(r[f"d{j}s{k}"] if c.f(st) else -r[f"d{j}s{k}"]) for k, st in enumerate(c.states)]
        os_, od = r[f"os{j}"], r[f"od{j}"]
        balanced = abs(os_) <= VSW and abs(od) <= 2 * VSW / FB_GAIN
        out["irefs"][iref_key(iref)] = {"min_swing": min(signed), "wrong": sum(s <= 0 for s in signed),
                              "offset": os_ if balanced else math.nan, "vbn": r[f"vbn{j}"], "vbp": r[f"vbp{j}"]}
    return out


def mc_job(cell: str, variant: str, seeds, corner: str = MC_CORNER, vdd: float = MC_VDD,
           irefs=MC_IREFS) -> dict:
    """Samples ``seeds`` of one (cell, variant), one deck each."""
    t0 = time.time()
    nl = mc_netlists(cell, variant)
    samples = []
    try:
        for k in seeds:
            try:
                samples.append(mc_sample(nl, cell, k, corner, vdd, irefs))
            except spice.SpiceError as e:  # a sample without a solution fails; it is not dropped
                samples.append({"seed": k, "error": str(e), "irefs": {
                    iref_key(i): {"min_swing": math.nan, "wrong": 0, "offset": math.nan, "vbn": math.nan,
                                  "vbp": math.nan} for i in irefs}})
    finally:
        nl.cleanup()
    return {"cell": cell, "variant": variant, "corner": corner, "vdd": vdd, "samples": samples,
            "seconds": time.time() - t0}


def _num(x) -> float:
    return math.nan if x is None else float(x)  # JSON null is a NaN written out


def summary(samples: list, iref: float) -> dict:
    """Swing and offset statistics of ``samples`` at ``iref``."""
    key = iref_key(iref)
    sw = np.array([_num(s["irefs"][key]["min_swing"]) for s in samples])
    off = np.array([_num(s["irefs"][key]["offset"]) for s in samples])
    fin = off[np.isfinite(off)]
    ok = sw[np.isfinite(sw)]
    n = len(sw)
    return {"n": n, "mean": float(ok.mean()) if len(ok) else math.nan,
            "sigma": float(ok.std(ddof=1)) if len(ok) > 1 else math.nan,
            "min": float(ok.min()) if len(ok) else math.nan, "below": int(n - (ok >= VSW).sum()),
            "pass": int((ok >= VSW).sum()), "no_solution": int(n - len(ok)),
            "wrong": int(sum(s["irefs"][key]["wrong"] > 0 for s in samples)),
            "offset_sigma": float(fin.std(ddof=1)) if len(fin) > 1 else math.nan,
            "offset_max": float(np.abs(fin).max()) if len(fin) else math.nan,
            "offset_none": int((~np.isfinite(off)).sum())}


def mc_jobs(n: int, cells=MC_CELLS, variants=tuple(VARIANTS), chunk: int = 25) -> list[tuple[str, str, tuple]]:
    """(cell, variant, seeds) of every job: the first cell in every one of ``variants``, the
    others with both mismatched; seeds 1..n in chunks (even load on the workers)."""
    jobs = []
    for cell in cells:
        for variant in (variants if cell == cells[0] else ("both",)):
            for a in range(1, n + 1, chunk):
                jobs.append((cell, variant, tuple(range(a, min(n, a + chunk - 1) + 1))))
    return jobs
