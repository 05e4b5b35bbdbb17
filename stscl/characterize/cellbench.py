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

from stscl.cells import celltable, logic
from stscl.cells import hd as hdref
from stscl.characterize import spice
from stscl.tech import paths
from stscl.tech.oppoint import IREF, VDD, VSW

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


def ours(cell: str, corner: str, vdd: float = VDD, half: float = 40e-6, c_load: float = C_LOAD) -> dict:
    """Plain cells: driven by, and loading, an extracted scl_buf; SFB cells: scl_buf_sfb_1
    (SFB levels), their other inputs held by a third scl_buf_sfb_1 at its two levels."""
    p = ours_pex(cell)
    sfb = celltable.CELLS[cell].sfb > 0
    drv = "scl_buf_sfb_1" if sfb else "scl_buf"
    buf = ours_pex(drv)
    body = f".include {p}\n" + (f".include {buf}\n" if cell != drv else "") + spice.include_cdl("scl_replica_bias")
    body += (f"Vdd vdd 0 DC {vdd}\nVdut vdut 0 DC {vdd}\nIref vdd iref DC {IREF}\n"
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
    r = _measure(body, half, 2000, 500, "v(da) VAL=0", "v(dx) VAL=0", "v(xp)", True, f"{cell} bench", corner)
    istat, td = -(r["i0"] + r["i1"]) / 2, (r["tr"] + r["tf"]) / 2
    return _result(cell, corner, vdd, r, pdp=vdd * istat * td)


def hd(cell: str, corner: str, vdd: float = VDD, half: float | None = None, c_load: float = C_LOAD) -> dict:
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
    r = _measure(body, half, 4000, 2000, f"v(a) VAL={h}", f"v(x) VAL={h}", "v(x)", False, f"hd {cell} bench", corner)
    return _result(cell, corner, vdd, r, pdp=-r["q"] * vdd / 2)


def _measure(body: str, half: float, step_div: int, tmax_div: int, vin: str, vout: str, node: str,
             delayed: bool, label: str, corner: str) -> dict:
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
    return spice.run(body, ctl, cell=label, corner=corner, want=("tr", "tf", "i0", "i1", "ph", "pl", "q"))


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
