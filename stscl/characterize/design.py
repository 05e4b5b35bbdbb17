"""Schematic-level circuit design benches (ngspice, sky130A, the operating point of stscl.tech.oppoint).

Every bench uses the hand-written CDL in ``cdl/`` as the device under test,
biased by the ``scl_replica_bias`` CDL.  Ideal sources are used only for the
supply, IREF and data inputs.

    python -m stscl.characterize.design report      # runs everything, writes reports/circuit.md
"""
from __future__ import annotations

import itertools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from stscl.tech import paths
from stscl.cells import celltable
from stscl.cells.logic import eval_function  # the one evaluator (block.py reads design.eval_function)
from stscl.characterize import spice
from stscl.tech.oppoint import CORNERS, ISS, NM_PAPER, TEMP, VDD, VSW

VIH, VIL = VDD, VDD - VSW  # plain-cell input levels
K_B, Q_E = 1.380649e-23, 1.602176634e-19
LOGIC = tuple(n for n, c in celltable.CELLS.items() if not c.seq)  # every combinational STSCL cell
REPORT = paths.REPORTS / "circuit.md"


def ut(temp_c: float = spice.TEMP) -> float:
    return K_B * (temp_c + 273.15) / Q_E


# --------------------------------------------------------------------------
# slope factor
# --------------------------------------------------------------------------
def fit_slope_factor(vgs, ids, lo: float = 1e-11, hi: float = 1e-9, temp_c: float = spice.TEMP) -> float:
    """Slope factor n from an Id-Vgs curve in weak inversion.

    Least-squares fit of ln(Id) = a + Vgs/(n*UT) over lo < Id < hi.  At least
    five points are required; the fit must be straight (r^2 > 0.999).
    """
    vgs, ids = np.asarray(vgs, float), np.abs(np.asarray(ids, float))
    m = (ids > lo) & (ids < hi)
    if m.sum() < 5:
        raise ValueError(f"only {int(m.sum())} points between {lo:g} and {hi:g} A")
    x, y = vgs[m], np.log(ids[m])
    slope, icpt = np.polyfit(x, y, 1)
    res = y - (slope * x + icpt)
    r2 = 1 - res.var() / y.var()
    if slope <= 0 or r2 < 0.999:
        raise ValueError(f"not an exponential region (slope {slope:g}, r2 {r2:.5f})")
    return 1.0 / (slope * ut(temp_c))


def subthreshold(corner: str, dev: celltable.Device = celltable.PAIR, vds: float = VDD,
                 temp: float = spice.TEMP) -> dict:
    """Slope factor n of ``dev`` from its Id-Vgs sweep at (corner, temp), and 4 n UT there."""
    body = (f"XM1 d g 0 0 {dev.model} W={dev.w} L={dev.l} m={dev.m}\n"
            f"Vd d 0 {vds}\nVg g 0 0\n")
    r = spice.run(body, "dc Vg 0 0.8 0.005\nwrdata id.txt -i(Vd)\n",
                  cell=f"nfet W={dev.w} L={dev.l}", corner=corner, files=("id.txt",), temp=temp)
    a = r.data["id.txt"]
    n = fit_slope_factor(a[:, 0], a[:, 1], temp_c=temp)
    return {"n": n, "4nUT": 4 * n * ut(temp), "vgs": a[:, 0], "id": a[:, 1]}


# --------------------------------------------------------------------------
# common bench pieces
# --------------------------------------------------------------------------
def _pins(c: celltable.Cell) -> list[str]:
    return [f"{i}_{s}" for i in c.inputs for s in "PN"]


def bias_lines(vdd_src: str = f"DC {VDD}", iref: float = ISS) -> str:
    """Supply, IREF and the replica-bias CDL instance (VBN, VBP nets)."""
    return (f"Vdd vdd 0 {vdd_src}\n"
            f"Iref vdd iref {iref}\n"
            "Xbias iref vbn vbp 0 0 vdd scl_replica_bias\n")


# --------------------------------------------------------------------------
# logic cells: every input combination, swing, static current
# --------------------------------------------------------------------------
def diff_state(bits: dict, hi: float, lo: float) -> dict:
    """Source values of differential inputs V<i>p/V<i>n for logic values ``bits``."""
    out = {}
    for i, b in bits.items():
        out[f"V{i}p"], out[f"V{i}n"] = (hi, lo) if b else (lo, hi)
    return out


def logic_bench(name: str, corner: str) -> dict:
    c = celltable.cell(name)
    sfb = c.sfb > 0
    drv = "scl_buf_sfb_1" if sfb else None
    fan = "scl_buf_sfb_1" if sfb else "scl_buf"
    body = spice.include_cdl("scl_replica_bias", name, fan, *( [drv] if drv else []))
    body += bias_lines()
    body += f"Vdut vdut 0 DC {VDD}\n"
    for i in c.inputs:
        body += f"V{i}p {i.lower()}p_in 0 DC {VIL}\nV{i}n {i.lower()}n_in 0 DC {VIH}\n"
        if drv:  # SFB cells are driven by SFB outputs (shifted levels)
            body += f"Xdrv{i} {i.lower()}p_in {i.lower()}n_in {i.lower()}p {i.lower()}n vbn vbp 0 0 vdd {drv}\n"
        else:
            body += f"Vc{i}p {i.lower()}p {i.lower()}p_in 0\nVc{i}n {i.lower()}n {i.lower()}n_in 0\n"
    ins = " ".join(f"{i.lower()}p {i.lower()}n" for i in c.inputs)
    body += f"Xdut {ins} xp xn vbn vbp 0 0 vdut {name}\n"
    body += f"Xfan xp xn fp fn vbn vbp 0 0 vdd {fan}\n"
    combos = [dict(zip(c.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(c.inputs))]
    ctl = spice.op_states([diff_state(v, VIH, VIL) for v in combos],
                          {"d": "v(xp)-v(xn)", "h": "v(xp)", "l": "v(xn)", "i": "i(vdut)"})
    want = tuple(f"{p}{k}" for k in range(len(combos)) for p in "dhli")
    r = spice.run(body, ctl, cell=name, corner=corner, want=want)
    rows = []
    for k, vals in enumerate(combos):
        exp = eval_function(c.function, vals)
        d = r[f"d{k}"]
        rows.append({"in": vals, "expect": int(exp), "vdiff": d, "xp": r[f"h{k}"], "xn": r[f"l{k}"],
                     "idd": -r[f"i{k}"], "ok": (d > 0) == exp and abs(d) >= VSW})
    return {"cell": name, "corner": corner, "rows": rows,
            "min_swing": min(abs(x["vdiff"]) for x in rows),
            "idd": max(x["idd"] for x in rows),
            "ok": all(x["ok"] for x in rows)}


# --------------------------------------------------------------------------
# replica bias: DC point and transient start-up / settling
# --------------------------------------------------------------------------
def bias_dc(corner: str, iref: float = ISS) -> dict:
    body = spice.include_cdl("scl_replica_bias") + bias_lines(iref=iref)
    ctl = ("op\necho RES vbn $&v(vbn)\necho RES vbp $&v(vbp)\n"
           "let rep=v(xbias.rep)\necho RES rep $&rep\necho RES idd $&i(vdd)\n")
    r = spice.run(body, ctl, cell="scl_replica_bias", corner=corner, want=("vbn", "vbp", "rep", "idd"))
    return {"vbn": r["vbn"], "vbp": r["vbp"], "rep": r["rep"], "vsw_rep": VDD - r["rep"], "idd": -r["idd"]}


def bias_tran(corner: str) -> dict:
    """VDD ramps 0 -> 1 V in 10 us; at 150 us VDD steps +50 mV; a chain of two
    scl_buf toggles every 100 us from 300 us (load Cgd kicks on VBP)."""
    body = spice.include_cdl("scl_replica_bias", "scl_buf")
    v, s = VDD, VDD + 0.05
    body += bias_lines(f"PWL(0 0 10u {v} 150u {v} 150.1u {s:g} 250u {s:g} 250.1u {v})")
    body += (f"Vap ap 0 PULSE({VIL} {VIH} 300u 1u 1u 100u 200u)\n"
             f"Van an 0 PULSE({VIH} {VIL} 300u 1u 1u 100u 200u)\n"
             "X1 ap an xp xn vbn vbp 0 0 vdd scl_buf\n"
             "X2 xp xn yp yn vbn vbp 0 0 vdd scl_buf\n")
    r = spice.run(body, "tran 0.1u 700u\nwrdata w.txt v(vbp) v(vbn) v(xbias.rep) v(yp)-v(yn)\n",
                  cell="scl_replica_bias(tran)", corner=corner, files=("w.txt",))
    a = r.data["w.txt"]
    t, vbp, vbn, rep, y = a[:, 0], a[:, 1], a[:, 3], a[:, 5], a[:, 7]
    vsw = VDD - rep
    final = vsw[(t > 130e-6) & (t < 150e-6)].mean()

    # settling: first time after the ramp from which |vsw - final| < 5 mV up to 150 us
    win = t < 150e-6
    bad = np.where(win & (np.abs(vsw - final) > 5e-3))[0]
    t_settle = t[bad[-1] + 1] if len(bad) else 0.0
    # after the supply step: REP swing settles back
    step_final = ((VDD + 0.05) - rep)[(t > 230e-6) & (t < 250e-6)].mean()
    # VBP wander while the buffers toggle
    m = t > 320e-6
    return {"t_settle": t_settle, "vsw_final": final, "vsw_step": step_final,
            "vbp_pp_toggle": float(vbp[m].max() - vbp[m].min()),
            "vbp_overshoot": float(vbp[t > 12e-6].max() - vbp[(t > 130e-6) & (t < 150e-6)].mean()),
            "y_swing": float(np.abs(y[m & (np.abs(y) > 0.1)]).min()) if np.any(m & (np.abs(y) > 0.1)) else 0.0,
            "y_min_abs_late": float(min(np.abs(y[(t > 390e-6) & (t < 400e-6)]).min(),
                                        np.abs(y[(t > 490e-6) & (t < 500e-6)]).min()))}


# --------------------------------------------------------------------------
# scl_buf DC transfer: gain and noise margin
# --------------------------------------------------------------------------
def buf_transfer(corner: str, name: str = "scl_buf") -> dict:
    """Differential input vd around the plain input common mode 0.9 V (input
    swing +-VSW/2 each side); a second scl_buf loads the output.  Gain = max
    dVout/dVin (differential).  NM: unity-gain points VIL_d < 0 < VIH_d of the
    differential VTC; NM_H = VOH_d - VIH_d, NM_L = VIL_d - VOL_d, NM = min."""
    cm = VDD - VSW / 2
    body = spice.include_cdl("scl_replica_bias", name, "scl_buf") + bias_lines()
    body += (f"Vd vd 0 0\nEp ap 0 VOL='{cm}+0.5*v(vd)'\nEn an 0 VOL='{cm}-0.5*v(vd)'\n"
             f"Xdut ap an xp xn vbn vbp 0 0 vdd {name}\n"
             "Xfan xp xn fp fn vbn vbp 0 0 vdd scl_buf\n")
    r = spice.run(body, "dc Vd -0.4 0.4 0.002\nwrdata t.txt v(xp)-v(xn)\n", cell=name, corner=corner,
                  files=("t.txt",))
    a = r.data["t.txt"]
    vin, vout = a[:, 0], a[:, 1]
    g = np.gradient(vout, vin)
    gain = float(g.max())
    if gain <= 1:
        raise spice.SpiceError(name, corner, f"max differential gain {gain:.3f} <= 1", "no gain")
    k = int(np.argmax(g))
    lo = np.where(g[:k] < 1)[0]
    hi = np.where(g[k:] < 1)[0]
    if not len(lo) or not len(hi):
        raise spice.SpiceError(name, corner, "unity-gain points not inside the sweep", "bad VTC")
    vil, vih = vin[lo[-1]], vin[k + hi[0]]
    vol, voh = vout[0], vout[-1]
    nm_h, nm_l = voh - vih, vil - vol
    return {"gain": gain, "vil": vil, "vih": vih, "vol": vol, "voh": voh,
            "nm_h": nm_h, "nm_l": nm_l, "nm": min(nm_h, nm_l)}


# --------------------------------------------------------------------------
# converters
# --------------------------------------------------------------------------
def cmos2scl_bench(corner: str) -> dict:
    body = spice.include_cdl("scl_replica_bias", "cmos2scl", "scl_buf") + bias_lines()
    body += (f"Vdut vdut 0 DC {VDD}\nVa a 0 DC 0\n"
             "Xdut a xp xn vbn vbp 0 0 vdut cmos2scl\n"
             "Xfan xp xn fp fn vbn vbp 0 0 vdd scl_buf\nBdx dx 0 V=v(xp)-v(xn)\n")
    ctl = spice.op_states([{"Va": 0.0}, {"Va": VDD}], {"d": "v(xp)-v(xn)", "i": "i(vdut)"})
    r = spice.run(body, ctl, cell="cmos2scl", corner=corner, want=("d0", "d1", "i0", "i1"))
    tb = body.replace("Va a 0 DC 0", f"Va a 0 PULSE(0 {VDD} 20u 10n 10n 40u 80u)")
    t = spice.edges(tb, "100u", f"v(a) VAL={VDD / 2}", "v(dx) VAL=0", "cmos2scl(tran)", corner)
    return {"d_low": r["d0"], "d_high": r["d1"], "idd": max(-r["i0"], -r["i1"]),
            "tpd_r": t["tr"], "tpd_f": t["tf"],
            "ok": r["d0"] <= -VSW and r["d1"] >= VSW}


def scl2cmos_bench(corner: str) -> dict:
    body = spice.include_cdl("scl_replica_bias", "scl2cmos", "scl_buf") + bias_lines()
    # driven by a scl_buf (real STSCL levels); load: 5 fF
    body += (f"Vp ap 0 DC {VIL}\nVn an 0 DC {VIH}\nVdut vdut 0 DC {VDD}\n"
             "Xdrv ap an bp bn vbn vbp 0 0 vdd scl_buf\n"
             "Xdut bp bn x vbn 0 0 vdut scl2cmos\nCl x 0 5f\nBdb db 0 V=v(bp)-v(bn)\n")
    ctl = spice.op_states([{"Vp": VIL, "Vn": VIH}, {"Vp": VIH, "Vn": VIL}], {"x": "v(x)", "i": "i(vdut)"})
    r = spice.run(body, ctl, cell="scl2cmos", corner=corner, want=("x0", "x1", "i0", "i1"))
    tb = body.replace(f"Vp ap 0 DC {VIL}", f"Vp ap 0 PULSE({VIL} {VIH} 50u 10n 10n 100u 200u)")
    tb = tb.replace(f"Vn an 0 DC {VIH}", f"Vn an 0 PULSE({VIH} {VIL} 50u 10n 10n 100u 200u)")
    t = spice.edges(tb, "200u", "v(db) VAL=0", f"v(x) VAL={VDD / 2}", "scl2cmos(tran)", corner)
    return {"x_low": r["x0"], "x_high": r["x1"], "idd": max(-r["i0"], -r["i1"]),
            "tpd_r": t["tr"], "tpd_f": t["tf"],
            "ok": r["x0"] < 0.1 * VDD and r["x1"] > 0.9 * VDD}


# --------------------------------------------------------------------------
# everything, in parallel
# --------------------------------------------------------------------------
def run_all(workers: int = 2) -> dict:
    jobs = {}
    for corner in CORNERS:
        jobs[("n", corner)] = (subthreshold, corner)
        jobs[("bias", corner)] = (bias_dc, corner)
        jobs[("bias_tran", corner)] = (bias_tran, corner)
        jobs[("vtc", corner)] = (buf_transfer, corner)
        jobs[("vtc_vpwr", corner)] = (buf_transfer, corner, "scl_buf_vpwr")
        jobs[("cmos2scl", corner)] = (cmos2scl_bench, corner)
        jobs[("scl2cmos", corner)] = (scl2cmos_bench, corner)
        for name in LOGIC:
            jobs[(name, corner)] = (logic_bench, name, corner)
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {k: ex.submit(f, *a) for k, (f, *a) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def _fmt_dev(d: celltable.Device) -> str:
    return f"{d.model.replace('sky130_fd_pr__', '')} W={d.w} L={d.l}" + (f" m={d.m}" if d.m > 1 else "")


def report(res: dict) -> str:
    L = ["# Circuit design report (schematic level)", "",
         "Produced by `python -m stscl.characterize.design report` (ngspice, sky130A combined models, "
         f"{TEMP:g} °C, VDD = {VDD} V, IREF = ISS = {ISS*1e9:.0f} nA).  DUTs are the hand-written CDL in `cdl/`, "
         "biased by the `scl_replica_bias` CDL; ideal sources only for supply, IREF and inputs.", ""]
    L += ["## Slope factor (nfet_01v8_lvt, pair size, Vds = 1 V, fit 10 pA..1 nA)", "",
          "| corner | n | 4·n·UT (mV) | design VSW (mV) | VSW > 4nUT |", "|---|---|---|---|---|"]
    for c in CORNERS:
        n = res[("n", c)]
        L.append(f"| {c} | {n['n']:.3f} | {n['4nUT']*1e3:.1f} | {VSW*1e3:.0f} | "
                 f"{'yes' if VSW > n['4nUT'] else 'NO'} |")
    L += ["", "## Sizes (stscl/celltable.py)", "", "| role | device |", "|---|---|"]
    for role, d in celltable.CORE_SFB.items():
        if role == "load":
            continue
        L.append(f"| {role} | {_fmt_dev(d)} |")
    L.append(f"| load (plain) | {_fmt_dev(celltable.LOAD)} |")
    L.append(f"| load (scl_buf_vpwr, bulk on VPWR) | {_fmt_dev(celltable.LOAD_VPWR)} |")
    L += ["", "Tail: one device `m=2` in the CDL (the layout folds it into 2 fingers of W = 0.42).", ""]
    L += ["## Replica bias", "",
          "| corner | VBN (V) | VBP (V) | VDD − REP (mV) | I(bias cell) (nA) | start-up settle (µs) | swing after +50 mV VDD step (mV) | VBP p-p while toggling (mV) |",
          "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        b, t = res[("bias", c)], res[("bias_tran", c)]
        L.append(f"| {c} | {b['vbn']:.4f} | {b['vbp']:.4f} | {b['vsw_rep']*1e3:.1f} | {b['idd']*1e9:.1f} | "
                 f"{t['t_settle']*1e6:.1f} | {t['vsw_step']*1e3:.1f} | {t['vbp_pp_toggle']*1e3:.2f} |")
    L += ["", "Same bias cell at both corners, no tuning.  The swing reference is "
          "n·UT·ln(4·K_F/K_A) = n·UT·ln(768) from the sensor's device ratios (PF 24 fingers against PA 8 in "
          "series, 2 tail units in PA against 1/2 unit in NSK), so VSW/(n·UT) is fixed by geometry.", ""]
    L += ["## Logic cells: min |X_P − X_N| over all input combinations, static current", "",
          "| cell | function | swing tt (mV) | swing ss (mV) | I tt (nA) | I ss (nA) | truth table |",
          "|---|---|---|---|---|---|---|"]
    for name in LOGIC:
        a, b = res[(name, "tt")], res[(name, "ss")]
        L.append(f"| {name} | `{celltable.cell(name).function.replace('|', chr(92) + '|')}` | {a['min_swing']*1e3:.1f} | "
                 f"{b['min_swing']*1e3:.1f} | {a['idd']*1e9:.2f} | {b['idd']*1e9:.2f} | "
                 f"{'pass' if a['ok'] and b['ok'] else 'FAIL'} |")
    L += ["", f"Plain cells are driven at {VIH:.1f}/{VIL:.1f} V; SFB cells by scl_buf_sfb_1 drivers (SFB levels). "
          "Each DUT drives one buffer of its own kind.", ""]
    L += ["## scl_buf DC transfer (differential, input CM 0.9 V)", "",
          "| cell, corner | gain | VIL_d (mV) | VIH_d (mV) | VOL_d (mV) | VOH_d (mV) | NM (mV) | paper NM (mV, comparison only) |",
          "|---|---|---|---|---|---|---|---|"]
    for key, cell in (("vtc", "scl_buf"), ("vtc_vpwr", "scl_buf_vpwr")):
        for c in CORNERS:
            v = res[(key, c)]
            L.append(f"| {cell} {c} | {v['gain']:.2f} | {v['vil']*1e3:.0f} | {v['vih']*1e3:.0f} | "
                     f"{v['vol']*1e3:.0f} | {v['voh']*1e3:.0f} | {v['nm']*1e3:.0f} | {NM_PAPER*1e3:.0f} |")
    L += ["", "Differential definitions: gain = max d(X_P−X_N)/d(A_P−A_N); VIL_d/VIH_d are the "
          "unity-gain points; NM = min(VOH_d − VIH_d, VIL_d − VOL_d).  The bulk-on-VPWR load behaves as a "
          "current source rather than a resistor: its swing is set by the pair running out of headroom, "
          "and its swing and VTC move a lot between tt and ss (comparison only).", "",
          "## Converters", "",
          "| cell | corner | DC levels | static I (nA) | t_pd rise / fall (ns) |", "|---|---|---|---|---|"]
    for c in CORNERS:
        v = res[("cmos2scl", c)]
        L.append(f"| cmos2scl | {c} | X_P−X_N = {v['d_low']*1e3:.0f} / {v['d_high']*1e3:.0f} mV (A = 0 / 1) | "
                 f"{v['idd']*1e9:.2f} | {v['tpd_r']*1e9:.0f} / {v['tpd_f']*1e9:.0f} |")
    for c in CORNERS:
        v = res[("scl2cmos", c)]
        L.append(f"| scl2cmos | {c} | X = {v['x_low']*1e3:.0f} / {v['x_high']*1e3:.0f} mV (A = 0 / 1) | "
                 f"{v['idd']*1e9:.2f} | {v['tpd_r']*1e9:.0f} / {v['tpd_f']*1e9:.0f} |")
    L += ["", "cmos2scl delay: A at 0.5 V to X_P−X_N = 0 (one scl_buf load).  "
          "scl2cmos delay: differential input zero crossing (from a scl_buf) to X at 0.5 V, 5 fF load.", ""]
    return "\n".join(L) + "\n"


def main(argv: list[str]) -> int:
    if not argv or argv[0] != "report":
        print("usage: python -m stscl.characterize.design report", file=sys.stderr)
        return 2
    res = run_all()
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    from stscl.characterize.biasdesign import MARK  # its section (grid, Monte-Carlo) is kept
    old = REPORT.read_text() if REPORT.is_file() else ""
    keep = MARK + old.split(MARK, 1)[1] if MARK in old else ""
    REPORT.write_text(report(res) + ("\n" + keep if keep else ""))
    print(REPORT.read_text())
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
