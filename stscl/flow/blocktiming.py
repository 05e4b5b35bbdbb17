"""The constraints and the timing verdict of a synthesised block (``make orfs``).

SDC (:func:`write_sdc`): a sequential netlist gets its clock on its clock port (the CMOS input
whose ``cmos2scl`` converters drive the flip-flops' CLK pairs, :func:`clock_port`, or the one the
user names), so setup and hold are timed flip-flop to flip-flop through the converters and the
tree of :mod:`stscl.synth.fanout`; a combinational one keeps a virtual clock (port to port).
Defaults, where the user gives none (README, "Using the library in your flow"):

* period :data:`PERIOD_NS` (50 kHz: an always-on wake-up block clocked at tens of kHz);
* inputs change half a period after the clock's rising edge (``set_input_delay`` period/2: data
  launched on the falling edge of the same clock, a tree's insertion delay of a few µs away from
  the sampling edge), outputs are sampled at the next rising edge (``set_output_delay`` 0);
* input transition 30 ns, output load 5 fF, ``set_max_fanout`` :data:`MAX_FANOUT`.

Verdict (:func:`check` on the routed block, OpenSTA with ORFS's SPEF, at tt and ss): the worst
setup and hold slack of flip-flop-to-flip-flop paths and of every path, the max-slew,
max-capacitance and max-fan-out violators, clock skew and insertion delay.
:func:`failures` turns it into one line per violation, naming the pin.
"""
from __future__ import annotations

import re
from pathlib import Path

from stscl.cells import celltable
from stscl.flow import tclscript
from stscl.flow.timing import without_physical
from stscl.flow import views
from stscl.flow.views import FlowError
from stscl.synth import fanout
from stscl.verify import tools

PERIOD_NS = 20000.0
MAX_FANOUT = fanout.MAX_FANOUT  # = the bias cluster (stscl.synth.run.CLUSTER), also the trees' limit
SEQ = tuple(n for n, c in celltable.CELLS.items() if c.seq)  # latches and flip-flops


def instances(verilog: Path) -> list[tuple[str, str, dict]]:
    """(cell, instance, {pin: net}) of a structural netlist file (stscl.flow.views.instances)."""
    return views.instances(Path(verilog).read_text())


def clock_port(verilog: Path) -> str | None:
    """The CMOS input port whose converters drive a flip-flop's or latch's CLK pair (None for a
    combinational netlist); two such ports are an error naming both."""
    insts = instances(verilog)
    clk_nets = {c.get("CLK_P") for cell, _, c in insts if cell in SEQ} | {c.get("CLK_N") for cell, _, c in insts
                                                                           if cell in SEQ}
    ports = sorted({c["A"] for cell, _, c in insts if cell == "cmos2scl" and
                    ({c.get("X_P"), c.get("X_N")} & clk_nets)})
    if len(ports) > 1:
        raise FlowError(f"{verilog}: flip-flops clocked from several ports ({', '.join(ports)}): name the clock")
    return re.sub(r"\[\d+\]$", "", ports[0]) if ports else None


def write_sdc(path: Path, verilog: Path, period_ns: float = PERIOD_NS, clock: str | None = None,
              input_delay_ns: float | None = None, output_delay_ns: float = 0.0) -> dict:
    """The block's SDC (module notes); returns what it states."""
    clk = clock or clock_port(verilog)
    if clk:
        ind = period_ns / 2 if input_delay_ns is None else input_delay_ns
        body = (f"# {Path(verilog).stem}: sequential; the clock on port {clk} (stscl/flow/blocktiming.py)\n"
                f"create_clock -name clk -period {period_ns:g} [get_ports {{{clk}}}]\n"
                f"set_input_delay {ind:g} -clock clk [delete_from_list [all_inputs] [get_ports {{IREF* {clk}}}]]\n"
                f"set_output_delay {output_delay_ns:g} -clock clk [all_outputs]\n")
    else:
        ind = 0.0 if input_delay_ns is None else input_delay_ns
        body = (f"# {Path(verilog).stem}: no flip-flop; a virtual clock times port to port\n"
                f"create_clock -name vclk -period {period_ns:g}\n"
                f"set_input_delay {ind:g} -clock vclk [delete_from_list [all_inputs] [get_ports IREF*]]\n"
                f"set_output_delay {output_delay_ns:g} -clock vclk [all_outputs]\n")
    body += ("set_input_transition 30 [all_inputs]\nset_load 0.005 [all_outputs]\n"
             f"set_max_fanout {MAX_FANOUT} [current_design]\n")
    path.write_text(body)
    return {"clock": clk, "period_ns": period_ns, "input_delay_ns": ind, "output_delay_ns": output_delay_ns,
            "max_fanout": MAX_FANOUT}


def check(run: Path, top: str, verilog: Path, sdc: Path, lib: Path, corner: str, spef: Path | None,
          extra_libs=()) -> dict:
    """OpenSTA on one corner of the routed block (``tcl/block_timing.tcl``); ``extra_libs``: the
    kit's Liberty for the antenna diodes."""
    run = Path(run)
    tcl = run / f"timing_{corner}.tcl"
    tcl.write_text(tclscript.script(("sta_link.tcl", "block_timing.tcl"), libs=[lib, *extra_libs],
                                    verilog=without_physical(verilog, run / f"{top}_logic.v"), top=top, spef=spef or "",
                                    sdc=sdc))
    out = tools.run([tools.tool("sta"), "-no_init", "-no_splash", "-exit", tcl.name], run,
                    run / f"timing_{corner}.log", f"{top}: OpenSTA timing {corner}")
    if "TIMING_DONE" not in out:
        raise FlowError(f"{top}: OpenSTA timing {corner} stopped early; log {run / f'timing_{corner}.log'}")
    return parse(out, corner)


def _num(s: str) -> float | None:
    return None if s in ("INF", "-INF", "none") else float(s)


def parse(out: str, corner: str) -> dict:
    """The KEY value lines and the check-type reports of ``tcl/block_timing.tcl``; a missing
    line or report section is an error (never a pass)."""
    r: dict = {"corner": corner}
    for key in ("SETUP_FF", "HOLD_FF", "SETUP_ALL", "HOLD_ALL", "SKEW", "LATENCY_MIN", "LATENCY_MAX", "FF_PATHS",
                "UNLINKED_COUNT"):
        m = re.search(rf"^{key} (\S+)$", out, re.M)
        if not m:
            raise FlowError(f"OpenSTA timing {corner}: no {key} line in its output")
        r[key.lower().replace("_count", "")] = _num(m.group(1))
    m = re.search(r"^CLOCK_SLEW (\S+) (\S+)$", out, re.M)
    if not m:
        raise FlowError(f"OpenSTA timing {corner}: no CLOCK_SLEW line in its output")
    r["clock_slew"], r["clock_slew_pin"] = _num(m.group(1)), m.group(2)
    m = re.search(r"^STSCL_SLEW (\S+) (\S+)$", out, re.M)
    if not m:
        raise FlowError(f"OpenSTA timing {corner}: no STSCL_SLEW line in its output")
    r["stscl_slew"], r["stscl_slew_pin"] = _num(m.group(1)), m.group(2)
    for mark in ("CHECKS_WORST", "CHECKS_VIOLATORS", "CHECKS_END"):
        if mark not in out:
            raise FlowError(f"OpenSTA timing {corner}: no {mark} section in its output")
    worst_part = out.split("CHECKS_WORST")[1].split("CHECKS_VIOLATORS")[0]
    viol_part = out.split("CHECKS_VIOLATORS")[1].split("CHECKS_END")[0]
    r["worst"] = {it["check"]: it for it in _check_rows(worst_part, corner)}
    r["violations"] = _check_rows(viol_part, corner)
    for v in r["violations"]:
        if v["status"] != "VIOLATED":
            raise FlowError(f"OpenSTA timing {corner}: a line of the violators report is not a violation: {v}")
    return r


def _check_rows(text: str, corner: str) -> list[dict]:
    rows, section = [], None
    for ln in text.splitlines():
        s = ln.strip()
        if s in ("max slew", "max capacitance", "max fanout"):
            section = s
            continue
        if not s or s.startswith(("Pin", "---")):
            continue
        m = re.match(r"^(\S+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+\((MET|VIOLATED)\)$", s)
        if not (section and m):
            raise FlowError(f"OpenSTA timing {corner}: unparsed line of the check-type report: {s!r}")
        pin, limit, value, slack, st = m.groups()
        rows.append({"check": section, "pin": pin, "limit": float(limit), "value": float(value),
                     "slack": float(slack), "status": st})
    return rows


def failures(res: dict, sequential: bool) -> list[str]:
    """One line per timing failure of one corner's :func:`check`, naming the pin."""
    c = res["corner"]
    out = [f"{c}: {v['check']} at {v['pin']}: {v['value']:g} against the limit {v['limit']:g}" for v in res["violations"]]
    if res["unlinked"]:
        out.append(f"{c}: {res['unlinked']:g} instances not linked to a Liberty cell")
    if sequential:
        if not res["ff_paths"]:
            out.append(f"{c}: no flip-flop-to-flip-flop path is timed (is the clock on its port?)")
        for k in ("setup_ff", "hold_ff"):
            if res[k] is None or res[k] < 0:
                out.append(f"{c}: worst {k.replace('_ff', '')} slack flip-flop to flip-flop {res[k]} ns")
    for k in ("setup_all", "hold_all"):
        if res[k] is not None and res[k] < 0:
            out.append(f"{c}: worst {k.replace('_all', '')} slack {res[k]:g} ns")
    return out
