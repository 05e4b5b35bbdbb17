"""What one antenna diode costs an STSCL net: the kit's ``sky130_fd_sc_hd__diode_2`` in ngspice.

    python -m stscl.characterize.diode          # prints the tables, writes reports/antenna_diode.md

When a routed block has an antenna violation, OpenROAD puts the kit's ``sky130_fd_sc_hd__diode_2``
on the net.  Its netlist in the kit (``libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``) is one
device, ``XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11``: an n+ / p-well
junction, anode VNB (p-substrate, at VGND = 0 in our blocks), cathode DIODE (the net).  On one of
our differential rails (0.77 .. 1.0 V plain cells, 0.30 .. 0.56 V source-follower cells) it is
reverse biased: it draws a leakage current from the rail and adds its junction capacitance.

The bench holds DIODE at a DC voltage V (VNB, VGND at 0; VPB, VPWR, unused inside the cell, at
1.8 V) and measures

* the reverse leakage ``-i(Vd)`` (the current the rail supplies) at :data:`LEAK_VOLTS`, corners
  :data:`LEAK_CORNERS`, temperatures :data:`LEAK_TEMPS`: operating points with ``gmin`` set to
  :data:`GMIN_OFF` (the runner's 1e-15 S sits across every junction and would add V x 1 fA,
  as much as the junction's own current at 27 C and 1e4 x it at -40 C), printed to 12 digits;
* the small-signal capacitance ``C = -Im(i(Vd)) / (2 pi f)`` (an AC analysis, 1 V AC on Vd) at
  :data:`F_AC` around each DC point of :data:`cap_grid` (tt, 27 C).  AC, not a transient charge
  step: AC gives dQ/dV of the model at the bias point itself, with no step size or time-step
  error; the junction's conductance (< 1e-19 S) is 1e-10 of its susceptance at 1 MHz.  The charge a
  rail moves between two levels is the integral of C(V) over the grid (trapezoids): its mean
  C over 0 .. 1.8 V is what a 0 -> 1.8 V input edge would see.

Units of the kit's line.  The kit's model (``libs.tech/combined/continuous/models_diodes.spice``,
``.subckt sky130_fd_pr__diode_pw2nd_05v5``, ``.model ndiode d level = 3``) takes area in um^2 and
perimeter in um after the kit's ``.option scale=1.0u`` (``continuous/models_global.spice``): its
``cj = {sw_nsd_pw_cj*1e-12}`` is F/m^2 x 1e-12 = F/um^2 (``sw_nsd_pw_cj`` = 0.00135 F/m^2 at tt), its
``cjsw`` 3.6e-17 F/um, its ``js`` / ``jsw`` 2.75e-15 A/um^2 and 6e-16 A/um; its default ``area = 1e12``
(and ``area=1e12 perim=1e6`` of the subcircuit in
``libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice``) is 1 um^2 / 1 um once scaled by
scale^2 / scale.  So the kit's ``area=4.347e+11 perim=2.64e+06`` mean 0.4347 um^2 and 2.64 um.  The
ngspice on this machine does not apply ``scale`` to a level-3 diode's ``area`` / ``pj`` when they
are given as numbers (it does when ``w`` / ``l`` are given): the kit's line as written simulates a
junction of 1e12 times the area and 1e6 times the perimeter (:func:`verbatim`: ~0.86 mA reverse
current and ~400 uF at 1 V).  The bench therefore runs the kit's subcircuit text with those two
numbers converted (area x scale^2, perim x scale, :func:`cell_text`); :func:`verbatim` keeps the
kit's text as it is, for the report.

Models: the runner's cut-down corner file (:func:`stscl.characterize.spice.model_file`: the
section's parameters, ``models_global.spice`` with the scale option, the FETs) plus the kit's own
text of ``.subckt sky130_fd_pr__diode_pw2nd_05v5`` read at run time; :func:`full_models_check` runs
one point on the whole ``.lib`` section instead.  The diode's ``js`` / ``jsw`` have no corner term in
the kit (only ``cj``, through ``sw_nsd_pw_cj``, and ``bv`` move with the corner), so the leakage is
the same at tt, ss and ff.

One ngspice process at a time (``spice.run``: one thread each); no random numbers.
"""
from __future__ import annotations

import argparse
import datetime
import re
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stscl.characterize import libparse, spice
from stscl.tech import paths
from stscl.tech.oppoint import GRID_TEMP_NOM, GRID_TEMPS, ISS

KIT = "sky130A"  # the kit the runner's models come from (stscl.tech.paths.models_lib)
CELL = "sky130_fd_sc_hd__diode_2"
DEVICE = "sky130_fd_pr__diode_pw2nd_05v5"
LEAK_VOLTS = (0.30, 0.56, 0.77, 1.00, 1.80)  # V on DIODE: SF rails 0.30 / 0.56, plain rails 0.77 / 1.00, hd 1.80
LEAK_CORNERS = ("tt", "ss", "ff")
LEAK_TEMPS = GRID_TEMPS  # -40, 27, 125 C
CAP_VOLTS = (0.30, 0.77, 1.00, 1.80)  # V, the capacitance points of the report
CAP_CORNER, CAP_TEMP = "tt", GRID_TEMP_NOM
F_AC = 1e6  # Hz
GRID_STEP = 0.05  # V, the C(V) grid for the charge integrals (plus LEAK_VOLTS)
V_TOP = 1.80  # V, the kit Liberty's supply (tt_025C_1v80)
GMIN_OFF = 1e-30  # S, gmin of the leakage operating points
VPWR_HD = 1.80  # V on the cell's unused VPB / VPWR pins
RAIL_PLAIN = (0.77, 1.00)  # V, the two levels of a plain cell's output rail
RAIL_SF = (0.30, 0.56)  # V, those of a source-follower cell's
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
OUR_LIB = paths.LIB_DIR / "stscl__tt_025C_1v00.lib"
REF_PIN = ("scl_buf", "A_P")  # the gate input the report compares with
REF_OUT = "X_P"  # and the output whose delay it reads (arc from REF_PIN)
REPORT = paths.REPORTS / "antenna_diode.md"
COMMAND = "python -m stscl.characterize.diode"


@dataclass(frozen=True)
class Kit:
    name: str
    models: Path  # libs.tech/combined/continuous/models_diodes.spice: the junction model
    globals_: Path  # libs.tech/combined/continuous/models_global.spice: .option scale
    hd_spice: Path  # libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice: the cell
    liberty: Path  # libs.ref/sky130_fd_sc_hd/lib/<LIBERTY>: the cell's pin capacitance


def kit_files(kit: str = KIT) -> Kit:
    """The kit's files the bench reads.  A missing one is one :class:`paths.KitError` naming it
    (the model file first); a kit other than the runner's is a ValueError (the runner's corner
    parameters are :data:`KIT`'s)."""
    root = paths.pdk_root() / kit
    k = Kit(kit, root / "libs.tech/combined/continuous/models_diodes.spice",
            root / "libs.tech/combined/continuous/models_global.spice",
            root / f"libs.ref/{paths.HD}/spice/{paths.HD}.spice",
            root / f"libs.ref/{paths.HD}/lib/{LIBERTY}")
    for what, p in (("diode model", k.models), ("model scale", k.globals_), ("hd netlist", k.hd_spice),
                    ("hd Liberty", k.liberty)):
        if not p.is_file():
            raise paths.KitError(f"kit '{kit}': {what} file {p} missing (PDK_ROOT={paths.pdk_root()})")
    if paths.models_lib().parents[2] != root:
        raise ValueError(f"kit '{kit}': the ngspice runner uses the models of {paths.models_lib().parents[2]}")
    return k


def kit_scale(k: Kit) -> float:
    """The kit's ``.option scale`` (m per unit of a length parameter)."""
    m = re.search(r"^\.options?\s+scale\s*=\s*([0-9.eE+-]+)(u?)\s*$", k.globals_.read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"{k.globals_}: no '.option scale=' line")
    return float(m.group(1)) * (1e-6 if m.group(2).lower() == "u" else 1.0)


def device_text(k: Kit) -> str:
    """The kit's ``.subckt sky130_fd_pr__diode_pw2nd_05v5`` (its ``.model ndiode`` inside)."""
    m = re.search(rf"^\.subckt\s+{DEVICE}\s.*?^\.ends\s+{DEVICE}[ \t]*$", k.models.read_text(), re.S | re.M)
    if not m:
        raise ValueError(f"{k.models}: no subcircuit {DEVICE}")
    return m.group(0) + "\n"


def kit_cell(k: Kit) -> tuple[str, dict]:
    """The kit's ``.subckt sky130_fd_sc_hd__diode_2`` text and its one device's parameters as written."""
    m = re.search(rf"^\.subckt\s+{CELL}\s.*?^\.ends[ \t]*$", k.hd_spice.read_text(), re.S | re.M)
    if not m:
        raise ValueError(f"{k.hd_spice}: no subcircuit {CELL}")
    devs = [ln for ln in m.group(0).splitlines()[1:] if ln.strip() and not ln.startswith(("*", ".ends"))]
    if len(devs) != 1 or devs[0].split()[3] != DEVICE:
        raise ValueError(f"{k.hd_spice}: {CELL} is not one {DEVICE} (found {devs})")
    prm = dict(re.findall(r"(\w+)=(\S+)", devs[0]))
    if not {"area", "perim"} <= prm.keys():
        raise ValueError(f"{k.hd_spice}: {CELL}'s device has no area/perim ({devs[0]})")
    return m.group(0) + "\n", {n: float(v) for n, v in prm.items()}


def geometry(k: Kit) -> dict:
    """The device's area (um^2) and perimeter (um): the kit's numbers x scale^2 and x scale (the
    model reads the scaled numbers as um^2 and um: its cj and js are per um^2, see the notes)."""
    _, prm = kit_cell(k)
    s = kit_scale(k)
    return {"area_written": prm["area"], "perim_written": prm["perim"],
            "area_um2": prm["area"] * s ** 2, "perim_um": prm["perim"] * s}


def cell_text(k: Kit, as_written: bool = False) -> str:
    """The kit's diode_2 subcircuit; unless ``as_written``, with area / perim in the units this
    ngspice reads them in (see the module notes)."""
    text, prm = kit_cell(k)
    if as_written:
        return text
    g = geometry(k)
    line = re.compile(rf"^(X\S+\s+\S+\s+\S+\s+{DEVICE}\s.*)$", re.M)
    conv = {"area": g["area_um2"], "perim": g["perim_um"]}
    return line.sub(lambda m: re.sub(r"\b(area|perim)=\S+", lambda q: f"{q.group(1)}={conv[q.group(1)]:.6g}",
                                     m.group(1)), text)


def _body(k: Kit, v: float, as_written: bool = False, full_models: bool = False) -> str:
    """DIODE on source Vd (DC v, AC 1), VNB and VGND at 0, VPB / VPWR at VPWR_HD."""
    ports = spice.subckt_ports(k.hd_spice, CELL)
    conn = {"DIODE": "d", "VGND": "0", "VNB": "vnb", "VPB": "vhd", "VPWR": "vhd"}
    if sorted(ports) != sorted(conn):
        raise ValueError(f"{k.hd_spice}: {CELL} ports {ports}, expected {sorted(conn)}")
    return ("" if full_models else device_text(k)) + cell_text(k, as_written) + (
        f"Vd d 0 DC {v} AC 1\nVnb vnb 0 DC 0\nVhd vhd 0 DC {VPWR_HD}\n"
        f"Xdut {' '.join(conn[p] for p in ports)} {CELL}\n")


def _leak_ctl(volts, prefix: str = "l") -> str:
    ctl = f"set numdgt=12\noption gmin={GMIN_OFF:g}\n"
    for j, v in enumerate(volts):
        ctl += f"alter Vd={v}\nop\nlet {prefix}{j}=-i(vd)\nprint {prefix}{j}\n"
    return ctl


def _cap_ctl(volts, prefix: str = "c") -> str:
    ctl = "set numdgt=12\n"
    for j, v in enumerate(volts):
        ctl += (f"alter Vd={v}\nac lin 1 {F_AC:g} {F_AC:g}\n"
                f"let {prefix}{j}=-imag(i(vd))/(2*pi*{F_AC:g})\nprint {prefix}{j}\n")
    return ctl


def leakage(corner: str, temp: float, kit: str = KIT, volts=LEAK_VOLTS) -> dict:
    """{V: reverse current (A) the DIODE rail supplies} at one corner and temperature."""
    k = kit_files(kit)
    want = tuple(f"l{j}" for j in range(len(volts)))
    r = spice.run(_body(k, volts[0]), _leak_ctl(volts), cell=f"{CELL}(leak)", corner=corner, temp=temp, want=want)
    return {v: r[f"l{j}"] for j, v in enumerate(volts)}


def cap_grid() -> tuple[float, ...]:
    """The DC points of the C(V) sweep: 0 .. V_TOP in GRID_STEP, and every LEAK_VOLTS / CAP_VOLTS point."""
    g = {round(GRID_STEP * j, 4) for j in range(int(round(V_TOP / GRID_STEP)) + 1)}
    return tuple(sorted(g | set(LEAK_VOLTS) | set(CAP_VOLTS)))


def capacitance(kit: str = KIT, volts=None, corner: str = CAP_CORNER, temp: float = CAP_TEMP) -> dict:
    """{V: small-signal capacitance (F) of the DIODE pin} (AC at F_AC) at each DC point."""
    volts = cap_grid() if volts is None else tuple(volts)
    k = kit_files(kit)
    want = tuple(f"c{j}" for j in range(len(volts)))
    r = spice.run(_body(k, volts[0]), _cap_ctl(volts), cell=f"{CELL}(cap)", corner=corner, temp=temp, want=want)
    return {v: r[f"c{j}"] for j, v in enumerate(volts)}


def mean_cap(c: dict, lo: float, hi: float) -> float:
    """Charge between lo and hi over (hi - lo): the mean of C(V) (trapezoids on the grid points)."""
    v = np.array(sorted(x for x in c if lo - 1e-9 <= x <= hi + 1e-9))
    if len(v) < 2 or abs(v[0] - lo) > 1e-9 or abs(v[-1] - hi) > 1e-9:
        raise ValueError(f"C(V) grid does not hold {lo} and {hi}")
    y = np.array([c[x] for x in v])
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(v)) / (hi - lo))


def verbatim(kit: str = KIT, volts=(1.00, V_TOP)) -> dict:
    """The kit's subcircuit exactly as written (tt, 27 C): {V: (leakage A, capacitance F)}."""
    k = kit_files(kit)
    n = len(volts)
    want = tuple(f"l{j}" for j in range(n)) + tuple(f"c{j}" for j in range(n))
    r = spice.run(_body(k, volts[0], as_written=True), _leak_ctl(volts) + _cap_ctl(volts),
                  cell=f"{CELL}(as written)", corner=CAP_CORNER, temp=CAP_TEMP, want=want)
    return {v: (r[f"l{j}"], r[f"c{j}"]) for j, v in enumerate(volts)}


def full_models_check(kit: str = KIT, v: float = V_TOP) -> dict:
    """One point (tt, 27 C, v) on the cut-down models and on the whole .lib section:
    {"cut": (leak A, C F), "full": (leak A, C F)}."""
    k = kit_files(kit)
    out = {}
    for name, full in (("cut", False), ("full", True)):
        r = spice.run(_body(k, v, full_models=full), _leak_ctl((v,)) + _cap_ctl((v,)),
                      cell=f"{CELL}({name} models)", corner=CAP_CORNER, temp=CAP_TEMP, want=("l0", "c0"),
                      full_models=full)
        out[name] = (r["l0"], r["c0"])
    return out


def kit_liberty(kit: str = KIT) -> dict:
    """The kit Liberty's DIODE pin: capacitance, rise / fall capacitance (F) and the cell's
    leakage_power with DIODE high (W), read from :data:`LIBERTY`."""
    k = kit_files(kit)
    text = k.liberty.read_text()
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', text)
    punit = re.search(r'leakage_power_unit\s*:\s*"?([0-9.]+)(\w+)"?', text)
    scale = {"pf": 1e-12, "ff": 1e-15}
    pscale = {"nW": 1e-9, "pW": 1e-12, "uW": 1e-6, "mW": 1e-3}
    if not unit or unit.group(2).lower() not in scale or not punit or punit.group(2) not in pscale:
        raise ValueError(f"{k.liberty}: capacitive_load_unit / leakage_power_unit not understood")
    m = re.search(rf'cell\s*\(\s*"?{CELL}"?\s*\)\s*\{{(.*?)\n    cell\s*\(', text, re.S)
    if not m:
        raise ValueError(f"{k.liberty}: no cell {CELL}")
    cell = m.group(1)
    pin = re.search(r'pin\s*\(\s*"?DIODE"?\s*\)\s*\{(.*?)\n        \}', cell, re.S)
    if not pin:
        raise ValueError(f"{k.liberty}: {CELL} has no pin DIODE")
    f = float(unit.group(1)) * scale[unit.group(2).lower()]
    out = {}
    for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
        q = re.search(rf"^\s*{a}\s*:\s*([0-9.eE+-]+)\s*;", pin.group(1), re.M)
        if not q:
            raise ValueError(f"{k.liberty}: {CELL}/DIODE has no {a}")
        out[a] = float(q.group(1)) * f
    hi = re.search(r'leakage_power\s*\(\s*\)\s*\{\s*value\s*:\s*([0-9.eE+-]+)\s*;\s*when\s*:\s*"DIODE"', cell)
    if not hi:
        raise ValueError(f"{k.liberty}: {CELL} has no leakage_power when DIODE")
    out["leakage_power_high"] = float(hi.group(1)) * float(punit.group(1)) * pscale[punit.group(2)]
    return out


def our_input_caps() -> dict:
    """Our Liberty's input capacitance (F): the reference pin and every differential data input
    (pins named *_P / *_N with direction input)."""
    lib = libparse.read(OUR_LIB)
    unit = lib.attrs["capacitive_load_unit"]
    f = float(unit[0]) * {"pf": 1e-12, "ff": 1e-15}[unit[1].lower()]
    caps = []
    for c in lib.find("cell"):
        for p in c.find("pin"):
            if p.attrs.get("direction") == "input" and re.fullmatch(r"\w+_[PN]", p.args[0]):
                caps.append(float(p.attrs["capacitance"]) * f)
    ref = float(lib.one("cell", REF_PIN[0]).one("pin", REF_PIN[1]).attrs["capacitance"]) * f
    tu = {"1ns": 1e-9, "1us": 1e-6, "1ps": 1e-12}[lib.attrs["time_unit"]]
    arc = libparse.arc(lib, REF_PIN[0], REF_OUT, REF_PIN[1])
    slew = float(arc.one("cell_rise").table()[0][0])  # the table's fastest input slew

    def delay(load_f: float) -> float:
        return tu * statistics.mean(libparse.lookup(arc.one(t), slew, load_f / f) for t in ("cell_rise", "cell_fall"))
    return {"ref": ref, "min": min(caps), "median": statistics.median(caps), "max": max(caps), "count": len(caps),
            "slew": slew * tu, "delay": delay}


def ngspice_version() -> str:
    p = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    m = re.search(r"ngspice-[\w.+-]+", p.stdout + p.stderr)
    return m.group(0) if m else "ngspice (version not printed)"


def measure(kit: str = KIT) -> dict:
    """Every figure of the report (decks one after the other)."""
    t0 = time.time()
    k = kit_files(kit)
    leak = {(c, t): leakage(c, t, kit) for c in LEAK_CORNERS for t in LEAK_TEMPS}
    cap = capacitance(kit)
    return {"kit": kit, "geometry": geometry(k), "leak": leak, "cap": cap, "verbatim": verbatim(kit),
            "full": full_models_check(kit), "liberty": kit_liberty(kit), "ours": our_input_caps(),
            "ngspice": ngspice_version(), "date": datetime.date.today().isoformat(),
            "seconds": time.time() - t0}


# --------------------------------------------------------------------------
# report
# --------------------------------------------------------------------------
def _fmt(x: float) -> str:
    return f"{x:.4e}"


def leak_rows(m: dict) -> list[str]:
    return [f"| {c} | {t:g} | " + " | ".join(_fmt(m["leak"][(c, t)][v]) for v in LEAK_VOLTS) + " |"
            for c in LEAK_CORNERS for t in LEAK_TEMPS]


def report(m: dict) -> str:
    g, lib, ours, cap = m["geometry"], m["liberty"], m["ours"], m["cap"]
    run = f"`{COMMAND}`, {m['date']}, {m['ngspice']}"
    c18 = cap[V_TOP]
    avg = mean_cap(cap, 0.0, V_TOP)
    cpl, csf = mean_cap(cap, *RAIL_PLAIN), mean_cap(cap, *RAIL_SF)
    worst = max(max(d.values()) for d in m["leak"].values())
    worst_at = max(((c, t, v) for (c, t), d in m["leak"].items() for v in d), key=lambda q: m["leak"][q[:2]][q[2]])
    l27 = m["leak"][("tt", GRID_TEMP_NOM)]
    flat = (l27[max(LEAK_VOLTS)] - l27[min(LEAK_VOLTS)]) / l27[min(LEAK_VOLTS)]
    vb = m["verbatim"]
    full = m["full"]
    dfull = max(abs(full["cut"][j] - full["full"][j]) / abs(full["full"][j]) for j in (0, 1))
    tau_pl = cpl * (RAIL_PLAIN[1] - RAIL_PLAIN[0]) / ISS
    d1, d2 = ours["delay"](ours["ref"]), ours["delay"](ours["ref"] + cpl)
    L = ["# One antenna diode (sky130_fd_sc_hd__diode_2) on an STSCL net", "",
         f"Written by {run} (stscl/characterize/diode.py; its notes give the bench).  "
         f"Kit: {m['kit']}, cell `{CELL}` of `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, "
         f"device `{DEVICE}` (`.model ndiode d level = 3` in `libs.tech/combined/continuous/models_diodes.spice`), "
         f"corner parameters of `libs.tech/combined/sky130.lib.spice`.  DIODE (cathode) held at V, VNB (anode) "
         f"and VGND at 0: reverse biased.  The whole run took {m['seconds']:.0f} s.", "",
         "## Geometry", "",
         f"The kit writes `area={g['area_written']:g} perim={g['perim_written']:g}`.  The model reads area in um^2 and "
         f"perimeter in um after the kit's `.option scale=1.0u` (`continuous/models_global.spice`; "
         f"`cj = sw_nsd_pw_cj*1e-12` F/um^2, the model's default `area = 1e12` is 1 um^2): "
         f"**{g['area_um2']:.4g} um^2 and {g['perim_um']:.4g} um**.  This ngspice does not scale a level-3 "
         f"diode's given `area` / `pj` (it does scale `w` / `l`), so the kit's line as written is a junction "
         f"of 1e12 times that area and 1e6 times that perimeter (tt, 27 C, {run}):", "",
         "| V (V) | leakage as written (A) | C as written (F) |", "|---|---|---|"]
    L += [f"| {v:.2f} | {_fmt(i)} | {_fmt(c)} |" for v, (i, c) in vb.items()]
    L += ["", "Every figure below is of the kit's subcircuit with those two numbers converted "
          f"(area x scale^2, perim x scale).  The cut-down models of the runner plus the kit's own diode "
          f"subcircuit agree with the whole `.lib tt` section within {dfull:.1e} (relative) at "
          f"{V_TOP:.2f} V, 27 C (leakage {_fmt(full['cut'][0])} / {_fmt(full['full'][0])} A, "
          f"C {_fmt(full['cut'][1])} / {_fmt(full['full'][1])} F).", "",
          "## Reverse leakage (A drawn from the DIODE rail)", "",
          f"Made by {run}.  Operating points, gmin {GMIN_OFF:g} S (the junction's own current; the "
          f"runner's gmin of {spice.GMIN:g} S would add V x {spice.GMIN:g} A).", "",
          "| corner | T (C) | " + " | ".join(f"{v:.2f} V" for v in LEAK_VOLTS) + " |",
          "|---|---|" + "---|" * len(LEAK_VOLTS)]
    L += leak_rows(m)
    L += ["", f"The kit's `js` / `jsw` (2.75e-15 A/um^2, 6e-16 A/um) carry no corner term, so tt, ss and ff give "
          f"the same current.  The model has no generation or tunnelling term (`jtun = 0`): its reverse current "
          f"is the saturation current, flat in V ({100 * flat:+.2f} % from {min(LEAK_VOLTS):.2f} to "
          f"{max(LEAK_VOLTS):.2f} V at tt, 27 C); it grows ~{m['leak'][('tt', 125.0)][1.0] / l27[1.0]:.0f}x "
          f"from 27 to 125 C.", "",
          "## Capacitance (tt, 27 C)", "",
          f"Made by {run}.  AC analysis at {F_AC / 1e6:g} MHz around each DC point, C = Im(I) / (2 pi f V) "
          f"with V = 1 V AC: the small-signal dC/dV of the model at the bias (no step or time-step error, "
          f"the junction's conductance is negligible at this frequency).", "",
          "| V (V) | C (F) | C (fF) |", "|---|---|---|"]
    L += [f"| {v:.2f} | {_fmt(cap[v])} | {1e15 * cap[v]:.4f} |" for v in CAP_VOLTS]
    L += ["", f"Mean C (charge / swing, trapezoids of C(V) on a {1e3 * GRID_STEP:g} mV grid): "
          f"{1e15 * avg:.4f} fF over 0 .. {V_TOP:.2f} V, {1e15 * cpl:.4f} fF over a plain rail "
          f"({RAIL_PLAIN[0]:.2f} .. {RAIL_PLAIN[1]:.2f} V), {1e15 * csf:.4f} fF over a source-follower rail "
          f"({RAIL_SF[0]:.2f} .. {RAIL_SF[1]:.2f} V).", "",
          "## Against the kit Liberty", "",
          f"`libs.ref/sky130_fd_sc_hd/lib/{LIBERTY}` gives the DIODE pin {1e15 * lib['capacitance']:.3f} fF "
          f"(rise {1e15 * lib['rise_capacitance']:.3f}, fall {1e15 * lib['fall_capacitance']:.3f} fF) at 1.8 V.  "
          f"The kit model's small-signal C at {V_TOP:.2f} V is {1e15 * c18:.4f} fF, "
          f"**{c18 / lib['capacitance']:.3f} x the Liberty figure**; its mean over a 0 .. {V_TOP:.2f} V edge "
          f"{1e15 * avg:.4f} fF ({avg / lib['capacitance']:.3f} x).  The kit model (junction alone, this "
          f"geometry) does not reproduce the Liberty's figure: the Liberty's is "
          f"{lib['capacitance'] / c18:.2f} x its C at {V_TOP:.2f} V.  The Liberty's "
          f"leakage_power with DIODE high, {lib['leakage_power_high']:.3g} W, is "
          f"{lib['leakage_power_high'] / V_TOP:.2e} A at {V_TOP:.1f} V, against {_fmt(l27[V_TOP])} A of the model "
          f"at 27 C.", "",
          "## What it costs an STSCL net", "",
          f"* Leakage: at most {_fmt(worst)} A ({worst_at[0]}, {worst_at[1]:g} C, {worst_at[2]:.2f} V), "
          f"{worst / ISS:.1e} of a {1e9 * ISS:g} nA tail; {_fmt(l27[1.0])} A at 27 C "
          f"({l27[1.0] / ISS:.1e} of it).  Through a load of about swing / I_SS "
          f"({1e-6 * (RAIL_PLAIN[1] - RAIL_PLAIN[0]) / ISS:.0f} MOhm on a plain rail) the worst current moves "
          f"the rail by about {1e3 * worst * (RAIL_PLAIN[1] - RAIL_PLAIN[0]) / ISS:.1f} mV (an estimate from "
          f"these figures, not simulated).",
          f"* Capacitance: our Liberty (`views/lib/{OUR_LIB.name}`) gives {REF_PIN[0]} {REF_PIN[1]} "
          f"{1e15 * ours['ref']:.3f} fF (its {ours['count']} differential input rails, clocks included: "
          f"{1e15 * ours['min']:.3f} .. "
          f"{1e15 * ours['max']:.3f} fF, median {1e15 * ours['median']:.3f} fF).  One diode on a "
          f"plain rail adds {1e15 * cpl:.3f} fF ({cpl / ours['ref']:.2f} of one {REF_PIN[0]} input), on a "
          f"source-follower rail {1e15 * csf:.3f} fF ({csf / ours['ref']:.2f} of it).  At the tail current that "
          f"charge (C x swing / I, swing {RAIL_PLAIN[1] - RAIL_PLAIN[0]:.2f} V) takes {1e9 * tau_pl:.1f} ns.  "
          f"Our Liberty's {REF_PIN[0]} {REF_PIN[1]} -> {REF_OUT} delay (mean of rise and fall, input slew "
          f"{1e9 * ours['slew']:g} ns) is {1e9 * d1:.1f} ns into one {REF_PIN[0]} input and {1e9 * d2:.1f} ns "
          f"with one diode more on that rail ({100 * (d2 - d1) / d1:+.0f} %, the Liberty's tables interpolated); "
          f"the diode sits on one rail of the pair only and unbalances it: that rail's edges slow, the other's not.",
          "* Simulating a routed netlist that holds diode_2 as the kit writes it gives the junction of the "
          "first table (mA, hundreds of uF): such a netlist needs the area / perim converted (or the diode "
          "removed) before ngspice.", ""]
    return "\n".join(L)


def table(m: dict) -> str:
    head = f"{'corner':6} {'T (C)':>6} " + " ".join(f"{v:>11.2f}V" for v in LEAK_VOLTS)
    rows = [f"{c:6} {t:6g} " + " ".join(f"{m['leak'][(c, t)][v]:12.4e}" for v in LEAK_VOLTS)
            for c in LEAK_CORNERS for t in LEAK_TEMPS]
    lib = m["liberty"]["capacitance"]
    caps = [f"C({v:.2f} V) = {1e15 * m['cap'][v]:.4f} fF" for v in CAP_VOLTS]
    return "\n".join(["reverse leakage (A) drawn from DIODE:", head, *rows, "",
                      f"tt 27 C, AC {F_AC / 1e6:g} MHz: " + ", ".join(caps),
                      f"kit Liberty DIODE pin {1e15 * lib:.3f} fF; C(1.80 V) / Liberty = {m['cap'][V_TOP] / lib:.3f}"])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--kit", default=KIT, help="kit folder under $PDK_ROOT (default %(default)s)")
    a = ap.parse_args(argv)
    try:
        m = measure(a.kit)
    except paths.KitError as e:  # a missing kit or kit file: one line, exit 2 (no traceback)
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(table(m))
    REPORT.write_text(report(m))
    print(f"wrote {REPORT.relative_to(paths.ROOT)} ({m['seconds']:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
