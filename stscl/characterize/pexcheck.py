"""Post-extraction checks: ngspice on build/<cell>/<cell>_pex.spice (R and C)
at tt and ss, biased by scl_replica_bias fed by an ideal IREF, at the operating point of
stscl.tech.oppoint (1.0 V, 10 nA, 25 C; each check takes vdd, iref and temp).

* logic cells: every input combination against the Verilog model
  (views/verilog/<cell>.v simulated with Icarus Verilog, not a hard-coded
  table), and |X_P - X_N| >= 200 mV on every state.  Inputs come from
  extracted drivers of the same family (scl_buf for plain cells,
  scl_buf_sfb_1 for SFB cells) fed with ideal VDD / VDD - VSW; each output
  drives one gate of its own kind.
* latches and flip-flops: SEQ_STEPS input vectors clocked in (a transient, inputs from
  extracted scl_buf drivers) against the Verilog model simulated on the same vectors,
  and |Q_P - Q_N| >= 200 mV at the end of every step.
* cmos2scl, scl2cmos: DC levels and a transient edge each way;
  scl_replica_bias: DC point and start-up transient.

Every deck runs with ngspice's KLU solver: on the extracted netlists it gives the figures of
the default solver to the six digits printed and takes ~40 % less time (compared on eight logic
checks at tt and ss and both converter checks at tt, 18 Dec).

The bias cell is the extracted one when ``build/scl_replica_bias/`` exists,
else its hand CDL; every result records which (``bias``), and the tests
fail while it is the CDL.

    python -m stscl.characterize.pexcheck        # prints a table of every cell and corner
"""
from __future__ import annotations

import itertools
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import numpy as np

from stscl.cells import celltable
from stscl.cells.logic import ccell
from stscl.characterize.netlists import CharError, Netlists, conn_of, supply
from stscl.characterize import spice
from stscl.characterize.design import diff_state
from stscl.views import verilog
from stscl.tech.oppoint import CORNERS, IREF, TEMP, VDD, VSW

LOGIC = tuple(n for n, c in celltable.CELLS.items() if not c.seq)
SEQ = tuple(n for n, c in celltable.CELLS.items() if c.seq)


# --------------------------------------------------------------------------
# the Verilog model's truth table (Icarus Verilog)
# --------------------------------------------------------------------------
@lru_cache(maxsize=None)
def verilog_truth(name: str, vfile: str | None = None) -> dict:
    """{input bits (tuple, celltable input order): (X_P, X_N)} from simulating
    the cell's Verilog model."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog not on PATH")
    vfile = Path(vfile) if vfile else verilog.VDIR / f"{name}.v"
    ins, outs, bias, _ = verilog.ports(name)
    base = [p[:-2] for p in ins if p.endswith("_P")] or ins
    diff = any(p.endswith("_P") for p in ins)
    n = len(base)
    conns = []
    for k, b in enumerate(base):
        if diff:
            conns += [f".{b}_P(v[{k}])", f".{b}_N(~v[{k}])"]
        else:
            conns.append(f".{b}(v[{k}])")
    conns += [f".{p}(1'b1)" for p in bias] + [f".{o}({o.lower()})" for o in outs]
    tb = (f"`timescale 1ns / 1ps\nmodule tb;\n  reg [{max(n - 1, 0)}:0] v;\n"
          + "".join(f"  wire {o.lower()};\n" for o in outs)
          + f"  {name} dut ({', '.join(conns)});\n  integer i;\n  initial begin\n"
          f"    for (i = 0; i < {2 ** n}; i = i + 1) begin\n      v = i;\n      #100000;\n"
          f"      $display(\"ROW %b {' '.join('%b' for _ in outs)}\", v, {', '.join(o.lower() for o in outs)});\n"
          "    end\n    $finish;\n  end\nendmodule\n")
    with tempfile.TemporaryDirectory(prefix="stscl_iv_") as td:
        (Path(td) / "tb.v").write_text(tb)
        p = subprocess.run(["iverilog", "-Ttyp", "-o", "tb.vvp", "tb.v", str(vfile)], cwd=td, capture_output=True, text=True)
        if p.returncode or p.stderr.strip():
            raise RuntimeError(f"iverilog on {vfile}: {p.stdout}{p.stderr}")
        p = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=td, capture_output=True, text=True)
    rows = {}
    for m in re.finditer(r"^ROW (\d+) (.*)$", p.stdout, re.M):
        bits = tuple(int(c) for c in reversed(m.group(1)))[:n]  # v[0] is the first input (none: a tie cell)
        rows[bits] = tuple(m.group(2).split())
    if len(rows) != 2 ** n:
        raise RuntimeError(f"{name}: Verilog model gave {len(rows)} rows:\n{p.stdout}{p.stderr}")
    return rows


# --------------------------------------------------------------------------
# logic cells
# --------------------------------------------------------------------------
def logic_check(name: str, corner: str, vdd: float = VDD, iref: float = IREF, temp: float = TEMP) -> dict:
    c = celltable.cell(name)
    sfb = c.sfb > 0
    drv = "scl_buf_sfb_1" if sfb else "scl_buf"
    vih, vil = vdd, vdd - VSW
    nl = Netlists(sorted({name, drv}), iref=iref)
    try:
        body = nl.includes(name, drv) + supply("vdd", "vdut", vdd=vdd) + nl.bias("")
        dc = ccell(drv)
        ins = {}
        for i in c.inputs:
            li = i.lower()
            body += f"V{i}p {li}p_in 0 DC {vil}\nV{i}n {li}n_in 0 DC {vih}\n"
            body += nl.inst(f"drv{i}", drv, conn_of(dc, "", "vdd", {"A_P": f"{li}p_in", "A_N": f"{li}n_in"},
                                                             {"X_P": f"{li}p", "X_N": f"{li}n"}, ""))
            ins.update({f"{i}_P": f"{li}p", f"{i}_N": f"{li}n"})
        body += nl.inst("dut", name, conn_of(ccell(name), "", "vdut", ins,
                                                     {"X_P": "xp", "X_N": "xn"}, ""))
        body += nl.inst("fan", drv, conn_of(dc, "", "vdd", {"A_P": "xp", "A_N": "xn"},
                                                    {"X_P": "fp", "X_N": "fn"}, ""))
        states = list(itertools.product((0, 1), repeat=len(c.inputs)))
        probes = {"d": "v(xp)-v(xn)", "i": "i(vdut)",
                  **{f"in{i.lower()}": f"v({i.lower()}p)-v({i.lower()}n)" for i in c.inputs}}
        ctl = spice.op_states([diff_state(dict(zip(c.inputs, b)), vih, vil) for b in states], probes)
        want = tuple(f"{p}{k}" for k in range(len(states)) for p in "di")
        r = spice.run(body, ctl, cell=f"{name}(pex)", corner=corner, want=want, temp=temp, klu=True)
    finally:
        nl.cleanup()
    model = verilog_truth(name)
    rows = []
    for k, bits in enumerate(states):
        xp, xn = model[bits]
        d = r[f"d{k}"]
        rows.append({"in": dict(zip(c.inputs, bits)), "model_xp": xp, "model_xn": xn, "vdiff": d,
                     "in_diff": {i: r[f"in{i.lower()}{k}"] for i in c.inputs}, "idd": -r[f"i{k}"],
                     "match": (xp, xn) == (("1", "0") if d > 0 else ("0", "1")), "swing_ok": abs(d) >= VSW})
    return {"cell": name, "corner": corner, "bias": nl.bias_kind, "rows": rows,
            "min_swing": min(abs(x["vdiff"]) for x in rows), "idd": max(x["idd"] for x in rows),
            "match": all(x["match"] for x in rows), "swing_ok": all(x["swing_ok"] for x in rows)}


# --------------------------------------------------------------------------
# latches and flip-flops: a clocked sequence against the Verilog model
# --------------------------------------------------------------------------
SEQ_STEPS = 24  # input vectors clocked in
SEQ_STEP_S = {"tt": 10e-6, "ss": 20e-6}  # each vector held this long (Q sampled at its end)


def seq_vectors(c: celltable.Cell, n: int = SEQ_STEPS) -> list[dict]:
    """A seeded sequence: each step moves the clock or the data inputs, never both (no
    race); it starts with the clock low and then high, so the state is known after step 1."""
    import random
    rnd = random.Random(c.name)
    data = [i for i in c.inputs if i != c.clock]
    cur = {i: 0 for i in c.inputs}
    out = [dict(cur), {**cur, c.clock: 1}]
    cur = dict(out[-1])
    while len(out) < n:
        if rnd.random() < 0.5:
            cur = {**cur, c.clock: 1 - cur[c.clock]}
        else:  # one data input flips
            i = rnd.choice(data)
            cur = {**cur, i: 1 - cur[i]}
        out.append(dict(cur))
    return out


def verilog_sequence(name: str, vectors: list[dict], step_ns: float, vfile: str | None = None) -> list[str]:
    """Q_P of the cell's Verilog model at the end of each step (iverilog with its specify delays)."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog not on PATH")
    c = celltable.cell(name)
    vfile = Path(vfile) if vfile else verilog.VDIR / f"{name}.v"
    regs = "".join(f"  reg {i.lower()};\n" for i in c.inputs)
    conns = [f".{i}_P({i.lower()}), .{i}_N(~{i.lower()})" for i in c.inputs] + [".VBN(1'b1), .VBP(1'b1)",
                                                                                  ".Q_P(qp), .Q_N(qn)"]
    steps = "".join("    " + " ".join(f"{i.lower()} = {v[i]};" for i in c.inputs)
                    + f" #{step_ns:.0f}; $display(\"ROW %b\", qp);\n" for v in vectors)
    tb = (f"`timescale 1ns / 1ps\nmodule tb;\n{regs}  wire qp, qn;\n  {name} dut ({', '.join(conns)});\n"
          f"  initial begin\n{steps}    $finish;\n  end\nendmodule\n")
    with tempfile.TemporaryDirectory(prefix="stscl_iv_") as td:
        (Path(td) / "tb.v").write_text(tb)
        p = subprocess.run(["iverilog", "-Ttyp", "-gspecify", "-o", "tb.vvp", "tb.v", str(vfile)], cwd=td,
                           capture_output=True, text=True)
        if p.returncode or p.stderr.strip():
            raise RuntimeError(f"iverilog on {vfile}: {p.stdout}{p.stderr}")
        p = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=td, capture_output=True, text=True)
    rows = re.findall(r"^ROW (\S+)$", p.stdout, re.M)
    if len(rows) != len(vectors):
        raise RuntimeError(f"{name}: Verilog model gave {len(rows)} rows:\n{p.stdout}{p.stderr}")
    return rows


def seq_check(name: str, corner: str, vdd: float = VDD, iref: float = IREF, temp: float = TEMP) -> dict:
    """Clock SEQ_STEPS vectors into the extracted cell (inputs from extracted scl_buf drivers,
    Q driving one scl_buf) and compare Q at the end of every step with the Verilog model;
    |Q_P - Q_N| >= 200 mV at every sample."""
    c = celltable.cell(name)
    vih, vil = vdd, vdd - VSW
    vecs = seq_vectors(c)
    step = SEQ_STEP_S.get(corner, max(SEQ_STEP_S.values()))
    nl = Netlists(sorted({name, "scl_buf"}), iref=iref)
    try:
        body = nl.includes(name, "scl_buf") + supply("vdd", "vdut", vdd=vdd) + nl.bias("")
        dc = ccell("scl_buf")
        ins = {}
        tr = 300e-9 / 0.6
        for i in c.inputs:
            li = i.lower()
            pts = [(0.0, vecs[0][i])] + [(k * step, v[i]) for k, v in enumerate(vecs) if k]
            wp, wn, prev = [], [], vecs[0][i]
            for t, b in pts:
                wp += [f"{t:.6e} {vih if prev else vil}", f"{t + tr:.6e} {vih if b else vil}"]
                wn += [f"{t:.6e} {vil if prev else vih}", f"{t + tr:.6e} {vil if b else vih}"]
                prev = b
            body += f"V{i}p {li}p_in 0 PWL({' '.join(wp)})\nV{i}n {li}n_in 0 PWL({' '.join(wn)})\n"
            body += nl.inst(f"drv{i}", "scl_buf", conn_of(dc, "", "vdd", {"A_P": f"{li}p_in", "A_N": f"{li}n_in"},
                                                         {"X_P": f"{li}p", "X_N": f"{li}n"}, ""))
            ins.update({f"{i}_P": f"{li}p", f"{i}_N": f"{li}n"})
        body += nl.inst("dut", name, conn_of(ccell(name), "", "vdut", ins, {"Q_P": "qp", "Q_N": "qn"}, ""))
        body += nl.inst("fan", "scl_buf", conn_of(dc, "", "vdd", {"A_P": "qp", "A_N": "qn"},
                                                  {"X_P": "fp", "X_N": "fn"}, "")) + "Bdq dq 0 V=v(qp)-v(qn)\n"
        tstop = len(vecs) * step
        ctl = f"tran 10n {tstop:.6e} 0 {tr / 4:.6e}\n"
        for k in range(len(vecs)):
            t = (k + 1) * step - 0.05 * step
            ctl += f"meas tran q{k} FIND v(dq) AT={t:.6e}\nmeas tran i{k} FIND i(vdut) AT={t:.6e}\n"
        r = spice.run(body, ctl, cell=f"{name}(pex seq)", corner=corner, klu=True, temp=temp,
                      want=tuple(f"{p}{k}" for k in range(len(vecs)) for p in "qi"))
    finally:
        nl.cleanup()
    model = verilog_sequence(name, vecs, step * 1e9)
    rows = []
    for k, v in enumerate(vecs):
        d, m = r[f"q{k}"], model[k]
        rows.append({"in": v, "model_q": m, "vdiff": d, "idd": -r[f"i{k}"], "known": m in ("0", "1"),
                     "match": m not in ("0", "1") or (m == "1") == (d > 0), "swing_ok": abs(d) >= VSW})
    known = [x for x in rows if x["known"]]
    return {"cell": name, "corner": corner, "bias": nl.bias_kind, "rows": rows, "steps": len(known),
            "min_swing": min(abs(x["vdiff"]) for x in rows), "idd": max(x["idd"] for x in rows),
            "match": all(x["match"] for x in rows) and len(known) >= len(rows) - 1,
            "swing_ok": all(x["swing_ok"] for x in rows)}


# --------------------------------------------------------------------------
# converters and the bias cell
# --------------------------------------------------------------------------
def cmos2scl_check(corner: str, vdd: float = VDD, iref: float = IREF, temp: float = TEMP) -> dict:
    nl = Netlists(["cmos2scl", "scl_buf"], iref=iref)
    try:
        conn = conn_of(ccell("cmos2scl"), "", "vdut", {"A": "a"}, {"X_P": "xp", "X_N": "xn"}, "")
        fan = conn_of(ccell("scl_buf"), "", "vdd", {"A_P": "xp", "A_N": "xn"},
                              {"X_P": "fp", "X_N": "fn"}, "")
        base = (nl.includes("cmos2scl", "scl_buf") + supply("vdd", "vdut", vdd=vdd) + nl.bias("")
                + nl.inst("dut", "cmos2scl", conn) + nl.inst("fan", "scl_buf", fan))
        ctl = spice.op_states([{"Va": 0.0}, {"Va": vdd}], {"d": "v(xp)-v(xn)", "i": "i(vdut)"})
        r = spice.run(base + "Va a 0 DC 0\n", ctl, cell="cmos2scl(pex)", corner=corner,
                      want=("d0", "d1", "i0", "i1"), temp=temp, klu=True)
        tb = base + f"Va a 0 PULSE(0 {vdd} 20u 10n 10n 40u 80u)\nBdx dx 0 V=v(xp)-v(xn)\n"
        t = spice.edges(tb, "100u", f"v(a) VAL={vdd / 2}", "v(dx) VAL=0", "cmos2scl(pex tran)", corner, temp,
                        at=(("dhi", "55u"), ("dlo", "95u")), klu=True)
    finally:
        nl.cleanup()
    return {"cell": "cmos2scl", "corner": corner, "bias": nl.bias_kind, "d_low": r["d0"], "d_high": r["d1"],
            "idd": max(-r["i0"], -r["i1"]), "tpd_r": t["tr"], "tpd_f": t["tf"], "tran_hi": t["dhi"],
            "tran_lo": t["dlo"],
            "ok": r["d0"] <= -VSW and r["d1"] >= VSW and t["dhi"] >= VSW and t["dlo"] <= -VSW}


def scl2cmos_check(corner: str, vdd: float = VDD, iref: float = IREF, temp: float = TEMP) -> dict:
    vih, vil = vdd, vdd - VSW
    nl = Netlists(["scl2cmos", "scl_buf"], iref=iref)
    try:
        drv = conn_of(ccell("scl_buf"), "", "vdd", {"A_P": "ap", "A_N": "an"},
                              {"X_P": "bp", "X_N": "bn"}, "")
        conn = conn_of(ccell("scl2cmos"), "", "vdut", {"A_P": "bp", "A_N": "bn"}, {"X": "x"}, "")
        base = (nl.includes("scl2cmos", "scl_buf") + supply("vdd", "vdut", vdd=vdd) + nl.bias("")
                + nl.inst("drv", "scl_buf", drv) + nl.inst("dut", "scl2cmos", conn) + "Cl x 0 5f\n")
        ctl = spice.op_states([{"Vp": vil, "Vn": vih}, {"Vp": vih, "Vn": vil}], {"x": "v(x)", "i": "i(vdut)"})
        r = spice.run(base + f"Vp ap 0 DC {vil}\nVn an 0 DC {vih}\n", ctl, cell="scl2cmos(pex)", corner=corner,
                      want=("x0", "x1", "i0", "i1"), temp=temp, klu=True)
        tb = base + (f"Vp ap 0 PULSE({vil} {vih} 50u 10n 10n 100u 200u)\n"
                     f"Vn an 0 PULSE({vih} {vil} 50u 10n 10n 100u 200u)\nBdb db 0 V=v(bp)-v(bn)\n")
        t = spice.edges(tb, "200u", "v(db) VAL=0", f"v(x) VAL={vdd / 2}", "scl2cmos(pex tran)", corner, temp,
                        at=(("xhi", "145u"), ("xlo", "195u")), klu=True)
    finally:
        nl.cleanup()
    return {"cell": "scl2cmos", "corner": corner, "bias": nl.bias_kind, "x_low": r["x0"], "x_high": r["x1"],
            "idd": max(-r["i0"], -r["i1"]), "tpd_r": t["tr"], "tpd_f": t["tf"],
            "ok": r["x0"] < 0.1 * vdd and r["x1"] > 0.9 * vdd and t["xhi"] > 0.9 * vdd and t["xlo"] < 0.1 * vdd}


def bias_check(corner: str, vdd: float = VDD, iref: float = IREF, temp: float = TEMP) -> dict:
    """DC point of the extracted bias cell and its start-up (VDD ramps in 10 us)
    while biasing one extracted scl_buf, whose swing must reach 200 mV."""
    vih, vil = vdd, vdd - VSW
    nl = Netlists(["scl_buf"], allow_cdl_bias=False, iref=iref)
    try:
        buf = conn_of(ccell("scl_buf"), "", "vdd", {"A_P": "ap", "A_N": "an"},
                              {"X_P": "xp", "X_N": "xn"}, "")
        dc = nl.includes("scl_buf") + supply("vdd", vdd=vdd) + nl.bias("") + nl.inst("b", "scl_buf", buf)
        dc += f"Vap ap 0 DC {vih}\nVan an 0 DC {vil}\n"
        r = spice.run(dc, "op\necho RES vbn $&v(vbn)\necho RES vbp $&v(vbp)\necho RES idd $&i(vdd)\n"
                      "let dd=v(xp)-v(xn)\necho RES dd $&dd\n", cell="scl_replica_bias(pex)", corner=corner,
                      want=("vbn", "vbp", "idd", "dd"), temp=temp, klu=True)
        tr = dc.replace(supply("vdd", vdd=vdd), f"Vdd vdd 0 PWL(0 0 10u {vdd})\n")
        t = spice.run(tr, "tran 0.1u 100u\nwrdata w.txt v(xp)-v(xn)\n", cell="scl_replica_bias(pex tran)",
                      corner=corner, files=("w.txt",), temp=temp, klu=True)
    finally:
        nl.cleanup()
    a = t.data["w.txt"]
    tt, d = a[:, 0], a[:, 1]
    final = float(d[tt > 90e-6].mean())
    bad = np.nonzero(np.abs(d - final) > 5e-3)[0]
    return {"cell": "scl_replica_bias", "corner": corner, "bias": "extracted", "vbn": r["vbn"], "vbp": r["vbp"],
            "idd_with_buf": -r["idd"], "buf_swing": r["dd"], "tran_swing": final,
            "t_settle": float(tt[bad[-1] + 1]) if len(bad) and bad[-1] + 1 < len(tt) else 0.0,
            "ok": r["dd"] >= VSW and final >= VSW}


def run_all(workers: int = 2, cells=None) -> dict:
    jobs = {}
    for corner in CORNERS:
        for n in cells or LOGIC + SEQ:
            jobs[(n, corner)] = (seq_check if n in SEQ else logic_check, n, corner)
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {k: ex.submit(f, *a) for k, (f, *a) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def main(argv: list[str]) -> int:
    res = run_all()
    print("| cell | corner | bias | min swing (mV) | I (nA) | model match |")
    print("|---|---|---|---|---|---|")
    for (n, corner), r in res.items():
        print(f"| {n} | {corner} | {r['bias']} | {r['min_swing'] * 1e3:.1f} | {r['idd'] * 1e9:.2f} | "
              f"{'yes' if r['match'] else 'NO'} |")
    for f in (cmos2scl_check, scl2cmos_check, bias_check):
        for corner in CORNERS:
            try:
                print(f(corner))
            except CharError as e:
                print(f"{f.__name__} {corner}: {e}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
