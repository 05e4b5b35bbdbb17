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

from stscl import InputError
from stscl.characterize.spice import NUMBER
from stscl.tech.paths import KitError, pdk_root  # noqa: F401  (re-exported for the verify modules)


class ToolError(RuntimeError):
    pass


class MissingTool(ToolError, InputError):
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
    bad = read_problems(out, cwd)
    if bad:
        raise ToolError(f"{what}: {bad[0]} (log {cwd / (name + '.log')})")
    return out


# what Magic prints, and goes on, when a layout it reads holds something it cannot use: the
# cell would then be checked without it (a layer it does not know is left out of DRC and of
# every view), so any of these fails the run
# ("Creating new cell": a cell loaded by name whose .mag is not there is made empty, and an empty
# cell passes DRC)
_MAGIC_READ_BAD = re.compile(r"Unrecognized layer|couldn't be read|could not be read|Error while reading|"
                             r"Creating new cell", re.I)


def read_problems(out: str, cwd: Path) -> list[str]:
    """One line per problem Magic printed while reading a layout: the problem and the .mag file
    it read last before it (Magic names the cell it reads, not the file, in its message)."""
    last = ""
    found = []
    for line in out.splitlines():
        if m := re.match(r"Cell (\S+) read from (.*)$", line.strip()):
            where = re.sub(r"^path ", "", m.group(2).strip())
            last = str(Path(cwd) / f"{m.group(1)}.mag") if where == "current working directory" \
                else f"{where.rstrip('/')}/{m.group(1)}.mag"
        elif _MAGIC_READ_BAD.search(line):
            m = re.search(r"[Cc]ell (\S+) (?:couldn't|could not) be read", line)
            file = str(Path(cwd) / f"{m.group(1)}.mag") if m else last or "the layout"
            found.append(f"Magic could not read all of {file}: {line.strip()}")
    return found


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
    # every marker: (rule, cell, x um, y um); cell "" when (x, y) is in the checked top's own
    # coordinates (Magic's flattened copy), else the cell the marker lies in (KLayout's deep mode)
    marks: tuple = ()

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
    foreach b $boxes {
        puts "DRC_BOX {[expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]} $msg"
    }
}
puts "DRC_END $n"
puts MAGIC_DONE
"""


def parse_magic_drc(out: str, what: str = "Magic DRC", log: Path | str = "") -> DrcResult:
    """The count, the rules and every marker of a run of :data:`MAGIC_DRC_TCL`.  A report
    without its total or its closing line (``DRC_END`` with the same total) is not a pass:
    a ToolError naming ``what`` (the cell and the check) and the log."""
    m = re.search(r"^DRC_TOTAL (\d+)", out, re.M)
    end = re.search(r"^DRC_END (\d+)", out, re.M)
    where = f" (log {log})" if log else ""
    if not m:
        raise ToolError(f"{what}: Magic printed no DRC total: no verdict{where}")
    if not end or end.group(1) != m.group(1):
        raise ToolError(f"{what}: Magic's DRC report has no closing line: cut short, no verdict{where}")
    marks = []
    for x, y, msg in re.findall(r"^DRC_BOX \{(\S+) (\S+)\} (.*)$", out, re.M):
        marks.append((msg.strip(), "", float(x) * 0.005, float(y) * 0.005))
    rules = {}
    for cnt, loc, msg in re.findall(r"^DRC_RULE (\d+) \{(.*?)\} (.*)$", out, re.M):
        xy = loc.split()
        try:  # drc listall why gives internal units (0.005 um with magscale 1 2)
            loc = f"{float(xy[0]) * 0.005:.3f},{float(xy[1]) * 0.005:.3f} um"
        except (ValueError, IndexError):
            pass
        rules[msg.strip()] = (int(cnt), loc)
    return DrcResult(int(m.group(1)), rules, tuple(marks))


def has_shapes(gds: Path, top: str) -> bool:
    """Whether cell ``top`` of ``gds`` (with its children) holds any shape."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    return c is not None and not c.dbbox().empty()


KLAYOUT_END = re.compile(r"^\s*release \S+\s*$", re.M)  # sky130A_mr.drc's last logger line


def klayout_drc(gds: Path, top: str, cwd: Path, what: str) -> DrcResult:
    deck = pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    report = Path(cwd) / f"{top}.lyrdb"
    if report.exists():
        report.unlink()
    log = Path(cwd) / f"{top}.klayout.log"
    out = run([tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
               "-rd", f"report={report}", "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
               "-rd", "thr=2"], Path(cwd), log, what)
    if not report.exists():
        raise ToolError(f"{what}: KLayout wrote no report {report}")
    if not has_shapes(gds, top):
        raise ToolError(f"{what}: {top} in {gds} holds no shape: nothing to check, no verdict")
    if not KLAYOUT_END.search(out):  # the deck's last line: every rule section ran
        raise ToolError(f"{what}: the deck's closing line ('release ...') is not in {log}: cut short, no verdict")
    return read_lyrdb(report, what)


_XY = re.compile(rf"\(\s*({NUMBER})\s*,\s*({NUMBER})")  # a marker's first point: "(x,y"


def read_lyrdb(report: Path, what: str = "KLayout DRC") -> DrcResult:
    """The count, the rules and every marker of a KLayout report database.  A report that is
    not whole (no XML root, no ``items`` section) or an item without its category or a
    location is not a pass: a ToolError naming ``what`` and the file."""
    try:
        root = ET.parse(report).getroot()
    except (ET.ParseError, OSError) as e:
        raise ToolError(f"{what}: KLayout report {report} cannot be read ({e}): no verdict") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ToolError(f"{what}: KLayout report {report} has no items section: no verdict")
    rules: dict = {}
    marks = []
    for item in items.iter("item"):
        cat = (item.findtext("category") or "").strip("'")
        vals = item.find("values")
        text = (vals[0].text or "") if vals is not None and len(vals) else ""
        xy = _XY.search(text)
        if not cat or not xy:
            raise ToolError(f"{what}: KLayout report {report}: an item without a rule or a location: no verdict")
        cell = (item.findtext("cell") or "").split("$")[0]
        marks.append((cat, cell, float(xy.group(1)), float(xy.group(2))))
        n, first = rules.get(cat, (0, text[:60]))
        rules[cat] = (n + 1, first)
    return DrcResult(len(marks), rules, tuple(marks))


@dataclass
class LvsResult:
    match: bool
    text: str
    log: Path
    reasons: tuple[str, ...] = ()  # why it is not a match, one line each


def port_order_errors(layout: Path, ref: Path, names=None) -> list[str]:
    """One line per subcircuit that both netlists define (or each of ``names``) whose
    ``.subckt`` lines list the same ports in another order: a netlist that instantiates the
    cell by position (a SPICE deck, a block's CDL) would be miswired, while netgen, which pairs
    pins by name, still says "match".  The line names the first two ports out of place."""
    from stscl.characterize.spice import subckts  # the project's one .subckt reader
    lay, rf = subckts(layout), subckts(ref)
    out = []
    for n in (sorted(set(lay) & set(rf)) if names is None else names):
        a, b = rf.get(n.lower()), lay.get(n.lower())
        if a is None or b is None:
            out.append(f"{n}: no .subckt {n} in {ref if a is None else layout}")
            continue
        if a == b or sorted(a) != sorted(b):
            continue  # same order, or other pins (netgen's pin match reports those)
        k = next(i for i, (x, y) in enumerate(zip(a, b)) if x != y)
        out.append(f"{n}: port {k + 1} is {a[k]} in {Path(ref).name} but {b[k]} in {Path(layout).name} "
                   f"(where {a[k]} is port {b.index(a[k]) + 1}): ports {a[k]} and {b[k]} out of order")
    return out


# netgen lines that mean "not a match" wherever they stand: in the final result or in the
# comparison of any subcircuit (a two-level netlist prints "Circuits match uniquely." at the
# end while its cell "had property errors")
_LVS_BAD = (
    (re.compile(r"property errors", re.I), "property errors (W, L or m beyond the setup's tolerance)"),
    (re.compile(r"do not match", re.I), "netlists do not match"),
    (re.compile(r"\*\*Mismatch\*\*"), "a mismatch (device or net count, or a pin)"),
    (re.compile(r"no matching pin", re.I), "a pin with no match"),
    (re.compile(r"failed pin matching", re.I), "pin matching failed"),
)


def lvs_verdict(text: str) -> tuple[bool, tuple[str, ...]]:
    """(match, reasons) of a netgen report: a match only when its final result says
    "Circuits match uniquely." and no line of the whole report (every level of the netlist)
    tells of property errors, a mismatch or an unmatched pin."""
    reasons = []
    final = text.split("Final result")[-1] if "Final result" in text else ""
    if "Circuits match uniquely." not in final:
        reasons.append("no final 'Circuits match uniquely.'")
    for rx, why in _LVS_BAD:
        hit = next((ln.strip() for ln in text.splitlines() if rx.search(ln)), None)
        if hit:
            reasons.append(f"{why}: '{hit[:120]}'")
    return not reasons, tuple(reasons)


def netgen_lvs(layout: Path, cell: str, ref: Path, ref_cell: str, cwd: Path, what: str) -> LvsResult:
    """netgen with the kit's sky130A set-up (W and L within 1 %), read by :func:`lvs_verdict`,
    and the port order of every subcircuit both netlists define (:func:`port_order_errors`)."""
    setup = pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    out = Path(cwd) / f"{cell}.lvs.out"
    run([tool("netgen"), "-batch", "lvs", f"{layout} {cell}", f"{ref} {ref_cell}", str(setup), str(out)],
        Path(cwd), Path(cwd) / f"{cell}.netgen.log", what)
    if not out.is_file():
        raise ToolError(f"{what}: netgen wrote no report {out}")
    text = out.read_text(errors="replace")
    ok, reasons = lvs_verdict(text)
    # the project's own cells (a kit cell's extracted port order is Magic's reading of the kit's
    # GDS, not a view of this project; the top of a block is bound by name)
    from stscl.cells import celltable
    ours = set(celltable.CELLS) | set(celltable.CIRCUITS)
    from stscl.characterize.spice import subckts
    common = set(subckts(Path(layout))) & set(subckts(Path(ref)))
    order = port_order_errors(Path(layout), Path(ref), sorted(n for n in common if n in ours))
    reasons += tuple(f"port order: {e}" for e in order)
    return LvsResult(ok and not order, text, out, tuple(reasons))
