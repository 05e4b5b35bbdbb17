"""ngspice on a routed block synthesised from RTL against the RTL itself (issue 14, item 4).

The block is the one ORFS routed and :func:`stscl.flow.orfs.signoff` extracted
(``build/orfs/<TOP>/signoff/<TOP>_pex.spice``: devices and routing capacitance).  The RTL is
simulated by iverilog with random vectors (:mod:`stscl.synth.equiv`: each vector sets the
inputs, then the clock rises and falls); the extracted block gets the same vectors as CMOS
PWL sources, each half (data with the clock low, then the clock high) held one step of
:data:`stscl.flow.clocked.STEP_S`, every IREF port fed the operating point's IREF.  Each
output bit is read just before the clock falls (where the RTL bench prints it) and compared
with the RTL's, wherever the RTL output is known.

``python -m stscl.flow.rtlcheck <rtl.v> --top <TOP> [-n 40] [--corner tt]``
"""
from __future__ import annotations

import sys
import tempfile
from pathlib import Path

import numpy as np

from stscl.characterize import spice
from stscl.flow import clocked
from stscl.flow.orfs import RUNS
from stscl.flow.postroute import RAILS, sim_copy
from stscl.flow.signoff import spice_structure
from stscl.flow.views import FlowError
from stscl.synth import equiv
from stscl.tech.oppoint import IREF, VDD

N_VECTORS = 40


def _bit_nets(top_ports: list[str]) -> dict:
    """Subckt port -> deck net: rails, IREF nodes, one net per input/output bit."""
    out = {}
    for p in top_ports:
        base, _, bit = p.partition("[")
        out[p] = RAILS.get(p.upper()) or f"n_{base.lower()}" + (f"_{bit.rstrip(']')}" if bit else "")
    return out


def check(rtl: list[Path], top: str, corner: str = "tt", n: int = N_VECTORS, seed: int = 1,
          clock: str = "clk", run: Path | None = None) -> dict:
    run = Path(run) if run else RUNS / top
    netlist, pex = equiv.OUT / top / f"{top}.v", run / "signoff" / f"{top}_pex.spice"
    for f in (netlist, pex):
        if not f.is_file():
            raise FlowError(f"{f} missing: run `make synth` and `python -m stscl.flow.orfs {top} --signoff`")
    ports = equiv._ports(netlist, top)
    vectors = equiv.random_vectors(ports, n, seed, clock)
    rtl_ports = [p for p in ports if not p[0].startswith("IREF")]
    with tempfile.TemporaryDirectory(prefix="stscl_rtlcheck_") as td:
        want = equiv._simulate(list(rtl), equiv.testbench(top, rtl_ports, vectors, clock), Path(td), "rtl")
    _, top_ports, _ = spice_structure(pex, top)
    if not top_ports:
        raise FlowError(f"{pex}: no .subckt {top}")
    nets = _bit_nets(top_ports)
    step = clocked.STEP_S.get(corner, max(clocked.STEP_S.values()))
    body = f".include {sim_copy(pex, run / 'signoff', top)}\nVdd vdd 0 {VDD}\n"
    for name, d, w in ports:
        for b in range(w):
            p = f"{name}[{b}]" if w > 1 else name
            if p not in nets:
                raise FlowError(f"{pex}: port {p} of {top} is not a port of the extracted block")
            net = nets[p]
            if name.startswith("IREF"):
                body += f"I{net} vdd {net} {IREF * 1e9:g}n\n"
            elif d == "input":  # phases 2k (data, clock low) and 2k+1 (clock high)
                vals = []
                for v in vectors:
                    if name == clock:
                        vals += [0, 1]
                    else:
                        bit = (v[name] >> b) & 1
                        vals += [bit, bit]
                pts, prev = [f"0 {VDD * vals[0]}"], vals[0]
                for k, x in enumerate(vals[1:], start=1):
                    if x != prev:
                        pts += [f"{k * step:.6e} {VDD * prev}", f"{k * step + clocked.EDGE_S:.6e} {VDD * x}"]
                        prev = x
                body += f"V{net} {net} 0 PWL({' '.join(pts)})\n"
            else:
                body += f"C{net} {net} 0 5f\n"
    body += f"Xblk {' '.join(nets[p] for p in top_ports)} {top}\n"
    outs = [(name, w) for name, d, w in ports if d == "output"]
    probes = [nets[f"{o}[{b}]" if w > 1 else o] for o, w in outs for b in reversed(range(w))]
    ctl = f"tran {step / 100:.6e} {2 * len(vectors) * step:.6e} 0 {clocked.MAX_STEP_S:.6e}\n"
    ctl += "wrdata w.txt " + " ".join(f"v({p})" for p in probes) + "\n"
    r = spice.run(body, ctl, cell=f"{top} (extracted, RTL vectors)", corner=corner, files=("w.txt",),
                  klu=True)  # KLU as stscl.flow.clocked
    a = r.data["w.txt"]
    t_s = np.array([(2 * k + 1.95) * step for k in range(len(vectors))])  # end of each clock-high half
    volts = {p: np.interp(t_s, a[:, 0], a[:, 1 + 2 * j]) for j, p in enumerate(probes)}
    bad, compared = [], 0
    for k in range(len(vectors)):
        exp = want.get(k, "").replace(" ", "")
        got = "".join("1" if volts[p][k] > VDD / 2 else "0" for p in probes)
        for p, e, g in zip(probes, exp, got):
            if e not in "01":
                continue
            compared += 1
            if e != g:
                bad.append(f"vector {k} ({ {q: vectors[k][q] for q, d, _ in rtl_ports if d == 'input'} }): "
                           f"{p} {volts[p][k]:.3f} V, RTL {e}")
    margin = min(float(np.min(np.abs(v - VDD / 2))) for v in volts.values())
    return {"top": top, "corner": corner, "vectors": len(vectors), "compared": compared, "bad": bad,
            "min_margin_v": round(margin, 4), "step_us": step * 1e6}


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m stscl.flow.rtlcheck")
    ap.add_argument("rtl", nargs="+", type=Path)
    ap.add_argument("--top", required=True)
    ap.add_argument("-n", type=int, default=N_VECTORS)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--clock", default="clk")
    a = ap.parse_args(argv)
    try:
        r = check(a.rtl, a.top, a.corner, a.n, clock=a.clock)
    except (FlowError, spice.SpiceError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"{a.top} @ {a.corner}: {r['vectors']} vectors, {r['compared']} output bits compared with the RTL, "
          f"{len(r['bad'])} wrong; smallest distance from VDD/2 {1000 * r['min_margin_v']:.0f} mV")
    for ln in r["bad"][:10]:
        print("  " + ln)
    return 0 if r["compared"] and not r["bad"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
