"""OpenSTA on the stscl Liberty files: read, link a small structural block,
report the worst path.

    python -m stscl.flow.sta [netlist.v top] [--lib LIB]   (default: tests/cases/sta_block.v, every
                                                            corner's committed Liberty)

A Liberty file is read by :func:`check_liberty` before OpenSTA sees it (OpenSTA reads some
broken files without a word): a file cut short or garbled, a missing netlist or Liberty, no
``sta`` on PATH: one ``error:`` line naming it, exit status 2.

How the differential pins are modelled (see the Liberty header): OpenSTA
ignores ``complementary_pin``, so both rails are explicit outputs: X_P has
the cell function on the inputs' _P rails and arcs from the _P inputs; X_N
has the complementary function on the _N rails and arcs from the _N inputs
(same tables, rise and fall exchanged).  A netlist wires _P to _P and _N to
_N, so OpenSTA times the two rails as two parallel graphs and reports both.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from stscl import InputError
from stscl.tech import paths
from stscl.characterize.arcs import REF_LOAD_PF, REF_SLEW_NS
from stscl.characterize.liberty import lib_path
from stscl.tech.oppoint import CORNERS

from stscl.tech.paths import ROOT
BLOCK = paths.CASES / "sta_block.v"
_WARN = re.compile(r"^\s*(warning|error)\b.*$", re.I | re.M)


class LibertyError(InputError):
    """A Liberty file that cannot be read: cut short or garbled."""


def check_liberty(lib: Path) -> None:
    """The Liberty grammar, strictly: ``name : value ;`` and ``name ( args ) { ... }`` or
    ``name ( args ) ;`` (the ``;`` may be left out), one ``library`` group, nothing after it.
    LibertyError naming the file and line of the first statement that breaks it."""
    from stscl.characterize.libparse import _TOKEN

    text = Path(lib).read_text(errors="replace")
    toks = [(m.group(0), m.start()) for m in _TOKEN.finditer(text)
            if not m.group(0).startswith("/*") and m.group(0) != "\\\n"]

    def fail(k: int, what: str):
        at = toks[k][1] if k < len(toks) else len(text)
        raise LibertyError(f"{lib}: line {text.count(chr(10), 0, at) + 1}: {what}")
    k, depth, groups = 0, [], 0
    while k < len(toks):
        t = toks[k][0]
        if t == "}":
            if not depth:
                fail(k, "'}' closes no group")
            depth.pop()
            k += 1
            continue
        if t in "{}();:,\"" or t.startswith('"'):
            fail(k, f"{t!r} where a name should be")
        if not depth and groups:
            fail(k, f"{t!r} after the library group")
        nxt = toks[k + 1][0] if k + 1 < len(toks) else None
        if nxt == ":":
            j = k + 2
            while j < len(toks) and toks[j][0] not in (";", "{", "}", ":"):
                j += 1
            if j >= len(toks) or toks[j][0] != ";" or j == k + 2:
                fail(k, f"attribute {t} not ended by a value and ';'")
            k = j + 1
        elif nxt == "(":
            j = k + 2
            while j < len(toks) and toks[j][0] not in (")", "(", "{", "}", ";", ":"):
                j += 1
            if j >= len(toks) or toks[j][0] != ")":
                fail(k, f"{t} ( ... not closed by ')'")
            if j + 1 < len(toks) and toks[j + 1][0] == "{":
                if not depth and t != "library":
                    fail(k, f"group {t} outside the library group")
                groups += not depth
                depth.append(t)
                k = j + 2
            else:
                k = j + 2 if j + 1 < len(toks) and toks[j + 1][0] == ";" else j + 1
        else:
            fail(k, f"{t!r} is neither an attribute nor a group")
    if depth:
        fail(len(toks), f"the file ends inside group {depth[-1]} (cut short?)")
    if not groups:
        fail(len(toks), "no library group")


@dataclass
class StaResult:
    corner: str
    log: str
    warnings: list
    arrival: float  # ns, worst data arrival time
    path: str  # the report_checks text


def script(lib: Path, netlist: Path, top: str, slew_ns: float, load_pf: float) -> str:
    return f"""
read_liberty {lib}
read_verilog {netlist}
link_design {top}
create_clock -name vclk -period 100000
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition {slew_ns} [all_inputs]
set_load {load_pf} [all_outputs]
puts "STA_REPORT_BEGIN"
report_checks -path_delay max -fields {{slew cap input_pins}} -digits 3
report_checks -path_delay max -through [get_pins u5/X_N] -digits 3
report_checks -path_delay max -through [get_pins u5/X_P] -digits 3
puts "STA_REPORT_END"
exit
"""


SEQ_BLOCK = paths.CASES / "sta_seq.v"


def seq_script(lib: Path, netlist: Path, top: str, slew_ns: float, load_pf: float) -> str:
    """A real clock on clk_p (clk_n its other rail, the same edges): setup and hold checks of
    the latch and the flip-flops."""
    return f"""
read_liberty {lib}
read_verilog {netlist}
link_design {top}
create_clock -name clk -period 20000 [get_ports clk_p]
create_clock -name clk_n -period 20000 -waveform {{10000 20000}} [get_ports clk_n]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports {{clk_p clk_n}}]]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition {slew_ns} [all_inputs]
set_load {load_pf} [all_outputs]
puts "STA_REPORT_BEGIN"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "STA_REPORT_END"
exit
"""


def run(corner: str, netlist: Path = BLOCK, top: str = "sta_block", lib: Path | None = None,
        slew_ns: float = REF_SLEW_NS, load_pf: float = REF_LOAD_PF, make_script=script) -> StaResult:
    if shutil.which("sta") is None:
        from stscl.verify.tools import MissingTool
        raise MissingTool("tool 'sta' (OpenSTA) is not on PATH")
    lib = lib or lib_path(corner)
    if not Path(lib).is_file():
        raise FileNotFoundError(f"{lib} missing: run `make views`")
    if not Path(netlist).is_file():
        raise FileNotFoundError(f"{netlist}: no such netlist")
    check_liberty(lib)
    with tempfile.TemporaryDirectory(prefix="stscl_sta_") as td:
        tcl = Path(td) / "run.tcl"
        tcl.write_text(make_script(Path(lib), Path(netlist), top, slew_ns, load_pf))
        try:  # a hang guard, not a budget: OpenSTA reads and times the block in seconds
            p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                               text=True, timeout=300, cwd=td)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"sta on {lib}: no end after 300 s: stopped by the hang guard (not a budget)") from None
    log = p.stdout + p.stderr
    if p.returncode != 0 or "STA_REPORT_END" not in log:
        raise RuntimeError(f"sta failed (exit {p.returncode}) on {lib}:\n{log[-3000:]}")
    rep = log.split("STA_REPORT_BEGIN", 1)[1].split("STA_REPORT_END", 1)[0]
    arr = [float(x) for x in re.findall(r"^\s*(-?[\d.]+)\s+data arrival time", rep, re.M)]
    if not arr:
        raise RuntimeError(f"no path reported on {lib}:\n{rep}")
    return StaResult(corner, log, _WARN.findall(log) and [m.group(0) for m in _WARN.finditer(log)], arr[0], rep)


def main(argv: list[str]) -> int:
    libs = {}
    if "--lib" in argv:  # one given Liberty instead of every corner's
        i = argv.index("--lib")
        if i + 1 >= len(argv):
            raise InputError("usage: python -m stscl.flow.sta [netlist.v top] [--lib LIB]")
        libs = {Path(argv[i + 1]).name: Path(argv[i + 1])}
        argv = argv[:i] + argv[i + 2:]
    netlist, top = (Path(argv[0]), argv[1]) if len(argv) >= 2 else (BLOCK, "sta_block")
    paths.pdk_root()  # the project's tools run with the kit (stscl/tech/paths.py): KitError, one line, exit 2
    rc = 0
    for corner in libs or CORNERS:
        r = run(corner, netlist, top, lib=libs.get(corner))
        print(f"== {corner}: worst arrival {r.arrival:.3f} ns; warnings: {len(r.warnings)}")
        for w in r.warnings:
            print("   " + w)
        print(r.path)
        rc |= bool(r.warnings)
    return rc


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
