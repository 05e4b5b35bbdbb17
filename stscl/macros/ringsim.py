"""Measurements on the extracted ring-oscillator macros (issue 6).

ngspice on the Magic-extracted macro (``build/ring/<macro>/<macro>_pex.spice``:
devices + every extracted wiring/bank capacitance), sky130A tt and ss,
VDD = 1.0 V, IREF per :func:`stscl.ring.iref` (10 nA per stage at equal total
current).

* :func:`oscillate`: transient from power-up; a 2 nA, 2 us current kick on
  node n0p at 20 us takes the ring off its balanced (metastable) DC point.
  Frequency from the rising zero crossings of v(n3p) - v(n3n) over the last
  periods; stage delay t_d = T / (2 * 8); swing = single-ended peak-to-peak of
  n3p (and of the SFB core node Y_P of stage 3); supply current averaged over
  whole periods (bias cell included).  An oscillation counts only when the
  differential peak-to-peak of the last period is >= VSW (:func:`find_periods`):
  a ring whose stage gain is under sec(pi/8) rings down after the kick to its
  balanced point, and the zero crossings of that decaying residue (sub-uV,
  then solver noise) once passed for a frequency.
* :func:`stage_gain`: small-signal gain of one stage at the ring's balanced
  point, loaded by the next stage, with its own bias cell at the ring's IREF
  (schematic, hand CDL): an eight-stage ring of single-pole stages oscillates
  only if it exceeds sec(pi/8) = 1.082.
* :func:`node_caps`: small-signal capacitance of a node at the ring's balanced
  DC point, Im(Y) / omega at 100 kHz with an AC current into the node and every
  other ring node held by 1 uF: C_L (a stage output, n3p) and, in SFB rings,
  C_M (the core output Y_P of stage 3).  Everything comes from the extracted
  layout and the device models; nothing is assumed.
* :func:`cell_currents`: I_SS,C and I_B of one SFB stage (schematic bench on
  the hand CDL, follower drains split onto their own supply) -> measured
  gamma_I.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from stscl.macros import ring
from stscl.characterize import spice
from stscl.tech.oppoint import VDD, VSW

T_KICK = 20e-6
GAIN_MIN = 1.0 / math.cos(math.pi / ring.STAGES)  # Barkhausen, N single-pole stages


def pex(variant: str, cl: int) -> Path:
    p = ring.BUILD / ring.macro_name(variant, cl) / f"{ring.macro_name(variant, cl)}_pex.spice"
    if not p.is_file():
        raise FileNotFoundError(f"{p} missing: build the macro first (make ring)")
    return p


def flat_body(path: Path) -> str:
    """The extracted subcircuit's body at top level (ports IREF, VGND, VPWR become
    top-level nodes; VGND is tied to 0 by the bench)."""
    out = []
    for ln in path.read_text().splitlines():
        l = ln.strip().lower()
        if l.startswith(".subckt") or l.startswith(".ends") or l.startswith(".end"):
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def core_node(path: Path, out_node: str) -> str:
    """The SFB core output driving ``out_node``: gate of the follower (W = 0.84)
    whose source is ``out_node``."""
    for ln in path.read_text().splitlines():
        f = ln.split()
        if f and f[0].upper().startswith("X") and "nfet_01v8_lvt" in ln and "w=0.84" in ln:
            if out_node in (f[1], f[3]):
                return f[2]
    raise KeyError(f"{path}: no follower drives {out_node}")


def supplies(variant: str, vdd: float = VDD, iref: float | None = None) -> str:
    i = ring.iref(variant) if iref is None else iref
    return (f"Vdd VPWR 0 DC {vdd}\nVgnd VGND 0 0\n"
            f"Iref VPWR IREF DC {i:.6e}\n")


def _period_est(variant: str, cl: int) -> float:
    c = cl * 1e-15 + 10e-15
    k = ring.VARIANTS[variant][1]
    return 16 * 0.7 * (0.25 / ring.ISS) * c * (1.0 if k == 0 else 1.5)


def oscillate(variant: str, cl: int, corner: str, vdd: float = VDD, periods: int = 12,
              iref: float | None = None) -> dict:
    p = pex(variant, cl)
    sfb = ring.VARIANTS[variant][1] > 0
    y = core_node(p, "n3p") if sfb else None
    T = _period_est(variant, cl)
    for attempt in range(3):
        tstop = T_KICK + 4e-6 + (periods + 6) * T
        body = flat_body(p) + supplies(variant, vdd, iref)
        body += f"Ik n0p 0 PULSE(0 2n {T_KICK} 10n 10n 2u 1)\n"
        probes = "v(n3p) v(n3n) i(Vdd)" + (f" v({y})" if y else "")
        ctl = (f"tran {T / 400:.4g} {tstop:.4g} 0 {T / 150:.4g}\n"
               f"wrdata w.txt {probes}\n")
        r = spice.run(body, ctl, cell=ring.macro_name(variant, cl), corner=corner, files=("w.txt",))
        a = r.data["w.txt"]
        t = a[:, 0]
        d = a[:, 1] - a[:, 3]
        tc, use, growing = find_periods(t, d, T_KICK + 2e-6)
        pp = float(np.ptp(d[t >= tc[-2]])) if len(tc) >= 2 else 0.0
        if use is None and not growing and len(tc) >= 3 and pp < VSW:
            raise spice.SpiceError(ring.macro_name(variant, cl), corner,
                                   f"differential p-p {pp * 1e3:.3g} mV < VSW in the last period, not growing",
                                   "ring does not oscillate")
        if use is not None:
            Tm = float(np.mean(np.diff(use)))
            w = (t >= use[0]) & (t <= use[-1])
            out = {"variant": variant, "cl": cl, "corner": corner, "vdd": vdd,
                   "iref_a": ring.iref(variant) if iref is None else iref,
                   "period_s": Tm, "freq_hz": 1 / Tm, "td_s": Tm / (2 * ring.STAGES),
                   "period_spread": float(np.std(np.diff(use)) / Tm),
                   "swing_x_v": float(a[w, 1].max() - a[w, 1].min()),
                   "x_hi_v": float(a[w, 1].max()), "x_lo_v": float(a[w, 1].min()),
                   "vdiff_pp_v": float(d[w].max() - d[w].min()),
                   "idd_a": float(-np.trapezoid(a[w, 5], t[w]) / (t[w][-1] - t[w][0])),
                   "n_periods": len(use) - 1}
            if y:
                out["swing_y_v"] = float(a[w, 7].max() - a[w, 7].min())
            return out
        T = max(T * 2.5, (tc[-1] - tc[0]) / max(1, len(tc) - 1) if len(tc) >= 2 else T * 2.5)
    raise spice.SpiceError(ring.macro_name(variant, cl), corner,
                           f"{len(tc)} crossings, last period p-p {pp * 1e3:.3g} mV (need >= 8 and >= VSW)",
                           "ring does not oscillate")


def find_periods(t: np.ndarray, d: np.ndarray, t0: float) -> tuple[np.ndarray, np.ndarray | None, bool]:
    """Rising zero crossings of the differential output d(t) after t0; the
    second half of them (>= 4) when there are >= 8 and the last period's
    peak-to-peak is >= VSW, else None; and whether the p-p still grows (the
    last period's over the first one's), i.e. a longer run may help."""
    m = t > t0
    tt, dd = t[m], d[m]
    s = np.where((dd[:-1] < 0) & (dd[1:] >= 0))[0]
    tc = tt[s] - dd[s] * (tt[s + 1] - tt[s]) / (dd[s + 1] - dd[s])
    if len(tc) < 2:
        return tc, None, True
    pp_last = float(np.ptp(dd[tt >= tc[-2]]))
    pp_first = float(np.ptp(dd[(tt >= tc[0]) & (tt <= tc[1])]))
    growing = pp_last > 1.05 * pp_first
    use = tc[len(tc) // 2:]
    if len(tc) < 8 or len(use) < 4 or pp_last < VSW:
        return tc, None, growing
    return tc, use, growing


def stage_gain(variant: str, corner: str, vdd: float = VDD) -> dict:
    """Differential DC transfer of one ring stage loaded by the next (hand CDL,
    schematic), its own bias cell at ``ring.iref(variant)``; the input pair is
    driven by a stage of the same kind so the common mode is the ring's.
    Gain at the balanced point (input 0) and the levels there."""
    mux = ring.VARIANTS[variant][0]
    sfb = ring.VARIANTS[variant][1] > 0
    body = spice.include_cdl(ring.BIAS, mux)
    body += (f"Vdd vdd 0 DC {vdd}\nIref vdd iref DC {ring.iref(variant):.6e}\n"
             "Xbias iref vbn vbp 0 0 vdd scl_replica_bias\n"
             f"Vcm cm 0 DC {vdd / 2}\nEp ip cm vin 0 0.5\nEn in cm vin 0 -0.5\nVin vin 0 DC 0\n")
    nodes = [("ip", "in"), ("ap", "an"), ("xp", "xn"), ("lp", "ln")]
    for i, name in enumerate(("Xd", "Xdut", "Xl")):
        (a, b), (x, y) = nodes[i], nodes[i + 1]
        body += f"{name} {a} {b} 0 0 0 vdd {x} {y} vbn vbp 0 0 vdd {mux}\n"
    probes = "v(ap) v(an) v(xp) v(xn) v(xdut.tail) v(vbp)" + (" v(xdut.y_p) v(xdut.y_n)" if sfb else "")
    ctl = f"dc Vin -0.3 0.3 0.005\nwrdata w.txt {probes}\n"
    r = spice.run(body, ctl, cell=f"{mux} stage gain", corner=corner, files=("w.txt",))
    a = r.data["w.txt"]
    din, dout = a[:, 1] - a[:, 3], a[:, 5] - a[:, 7]
    k = int(np.argmin(np.abs(din)))
    gain = float(np.gradient(dout, din)[k])
    out = {"variant": variant, "corner": corner, "gain": gain, "out_pp_v": float(np.ptp(dout) / 2),
           "x_mid_v": float(a[k, 5]), "tail_mid_v": float(a[k, 9]), "vbp_v": float(a[k, 11])}
    if sfb:
        out["core_pp_v"] = float(np.ptp(a[:, 13] - a[:, 15]) / 2)
    return out


def node_caps(variant: str, cl: int, corner: str, stage: int = 3) -> dict:
    """C of the stage output (and SFB core output) at the balanced DC point."""
    p = pex(variant, cl)
    sfb = ring.VARIANTS[variant][1] > 0
    ring_nodes = [f"n{i}{s}" for i in range(ring.STAGES) for s in "pn"]
    if sfb:
        ring_nodes += [core_node(p, n) for n in list(ring_nodes)]
    ring_nodes += ["VBN", "VBP"]
    targets = {"c_out": f"n{stage}p"}
    if sfb:
        targets["c_m"] = core_node(p, f"n{stage}p")
    res = {}
    f = 1e5
    for key, node in targets.items():
        body = flat_body(p) + supplies(variant)
        hold = [n for n in ring_nodes if n != node]
        for k, n in enumerate(hold):
            body += f"Chold{k} {n} 0 1u\n"
        body += f"Iac 0 {node} DC 0 AC 1\n"
        ctl = (f"ac lin 1 {f} {f}\nlet yy = 1/v({node})\nlet cc = imag(yy)/(2*pi*{f})\n"
               "echo RES cc $&cc\n")
        r = spice.run(body, ctl, cell=ring.macro_name(variant, cl) + f"({key})", corner=corner, want=("cc",))
        res[key] = r["cc"]
    return res


def _split_followers(cdl_text: str, name: str) -> str:
    """The SFB cell's CDL with the follower drains on their own supply pin VPF."""
    out = []
    for ln in cdl_text.splitlines():
        l = ln.strip()
        if l.upper().startswith(".SUBCKT") and l.split()[1] == name:
            ln = ln.replace(f".SUBCKT {name} ", f".SUBCKT {name}_split VPF ")
        elif l.upper().startswith(".ENDS"):
            ln = f".ENDS {name}_split"
        elif re.match(r"^XS[PN]\s+VPWR\s", l):
            ln = re.sub(r"^(XS[PN])\s+VPWR\s", r"\1 VPF ", l)
        out.append(ln)
    return "\n".join(out) + "\n"


def cell_currents(variant: str, corner: str) -> dict:
    """Static currents of one ring stage biased at the variant's IREF (hand
    CDL, schematic): plain I_SS; SFB I_SS,C and 2 I_B, gamma_I measured."""
    mux, k = ring.VARIANTS[variant]
    body = spice.include_cdl(ring.BIAS)
    body += (f"Vdd vdd 0 DC {VDD}\nIref vdd iref DC {ring.iref(variant):.6e}\n"
             f"Xbias iref vbn vbp 0 0 vdd scl_replica_bias\nVc vc 0 DC {VDD}\nVf vf 0 DC {VDD}\n")
    # inputs at the levels the ring gives them (a previous stage of the same kind, in DC)
    cdl = (spice.CDL_DIR / f"{mux}.cdl").read_text()
    body += spice.include_cdl(mux)
    if k:
        body += _split_followers(cdl, mux)
        body += (f"Xd vdd 0 0 0 0 vdd ap an vbn vbp 0 0 vdd {mux}\n"
                 f"Xdut vf ap an 0 0 0 vdd xp xn vbn vbp 0 0 vc {mux}_split\n")
    else:
        body += (f"Xd vdd 0 0 0 0 vdd ap an vbn vbp 0 0 vdd {mux}\n"
                 f"Xdut ap an 0 0 0 vdd xp xn vbn vbp 0 0 vc {mux}\n")
    body += f"Xl xp xn 0 0 0 vdd lp ln vbn vbp 0 0 vdd {mux}\n"
    ctl = "op\necho RES ic $&i(Vc)\necho RES if $&i(Vf)\n"
    r = spice.run(body, ctl, cell=f"{mux} currents", corner=corner, want=("ic", "if"))
    ic, ib2 = -r["ic"], -r["if"]
    out = {"variant": variant, "corner": corner, "i_core_a": ic, "i_2b_a": ib2 if k else 0.0,
           "i_stage_a": ic + (ib2 if k else 0.0)}
    out["gamma_i"] = ic / ib2 if k else None
    return out


def ut(temp_c: float = spice.TEMP) -> float:
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
