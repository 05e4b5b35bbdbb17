"""ngspice on a routed block synthesised from RTL against the RTL itself: what ``make rtlcheck``
runs.

    make rtlcheck RTL=<rtl.v> TOP=<TOP> [N=40] [CORNER=tt] [CLOCK=<port>] [RESET=<port>[:0|1]]
        [RESET_P=0.005] [VECTORS=<file>]
    python -m stscl.flow.rtlcheck <rtl.v> --top <TOP> [-n 40] [--corner tt] [--clock ..] [--reset ..]
        [--reset-p ..] [--vectors FILE]

The block is the one ORFS routed and ``make orfs SIGNOFF=1`` extracted
(``build/orfs/<TOP>/signoff/<TOP>_pex.spice``: devices and routing capacitance); a netlist whose
last ``make synth`` failed or is older than its RTL, a routed block made from another netlist
than ``build/synth/<TOP>/<TOP>.v`` as it is now, or an extraction older than the routed block is
refused with one line (:func:`routed_from`).  The vectors are
those of ``make synth-check`` (:mod:`stscl.synth.vectors`: random with a reset asserted in the
first vector and then rarely, or a user's vector file); the RTL is simulated by iverilog on them
(each vector sets the inputs, then the clock rises and falls); the extracted block gets the same
vectors as CMOS PWL sources, each half (data with the clock low, then the clock high) held one
step of :data:`stscl.flow.clocked.STEP_S`, every IREF port fed the operating point's IREF.  Each
output bit is read just before the clock falls (where the RTL bench prints it) and compared with
the RTL's, wherever the RTL output is known.

ngspice's output is read as it runs (:func:`stscl.characterize.spice.run` with ``log_to``): its
progress is printed, a fatal line stops it at once, a failed gmin stepping that ngspice recovers
from (source stepping then finds the operating point) is not fatal, and its log is kept.  Only the
port nets are saved (``save``), not every node of the extracted block.  Everything goes to
``build/orfs/<TOP>/rtlcheck/`` once the run has ended (while it runs, and after a run that
cannot end, ``rtlcheck.tmp/``; the last run's folder stays as it was until then):
``ngspice.log``, the deck (``<TOP>_extracted_<corner>.sp``), ``rtl.log`` and the RTL bench, ``result.json``, ``report.txt`` (the verdict, the first wrong bits, each output bit's
toggle count).  The verdict is one line: PASSED only with every compared bit right and every
RTL output bit toggled; a bit that never toggled makes it NOT EXERCISED (not a pass).  Exit
status 0 passed, 1 wrong bits or bits never toggled, 2 an input or run that cannot be used.
"""
from __future__ import annotations

import json
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from stscl.characterize import spice
from stscl.flow import clocked
from stscl.flow.orfs import RUNS, synth_state
from stscl.flow.postroute import RAILS, sim_copy
from stscl.flow.signoff import spice_structure
from stscl.flow.views import FlowError
from stscl.synth import equiv
from stscl.synth import vectors as vec
from stscl.tech.oppoint import IREF, VDD

N_VECTORS = 40


def _bit_nets(top_ports: list[str]) -> dict:
    """Subckt port -> deck net: rails, IREF nodes, one net per input/output bit."""
    out = {}
    for p in top_ports:
        base, _, bit = p.partition("[")
        out[p] = RAILS.get(p.upper()) or f"n_{base.lower()}" + (f"_{bit.rstrip(']')}" if bit else "")
    return out


def _pwl(vals: list[int], step: float) -> str:
    pts, prev = [f"0 {VDD * vals[0]}"], vals[0]
    for k, x in enumerate(vals[1:], start=1):
        if x != prev:
            pts += [f"{k * step:.6e} {VDD * prev}", f"{k * step + clocked.EDGE_S:.6e} {VDD * x}"]
            prev = x
    return f"PWL({' '.join(pts)})"


def routed_from(run: Path, top: str, netlist: Path, pex: Path) -> None:
    """The extraction is of a block routed from ``netlist`` as it is now: ORFS's copy of the netlist
    it routed (``results/stscl/<TOP>/base/1_2_yosys.v``) holds the same text, and the extraction
    is newer than the routed database.  (A ``make synth`` that rewrote the same netlist keeps the
    routed block.)"""
    base = run / "results" / "stscl" / top / "base"
    again = f"run `make orfs TOP={top} SIGNOFF=1` again"
    copy = next((f for f in (base / "1_2_yosys.v", base / "1_synth.v") if f.is_file()), None)
    if copy is None or copy.read_bytes() != netlist.read_bytes():
        raise FlowError(f"{top}: the routed block in {run} was not made from {netlist} as it is now: {again}")
    final = base / "6_final.odb"
    if not final.is_file() or final.stat().st_mtime > pex.stat().st_mtime:
        raise FlowError(f"{top}: the extraction {pex} is older than the routed block {final}: {again}")


class _Progress:
    """ngspice's progress as a line every 10 % of the simulated time."""

    def __init__(self, label: str, tstop: float, log):
        self.label, self.tstop, self.log, self.next, self.t0 = label, tstop, log, 0.1, time.time()

    def __call__(self, frac: float) -> None:
        if frac >= self.next:
            self.log(f"[{self.label}] ngspice {100 * frac:.0f} % ({1e6 * frac * self.tstop:.0f} of "
                     f"{1e6 * self.tstop:.0f} us simulated), {(time.time() - self.t0) / 60:.1f} min", flush=True)
            while self.next <= frac:
                self.next += 0.1


def check(rtl: list[Path], top: str, corner: str = "tt", n: int = N_VECTORS, seed: int = 1,
          clock: str | None = None, run: Path | None = None, reset: list[str] | None = None,
          reset_p: float = vec.RESET_P, vector_file: Path | None = None, log=print) -> dict:
    """The comparison (module notes); raises FlowError, CheckError, VectorError or SpiceError when it
    cannot run."""
    from stscl.flow.blocktiming import clock_port
    t0 = time.time()
    run = Path(run) if run else RUNS / top
    netlist, pex = equiv.OUT / top / f"{top}.v", run / "signoff" / f"{top}_pex.spice"
    for f in (netlist, pex):
        if not f.is_file():
            raise FlowError(f"{f} missing: run `make synth` and `make orfs TOP={top} SIGNOFF=1` first")
    synth_state(netlist, top)  # the last make synth ended ok, after every change of the RTL it read
    routed_from(run, top, netlist, pex)
    ports = equiv._ports(netlist, top)
    clock = clock or clock_port(netlist)
    equiv.check_clock(ports, clock, str(netlist))
    vectors, resets, source = equiv.make_vectors(ports, n, seed, clock, reset, reset_p, vector_file)
    rtl_ports = [p for p in ports if not p[0].startswith("IREF")]
    work, tmp = run / "rtlcheck", run / "rtlcheck.tmp"  # the last run's folder stays until this one ends
    shutil.rmtree(tmp, ignore_errors=True)
    want = equiv._simulate(list(rtl), equiv.testbench(top, rtl_ports, vectors, clock, tmp, "rtl"), tmp, "rtl")
    if len(want) != len(vectors):
        raise equiv.CheckError(f"the RTL bench printed {len(want)} of {len(vectors)} vectors ({tmp / 'rtl.log'})")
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
                vals = [x for v in vectors for x in ((0, 1) if name == clock else ((v[name] >> b) & 1,) * 2)]
                body += f"V{net} {net} 0 {_pwl(vals, step)}\n"
            else:
                body += f"C{net} {net} 0 5f\n"
    body += f"Xblk {' '.join(nets[p] for p in top_ports)} {top}\n"
    outs = [(name, w) for name, d, w in ports if d == "output"]
    probes = [nets[f"{o}[{b}]" if w > 1 else o] for o, w in outs for b in reversed(range(w))]
    tstop = 2 * len(vectors) * step
    ctl = "save " + " ".join(f"v({p})" for p in probes) + "\n"  # the ports only: not every node in memory
    ctl += f"tran {step / 100:.6e} {tstop:.6e} 0 {clocked.MAX_STEP_S:.6e}\n"
    ctl += "wrdata w.txt " + " ".join(f"v({p})" for p in probes) + "\n"
    log(f"[{top}] ngspice on the extracted block ({pex}), {len(vectors)} vectors at {corner}, "
        f"{1e6 * tstop:.0f} us to simulate; log {tmp / 'ngspice.log'} (in {work} once it has ended)", flush=True)
    r = spice.run(body, ctl, cell=f"{top}_extracted", corner=corner, files=("w.txt",), klu=True,
                  keep=tmp, log_to=tmp / "ngspice.log", progress=_Progress(top, tstop, log), recover=True)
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
    count = vec.toggles(rtl_ports, want, len(vectors))
    margin = min(float(np.min(np.abs(v - VDD / 2))) for v in volts.values())
    res = {"top": top, "corner": corner, "vectors": len(vectors), "compared": compared, "bad": bad,
           "min_margin_v": round(margin, 4), "step_us": step * 1e6, "toggles": count,
           "never": [b for b, c in count.items() if c == 0], "plan": vec.plan_words(source, clock, resets, reset_p),
           "seconds": round(time.time() - t0, 1), "ngspice_maxrss_mb": round((r.maxrss_kb or 0) / 1024),
           "counts": r.counts, "log": str(work / "ngspice.log")}
    line, rc = verdict(res)
    res["verdict"], res["exit"] = line, rc
    (tmp / "result.json").write_text(json.dumps(res, indent=1))
    vec.report(tmp / "report.txt", line, [f"vectors: {res['plan']}", f"extracted block: {pex}",
                                            f"ngspice log: {res['log']}", f"time {res['seconds']} s, ngspice peak "
                                            f"memory {res['ngspice_maxrss_mb']} MB"]
               + [f"wrong: {b}" for b in bad[:50]], count)
    shutil.rmtree(work, ignore_errors=True)
    tmp.rename(work)
    return res


def verdict(r: dict) -> tuple[str, int]:
    """(the one verdict line, exit status) of a :func:`check` result."""
    cov, never = vec.coverage_words(r["toggles"])
    head = (f"{r['vectors']} vectors, {r['compared']} output bits compared with the RTL, {len(r['bad'])} wrong, "
            f"{cov}; smallest distance from VDD/2 {1000 * r['min_margin_v']:.0f} mV; "
            f"{r['seconds'] / 60:.1f} min, ngspice {r['ngspice_maxrss_mb']} MB")
    word = ("FAILED" if r["bad"] or not r["compared"] else "NOT EXERCISED (not a pass)" if never else "PASSED")
    return f"{r['top']} @ {r['corner']}: rtlcheck {word}: {head}", 0 if word == "PASSED" else 1


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m stscl.flow.rtlcheck")
    ap.add_argument("rtl", nargs="+", type=Path)
    ap.add_argument("--top", required=True)
    ap.add_argument("-n", type=int, default=N_VECTORS, help=f"random vectors (default {N_VECTORS})")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--corner", default="tt", choices=sorted(clocked.STEP_S))
    ap.add_argument("--clock", help="the clock port (default: the port whose converters clock the flip-flops)")
    ap.add_argument("--reset", action="append", metavar="PORT[:0|1]",
                    help="the reset input (active high, :0 active low; 'none': no reset); default: found by name")
    ap.add_argument("--reset-p", type=float, default=vec.RESET_P,
                    help=f"probability a reset is asserted in a vector after the first (default {vec.RESET_P})")
    ap.add_argument("--vectors", type=Path, metavar="FILE", help="a vector file (stscl/synth/vectors.py)")
    a = ap.parse_args(argv)
    from stscl.tech import paths
    paths.pdk_root()  # the kit first, before any work or write (KitError: one line, exit 2)
    for p in a.rtl:
        if not p.is_file():
            print(f"error: {a.top}: {p}: no such RTL file", file=sys.stderr)
            return 2
    try:
        r = check(a.rtl, a.top, a.corner, a.n, a.seed, a.clock, reset=a.reset, reset_p=a.reset_p,
                  vector_file=a.vectors)
    except (FlowError, equiv.CheckError, vec.VectorError, spice.SpiceError) as e:
        msg = str(e)
        print(f"error: {msg if msg.startswith(a.top + ':') else a.top + ': ' + msg}", file=sys.stderr)
        return 2
    print(f"{r['verdict']} (details: {RUNS / a.top / 'rtlcheck' / 'report.txt'})")
    return r["exit"]


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
