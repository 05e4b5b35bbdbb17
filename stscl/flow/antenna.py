"""The antenna verdict of a routed block: OpenROAD's ``check_antennas`` on the routed database
and Magic's ``antennacheck`` on the extracted layout, each parsed strictly, one line per violation.

What the verdict covers:

* OpenROAD (:func:`openroad_check`): the rules of the tech LEF stored in the database (the kit's
  hd tech LEF: per-layer partial and cumulative area and side-area ratios of met1..met5, e.g.
  met3 ``ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ... )``, and the cut-area ratios of the vias,
  ``ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ... )``; the tech LEF has no plain ``ANTENNASIDEAREARATIO``,
  so a net without diffusion (a block input and gates) gets the PWL's value at diffusion area 0,
  400) over the pins' ``ANTENNAGATEAREA`` / ``ANTENNADIFFAREA`` of the cell LEFs stored in the
  database.  Its side area of a layer is the perimeter of the net's routed shapes on that layer
  (wires and via pads merged; on a pin's own layer the pin's metal is left out) times the tech
  LEF's ``THICKNESS`` (met3 0.8 um), over the gate area of the pins reached through that layer
  and the layers below.
* Magic (:data:`MAGIC_ANTENNA_TCL`, :func:`magic_parse`): the ``antenna`` lines of the kit's
  Magic tech file (``model partial``: each layer on its own; ``antenna m1,m2,m3 sidewall 400``,
  ``antenna li sidewall 75``, the contacts' ``surface`` ratios) with Magic's own layer
  thicknesses (``height allm3 2.7861 0.845``: met3 0.845 um, met1/met2 0.36 um) over the gate area
  Magic extracts from the layout (the cells' transistors, not the LEF's number).  Its sidewall
  area of a layer is the perimeter of the net's merged shapes on that plane times that thickness,
  plus the cut area of each via contact on the plane (the contacts are ``surface`` types; one
  0.2 x 0.2 um via2 cut for a met3 wire on one M2M3_PR).

What it does not cover:

* No DRC deck checks antenna ratios (neither Magic's ``drc(full)`` nor KLayout's
  ``sky130A_mr.drc``); these two checks are the only antenna verdict.
* The two tools' numbers differ by construction: Magic's met3 and met4 thickness is 0.845 um
  against the tech LEF's 0.8 um (Magic 5.6 % stricter there), met5 1.26 against 1.2, met1/met2
  0.36 against 0.35 um; on a pin's layer OpenROAD leaves the pin's metal out (seen on met1: the
  via pad less A's met1), Magic counts it with the cell's layout.  A net within a
  few per cent of the limit can pass one and fail the other; the verdict fails on either.
* A block pin counts as neither gate nor diffusion: the wire beyond the block's boundary (the
  parent's routing to the pin) is not part of this verdict.
* Wiring inside a cell is not checked by OpenROAD (the LEF pin is its end point); Magic checks it
  with the cell's own layout.
"""
from __future__ import annotations

import re
from pathlib import Path

from stscl.flow import tclscript
from stscl.flow.views import FlowError
from stscl.verify import tools

# ---------------------------------------------------------------------------
# OpenROAD

_OPENROAD_TCL = """read_db {odb}
check_antennas -verbose -report_file {report}
# nets that reach an input pin with an antenna model: the report must list at least these
set gate_nets 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net isSpecial]}} continue
  foreach it [$net getITerms] {{
    set m [$it getMTerm]
    if {{[$m getIoType] eq "INPUT" && [$m hasDefaultAntennaModel]}} {{ incr gate_nets; break }}
  }}
}}
puts "ANT_GATE_NETS $gate_nets"
"""

_NET = re.compile(r"^Net: (\S+)$")
_PIN = re.compile(r"^  Pin: +(\S+)(?: \((\S+)\))?$")
_LAYER = re.compile(r"^    Layer: (\S+)$")
_VALUE = re.compile(r"^      (Partial|Cumulative) area ratio: +([-\d.]+)$")
_REQUIRED = re.compile(r"^      Required ratio: +([-\d.]+) \(([A-Za-z ]+)\) ?(\(VIOLATED\))? *$")


def openroad_parse(log: str, report: str, where: Path | str = "the OpenROAD run") -> dict:
    """The verdict of one ``check_antennas -verbose -report_file`` run from OpenROAD's log (the
    ANT-0002 net and ANT-0001 pin counts) and the report (every checked net, pin and layer:
    "Partial/Cumulative area ratio" lines, each followed by its "Required ratio: limit (kind)",
    "(VIOLATED)" where over).  Returns {"nets", "pins", "violations": [{net, pin, layer, ratio,
    limit, kind}], "worst": the entry nearest its limit (or None), "reported_nets"}.  A line of
    the report it does not know, a missing count or counts that disagree with the report's
    violations raise FlowError naming ``where``."""
    m_net = re.search(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if not m_net:
        raise FlowError(f"{where}: OpenROAD ended without its ANT-0002 line (check_antennas did not finish)")
    m_pin = re.search(r"\[INFO ANT-0001\] Found (\d+) pin violations", log)
    if not m_pin:
        raise FlowError(f"{where}: OpenROAD printed no ANT-0001 pin count")
    net = pin = layer = None
    pending = None  # the ratio of a "Partial/Cumulative area ratio" line, until its "Required ratio" line
    violations, worst, nets = [], None, 0
    for n, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if m := _NET.match(line):
            net, pin, layer, pending = m.group(1), None, None, None
            nets += 1
        elif m := _PIN.match(line):
            pin, layer, pending = m.group(1), None, None
        elif m := _LAYER.match(line):
            layer, pending = m.group(1), None
        elif m := _VALUE.match(line):
            if pending is not None:
                raise FlowError(f"{where}: line {n}: a ratio without its required ratio before it: {line.strip()}")
            pending = float(m.group(2))
        elif m := _REQUIRED.match(line):
            if pending is None or None in (net, pin, layer):
                raise FlowError(f"{where}: line {n}: a required ratio without its net, pin, layer or ratio: "
                                f"{line.strip()}")
            e = {"net": net, "pin": pin, "layer": layer, "ratio": pending, "limit": float(m.group(1)),
                 "kind": m.group(2).strip()}
            pending = None
            if m.group(3):
                violations.append(e)
            if e["limit"] > 0 and (worst is None or e["ratio"] / e["limit"] > worst["ratio"] / worst["limit"]):
                worst = e
        else:
            raise FlowError(f"{where}: line {n} not understood: {line.strip()[:80]}")
    if pending is not None:
        raise FlowError(f"{where}: the report ends in a ratio without its required ratio")
    n_nets, n_pins = int(m_net.group(1)), int(m_pin.group(1))
    v_nets = {v["net"] for v in violations}
    v_pins = {(v["net"], v["pin"]) for v in violations}
    if len(v_nets) != n_nets or len(v_pins) != n_pins:
        raise FlowError(f"{where}: OpenROAD counted {n_nets} nets / {n_pins} pins over the limit, the report "
                        f"shows {len(v_nets)} / {len(v_pins)}")
    return {"nets": n_nets, "pins": n_pins, "violations": violations, "worst": worst, "reported_nets": nets}


def openroad_check(odb: Path, run: Path, threads: int = 1) -> dict:
    """OpenROAD's ``check_antennas -verbose`` on the routed database ``odb`` (``read_db`` only: the
    tech and cell LEFs as stored in it), the script, log and report in ``run``
    (``antenna.tcl``, ``antenna.log``, ``antenna.rpt``).  Returns :func:`openroad_parse`'s dict
    plus "gate_nets" (the block's nets to an input pin with an antenna model) and "report";
    a missing database, OpenROAD failing or a report it cannot read raise FlowError."""
    odb, run = Path(odb), Path(run)
    if not odb.is_file():
        raise FlowError(f"{odb}: no such OpenROAD database (antenna check)")
    run.mkdir(parents=True, exist_ok=True)
    report, log = run / "antenna.rpt", run / "antenna.log"
    report.unlink(missing_ok=True)
    (run / "antenna.tcl").write_text(_OPENROAD_TCL.format(odb=tclscript.word(odb.resolve()),
                                                          report=tclscript.word(report.resolve())))
    try:
        out = tools.run([tools.tool("openroad"), "-exit", "-no_init", "-threads", str(threads), "antenna.tcl"],
                        run, log, f"{odb}: check_antennas", timeout=3600)
    except tools.ToolError as e:
        raise FlowError(str(e).splitlines()[0]) from None
    if not report.is_file():
        raise FlowError(f"{odb}: check_antennas wrote no report {report}; log {log}")
    r = openroad_parse(out, report.read_text(), log)
    m = re.search(r"^ANT_GATE_NETS (\d+)$", out, re.M)
    if not m:
        raise FlowError(f"{log}: OpenROAD stopped after check_antennas (no ANT_GATE_NETS line)")
    r["gate_nets"] = int(m.group(1))
    if r["gate_nets"] and not r["reported_nets"]:
        raise FlowError(f"{report}: no net checked although {odb} has {r['gate_nets']} nets to input pins")
    r["report"] = str(report)
    return r


# ---------------------------------------------------------------------------
# Magic

MAGIC_DONE_MARK = "ANTENNA_DONE"

MAGIC_ANTENNA_TCL = """
# antenna check of the loaded top cell (stscl.flow.antenna), after `extract do local; extract all`:
# `antennacheck debug` only turns the per-violation report on, `antennacheck` runs it
set ant_fb0 [feedback count]
antennacheck debug
antennacheck
puts "ANTENNA_FEEDBACK [expr {[feedback count] - $ant_fb0}]"
puts "ANTENNA_UNIT [cif scale out]"
puts "ANTENNA_DONE"
"""

_MAGIC_LINES = (("cell", re.compile(r"^Cell: (\S+)$")),
                ("plane", re.compile(r"^Antenna violation detected at plane (\S+(?: contact)?)$")),
                ("ratio", re.compile(r"^Effective antenna ratio (\S+) > limit (\S+)$")),
                ("gate_rect", re.compile(r"^Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")),
                ("antenna_rect", re.compile(r"^Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")))
_MAGIC_PREFIX = ("Cell: ", "Antenna violation detected", "Effective antenna ratio", "Gate rect", "Antenna rect")


def magic_parse(text: str, where: Path | str = "the Magic log") -> dict:
    """Magic's antenna verdict from the output of a script that ran :data:`MAGIC_ANTENNA_TCL`:
    {"violations": [{"cell", "plane", "ratio", "limit", "gate_rect", "antenna_rect"}], "count": n,
    "unit": um per Magic internal unit}, the rectangles (x1, y1, x2, y2) in um in the top cell.
    Each violation is the block Magic prints for it (Cell, plane, "Effective antenna ratio R >
    limit L", Gate rect, Antenna rect; Magic writes these to stderr, so they are taken in their
    own order, whatever stdout lines fall between).  Raises FlowError, naming ``where``, when
    "Running antenna checks.", "antennacheck finished." or the snippet's lines are missing, a
    block is not complete or the feedback antennacheck left disagrees with the blocks read (Magic
    found a violation it did not print in full).  A clean verdict needs the cells' layouts in the
    extraction: a cell Magic could not read has no gates to check (the block flow's Magic run
    fails on it)."""
    lines = [ln.strip() for ln in text.splitlines()]
    for need in ("Running antenna checks.", "antennacheck finished.", MAGIC_DONE_MARK):
        if need not in lines:
            raise FlowError(f"{where}: no line {need!r}: Magic's antenna check did not run to its end")
    m_fb = re.search(r"^ANTENNA_FEEDBACK (\d+)$", text, re.M)
    m_unit = re.search(r"^ANTENNA_UNIT ([\d.eE+-]+)$", text, re.M)
    if not m_fb or not m_unit:
        raise FlowError(f"{where}: no ANTENNA_FEEDBACK / ANTENNA_UNIT line after antennacheck")
    unit = float(f"{float(m_unit.group(1)):.6g}")  # um per internal unit (Magic prints a float32)
    picked = [ln for ln in lines if ln.startswith(_MAGIC_PREFIX)]
    if len(picked) % len(_MAGIC_LINES):
        raise FlowError(f"{where}: {len(picked)} antenna report lines, not whole blocks of {len(_MAGIC_LINES)}")
    violations = []
    for i in range(0, len(picked), len(_MAGIC_LINES)):
        v = {}
        for (key, rx), ln in zip(_MAGIC_LINES, picked[i:i + len(_MAGIC_LINES)]):
            m = rx.match(ln)
            if not m:
                raise FlowError(f"{where}: antenna violation {i // len(_MAGIC_LINES) + 1}: expected its {key} line, "
                                f"read: {ln[:80]}")
            if key == "ratio":
                try:
                    v["ratio"], v["limit"] = float(m.group(1)), float(m.group(2))
                except ValueError:
                    raise FlowError(f"{where}: antenna ratio not a number: {ln[:80]}") from None
            elif key.endswith("rect"):
                v[key] = tuple(round(int(g) * unit, 4) for g in m.groups())
            else:
                v[key] = m.group(1)
        violations.append(v)
    feedback = int(m_fb.group(1))
    if bool(feedback) != bool(violations):
        raise FlowError(f"{where}: antennacheck left {feedback} feedback entries and {len(violations)} "
                        f"violation reports")
    return {"violations": violations, "count": len(violations), "unit": unit}


# ---------------------------------------------------------------------------


def failures(openroad_res: dict, magic_res: dict) -> list[str]:
    """One line per antenna violation of either tool (empty when both are clean)."""
    out = [f"antenna (OpenROAD check_antennas): net {v['net']} pin {v['pin']} {v['layer']} {v['kind']} "
           f"ratio {v['ratio']:.2f} > {v['limit']:.2f}" for v in openroad_res["violations"]]
    for v in magic_res["violations"]:
        x1, y1, x2, y2 = v["gate_rect"]
        out.append(f"antenna (Magic antennacheck): gate in {v['cell']} at ({x1:.3f} {y1:.3f}) to "
                   f"({x2:.3f} {y2:.3f}) um, {v['plane']} ratio {v['ratio']:g} > {v['limit']:g}")
    return out
