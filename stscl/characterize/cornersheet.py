"""The datasheet across supply and temperature (issue 15, item 4): ``make corners-datasheet``.

    python -m stscl.characterize.cornersheet [--workers N]

Our plain gates beside the nearest hd cells (:data:`PAIRS`: and2, mux2, xor2), measured by the
same bench (:mod:`stscl.characterize.cellbench`: driver and fan-out of the own family, 10 fF per
output rail, one input period) at the same points: VPWR 0.70 / 1.00 / 1.80 V at 25 C and 1.00 V
at -40 / 25 / 85 / 125 C (tt); ours at IREF 10 nA and 1 nA.  Per point: delay (mean of rise and
fall), output swing, static current, energy drawn over one period.  The supply row: the same
bench at VPWR - 50 mV and + 50 mV (a 100 mV step), the delay's change in %.

Energy per operation against activity (the honest comparison): a gate switching with activity
a (output transitions per clock cycle) at clock frequency f costs per cycle

* STSCL: I_stat * VPWR / f (its tail flows whatever it does; the event energy beyond it is
  ~0.01 fJ, stscl/characterize/power.py),
* hd: a * E_tr + I_leak * VPWR / f, E_tr the energy of one output transition (half the
  bench's period energy, fan-out and 10 fF included) and I_leak its static current (operating
  points of the cell alone, :func:`hd_leak`).

Their powers are equal at the break-even a * f = (I_stat - I_leak) * VPWR / E_tr
(transitions per second): below it hd uses less energy, above it the STSCL gate -- if the STSCL
gate is still fast enough there (a * f above 1 / (2 * delay) needs a faster gate).

Writes ``reports/datasheet_corners.md`` (committed) and ``build/datasheet_corners/`` (the
measurements as JSON and the plots as PNG).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from stscl.characterize import cellbench
from stscl.tech import paths
from stscl.tech.oppoint import IREF, TEMP

PAIRS = (("scl_and2", "and2_1"), ("scl_mux2", "mux2_1"), ("scl_xor2", "xor2_1"))
SUPPLIES = (0.70, 1.00, 1.80)  # V at TEMP
TEMPS = (-40.0, TEMP, 85.0, 125.0)  # degC at 1.00 V
IREFS = (IREF, 1e-9)  # ours
STEP_V = 0.050  # +- around each supply point: a 100 mV step
CORNER = "tt"
OUT = paths.BUILD / "datasheet_corners"
REPORT = paths.REPORTS / "datasheet_corners.md"
HOLD = 20  # an hd input is held at least HOLD delays (xor2_1 at 0.70 V: 105 ns of delay, 543 mV swing in 200 ns)
HD_HALF = 200e-9  # s, hd's input half period (the bench's 20 ns is too short for its edges at 0.65 V)


def points() -> list[tuple]:
    """(family, cell, vdd, temp, iref) of every measurement."""
    out = []
    for ours, hd in PAIRS:
        vt = [(v, TEMP) for v in SUPPLIES] + [(1.0, t) for t in TEMPS if t != TEMP]
        vt += [(v + d, TEMP) for v in SUPPLIES for d in (-STEP_V, STEP_V)]
        for v, t in vt:
            out.append(("hd", hd, round(v, 3), t, None))
            for i in IREFS:
                out.append(("ours", ours, round(v, 3), t, i))
    return out


def hd_leak(cell: str, vdd: float, temp: float) -> float:
    """An hd cell's static current (A): operating points of the cell alone with the arc's input
    low and high (the other pins as in the arc), the mean.  The bench's quiet windows at 0.70 V
    still held the slow tail of each edge (and2_1: 2.9 nA there against 1 pA here)."""
    from stscl.characterize import spice
    pin, others = cellbench.ARCS[cell]
    ports = spice.subckt_ports(cellbench._tmp_hd(cell), f"{cellbench.HD}{cell}")
    conn = {"VGND": "0", "VNB": "0", "VPB": "vdut", "VPWR": "vdut", pin: "a", "X": "x"}
    for o, v in others.items():
        conn[o] = "vdut" if v else "0"
    body = cellbench.hd_subckt(cell) + f"Vdut vdut 0 DC {vdd}\nVa a 0 DC 0\n"
    body += f"Xdut {' '.join(conn[q] for q in ports)} {cellbench.HD}{cell}\n"
    ctl = f"op\necho RES i0 $&i(vdut)\nalter Va={vdd}\nop\necho RES i1 $&i(vdut)\n"
    r = spice.run(body, ctl, cell=f"hd {cell} leakage", corner=CORNER, want=("i0", "i1"), temp=temp)
    return -(r["i0"] + r["i1"]) / 2


def measure_one(p: tuple) -> dict:
    from stscl.characterize.spice import SpiceError
    fam, cell, vdd, temp, iref = p
    for k in range(3):  # the input period grows 5x while an edge falls outside it (hd at 0.65 V)
        try:
            if fam == "ours":
                r = cellbench.ours(cell, CORNER, vdd=vdd, temp=temp, iref=iref, half=40e-6 * 5 ** k)
            else:
                r = cellbench.hd(cell, CORNER, vdd=vdd, temp=temp, half=HD_HALF * 5 ** k)
                if HD_HALF * 5 ** k < HOLD * r["td_s"]:  # settle fully before the next edge (swing, energy)
                    r = cellbench.hd(cell, CORNER, vdd=vdd, temp=temp, half=HOLD * r["td_s"])
            break
        except SpiceError as e:
            if "out of interval" not in str(e) or k == 2:
                raise
    r.update(family=fam, temp=temp, iref=iref)
    if fam == "hd":
        r["istat_a"] = hd_leak(cell, vdd, temp)
    return r


def measure(workers: int = 2, log=print) -> list[dict]:
    pts = points()
    out, t0 = [], time.time()
    with ThreadPoolExecutor(max_workers=workers) as ex:
        for k, r in enumerate(ex.map(measure_one, pts)):
            out.append(r)
            ia = "" if r["iref"] is None else f" {r['iref'] * 1e9:g} nA"
            log(f"[{time.time() - t0:6.1f} s] {r['cell']} {r['vdd']:.2f} V {r['temp']:g} C{ia}: "
                f"{1e9 * r['td_s']:.3g} ns ({len(pts) - k - 1} left)", flush=True)
    return out


def _find(m, fam, cell, vdd, temp, iref=None):
    for r in m:
        if (r["family"], r["cell"], round(r["vdd"], 3), r["temp"]) == (fam, cell, round(vdd, 3), temp) and \
                (fam == "hd" or abs(r["iref"] - iref) < 1e-12):
            return r
    raise KeyError((fam, cell, vdd, temp, iref))


def break_even(ours: dict, hd: dict) -> float:
    """a * f (transitions per second) at which the hd gate's power equals the STSCL gate's."""
    e_tr = hd["e_cycle_j"] / 2
    return (ours["istat_a"] - hd["istat_a"]) * ours["vdd"] / e_tr


def report(m: list[dict]) -> str:
    L = ["# Datasheet across supply and temperature", "",
         "Written by `make corners-datasheet` (stscl/characterize/cornersheet.py; its notes give the bench and the",
         "energy model).  Corner tt; ours extracted, biased by scl_replica_bias (hand CDL) at IREF, driven and",
         "loaded by an extracted scl_buf; hd from the kit's netlist, driven and loaded by buf_1; 10 fF on every",
         "output rail.  Delay: mean of rise and fall.  Swing: one output rail (ours: X_P, hd: X).", "",
         "## Supply (25 C)", "",
         "| cell | VPWR (V) | delay 10 nA (ns) | delay 1 nA (ns) | hd delay (ns) | swing 10 nA / 1 nA (mV) | "
         "hd swing (mV) | static 10 nA / 1 nA (nA) | hd static (pA) |", "|---|---|---|---|---|---|---|---|---|"]
    for ours, hd in PAIRS:
        for v in SUPPLIES:
            a, b, h = _find(m, "ours", ours, v, TEMP, IREF), _find(m, "ours", ours, v, TEMP, 1e-9), _find(m, "hd", hd, v, TEMP)
            L.append(f"| {ours} / {hd} | {v:.2f} | {1e9 * a['td_s']:.1f} | {1e9 * b['td_s']:.0f} | {1e9 * h['td_s']:.3f} | "
                     f"{1e3 * a['swing_v']:.0f} / {1e3 * b['swing_v']:.0f} | {1e3 * h['swing_v']:.0f} | "
                     f"{1e9 * a['istat_a']:.2f} / {1e9 * b['istat_a']:.2f} | {1e12 * h['istat_a']:.2f} |")
    L += ["", "## Temperature (1.00 V)", "",
          "| cell | T (C) | delay 10 nA (ns) | delay 1 nA (ns) | hd delay (ns) | swing 10 nA / 1 nA (mV) | "
          "static 10 nA / 1 nA (nA) | hd static (pA) |", "|---|---|---|---|---|---|---|---|"]
    for ours, hd in PAIRS:
        for t in TEMPS:
            a, b, h = _find(m, "ours", ours, 1.0, t, IREF), _find(m, "ours", ours, 1.0, t, 1e-9), _find(m, "hd", hd, 1.0, t)
            L.append(f"| {ours} / {hd} | {t:g} | {1e9 * a['td_s']:.1f} | {1e9 * b['td_s']:.0f} | {1e9 * h['td_s']:.3f} | "
                     f"{1e3 * a['swing_v']:.0f} / {1e3 * b['swing_v']:.0f} | "
                     f"{1e9 * a['istat_a']:.2f} / {1e9 * b['istat_a']:.2f} | {1e12 * h['istat_a']:.2f} |")
    L += ["", f"## Supply step ({1e3 * 2 * STEP_V:.0f} mV: VPWR - {1e3 * STEP_V:.0f} mV -> + {1e3 * STEP_V:.0f} mV, 25 C)", "",
          "Change of the delay across the step, in % of the delay at the point.  At 0.70 V the step reaches",
          "0.65 V, below the operating range of the replica bias at 10 nA (issue 12: 0.70 V is its floor): the",
          "tails carry less there and the STSCL gate slows about twice; at 1 nA the bias still holds.", "",
          "| cell | VPWR (V) | ours 10 nA | ours 1 nA | hd |", "|---|---|---|---|---|"]
    for ours, hd in PAIRS:
        for v in SUPPLIES:
            row = []
            for fam, c, i in (("ours", ours, IREF), ("ours", ours, 1e-9), ("hd", hd, None)):
                lo, mid, hi = (_find(m, fam, c, v + d, TEMP, i) for d in (-STEP_V, 0.0, STEP_V))
                row.append(f"{100 * (hi['td_s'] - lo['td_s']) / mid['td_s']:+.1f} %")
            L.append(f"| {ours} / {hd} | {v:.2f} | " + " | ".join(row) + " |")
    L += ["", "## Energy per operation against activity (25 C)", "",
          "Per clock cycle at frequency f with activity a (output transitions per cycle): STSCL I_stat * VPWR / f;",
          "hd a * E_tr + I_leak * VPWR / f.  Break-even a * f: below it hd uses less energy, above it the STSCL",
          "gate; 'STSCL fast enough' compares it with 1 / (2 * delay) of the STSCL gate.", "",
          "| cell | STSCL at | hd at | E_tr hd (fJ) | I_stat STSCL (nA) | I_leak hd (pA) | break-even a * f (kHz) | "
          "STSCL fast enough |", "|---|---|---|---|---|---|---|---|"]
    for ours, hd in PAIRS:
        for i in IREFS:
            for vh in (0.70, 1.00):
                a, h = _find(m, "ours", ours, 1.0, TEMP, i), _find(m, "hd", hd, vh, TEMP)
                be = break_even(a, h)
                fmax = 1 / (2 * a["td_s"])
                L.append(f"| {ours} / {hd} | {i * 1e9:g} nA, 1.00 V | {vh:.2f} V | {1e15 * h['e_cycle_j'] / 2:.2f} | "
                         f"{1e9 * a['istat_a']:.2f} | {1e12 * h['istat_a']:.2f} | {be / 1e3:.1f} | "
                         f"{'yes' if be < fmax else 'no'} ({fmax / 1e3:.0f} kHz) |")
    L += ["", "Plots: build/datasheet_corners/delay_vs_vdd.png, delay_vs_temp.png, energy_vs_activity.png.", ""]
    L += corner_verdicts()
    return "\n".join(L)


def corner_verdicts() -> list[str]:
    """The Liberty corner files (stscl/characterize/corners.py) that fail, and their cells."""
    from stscl.characterize import corners
    L = ["## Liberty corners that fail", "",
         "Cells below 200 mV (or without a DC solution, or whose bench stopped) at a corner of `make corners`",
         "are left out of that file and named here (details: reports/corners.md, the files' headers, and",
         "reports/unmet.md).", "", "| file | min swing (mV) | failing cells |", "|---|---|---|"]
    for p in corners.POINTS:
        s = corners.summary_of(p.path)
        if s is None:
            L.append(f"| {p.path.name} | not written | |")
        elif not s.get("pass", False):
            L.append(f"| {p.path.name} | {s.get('swing_mv', '-')} | "
                     f"{'; '.join(corners._why(n, m) for n, m in sorted(s['fails'])).replace('|', '/')} |")
    return L + [""]


def plots(m: list[dict]) -> list:
    """PNG plots (stscl.macros.pngplot: numpy and zlib only)."""
    import numpy as np
    from stscl.macros import pngplot
    OUT.mkdir(parents=True, exist_ok=True)
    files = []
    for key, xs, xlabel, fn in (("vdd", SUPPLIES, "VPWR (V)", "delay_vs_vdd.png"),
                                ("temp", TEMPS, "TEMPERATURE (C)", "delay_vs_temp.png")):
        series = []
        for k, (ours, hd) in enumerate(PAIRS):
            for fam, c, i, st in (("ours", ours, IREF, "line"), ("ours", ours, 1e-9, "dash"), ("hd", hd, None, "marker")):
                ys = [1e9 * _find(m, fam, c, x if key == "vdd" else 1.0, TEMP if key == "vdd" else x, i)["td_s"]
                      for x in xs]
                series.append({"x": list(xs), "y": ys, "color": k, "style": st,
                               "label": (c + (f" {i * 1e9:g}NA" if i else "")).upper()})
        pngplot.plot(OUT / fn, series, xlabel, "DELAY (NS)", f"DELAY VS {key.upper()} (TT)", xlog=False, ylog=True,
                     h=760)
        files.append(OUT / fn)
    af = np.logspace(4, 8, 41)
    ours, hd = PAIRS[0]
    series = []
    for k, i in enumerate(IREFS):
        a = _find(m, "ours", ours, 1.0, TEMP, i)
        series.append({"x": af, "y": 1e15 * a["istat_a"] * a["vdd"] / af, "color": k, "style": "line",
                       "label": f"{ours} {i * 1e9:g}NA 1.00V".upper()})
    for k, vh in enumerate((0.70, 1.00)):
        h = _find(m, "hd", hd, vh, TEMP)
        series.append({"x": af, "y": 1e15 * (h["e_cycle_j"] / 2 + h["istat_a"] * vh / af), "color": k + 2,
                       "style": "dash", "label": f"HD {hd} {vh:.2f}V".upper()})
    pngplot.plot(OUT / "energy_vs_activity.png", series, "A X F (TRANSITIONS/S)", "ENERGY PER TRANSITION (FJ)",
                 "ENERGY VS ACTIVITY (TT 25C)", xlog=True, ylog=True, h=760)
    files.append(OUT / "energy_vs_activity.png")
    return files


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m stscl.characterize.cornersheet")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--report-only", action="store_true", help="from build/datasheet_corners/measure.json")
    a = ap.parse_args(argv)
    paths.pdk_root()  # the kit first, before any work or write (KitError: one line, exit 2)
    OUT.mkdir(parents=True, exist_ok=True)
    js = OUT / "measure.json"
    if a.report_only:
        if not js.is_file():
            print(f"error: {js} missing: run `make corners-datasheet`", file=sys.stderr)
            return 2
        m = json.loads(js.read_text())
    else:
        m = measure(a.workers)
        js.write_text(json.dumps(m, indent=1))
    REPORT.write_text(report(m))
    for f in plots(m):
        print(f"wrote {f}")
    print(f"wrote {REPORT}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
