"""LEF antenna areas against the cells' own extraction: every signal pin's ANTENNAGATEAREA and
ANTENNADIFFAREA must equal the gate and diffusion area of the pin's net in ``build/<cell>/<cell>.ext``.

What Magic's ``lef write`` reports (lef/lefWrite.c, lefWriteMacro): it selects the net of the
pin's label through the tech file's ``connect`` rules and sums, on the first plane that has any,
the area of the tiles of
  * gate types (ANTENNAGATEAREA): the types of the extract section's MOSFET and ``msubcircuit``
    devices (``allfets`` connect to poly), i.e. the channel, W x L, of every transistor gated by
    the net;
  * diffusion types (ANTENNADIFFAREA): the extract section's ``tiedown alldiffnonfet``, i.e. n/p
    diffusion, their contacts and the n/p taps (nsd, psd) of the net: the transistors'
    source/drain areas (AD/AS) *and* the n-well tap diffusion of an output whose PMOS load
    n-well is tied to it (nwell connects to nsd), e.g. scl_buf X_P = 0.1302 (NMOS drain)
    + 0.2604 (PMOS source) + 0.2646 (tap) = 0.6552 um^2.  Power and ground pins get none.

Computed here without Magic, from the .ext records: the gate area is l x w of each ``device``
record whose gate terminal is the pin's node; the diffusion area is the pin node's area in the
``resist`` classes of sky130A.tech whose types are ``tiedown`` types (read from the tech file,
aliases and type names expanded, for the .ext's style), in the units of its ``scale`` line.
Which figures must be there: an input pin's gate area, an output pin's diffusion area (both
for INOUT); a missing one where the extraction has area stops the check (exit 2), a figure the
LEF gives besides (an output's gate, an input's diffusion) is compared too.  A device other than
a MOSFET (a diode's diffusion is in no resist class) or a subcell stops the check.

Tolerance: Magic prints ``%f`` (six decimals, half a unit = 5e-7) of a float32 product
(0.005 as float, its square, times the integer area: four roundings, 2**-22 relative), so a
figure agrees when |LEF - extracted| <= 5e-7 + 2**-22 * extracted; nothing looser is needed.

    python -m stscl.verify.antennalef [--build DIR] [LEF ...]
(default: views/lef/stscl.lef and build/platform/stscl_cells.lef when present); one line per
problem, exit 0 all agree, 1 a figure disagrees, 2 the check cannot run.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from stscl.tech import paths

TOL_ABS = 0.5e-6  # half a unit of the LEF's sixth decimal
TOL_REL = 2.0 ** -22  # four float32 roundings in Magic's figure
LEFS = (paths.LEF_DIR / "stscl.lef", paths.BUILD / "platform" / "stscl_cells.lef")
KEYS = {"gate": "ANTENNAGATEAREA", "diff": "ANTENNADIFFAREA"}
REQUIRED = {"INPUT": ("gate",), "OUTPUT": ("diff",), "INOUT": ("gate", "diff")}
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class AntennaError(Exception):
    """The check cannot run; ``errors`` holds one line per cause."""

    def __init__(self, errors: list[str]):
        super().__init__("\n".join(errors))
        self.errors = errors


def tolerance(area: float) -> float:
    return TOL_ABS + TOL_REL * abs(area)


@dataclass
class PinAreas:
    cell: str
    pin: str
    direction: str
    lef: dict[str, float | None]  # {"gate": ANTENNAGATEAREA, "diff": ANTENNADIFFAREA}, None: no line
    extracted: dict[str, float]  # {"gate": um^2, "diff": um^2} of the pin's node
    terminal_diff: float  # the part of "diff" in transistor source/drain terminals (AD/AS)
    problems: list[str] = field(default_factory=list)


def parse_lef(path: Path) -> dict[str, dict[str, dict]]:
    """{macro: {pin: {"direction", "use", "gate", "diff"}}}; AntennaError on a line it cannot read."""
    errors: list[str] = []
    out: dict[str, dict[str, dict]] = {}
    macro = pin = None
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line, where = raw.strip(), f"{path}:{n}"
        word = line.split()[0] if line else ""
        if word == "MACRO":
            if not (m := re.fullmatch(r"MACRO\s+(\S+)", line)) or m[1] in out:
                errors.append(f"{where}: unreadable or repeated MACRO line: {line!r}")
                continue
            macro, pin = m[1], None
            out[macro] = {}
        elif macro and word == "PIN":
            if not (m := re.fullmatch(r"PIN\s+(\S+)", line)):
                errors.append(f"{where}: unreadable PIN line: {line!r}")
                continue
            pin = m[1]
            out[macro][pin] = {"direction": None, "use": "SIGNAL", "gate": None, "diff": None}
        elif word == "END" and len(line.split()) == 2:
            name = line.split()[1]
            if pin and name == pin:
                pin = None
            elif macro and name == macro:
                macro = pin = None
        elif macro and pin and word in ("DIRECTION", "USE"):
            if not (m := re.fullmatch(rf"{word}\s+(\w+).*;", line)):
                errors.append(f"{where}: unreadable {word} line: {line!r}")
                continue
            out[macro][pin][word.lower()] = m[1]
        elif word in KEYS.values():
            kind = "gate" if word == KEYS["gate"] else "diff"
            m = re.fullmatch(rf"{word}\s+(\S+)(\s+LAYER\s+\S+)?\s*;", line)
            if not (macro and pin) or not m or not NUMBER.fullmatch(m[1]):
                errors.append(f"{where}: unreadable {word} line (or outside a PIN): {line!r}")
            elif out[macro][pin][kind] is not None:
                errors.append(f"{where}: {macro}: pin {pin}: a second {word} line")
            else:
                out[macro][pin][kind] = float(m[1])
    if errors:
        raise AntennaError(errors)
    return out


@lru_cache(maxsize=None)
def _tech_style(tech: Path, style: str) -> tuple[float, tuple[tuple[int, bool], ...]]:
    """(lambda, ((resistance, is_diffusion), ...)) of extract style ``style`` ("ngspice()") of a
    Magic tech file: the ``resist`` rows that apply to the style's variant, each marked when its
    types meet the ``tiedown`` types (aliases and type names expanded)."""
    text = re.sub(r"\\\n", " ", tech.read_text())
    sec = {m[1]: m[2] for m in re.finditer(r"^(\w+)\s*\n(.*?)^end\b", text, re.S | re.M)}
    names, aliases = {}, {}
    for ln in sec["types"].splitlines():
        if len(f := ln.split()) == 2:
            for a in f[1].split(","):
                names[a] = f[1].split(",")[0]
    for ln in sec["aliases"].splitlines():
        if len(f := ln.split()) == 2:
            aliases[f[0]] = f[1].split(",")

    def expand(spec: str) -> set[str]:
        out = set()
        for t in re.sub(r"[()]|/\w+$", "", spec).split(","):
            t = t.lstrip("*")
            out |= expand(",".join(aliases[t])) if t in aliases else {names.get(t, t)}
        return out

    base, variant = re.fullmatch(r"(\w+)(\(.*\))", style).groups()
    lam, rows, tied, inside, on = None, [], set(), False, True
    for ln in sec["extract"].splitlines():
        f = ln.split()
        if not f or f[0].startswith("#"):
            continue
        if f[0] == "style":
            inside, on = f[1] == base, True
        elif inside and f[0] == "variants":
            on = f[1] == "*" or variant in f[1].split(",")
        elif inside and on and f[0] == "lambda":
            lam = float(f[1])
        elif inside and on and f[0] == "tiedown":
            tied |= expand(f[1])
        elif inside and on and f[0] == "resist" and f[2] != "None":
            rows.append((f[1], int(float(f[2]))))
    if lam is None or not rows:
        raise AntennaError([f"{tech}: no extract style {style} with lambda and resist rows"])
    return lam, tuple((r, bool(expand(t) & tied)) for t, r in rows)


def parse_ext(ext: Path) -> tuple[dict[str, float], dict[str, float], dict[str, float]]:
    """({node: gate um^2}, {node: diffusion um^2}, {node: source/drain terminal um^2}) of a flat .ext."""
    head: dict[str, list[str]] = {}
    alias: dict[str, str] = {}
    gate, diff, term = {}, {}, {}
    errors: list[str] = []
    nodes, devices = [], []
    for n, raw in enumerate(ext.read_text().splitlines(), 1):
        f = raw.split()
        if not f:
            continue
        if f[0] in ("tech", "style", "scale", "resistclasses"):
            head[f[0]] = f[1:]
        elif f[0] in ("node", "substrate"):
            nodes.append((n, f))
        elif f[0] == "device":
            devices.append((n, raw))
        elif f[0] == "equiv":
            alias[f[2].strip('"')] = f[1].strip('"')
        elif f[0] == "use":
            errors.append(f"{ext}:{n}: a subcell (use record): only flat cells are read")
    if head.get("tech") != ["sky130A"] or not {"style", "scale", "resistclasses"} <= set(head):
        raise AntennaError([f"{ext}: not a sky130A extraction with style, scale and resistclasses "
                            f"lines (tech {' '.join(head.get('tech', ['none']))})"])
    lam, rows = _tech_style(paths.kit("libs.tech/magic/sky130A.tech"), head["style"][0])
    if [r for r, _ in rows] != [int(v) for v in head["resistclasses"]]:
        raise AntennaError([f"{ext}: its resistclasses are not the resist rows of sky130A.tech "
                            f"style {head['style'][0]}"])
    um = float(head["scale"][2]) * 1e-2 / lam  # lscale is centimicrons per unit, times the style's lambda
    for n, f in nodes:
        areas = f[7:]  # node "name" R C x y type, then area and perimeter of each resist class
        if len(areas) != 2 * len(rows):
            errors.append(f"{ext}:{n}: node record with {len(areas)} area/perimeter figures, not {2 * len(rows)}")
            break
        try:
            a = sum(float(areas[2 * i]) for i, (_, d) in enumerate(rows) if d)
        except ValueError:
            errors.append(f"{ext}:{n}: unreadable node record")
            break
        diff[f[1].strip('"')] = diff.get(f[1].strip('"'), 0.0) + a * um * um
    for n, raw in devices:
        tok = [a or b for a, b in re.findall(r'"([^"]*)"|(\S+)', raw)]
        quoted = [i for i, t in enumerate(re.findall(r'"[^"]*"|\S+', raw)) if t.startswith('"')]
        try:
            prm = dict(t.split("=", 1) for t in tok[7:quoted[0]] if "=" in t)
            if tok[1] != "msubckt" or not MOSFET.match(tok[2]) or len(quoted) < 4 or not {"l", "w"} <= set(prm):
                errors.append(f"{ext}:{n}: device {tok[2]} is not a MOSFET record with l, w and two "
                              f"terminals: its gate and diffusion cannot be counted here")
                continue
            g = tok[quoted[1]]
            gate[g] = gate.get(g, 0.0) + float(prm["l"]) * float(prm["w"]) * um * um
            for i in quoted[2:]:  # each terminal: "node" length area,perimeter
                term[tok[i]] = term.get(tok[i], 0.0) + float(tok[i + 2].split(",")[0]) * um * um
        except (IndexError, ValueError):
            errors.append(f"{ext}:{n}: unreadable device record")
    if errors:
        raise AntennaError(errors)
    for a, b in alias.items():
        for d in (gate, diff, term):
            if a in d:
                d[b] = d.get(b, 0.0) + d.pop(a)
    return gate, diff, term


def check_lef(lef: Path, build_dir: Path = paths.BUILD) -> dict[str, dict[str, PinAreas]]:
    """{cell: {pin: PinAreas}} of every signal pin of every MACRO of ``lef``, against
    ``build_dir/<cell>/<cell>.ext``; AntennaError (every cause) when the check cannot run."""
    lef = Path(lef)
    if not lef.is_file():
        raise AntennaError([f"{lef}: no such LEF"])
    out: dict[str, dict[str, PinAreas]] = {}
    errors: list[str] = []
    for cell, pins in parse_lef(lef).items():
        ext = Path(build_dir) / cell / f"{cell}.ext"
        if not ext.is_file():
            errors.append(f"{lef}: {cell}: no extraction {ext} (the cell is not built)")
            continue
        try:
            gate, diff, term = parse_ext(ext)
        except AntennaError as e:
            errors += [f"{lef}: {cell}: {m}" for m in e.errors]
            continue
        out[cell] = {}
        for pin, p in pins.items():
            if p["use"] in ("POWER", "GROUND"):
                continue
            where = f"{lef}: {cell}: pin {pin}"
            if p["direction"] not in REQUIRED or pin not in diff:
                errors.append(f"{where}: " + (f"DIRECTION {p['direction']} is not INPUT, OUTPUT or INOUT"
                                              if pin in diff else f"no node {pin} in {ext}"))
                continue
            got = {"gate": gate.get(pin, 0.0), "diff": diff[pin]}
            r = out[cell][pin] = PinAreas(cell, pin, p["direction"], {k: p[k] for k in KEYS}, got,
                                          term.get(pin, 0.0))
            for kind, key in KEYS.items():
                v, x = p[kind], got[kind]
                if v is None:
                    if kind in REQUIRED[p["direction"]] and x > 0:
                        errors.append(f"{where}: no {key} line, the extraction has {x:.6f} um^2")
                elif abs(v - x) > tolerance(x):
                    r.problems.append(f"{where}: {key} {v:.6f} but {ext.name} has {x:.6f} um^2 of "
                                      + ("gate" if kind == "gate" else f"diffusion ({r.terminal_diff:.6f} in "
                                         f"transistor terminals, {x - r.terminal_diff:.6f} besides, e.g. taps)")
                                      + f" (off by {v - x:+.2e}, tolerance {tolerance(x):.2e})")
    if errors:
        raise AntennaError(errors)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m stscl.verify.antennalef",
                                 description="LEF antenna areas against the cells' extraction")
    ap.add_argument("lef", nargs="*", type=Path, help="default: views/lef/stscl.lef and "
                    "build/platform/stscl_cells.lef when present")
    ap.add_argument("--build", type=Path, default=paths.BUILD, help="folder of the built cells (build/)")
    args = ap.parse_args(argv)
    paths.pdk_root()  # the kit first (the tech file's types): KitError, one line on stderr, exit 2
    rc = 0
    for lef in args.lef or [f for i, f in enumerate(LEFS) if i == 0 or f.is_file()]:
        try:
            res = check_lef(lef, args.build)
        except (AntennaError, paths.KitError) as e:
            print("\n".join(f"error: {m}" for m in getattr(e, "errors", [str(e)])), file=sys.stderr, flush=True)
            rc = 2
            continue
        probs = [m for pins in res.values() for r in pins.values() for m in r.problems]
        print("\n".join(probs) or f"{lef}: antenna areas of {sum(len(v) for v in res.values())} signal pins "
              f"in {len(res)} cells agree with their extraction")
        rc = max(rc, 1 if probs else 0)
    return rc


if __name__ == "__main__":
    sys.exit(main())
