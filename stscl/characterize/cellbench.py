"""One delay / current bench for our extracted cells and the kit's hd cells
(datasheet, issue 6).  Same supply, corner, load and arc for both families.

* ours: the Magic-extracted cell (``build/<cell>/<cell>_pex.spice``) biased by
  the ``scl_replica_bias`` CDL at IREF = 10 nA; driven by an extracted
  ``scl_buf`` fed from ideal differential steps (VDD / VDD - 0.2 V); load = one
  extracted ``scl_buf`` + C_LOAD on each output rail.  Delay: differential
  zero crossing of the DUT input to that of its output.  SFB cells (the drives x1,
  x2, x4 beside hd _1, _2, _4) are driven and loaded by extracted ``scl_buf_sfb_1``
  (SFB levels) and their loads are swept (``DRIVE_LOADS``).
* hd: the kit's netlist (``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice``,
  the subcircuit copied into the temporary deck only), driven by an hd buf_1
  fed from ideal 0 / VDD steps; load = one hd buf_1 + C_LOAD.  Delay: 50 % to
  50 %.
* arcs: buf A; and2 A (B = 1); mux2 A / A0 (S = 0); xor2 A (B = 0).
* static current: the DUT's own supply, mean over the two input states of the
  arc; energy: the DUT supply charge over one full input period x VDD.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from stscl.cells import celltable, logic
from stscl.cells import hd as hdref
from stscl.characterize import spice
from stscl.tech import paths
from stscl.tech.oppoint import IREF, TEMP, VDD, VSW

BUILD = paths.BUILD
C_LOAD = 10e-15
# every plain cell of the table with a nearest hd cell (the datasheet's rows)
PAIRS = tuple((n, c.hd) for n, c in celltable.CELLS.items()
              if c.hd and not c.sfb and c.load == "island" and not c.seq and c.inputs)  # latches/flip-flops: no bench yet
# the SFB drives (x1, x2, x4) beside the hd drives _1, _2, _4 (from the table's hd column)
DRIVE_PAIRS = tuple((n, c.hd) for n, c in celltable.CELLS.items() if c.hd and c.sfb)
DRIVE_LOADS = (10e-15, 30e-15, 100e-15)  # F, the datasheet's delay-vs-load points
HD = hdref.PREFIX
HD_PIN = {"mux2": {"A": "A0", "B": "A1"}}  # hd pin names where they differ from ours (by function)
hd_subckt, hd_area = hdref.subckt, hdref.area


def _arcs() -> dict:
    """Arc of each bench: input A driven, the other inputs in the first state that
    sensitises it (cells.logic); the hd cell gets the same arc under its pin names."""
    out = {}
    for ours, h in PAIRS + DRIVE_PAIRS:
        side = logic.sensitising(logic.ccell(ours), "A")[0]
        out[ours] = ("A", side)
        ren = HD_PIN.get(h.rsplit("_", 1)[0], {})
        out[h] = (ren.get("A", "A"), {ren.get(k, k): v for k, v in side.items()})
    return out


# arc: DUT input pin driven, other pins -> logic value; our pins are differential
ARCS = _arcs()


def ours_pex(cell: str) -> Path:
    p = BUILD / cell / f"{cell}_pex.spice"
    if not p.is_file():
        raise FileNotFoundError(f"{p} missing: run `make cells` first")
    return p


# arc: DUT input pin driven, other pins -> logic value; our pins are differential


def ours(cell: str, corner: str, vdd: float = VDD, half: float = 40e-6, c_load: float = C_LOAD,
         temp: float = TEMP, iref: float = IREF) -> dict:
    """Plain cells: driven by, and loading, an extracted scl_buf; SFB cells: scl_buf_sfb_1
    (SFB levels), their other inputs held by a third scl_buf_sfb_1 at its two levels.  At an
    IREF below 10 nA the period grows with the gates' time scale (10 nA / IREF)."""
    half *= max(1.0, IREF / iref)
    p = ours_pex(cell)
    sfb = celltable.CELLS[cell].sfb > 0
    drv = "scl_buf_sfb_1" if sfb else "scl_buf"
    buf = ours_pex(drv)
    body = f".include {p}\n" + (f".include {buf}\n" if cell != drv else "") + spice.include_cdl("scl_replica_bias")
    body += (f"Vdd vdd 0 DC {vdd}\nVdut vdut 0 DC {vdd}\nIref vdd iref DC {iref}\n"
             "Xbias iref vbn vbp 0 0 vdd scl_replica_bias\n")
    hi, lo = vdd, vdd - VSW
    body += (f"Vip ip 0 PULSE({lo} {hi} {half} 10n 10n {half} {2 * half})\n"
             f"Vin in 0 PULSE({hi} {lo} {half} 10n 10n {half} {2 * half})\n")
    sup = {"VGND": "0", "VNB": "0", "VBN": "vbn", "VBP": "vbp"}
    body += spice.instance("drv", drv, buf, {**sup, "VPWR": "vdd", "A_P": "ip", "A_N": "in",
                                             "X_P": "ap", "X_N": "an"})
    pin, others = ARCS[cell]
    conn = {**sup, "VPWR": "vdut", f"{pin}_P": "ap", f"{pin}_N": "an", "X_P": "xp", "X_N": "xn"}
    h1, h0 = ("shi", "slo") if sfb else ("vdd", "lo")
    for o, v in others.items():
        conn[f"{o}_P"], conn[f"{o}_N"] = (h1, h0) if v else (h0, h1)
    body += f"Vlo lo 0 DC {lo}\n"
    if sfb and others:
        body += spice.instance("lev", drv, buf, {**sup, "VPWR": "vdd", "A_P": "vdd", "A_N": "lo",
                                                 "X_P": "shi", "X_N": "slo"})
    body += spice.instance("dut", cell, p, conn)
    body += spice.instance("fan", drv, buf, {**sup, "VPWR": "vdd", "A_P": "xp", "A_N": "xn",
                                             "X_P": "fp", "X_N": "fn"})
    body += f"Clp xp 0 {c_load}\nCln xn 0 {c_load}\nBa da 0 V=v(ap)-v(an)\nBx dx 0 V=v(xp)-v(xn)\n"
    r = _measure(body, half, 2000, 500, "v(da) VAL=0", "v(dx) VAL=0", "v(xp)", True, f"{cell} bench", corner, temp)
    istat, td = -(r["i0"] + r["i1"]) / 2, (r["tr"] + r["tf"]) / 2
    return _result(cell, corner, vdd, r, pdp=vdd * istat * td)


def hd(cell: str, corner: str, vdd: float = VDD, half: float | None = None, c_load: float = C_LOAD,
       temp: float = TEMP) -> dict:
    half = half or 20e-9 * max(1.0, c_load / C_LOAD)  # a heavier load gets a longer input period
    sub = hd_subckt(cell) + (hd_subckt("buf_1") if cell != "buf_1" else "")
    body = sub + f"Vdd vdd 0 DC {vdd}\nVdut vdut 0 DC {vdd}\n"
    body += f"Vi i 0 PULSE(0 {vdd} {half} 20p 20p {half} {2 * half})\n"
    body += f"Xdrv i 0 0 vdd vdd a {HD}buf_1\n"
    pin, others = ARCS[cell]
    ports = spice.subckt_ports(_tmp_hd(cell), f"{HD}{cell}")
    conn = {"VGND": "0", "VNB": "0", "VPB": "vdut", "VPWR": "vdut", pin: "a", "X": "x"}
    for o, v in others.items():
        conn[o] = "vdd" if v else "0"
    body += f"Xdut {' '.join(conn[p] for p in ports)} {HD}{cell}\n"
    body += f"Xfan x 0 0 vdd vdd f {HD}buf_1\nCl x 0 {c_load}\n"
    h = vdd / 2
    r = _measure(body, half, 4000, 2000, f"v(a) VAL={h}", f"v(x) VAL={h}", "v(x)", False, f"hd {cell} bench", corner,
                 temp)
    return _result(cell, corner, vdd, r, pdp=-r["q"] * vdd / 2)


def _measure(body: str, half: float, step_div: int, tmax_div: int, vin: str, vout: str, node: str,
             delayed: bool, label: str, corner: str, temp: float = TEMP) -> dict:
    """One input period: rise and fall delay (vin -> vout crossings), static current in
    both states, the output's extremes and the supply charge over one period."""
    t1, t2 = half, 2 * half
    td = f" TD={t1 * 0.5:.4g}" if delayed else ""
    ctl = (f"tran {half / step_div:.4g} {3 * half:.4g} 0 {half / tmax_div:.4g}\n"
           f"meas tran tr TRIG {vin} RISE=1{td} TARG {vout} RISE=1{td}\n"
           f"meas tran tf TRIG {vin} FALL=1{td} TARG {vout} FALL=1{td}\n"
           f"meas tran i0 AVG i(Vdut) FROM={t1 * 0.8:.4g} TO={t1 * 0.98:.4g}\n"
           f"meas tran i1 AVG i(Vdut) FROM={t2 * 0.9:.4g} TO={t2 * 0.99:.4g}\n"
           f"meas tran ph MAX {node} FROM={t1 * 0.5:.4g} TO={3 * half * 0.99:.4g}\n"
           f"meas tran pl MIN {node} FROM={t1 * 0.5:.4g} TO={3 * half * 0.99:.4g}\n"
           f"meas tran q INTEG i(Vdut) FROM={t1 * 0.9:.4g} TO={t1 * 0.9 + 2 * half:.4g}\n")
    return spice.run(body, ctl, cell=label, corner=corner, want=("tr", "tf", "i0", "i1", "ph", "pl", "q"), temp=temp)


def _result(cell: str, corner: str, vdd: float, r: dict, pdp: float) -> dict:
    istat, td = -(r["i0"] + r["i1"]) / 2, (r["tr"] + r["tf"]) / 2
    return {"cell": cell, "corner": corner, "vdd": vdd, "td_s": td, "tr_s": r["tr"], "tf_s": r["tf"],
            "istat_a": istat, "swing_v": r["ph"] - r["pl"], "e_cycle_j": -r["q"] * vdd, "pdp_j": pdp}


_HD_TMP: dict[str, Path] = {}


def _tmp_hd(cell: str) -> Path:
    """The hd subckt in a temporary file (for the port-order reader)."""
    import tempfile
    if cell not in _HD_TMP:
        f = Path(tempfile.mkstemp(prefix=f"hd_{cell}_", suffix=".spice")[1])
        f.write_text(hd_subckt(cell))
        _HD_TMP[cell] = f
    return _HD_TMP[cell]


# ---------------------------------------------------------------------------
# latches and flip-flops: one clocked bench for both families (datasheet, issue 13)
#
# * the DUT's clock and data come through the same drivers as above (ours: extracted scl_buf
#   from ideal differential steps; hd: buf_1 from ideal 0 / VDD steps), its output drives the
#   same load (one buffer + C_LOAD per output rail); hd RESET_B is tied high (inactive).
# * clock-to-Q: the clock crossing at the DUT pin to Q's crossing, Q rising and falling (the
#   data a whole half period from the edge); the static current: the DUT supply in the
#   quiet half periods, mean over Q = 0 and Q = 1.
# * setup (data rising) and hold (data falling back after the edge), offsets between the
#   crossings at the DUT pins: a k-section search (K_SEQ points a round) with the criterion of
#   the Liberty's (stscl/characterize/seqsearch.py): the state is taken and the clock-to-Q
#   (latch setup: D-to-Q) delay stays within 10 % of its value far from the edge (a latch's
#   hold: Q keeps its value), to SEQ_RES of the clock-to-Q delay.
SEQ_PAIRS = tuple((n, c.hd) for n, c in celltable.CELLS.items() if c.seq and c.hd)
HD_SEQ_PIN = {"dlxtp_1": {"CLK": "GATE"}}
K_SEQ, SEQ_RES, SEQ_ROUNDS = 3, 0.02, 8
PUSH = 0.10


def _fam(cell: str) -> dict:
    """Time scale and netlist pieces of a family (ours: the cell table; hd: a kit cell)."""
    if cell in celltable.CELLS:
        c = celltable.cell(cell)
        return {"ours": True, "T": 10e-6, "edge": 10e-9, "seq": c.seq, "clock": "CLK", "data": "D",
                "q": c.output}
    pins = spice.subckt_ports(_tmp_hd(cell), f"{HD}{cell}")
    return {"ours": False, "T": 20e-9, "edge": 20e-12, "seq": "latch" if "GATE" in pins else "ff",
            "clock": HD_SEQ_PIN.get(cell, {}).get("CLK", "CLK"), "data": "D", "q": "Q", "pins": pins}


def _seq_deck(cell: str, corner: str, copies: list[dict], vdd: float) -> list[dict]:
    """Every copy (pin -> [(t, 0/1)] ideal steps into its drivers, first at t = 0) in one deck.
    Returns per copy the time, the DUT's clock, data and output (differences for ours) and its
    supply current."""
    f = _fam(cell)
    ours_ = f["ours"]
    hi, lo = (vdd, vdd - VSW) if ours_ else (vdd, 0.0)
    body = ""
    if ours_:
        p, buf = ours_pex(cell), ours_pex("scl_buf")
        body += f".include {p}\n.include {buf}\n" + spice.include_cdl("scl_replica_bias")
        body += f"Vdd vdd 0 DC {vdd}\nIref vdd iref DC {IREF}\nXbias iref vbn vbp 0 0 vdd scl_replica_bias\n"
        sup = {"VGND": "0", "VNB": "0", "VBN": "vbn", "VBP": "vbp"}
        idle = {}  # inputs the steps leave alone (scl_dffr's RESET) sit at their inactive level
        for pin in (x for x in celltable.CELLS[cell].inputs if all(x not in cp for cp in copies)):
            body += f"V{pin.lower()}p {pin.lower()}p 0 DC {lo}\nV{pin.lower()}n {pin.lower()}n 0 DC {hi}\n"
            idle.update({f"{pin}_P": f"{pin.lower()}p", f"{pin}_N": f"{pin.lower()}n"})
    else:
        body += hd_subckt(cell) + hd_subckt("buf_1") + f"Vdd vdd 0 DC {vdd}\n"
    total = max(t for cp in copies for ev in cp.values() for t, _ in ev) + 2 * f["T"]
    vecs = []
    for k, cp in enumerate(copies):
        body += f"Vdut{k} vdut{k} 0 DC {vdd}\n"
        conn, probes = {}, []
        for pin, ev in cp.items():
            pts = [(0.0, ev[0][1])]
            for t, v in ev[1:]:
                pts += [(t, pts[-1][1]), (t + f["edge"], v)]
            n = f"{pin.lower()}{k}"
            if ours_:
                for r, a, b in (("p", hi, lo), ("n", lo, hi)):
                    pw = " ".join(f"{t:.6e} {a if v else b}" for t, v in pts)
                    body += f"V{n}{r} {n}{r}i 0 PWL({pw})\n"
                body += spice.instance(f"d{n}", "scl_buf", buf, {**sup, "VPWR": "vdd", "A_P": f"{n}pi",
                                                                  "A_N": f"{n}ni", "X_P": f"{n}p", "X_N": f"{n}n"})
                conn.update({f"{pin}_P": f"{n}p", f"{pin}_N": f"{n}n"})
                probes.append(f"v({n}p)-v({n}n)")
            else:
                pw = " ".join(f"{t:.6e} {hi if v else lo}" for t, v in pts)
                body += f"V{n} {n}i 0 PWL({pw})\nXd{n} {n}i 0 0 vdd vdd {n} {HD}buf_1\n"
                conn[HD_SEQ_PIN.get(cell, {}).get(pin, pin)] = n
                probes.append(f"v({n})")
        q = f"q{k}"
        if ours_:
            conn.update({**sup, **idle, "VPWR": f"vdut{k}", f"{f['q']}_P": f"{q}p", f"{f['q']}_N": f"{q}n"})
            body += spice.instance(f"dut{k}", cell, p, conn)
            body += spice.instance(f"fan{k}", "scl_buf", buf, {**sup, "VPWR": "vdd", "A_P": f"{q}p", "A_N": f"{q}n",
                                                               "X_P": f"f{k}p", "X_N": f"f{k}n"})
            body += f"Cl{k}p {q}p 0 {C_LOAD}\nCl{k}n {q}n 0 {C_LOAD}\n"
            probes.append(f"v({q}p)-v({q}n)")
        else:
            conn.update({"VGND": "0", "VNB": "0", "VPB": f"vdut{k}", "VPWR": f"vdut{k}", "Q": q, "RESET_B": "vdd"})
            body += f"Xdut{k} {' '.join(conn[x] for x in f['pins'])} {HD}{cell}\n"
            body += f"Xfan{k} {q} 0 0 vdd vdd f{k} {HD}buf_1\nCl{k} {q} 0 {C_LOAD}\n"
            probes.append(f"v({q})")
        vecs.append(probes + [f"i(vdut{k})"])
    ctl = f"tran {f['T'] / 2000:.4g} {total:.6e} 0 {f['T'] / 500:.4g}\n"
    ctl += "".join(f"wrdata w{k}.txt " + " ".join(v) + "\n" for k, v in enumerate(vecs))
    # the hd latches and flip-flops use sky130_fd_pr__special_nfet_01v8 (the corner section's
    # specialized_cells.spice): the whole section, not the cut-down model file
    r = spice.run(body, ctl, cell=f"{cell} clocked bench", corner=corner,
                  files=tuple(f"w{k}.txt" for k in range(len(copies))), full_models=not ours_)
    out = []
    for k, cp in enumerate(copies):
        a = r.data[f"w{k}.txt"]
        d = {"t": a[:, 0], "i": -a[:, -1]}
        for j, pin in enumerate(list(cp) + ["Q"]):
            d[pin] = a[:, 1 + 2 * j] - (0.0 if ours_ else vdd / 2)  # a crossing is a zero
        out.append(d)
    return out


def _x(w: dict, key: str, t0: float, rising: bool) -> float | None:
    """The first zero crossing of w[key] after t0 in the given direction."""
    from stscl.characterize.arcs import _cross
    return _cross(w["t"], w[key], 0.0, t0, rising)


def _seq_copy(f: dict, kind: str, x: float) -> dict:
    """Steps of one copy: clock and data (``kind`` ref: Q rises at 3T and falls at 5T, the data a
    half period from each edge; setup: the data rises x before the (closing) edge at 3T; hold:
    it falls back x after it).  Latches open at 2T (transparent while the clock is high)."""
    T, ck, d = f["T"], f["clock"], f["data"]
    if f["seq"] == "ff":
        clk = [(0, 0), (T, 1), (2 * T, 0), (3 * T, 1), (4 * T, 0), (5 * T, 1), (6 * T, 0)]
    else:
        clk = [(0, 1), (T, 0), (2 * T, 1), (3 * T, 0), (4 * T, 1), (5 * T, 0)]
    if kind == "ref":
        dat = [(0, 0), (2.5 * T if f["seq"] == "ff" else 1.5 * T, 1), (4.5 * T if f["seq"] == "ff" else 3.5 * T, 0)]
    elif kind == "setup":
        dat = [(0, 0), (3 * T - x, 1)]
    else:
        dat = [(0, 0), (2.5 * T if f["seq"] == "ff" else 2.2 * T, 1), (3 * T + x, 0)]
    return {ck: clk, d: dat}


def seq_bench(cell: str, corner: str, vdd: float = VDD, res_frac: float = SEQ_RES) -> dict:
    """Clock-to-Q, static current, setup and hold of one latch / flip-flop (ours or hd); the
    setup and hold searches stop at ``res_frac`` of the clock-to-Q delay (the datasheet: SEQ_RES)."""
    f = _fam(cell)
    T, ck, d = f["T"], f["clock"], f["data"]
    latch = f["seq"] == "latch"
    w = _seq_deck(cell, corner, [_seq_copy(f, "ref", 0.0)], vdd)[0]
    t_up = _x(w, ck, (2 if latch else 3) * T - T / 4, True)
    t_dn = _x(w, ck, (4 if latch else 5) * T - T / 4, True)
    q_up, q_dn = _x(w, "Q", t_up, True), _x(w, "Q", t_dn, False)
    if None in (t_up, t_dn, q_up, q_dn):
        raise RuntimeError(f"{cell} @ {corner}: Q does not follow the clock in the clocked bench")
    c2q = ((q_up - t_up) + (q_dn - t_dn)) / 2
    # quiet half periods with Q high and with Q low (a flip-flop's Q is known after its first edge)
    hi_from, lo_from = (2.5, 0.5) if latch else (3.5, 5.5)
    m_hi = (w["t"] > hi_from * T) & (w["t"] < (hi_from + 0.45) * T)
    m_lo = (w["t"] > lo_from * T) & (w["t"] < (lo_from + 0.45) * T)
    istat = (float(np.mean(w["i"][m_hi])) + float(np.mean(w["i"][m_lo]))) / 2
    # the searches: setup on the (closing) clock edge at 3T, data rising; hold: data falling back
    t_edge = 3 * T
    res, ref = res_frac * c2q, {}
    out = {}
    for kind in ("setup", "hold"):
        far = c2q + T / 10
        lo, hi = -far, far
        pts = [lo + (hi - lo) * k / (K_SEQ + 1) for k in range(K_SEQ + 2)]
        for rnd in range(SEQ_ROUNDS):
            ws = _seq_deck(cell, corner, [_seq_copy(f, kind, x) for x in pts], vdd)
            verdicts = []
            for x, wk in zip(pts, ws):
                tc = _x(wk, ck, t_edge - T / 4, not latch)
                end = float(wk["Q"][np.searchsorted(wk["t"], t_edge + T * 0.9) - 1])
                ok = end > 0
                if kind == "setup":
                    td = _x(wk, d, t_edge - T, True)
                    tq = _x(wk, "Q", min(tc, td) - T / 100, True)
                    delay = None if tq is None else tq - (td if latch else tc)
                    off = tc - td
                else:
                    td = _x(wk, d, t_edge - T / 4, False)
                    if td is None:  # the data falls back earlier than T/4 before the edge
                        td = _x(wk, d, (2.5 if not latch else 2.2) * T, False)
                    tq = _x(wk, "Q", tc - T / 4, not latch) if not latch else None
                    delay = None if tq is None else tq - tc
                    if latch:  # Q keeps its value: no falling crossing after the closing edge
                        tf = _x(wk, "Q", tc, False)
                        ok = ok and (tf is None or tf > t_edge + 0.9 * T)
                    off = td - tc
                verdicts.append((x, off, ok, delay))
            if rnd == 0:
                x_far, off_far, ok_far, d_far = verdicts[-1]
                if not ok_far:
                    raise RuntimeError(f"{cell} @ {corner}: {kind} far point fails in the clocked bench")
                ref[kind] = d_far
            passing = [v for v in verdicts if v[2] and (v[3] is None or ref[kind] is None
                                                         or v[3] <= (1 + PUSH) * ref[kind])]
            if passing:
                first = min(passing, key=lambda v: v[0])
                hi, out[kind] = first[0], first[1]
            below = [v[0] for v in verdicts if v[0] < hi and v not in passing]
            if rnd == 0 and not below:
                raise RuntimeError(f"{cell} @ {corner}: {kind} passes at {lo:.3g} s, on the wrong side of the edge")
            lo = max(below + [lo])
            if hi - lo <= res:
                break
            pts = [lo + (hi - lo) * k / (K_SEQ + 1) for k in range(1, K_SEQ + 1)]
    return {"cell": cell, "corner": corner, "vdd": vdd, "c2q_s": c2q, "c2q_rise_s": q_up - t_up,
            "c2q_fall_s": q_dn - t_dn, "istat_a": istat, "setup_s": out["setup"], "hold_s": out["hold"]}
