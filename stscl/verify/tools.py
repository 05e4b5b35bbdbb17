"""Thin drivers for Magic, KLayout and netgen batch runs.

Each runs a script, keeps the log beside its outputs, parses the counts and
raises ToolError naming the cell and the rule/net on failure.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from stscl.tech.paths import KitError, pdk_root  # noqa: F401  (re-exported for the verify modules)


class ToolError(RuntimeError):
    pass


class MissingTool(ToolError):
    """A tool the flow needs is not installed."""


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise MissingTool(f"tool '{name}' is not on PATH")
    return path


def magicrc() -> Path:
    return pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"


def run(cmd: list[str], cwd: Path, log: Path, what: str, timeout: int = 1800) -> str:
    """Run a tool; ``timeout`` (s) is a hang guard, not a budget."""
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           timeout=timeout, errors="replace")
    except subprocess.TimeoutExpired:
        raise ToolError(f"{what}: no end after {timeout} s ({' '.join(cmd[:2])}): stopped by the hang guard "
                        f"(not a budget); log {log}") from None
    log.write_text(p.stdout)
    if p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-15:])
        raise ToolError(f"{what}: {Path(cmd[0]).name} exited {p.returncode}; log {log}\n{tail}")
    return p.stdout


def magic(script: str, cwd: Path, name: str, what: str) -> str:
    """Run a Magic Tcl script in batch; the script ends with 'quit -noprompt'."""
    cwd = Path(cwd)
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    out = run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), tcl.name], cwd,
              cwd / f"{name}.log", what)
    if "MAGIC_DONE" not in out:
        tail = "\n".join(out.splitlines()[-15:])
        raise ToolError(f"{what}: Magic stopped before the end of {tcl}; log {cwd / (name + '.log')}\n{tail}")
    return out


PEX_CAP_DIGITS = 3


def _round_cap(v: str) -> str:
    """A capacitor value to PEX_CAP_DIGITS significant digits ("0.95242f" -> "0.952f").
    Magic's sums of area and fringe terms move in the 5th digit from run to run
    (seen: 0.95242f / 0.95241f); three digits are well inside what the
    extraction model can claim."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        return v
    x = float(m.group(1))
    s = "0" if x == 0 else f"{float(f'{x:.{PEX_CAP_DIGITS}g}'):.12g}"
    return s + m.group(2)


def canonical_pex(path: Path) -> None:
    """Magic's ext2spice writes the coupling capacitors in hash-table order, which
    changes from run to run; ngspice then sums the matrix in another order and the
    last digits of a characterisation move.  Sort the capacitor lines of every
    subcircuit by (node, node, value), rounded by _round_cap, and renumber them, so one layout gives
    one netlist text.  Magic also names a coupling capacitor's two nodes in either order (the
    180-site scl_replica_bias: 'VBN VBP 1f' in one build, 'VBP VBN 1f' in another, same layout),
    so each pair is put in sorted order first.  Rewritten in place through a temporary file."""
    path = Path(path)
    lines = path.read_text().splitlines()
    out, caps = [], []

    def flush():
        for f in caps:
            f[3] = _round_cap(f[3])
            f[1], f[2] = sorted(f[1:3])
        caps.sort(key=lambda f: (f[1], f[2], f[3:]))
        out.extend(" ".join([f"C{i}"] + f[1:]) for i, f in enumerate(caps))
        caps.clear()

    for ln in lines:
        f = ln.split()
        if f and f[0][:1] in ("C", "c") and f[0][1:].isdigit() and len(f) >= 4:
            caps.append(f)
            continue
        if caps:
            flush()
        out.append(ln)
    if caps:
        flush()
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text("\n".join(out) + "\n")
    tmp.replace(path)


@dataclass
class DrcResult:
    count: int
    rules: dict  # rule text -> (count, first location "x,y um")

    def summary(self, n: int = 5) -> str:
        items = sorted(self.rules.items(), key=lambda kv: -kv[1][0])[:n]
        return "; ".join(f"{k}: {v[0]} (first at {v[1]})" for k, v in items)


MAGIC_DRC_TCL = """
drc style drc(full)
drc euclidean on
drc check
drc catchup
set n [drc list count total]
puts "DRC_TOTAL $n"
foreach {msg boxes} [drc listall why] {
    set b [lindex $boxes 0]
    puts "DRC_RULE [llength $boxes] {[lindex $b 0] [lindex $b 1]} $msg"
}
puts MAGIC_DONE
"""


def parse_magic_drc(out: str) -> DrcResult:
    m = re.search(r"^DRC_TOTAL (\d+)", out, re.M)
    if not m:
        raise ToolError("Magic DRC printed no total")
    rules = {}
    for cnt, loc, msg in re.findall(r"^DRC_RULE (\d+) \{(.*?)\} (.*)$", out, re.M):
        xy = loc.split()
        try:  # drc listall why gives internal units (0.005 um with magscale 1 2)
            loc = f"{float(xy[0]) * 0.005:.3f},{float(xy[1]) * 0.005:.3f} um"
        except (ValueError, IndexError):
            pass
        rules[msg.strip()] = (int(cnt), loc)
    return DrcResult(int(m.group(1)), rules)


def klayout_drc(gds: Path, top: str, cwd: Path, what: str) -> DrcResult:
    deck = pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    report = Path(cwd) / f"{top}.lyrdb"
    if report.exists():
        report.unlink()
    run([tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
         "-rd", f"report={report}", "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
         "-rd", "thr=2"], Path(cwd), Path(cwd) / f"{top}.klayout.log", what)
    if not report.exists():
        raise ToolError(f"{what}: KLayout wrote no report {report}")
    root = ET.parse(report).getroot()
    rules: dict = {}
    total = 0
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip("'")
        vals = item.find("values")
        loc = ""
        if vals is not None and len(vals):
            loc = (vals[0].text or "")[:60]
        n, first = rules.get(cat, (0, loc))
        rules[cat] = (n + 1, first)
        total += 1
    return DrcResult(total, rules)


@dataclass
class LvsResult:
    match: bool
    text: str
    log: Path


def netgen_lvs(layout: Path, cell: str, ref: Path, ref_cell: str, cwd: Path, what: str) -> LvsResult:
    setup = pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    out = Path(cwd) / f"{cell}.lvs.out"
    run([tool("netgen"), "-batch", "lvs", f"{layout} {cell}", f"{ref} {ref_cell}", str(setup), str(out)],
        Path(cwd), Path(cwd) / f"{cell}.netgen.log", what)
    text = out.read_text(errors="replace")
    final = text.split("Final result")[-1]
    # "match uniquely with property errors" (W, L or m differ) is a mismatch, not a match
    return LvsResult("Circuits match uniquely." in text and "do not match" not in final
                     and "Property errors were found" not in final, text, out)
