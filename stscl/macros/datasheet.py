"""Ring-oscillator measurements, the SFB analysis (eqs. 6-10) and the datasheet.

    python -m stscl.macros.datasheet measure   # ngspice on the built macros and cells -> build/ring/measure.json
    python -m stscl.macros.datasheet write     # plots (build/ring/*.png) + reports/datasheet.md from that JSON
    python -m stscl.macros.datasheet all       # both
    python -m stscl.macros.datasheet drives    # only the SFB drives x1/x2/x4 beside hd _1/_2/_4 (printed)
    python -m stscl.macros.datasheet seq       # only the latch / flip-flop rows (clocked bench), printed

Paper: Tajalli/Alioto/Leblebici, TCAS-II 2009 (../shared/references/README.md),
eqs. (3), (6)-(10), Fig. 3(c), Fig. 5(b).
"""
from __future__ import annotations

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from stscl.tech import paths
from stscl.characterize import cellbench
from stscl.cells import celltable
from stscl.characterize import design
from stscl.characterize import drivemeas
from stscl.macros import pngplot
from stscl.macros import ring
from stscl.macros import ringsim
from stscl.tech.oppoint import CORNERS, TEMP

MEAS = ring.BUILD / "measure.json"
DRIVES_JSON = ring.BUILD / "drives.json"
REPORT = paths.REPORTS / "datasheet.md"
SFB = [v for v in ring.VARIANTS if v != "plain"]
LN2 = math.log(2)


# ---------------------------------------------------------------------------
# measurement


def _try(fn, *a, **k) -> dict:
    """A ring that does not oscillate is a result (recorded), not a crash."""
    try:
        return fn(*a, **k)
    except ringsim.spice.SpiceError as e:
        if "does not oscillate" not in str(e):
            raise
        return {"error": str(e)}


def measure(workers: int = 6) -> dict:
    ex = ThreadPoolExecutor(max_workers=workers)
    fut = {}
    for c in CORNERS:
        fut[("n", c)] = ex.submit(design.subthreshold, c)
        for v in ring.VARIANTS:
            fut[("cc", v, c)] = ex.submit(ringsim.cell_currents, v, c)
        for cl in ring.LOADS_FF:
            for v in ring.VARIANTS:
                fut[("osc", v, cl, c)] = ex.submit(_try, ringsim.oscillate, v, cl, c)
                fut[("cap", v, cl, c)] = ex.submit(ringsim.node_caps, v, cl, c)
        fut[("vtc", c)] = ex.submit(design.buf_transfer, c)
        for ours, hd in cellbench.PAIRS:
            fut[("ours", ours, c, 1.0)] = ex.submit(cellbench.ours, ours, c)
            fut[("hd", hd, c, 1.0)] = ex.submit(cellbench.hd, hd, c)
        for ours, hd in cellbench.SEQ_PAIRS:
            fut[("seq", ours, c)] = ex.submit(cellbench.seq_bench, ours, c)
            fut[("seq", hd, c)] = ex.submit(cellbench.seq_bench, hd, c)
        for ours, hd in cellbench.PAIRS:
            if c == "tt":
                for vdd in (0.9, 1.1):
                    fut[("ours", ours, c, vdd)] = ex.submit(cellbench.ours, ours, c, vdd)
                    fut[("hd", hd, c, vdd)] = ex.submit(cellbench.hd, hd, c, vdd)
    fut.update(drive_futures(ex))
    # plain reference rings at the SFB rings' measured stage current (equal total current)
    for c in CORNERS:
        ip = fut[("cc", "plain", c)].result()
        for v in SFB:
            iv = fut[("cc", v, c)].result()
            ir = ring.ISS * iv["i_stage_a"] / ip["i_stage_a"]
            for cl in ring.LOADS_FF:
                fut[("oscm", v, cl, c)] = ex.submit(_try, ringsim.oscillate, "plain", cl, c, iref=ir)
    out = {"loads_ff": list(ring.LOADS_FF), "corners": list(CORNERS), "variants": list(ring.VARIANTS)}
    res = {}
    for k, f in fut.items():
        val = f.result()
        if k[0] == "n":
            val = {"n": val["n"], "4nUT": val["4nUT"]}
        if k[0] == "vtc":
            val = {kk: float(vv) for kk, vv in val.items()}
        res["|".join(str(x) for x in k)] = val
    ex.shutdown()
    out["res"] = res
    out["macros"] = {ring.macro_name(v, cl): ring.result(v, cl) for v in ring.VARIANTS for cl in ring.LOADS_FF}
    out["capcal"] = ring.calibrate_caps()
    out["area"] = {o: _our_area(o) for o, _h in cellbench.PAIRS + cellbench.DRIVE_PAIRS + cellbench.SEQ_PAIRS}
    out["area"].update({h: cellbench.hd_area(h) for _o, h in cellbench.PAIRS + cellbench.DRIVE_PAIRS + cellbench.SEQ_PAIRS})
    MEAS.parent.mkdir(parents=True, exist_ok=True)
    MEAS.write_text(json.dumps(out, indent=1))
    return out


def drive_futures(ex, corners=CORNERS) -> dict:
    """The SFB drives beside the hd drives: delay at every DRIVE_LOADS point, and the
    follower current of every SFB cell (extracted, stscl/characterize/drivemeas.py)."""
    fut = {}
    for c in corners:
        for ours, hd in cellbench.DRIVE_PAIRS:
            fut[("ib", ours, c)] = ex.submit(drivemeas.cell_point, ours, c)
            for cl in cellbench.DRIVE_LOADS:
                fut[("dours", ours, c, cl)] = ex.submit(cellbench.ours, ours, c, c_load=cl)
                fut[("dhd", hd, c, cl)] = ex.submit(cellbench.hd, hd, c, c_load=cl)
    return fut


def measure_drives(workers: int = 2) -> dict:
    """Only the drive comparison (`python -m stscl.macros.datasheet drives`): build/ring/drives.json."""
    with ThreadPoolExecutor(max_workers=workers) as ex:
        res = {"|".join(str(x) for x in k): f.result() for k, f in drive_futures(ex).items()}
    m = {"res": res, "area": {o: _our_area(o) for o, _h in cellbench.DRIVE_PAIRS}}
    m["area"].update({h: cellbench.hd_area(h) for _o, h in cellbench.DRIVE_PAIRS})
    DRIVES_JSON.parent.mkdir(parents=True, exist_ok=True)
    DRIVES_JSON.write_text(json.dumps(m, indent=1))
    return m


def drive_section(m: dict) -> list[str]:
    """x1 / x2 / x4 beside hd _1 / _2 / _4: delay vs load, follower current beside the sqrt(S) rule."""
    if not any(k.startswith("ib|") for k in m["res"]):
        return []
    loads = cellbench.DRIVE_LOADS
    lf = " / ".join(f"{cl * 1e15:g}" for cl in loads)
    L = ["## SFB drives x1 / x2 / x4 beside hd _1 / _2 / _4 (VDD = 1.0 V, load = one buffer of the family + C)", "",
         "Follower current I_B (one follower, DC, extracted cell with its follower drains on their own supply) "
         "beside the square-root rule: I_B(xS) = √S·I_B(x1) (eq. 8, stscl/cells/drive.py; the built tail is "
         "rounded to whole fingers of W 0.42 L 2: x2 3 fingers for 2√2 = 2.83, +6.1 %; x4 4 fingers, exact).  "
         f"Delays: mean of rise and fall at C = {lf} fF on each output rail (hd: on X), input from a driver "
         "of the family; slope = delay(100 fF) − delay(10 fF) over 90 fF.", "",
         f"| cell | area um² | I_B tt / ss (nA) | I_B / I_B(x1) tt | √S rule / built | delay tt {lf} fF | "
         f"delay ss {lf} fF | slope tt (ns/fF) | hd cell | hd area | hd delay tt {lf} fF |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for ours, hd in cellbench.DRIVE_PAIRS:
        c = celltable.CELLS[ours]
        x1 = f"{ours.rsplit('_', 1)[0]}_1"
        ib = {k: g(m, "ib", ours, k)["i_b"] for k in CORNERS}
        r1 = ib["tt"] / g(m, "ib", x1, "tt")["i_b"]
        built = celltable.follower_fingers(c) / celltable.follower_fingers(celltable.CELLS[x1])
        dl = {k: [g(m, "dours", ours, k, cl)["td_s"] for cl in loads] for k in CORNERS}
        dh = [g(m, "dhd", hd, "tt", cl)["td_s"] for cl in loads]
        slope = (dl["tt"][-1] - dl["tt"][0]) / ((loads[-1] - loads[0]) * 1e15) * 1e9
        L.append(f"| {ours} | {m['area'][ours]:.1f} | {ib['tt'] * 1e9:.2f} / {ib['ss'] * 1e9:.2f} | {r1:.3f} | "
                 f"{math.sqrt(c.drive):.3f} / {built:.3f} | " + " / ".join(_t(x) for x in dl["tt"]) + " | "
                 + " / ".join(_t(x) for x in dl["ss"]) + f" | {slope:.2f} | {hd} | {m['area'][hd]:.1f} | "
                 + " / ".join(_t(x) for x in dh) + " |")
    return L + [""]


def _our_area(cell: str) -> float:
    r = json.loads((paths.BUILD / cell / "result.json").read_text())
    return r["width_um"] * r["height_um"]


# ---------------------------------------------------------------------------
# analysis


def g(m: dict, *k):
    return m["res"]["|".join(str(x) for x in k)]


def bank_ff(m: dict, cl: int) -> float:
    if cl == 0:
        return 0.0
    cal = m["capcal"]
    return (cal["a_F"] + cal["b_F_per_nm"] * ring.cap_length(cl, cal)) * 1e15


def analyse(m: dict) -> dict:
    ut = ringsim.ut()
    A = {}
    for c in CORNERS:
        n = g(m, "n", c)["n"]
        for v in SFB:
            cc = g(m, "cc", v, c)
            gi = cc["gamma_i"]
            ib = cc["i_2b_a"] / 2
            rows = []
            for cl in m["loads_ff"]:
                sp, ss_ = g(m, "oscm", v, cl, c), g(m, "osc", v, cl, c)
                cp, cs = g(m, "cap", "plain", cl, c), g(m, "cap", v, cl, c)
                osc_ok = "error" not in ss_
                vsw = sp["swing_x_v"]
                vsw2 = ss_["swing_y_v"] if osc_ok else None
                clp, cls, cm = cp["c_out"], cs["c_out"], cs["c_m"]
                rl1 = vsw / cc["i_stage_a"]
                eq6 = None
                if osc_ok:
                    rl2 = vsw2 / cc["i_core_a"]
                    eq6 = LN2 * clp * rl1 / (LN2 * cm * rl2 + 1.6 * cls * n * ut / ib)
                alpha = 3.2 * n * ut / (LN2 * vsw)
                gc = cm / cls
                eq7c = gi / ((1 + gi) * (gc + alpha * gi))
                eq7p = gi / (1 + gi) / (gc + alpha / gi)
                eq9 = 1 / (math.sqrt(gc) + math.sqrt(alpha)) ** 2
                rows.append({"cl": cl, "bank_ff": bank_ff(m, cl), "clp_ff": clp * 1e15, "cls_ff": cls * 1e15,
                             "cm_ff": cm * 1e15, "td_plain": sp["td_s"], "td_sfb": ss_.get("td_s"),
                             "gd": sp["td_s"] / ss_["td_s"] if osc_ok else None, "eq6": eq6, "eq7c": eq7c, "eq7p": eq7p, "eq9": eq9,
                             "gi_opt": math.sqrt(gc / alpha), "alpha": alpha, "vsw": vsw, "vsw_core": vsw2,
                             "i_plain": sp["iref_a"]})
            cm_mean = float(np.mean([r["cm_ff"] for r in rows]))
            alpha = float(np.mean([r["alpha"] for r in rows]))
            par_s = rows[0]["cls_ff"] - rows[0]["bank_ff"]
            par_p = rows[0]["clp_ff"] - rows[0]["bank_ff"]
            cx_an = cm_mean / (1 - math.sqrt(alpha)) ** 2  # eq. (10), C_L at the SFB output
            A[(v, c)] = {"rows": rows, "gamma_i": gi, "n": n, "alpha": alpha, "cm_ff": cm_mean,
                         "par_s_ff": par_s, "par_p_ff": par_p,
                         "cross_meas_ff": _crossing([r["clp_ff"] for r in rows], [r["gd"] for r in rows]),
                         "cross_eq6_ff": _crossing([r["clp_ff"] for r in rows], [r["eq6"] for r in rows]),
                         "cross_eq10_ff": cx_an + (par_p - par_s)}
    return A


def _crossing(x, y):
    """C_L where y crosses 1 (log-linear interpolation), or None outside the range."""
    pts = [(a, b) for a, b in zip(x, y) if b is not None]
    x, y = [p[0] for p in pts], [p[1] for p in pts]
    for k in range(len(x) - 1):
        if (y[k] - 1) * (y[k + 1] - 1) <= 0 and y[k] != y[k + 1]:
            lx = math.log(x[k]) + (1 - y[k]) * (math.log(x[k + 1]) - math.log(x[k])) / (y[k + 1] - y[k])
            return math.exp(lx)
    return None


# ---------------------------------------------------------------------------
# plots and report


def plots(m: dict, A: dict) -> list[Path]:
    out = []
    for c in CORNERS:
        ser = []
        for k, v in enumerate(SFB):
            a = A[(v, c)]
            x = [r["clp_ff"] for r in a["rows"]]
            ok = [r for r in a["rows"] if r["gd"] is not None]
            ser.append({"x": [r["clp_ff"] for r in ok], "y": [r["gd"] for r in ok], "style": "marker", "color": k + 1,
                        "label": f"MEAS G_I={a['gamma_i']:.2f}"})
            xs = np.geomspace(min(x), max(x), 60)
            gi, al, cm = a["gamma_i"], a["alpha"], a["cm_ff"]
            cls = xs - (a["par_p_ff"] - a["par_s_ff"])
            ser.append({"x": xs, "y": gi / ((1 + gi) * (cm / cls + al * gi)), "style": "dash", "color": k + 1,
                        "label": f"EQ.7 (CORR.) G_I={gi:.2f}"})
        a = A[(SFB[0], c)]
        xs = np.geomspace(min(r["clp_ff"] for r in a["rows"]), max(r["clp_ff"] for r in a["rows"]), 60)
        cls = xs - (a["par_p_ff"] - a["par_s_ff"])
        ser.append({"x": xs, "y": 1 / (np.sqrt(a["cm_ff"] / cls) + math.sqrt(a["alpha"])) ** 2, "style": "line",
                    "color": 0, "label": "EQ.9 MAX"})
        p = ring.BUILD / f"gamma_d_{c}.png"
        pngplot.plot(p, ser, "C_L AT A PLAIN STAGE OUTPUT (FF)", "GAMMA_D = TD PLAIN / TD SFB",
                     f"DELAY RATIO {c.upper()} 1.0V EQUAL CURRENT", hline=1.0)
        out.append(p)
    ser = []
    for k, v in enumerate(ring.VARIANTS):
        for c, st in (("tt", "marker"), ("ss", "dash")):
            x = [g(m, "cap", "plain", cl, c)["c_out"] * 1e15 for cl in m["loads_ff"]]
            y = [g(m, "osc", v, cl, c).get("freq_hz", 0) / 1e3 for cl in m["loads_ff"]]
            x = [a for a, b in zip(x, y) if b > 0]
            y = [b for b in y if b > 0]
            if not y:
                continue
            lab = v.upper().replace("SFB_G0", "SFB G_I=0.") + " " + c.upper()
            ser.append({"x": x, "y": y, "style": st, "color": k, "label": lab})
    p = ring.BUILD / "ring_freq.png"
    pngplot.plot(p, ser, "C_L AT A PLAIN STAGE OUTPUT (FF)", "F (KHZ)", "RING8 FREQUENCY 1.0V", ylog=True)
    out.append(p)
    return out


def _f(v, d=1):
    return "-" if v is None else f"{v:.{d}f}"


def _t(s):  # seconds -> readable (a negative time, e.g. a hold, by its magnitude)
    if abs(s) >= 1e-6:
        return f"{s * 1e6:.2f} us"
    if abs(s) >= 1e-9:
        return f"{s * 1e9:.1f} ns"
    return f"{s * 1e12:.0f} ps"


def report(m: dict, A: dict) -> str:
    L = ["# Datasheet: STSCL cells beside sky130_fd_sc_hd, and the ring-oscillator macros", "",
         "Written by `python -m stscl.macros.datasheet` (`make ring`) from ngspice runs on the Magic-extracted "
         f"layouts (ours) and on the kit's hd netlists; sky130A, {TEMP:g} °C, do not edit.  Paper: Tajalli, Alioto, "
         "Leblebici, TCAS-II 2009 (`../shared/references/README.md`).", ""]
    # ---- cells
    L += ["## Cells vs the nearest hd cell (VDD = 1.0 V, same bench, load = one buffer of the family + 10 fF)", "",
          "| cell | area um² | static I tt / ss | delay tt | delay ss | delay ss/tt | swing tt / ss (mV) | "
          "delay at VDD 0.9 / 1.1 V vs 1.0 V (tt) | PDP tt | eq. (3) |", "|---|---|---|---|---|---|---|---|---|---|"]
    clp0 = g(m, "cap", "plain", 0, "tt")["c_out"]
    for ours, hd in cellbench.PAIRS:
        for name, fam in ((ours, "ours"), (hd, "hd")):
            t, s = g(m, fam, name, "tt", 1.0), g(m, fam, name, "ss", 1.0)
            lo, hi = g(m, fam, name, "tt", 0.9), g(m, fam, name, "tt", 1.1)
            eq3 = (f"{LN2 * 1.0 * t['swing_v'] * (cellbench.C_LOAD + clp0) * 1e15:.2f} fJ" if fam == "ours" else "-")
            pdp = f"{t['pdp_j'] * 1e15:.2f} fJ" + ("" if fam == "ours" else " (E/transition)")
            L.append(f"| {name} | {m['area'][name]:.1f} | {t['istat_a'] * 1e9:.3g} / {s['istat_a'] * 1e9:.3g} nA | "
                     f"{_t(t['td_s'])} | {_t(s['td_s'])} | {s['td_s'] / t['td_s']:.2f} | "
                     f"{t['swing_v'] * 1e3:.0f} / {s['swing_v'] * 1e3:.0f} | "
                     f"{100 * (lo['td_s'] / t['td_s'] - 1):+.1f} % / {100 * (hi['td_s'] / t['td_s'] - 1):+.1f} % | "
                     f"{pdp} | {eq3} |")
    L += ["", f"PDP (ours) = VDD·I_static·t_d; eq. (3) = ln2·VDD·V_SW·C_L with the measured swing and C_L = 10 fF + "
          f"{clp0 * 1e15:.1f} fF (a plain output's own load incl. one fan-out input, from the ring's node "
          "capacitance at zero bank).  hd: energy per transition from the supply charge over one period "
          "(its static current is leakage).  Ours: IREF = 10 nA, the replica bias outside the cell.", ""]
    L += seq_rows(m)
    nm = [g(m, "vtc", c)["nm"] for c in CORNERS]
    L += drive_section(m)
    L += [f"Noise margin (scl_buf, differential VTC, schematic): tt {nm[0] * 1e3:.0f} mV, ss {nm[1] * 1e3:.0f} mV; "
          f"paper 130 mV at V_SW = 200 mV (comparison only).", ""]
    # ---- macros
    L += ["## Ring-oscillator macros (8 x MUX2 as buffer, own replica bias, metal load bank)", "",
          "| macro (all loads) | cell | W x H (um) at 0 / 400 fF | Magic drc(full) | KLayout | LVS |",
          "|---|---|---|---|---|---|"]
    for v in ring.VARIANTS:
        rs = [m["macros"][ring.macro_name(v, cl)] for cl in m["loads_ff"]]
        L.append(f"| ring8_{v} | {rs[0]['cell']} | {rs[0]['width_um']:.1f} x {rs[0]['height_um']:.1f} / "
                 f"{rs[-1]['width_um']:.1f} x {rs[-1]['height_um']:.1f} | "
                 f"{max(r['magic_drc']['count'] for r in rs)} | {max(r['klayout_drc']['count'] for r in rs)} | "
                 f"{'match' if all(r['lvs']['match'] for r in rs) else 'MISMATCH'} |")
    units = "; ".join(f"{v} {ring.iref(v) * 1e9:.2f} nA ({ring.stage_current(v) * 1e9:.1f} nA/stage)"
                      for v in ring.VARIANTS)
    L += ["", "### Frequency and stage delay", "",
          f"IREF of each ring = its unit tail current u = max(10 nA/(1+2k), IREF_BIAS_MIN = "
          f"{ring.IREF_BIAS_MIN * 1e9:.2f} nA, the lowest IREF at which the replica bias holds its swing): {units}.", "",
          "| bank (fF) | C_L plain (fF) | " + " | ".join(f"{v} f tt / ss (kHz) | t_d tt" for v in ring.VARIANTS) + " |",
          "|---|---|" + "---|---|" * len(ring.VARIANTS)]
    for cl in m["loads_ff"]:
        row = f"| {bank_ff(m, cl):.1f} | {g(m, 'cap', 'plain', cl, 'tt')['c_out'] * 1e15:.1f} |"
        for v in ring.VARIANTS:
            t, s = g(m, "osc", v, cl, "tt"), g(m, "osc", v, cl, "ss")
            ft = f"{t['freq_hz'] / 1e3:.2f}" if "error" not in t else "no osc."
            fs = f"{s['freq_hz'] / 1e3:.2f}" if "error" not in s else "no osc."
            row += f" {ft} / {fs} | {_t(t['td_s']) if 'error' not in t else '-'} |"
        L.append(row)
    L += ["", "### Delay ratio γ_d = t_d(plain) / t_d(SFB) at equal total current", "",
          "Plain reference ring biased with IREF = 10 nA × I_stage(SFB)/I_stage(plain) (the replica sets VBP for "
          "that tail current).  γ_I measured = I_SS,C/(2 I_B) of one stage (DC, schematic).", ""]
    for c in CORNERS:
        L += [f"**{c}**", "", "| C_L plain (fF) | " + " | ".join(
            f"γ_I={A[(v, c)]['gamma_i']:.2f}: meas / eq.6 / eq.7 corr. / eq.7 printed" for v in SFB) + " |",
              "|---|" + "---|" * len(SFB)]
        for k, cl in enumerate(m["loads_ff"]):
            row = f"| {A[(SFB[0], c)]['rows'][k]['clp_ff']:.1f} |"
            for v in SFB:
                r = A[(v, c)]["rows"][k]
                row += f" {_f(r['gd'], 2)} / {_f(r['eq6'], 2)} / {r['eq7c']:.2f} / {r['eq7p']:.3f} |"
            L.append(row)
        L.append("")
    L += ["| corner | γ_I (nominal → measured) | C_M (fF, extracted) | n | α = 3.2nU_T/(ln2·V_SW) | "
          "crossover C_L meas | eq. (6) | eq. (10) |", "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        for v in SFB:
            a = A[(v, c)]
            L.append(f"| {c} | {ring.gamma_i(v):.2f} → {a['gamma_i']:.3f} | {a['cm_ff']:.2f} | {a['n']:.3f} | "
                     f"{a['alpha']:.3f} | {_f(a['cross_meas_ff'])} fF | {_f(a['cross_eq6_ff'])} fF | "
                     f"{a['cross_eq10_ff']:.0f} fF |")
    L += ["", "Crossovers are C_L at a plain stage output where γ_d = 1 ('-': not inside 0..400 fF bank); "
          "eq. (10) is taken at γ_I,opt and moved from the SFB output to the plain output by the two "
          "outputs' own-load difference.  Plots: `build/ring/gamma_d_tt.png`, `gamma_d_ss.png` (Fig. 3(c)/5(b) "
          "style, measured points and corrected eq. (7) per γ_I, eq. (9) envelope), `build/ring/ring_freq.png`.", ""]
    L += DERIVATION
    chk = {f"plain_c{cl:03d}_tt_hz": g(m, "osc", "plain", cl, "tt")["freq_hz"] for cl in m["loads_ff"]}
    L += [f"<!-- ring-check {json.dumps(chk)} -->"]
    return "\n".join(L) + "\n"


DERIVATION = [
    "### Eq. (7) from eq. (6)", "",
    "With R_L1 = V_SW/(I_SS,C + 2I_B), R_L2 = V_SW/I_SS,C, g_m6 = I_B/(nU_T), γ_I = I_SS,C/(2I_B) "
    "(so I_SS,C + 2I_B = 2I_B(1+γ_I)) and γ_C = C_M/C_L, divide numerator and denominator of (6) by "
    "ln2·V_SW·C_L/(2I_B):", "",
    "γ_d = [1/(1+γ_I)] / [γ_C/γ_I + 3.2nU_T/(ln2·V_SW)] = γ_I / [(1+γ_I)(γ_C + α·γ_I)],  α = 3.2nU_T/(ln2·V_SW).", "",
    "The printed (7) has α/γ_I where the derivation gives α·γ_I.  With the corrected form, "
    "∂ln γ_d/∂γ_I = 1/γ_I − 1/(1+γ_I) − α/(γ_C + αγ_I) = 0 gives γ_I² = γ_C/α, i.e. eq. (8); "
    "substituting, γ_d,max = 1/(α(1+γ_I,opt)²) = 1/(√γ_C + √α)², eq. (9); γ_d,max > 1 ⇔ C_L > C_M/(1−√α)², "
    "eq. (10).  The printed (7) leads to none of these (its γ_d → γ_I²/(α(1+γ_I)) for large C_L, falling "
    "with smaller γ_I, against the paper's own Fig. 3(c)).  Here α keeps n (the paper's (8)-(10) drop it).", "",
]


def seq_measure(workers: int = 2) -> dict:
    """Only the latch / flip-flop rows: {"res": {"seq|cell|corner": bench}, "area": {...}}."""
    with ThreadPoolExecutor(max_workers=workers) as ex:
        fut = {("seq", n, c): ex.submit(cellbench.seq_bench, n, c)
               for c in CORNERS for pair in cellbench.SEQ_PAIRS for n in pair}
        res = {"|".join(k): f.result() for k, f in fut.items()}
    area = {o: _our_area(o) for o, _h in cellbench.SEQ_PAIRS}
    area.update({h: cellbench.hd_area(h) for _o, h in cellbench.SEQ_PAIRS})
    return {"res": res, "area": area}


def seq_rows(m: dict) -> list[str]:
    """The latch / flip-flop table (cellbench.seq_bench, ours extracted, hd the kit netlist)."""
    L = ["## Latches and flip-flops vs the nearest hd cell (VDD = 1.0 V, one clocked bench, load = one "
         "buffer of the family + 10 fF)", "",
         "| cell | area um² | static I tt / ss | clock-to-Q tt | clock-to-Q ss | setup tt / ss | hold tt / ss |",
         "|---|---|---|---|---|---|---|"]
    for ours, hd in cellbench.SEQ_PAIRS:
        for name in (ours, hd):
            t, s = g(m, "seq", name, "tt"), g(m, "seq", name, "ss")
            L.append(f"| {name} | {m['area'][name]:.1f} | {t['istat_a'] * 1e9:.3g} / {s['istat_a'] * 1e9:.3g} nA | "
                     f"{_t(t['c2q_s'])} | {_t(s['c2q_s'])} | {_t(t['setup_s'])} / {_t(s['setup_s'])} | "
                     f"{_t(t['hold_s'])} / {_t(s['hold_s'])} |")
    L += ["", "Clock-to-Q: mean of Q rising and falling, clock crossing at the DUT pin to Q's crossing (ours: "
          "zero crossings of the pair differences; hd: 50 % of VDD).  Setup (data rising) and hold (data falling "
          "back after the edge): offsets between the crossings at the DUT pins, found by a k-section search with "
          "the Liberty's criterion (the state is taken and clock-to-Q, latch setup D-to-Q, within 10 % of its "
          "value far from the edge) to 2 % of clock-to-Q; a latch's edge is its closing one.  Static current: "
          "the DUT supply in quiet half periods, mean over Q = 0 / 1 (hd: leakage).  scl_dffr has a synchronous "
          "reset (held inactive), dfrtp_1 an asynchronous RESET_B (tied high).", ""]
    return L


def write(m: dict | None = None) -> str:
    m = m or json.loads(MEAS.read_text())
    A = analyse(m)
    plots(m, A)
    text = report(m, A)
    REPORT.write_text(text)
    return text


def main(argv: list[str]) -> int:
    cmd = argv[0] if argv else "all"
    if cmd not in ("measure", "write", "all", "drives", "seq"):
        print("usage: python -m stscl.macros.datasheet [measure | write | all | drives | seq]", file=sys.stderr)
        return 2
    if cmd == "drives":  # the drive comparison alone (2 workers), printed
        print("\n".join(drive_section(measure_drives())))
        return 0
    if cmd in ("measure", "all"):
        measure()
    if cmd in ("write", "all"):
        print(write())
    if cmd == "seq":
        print("\n".join(seq_rows(seq_measure())))
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
