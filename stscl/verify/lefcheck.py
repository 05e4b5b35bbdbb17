"""LEF-vs-layout check: every LEF pin rectangle must lie on the cell's own
shape of that pin (the li1/met1 polygon that carries the pin's label in the GDS), and the LEF
holds the macros it should, readable.

    python -m stscl.verify.lefcheck LEF GDS_DIR [CELL ...]    (one line per problem)

The cells the LEF must hold: the CELLs given; else, for a library LEF (views/lef/*.lef,
build/library/*.lef, as :mod:`stscl.views.library` writes and installs it, or a file named
stscl.lef anywhere), the library's cells (``celltable.LAYOUT_CELLS``); else, for a cell's own
LEF (build/<cell>/<cell>.lef), that cell; else every MACRO the file holds (nothing is then
missing or unexpected).  Each cell's GDS is GDS_DIR/<cell>/<cell>.gds.

Findings (one line each, naming the cell where there is one and the file; exit status 1):

* a statement of a MACRO, PIN, PORT or OBS section this reader cannot read (:func:`read_lef`):
  a RECT that is not ``RECT x1 y1 x2 y2 ;`` with four numbers and x1 < x2, y1 < y2; a geometry
  statement other than LAYER and RECT (POLYGON, PATH, VIA, WIDTH, ...: the check could not
  verify their shapes, so they are refused rather than skipped); a shape before any LAYER; a
  line of a MACRO or PIN section that is neither a section nor a ``... ;`` statement; an END
  that closes nothing or the wrong name; a file that ends inside a section or without
  END LIBRARY (cut short).  Magic writes one statement a line; this reader reads them so;
* an expected cell with no MACRO in the file, a MACRO that is not an expected cell, a file
  with no MACRO at all (one line, not one per cell);
* a MACRO with no PIN; a pin with no RECT; a pin other than the body pins VNB / VPB with no
  RECT on li1 or met1 (the layers a router reaches it on; the body pins are wells: pwell/nwell);
* a li1/met1 pin rectangle that is not on the drawn shape of its own net (:func:`check_macro`).

A missing LEF or a missing GDS of a cell to check is an input error, found before any GDS is
read: one ``error:`` line naming the cell and the file, exit status 2.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from stscl.cells import celltable
from stscl.characterize.spice import NUMBER
from stscl.tech import paths
from stscl.tech.rules import r

# GDS (drawing, label) layers of the pin layers (sky130 layer map)
PIN_LAYERS = {"li1": ((67, 20), (67, 5)), "met1": ((68, 20), (68, 5))}
LIBRARY_LEF = "stscl.lef"  # the library LEF's name, wherever it is (a copy is checked as one)
BODY_PINS = ("VNB", "VPB")  # reached through the wells, not on li1/met1

_RECT = re.compile(rf"RECT\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;$")
_GEOMETRY = ("POLYGON", "PATH", "VIA", "WIDTH", "MASK", "ITERATE", "SPACING", "DESIGNRULEWIDTH")


class LefError(Exception):
    """A LEF this reader cannot read; ``problems`` holds one line per statement."""

    def __init__(self, problems: list[str]):
        super().__init__(problems[0] if len(problems) == 1 else f"{problems[0]} (and {len(problems) - 1} more)")
        self.problems = problems


def read_lef(text: str, source: str = "LEF") -> tuple[dict, list[str], set]:
    """({macro: {pin: [(layer, (x1, y1, x2, y2)), ...]}}, problems, {(macro, pin) with a
    problem}) of a LEF text: every statement of a MACRO, PIN, PORT or OBS section is read or is
    a problem naming ``source``, the line and the macro (see the module's findings).  A macro is
    returned once its END is read; a pin with a statement that could not be read keeps the
    shapes that could."""
    out: dict = {}
    probs: list[str] = []
    broken: set = set()
    macro = pin = layer = None  # the open MACRO and PIN
    body: dict = {}
    geo = None  # "PORT" / "OBS" while one is open
    ended = False

    def bad(n: int, what: str) -> None:
        probs.append(f"{macro + ': ' if macro else ''}{source}:{n}: {what}")
        broken.add((macro, pin))

    lines = text.splitlines()
    for n, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        word = line.split()[0]
        if macro is None:  # the library header: only MACRO and END LIBRARY matter here
            if word == "MACRO":
                if m := re.fullmatch(r"MACRO\s+(\S+)", line):
                    macro, body, pin, geo, layer = m.group(1), {}, None, None, None
                else:
                    bad(n, f"cannot read {line!r}")
            elif line == "END LIBRARY":
                ended = True
            continue
        if geo is not None:  # inside PORT or OBS: LAYER and RECT only, until END
            if line == "END":
                geo = None
            elif m := re.fullmatch(r"LAYER\s+(\S+)\s*;", line):
                layer = m.group(1)
            elif word == "RECT":
                m = _RECT.fullmatch(line)
                if not m:
                    bad(n, f"{'pin ' + pin if geo == 'PORT' else 'OBS'}: cannot read {line!r} "
                           f"(want RECT x1 y1 x2 y2 ;)")
                elif layer is None:
                    bad(n, f"{'pin ' + pin if geo == 'PORT' else 'OBS'}: {line!r} before any LAYER")
                else:
                    x1, y1, x2, y2 = (float(v) for v in m.groups())
                    if not (x1 < x2 and y1 < y2):
                        bad(n, f"{'pin ' + pin if geo == 'PORT' else 'OBS'}: {line!r} has no area")
                    elif geo == "PORT":
                        body[pin].append((layer, (x1, y1, x2, y2)))
            else:
                what = "a geometry statement this check does not read" if word in _GEOMETRY else "cannot read"
                bad(n, f"{'pin ' + pin if geo == 'PORT' else 'OBS'}: {what}: {line!r}")
            continue
        if line in ("PORT", "OBS"):
            if (line == "PORT") != (pin is not None):
                bad(n, f"{line} {'outside a PIN' if line == 'PORT' else 'inside PIN ' + pin}")
            geo, layer = line, None
        elif word == "PIN":
            if pin is not None or not (m := re.fullmatch(r"PIN\s+(\S+)", line)):
                bad(n, f"cannot read {line!r}" + (f" (PIN {pin} not ended)" if pin else ""))
            else:
                pin = m.group(1)
                body[pin] = []
        elif word == "END":
            name = line[3:].strip()
            if pin is not None and name == pin:
                pin = None
            elif pin is None and name == macro:
                out[macro] = body
                macro = None
            else:
                bad(n, f"{line!r} does not close {'PIN ' + pin if pin else 'MACRO ' + macro}")
        elif word == "MACRO":
            bad(n, f"{line!r} inside MACRO {macro} (END {macro} missing)")
        elif not line.endswith(";"):
            bad(n, f"cannot read {line!r} (not a ... ; statement)")
    if macro is not None:
        where = f"PIN {pin} of " if pin else ""
        bad(len(lines), f"the file ends inside {where}MACRO {macro} (cut short?)")
    elif out and not ended:
        probs.append(f"{source}:{len(lines)}: no END LIBRARY (cut short?)")
    return out, probs, broken


def parse_lef(text: str, source: str = "LEF") -> dict[str, dict[str, list[tuple[str, tuple[float, ...]]]]]:
    """{macro: {pin: [(layer, (x1, y1, x2, y2)), ...]}} from a LEF text; LefError when a
    statement cannot be read (:func:`read_lef`)."""
    out, probs, _ = read_lef(text, source)
    if probs:
        raise LefError(probs)
    return out


def pin_problems(name: str, pins: dict, source: str = "LEF", broken=()) -> list[str]:
    """A macro with no PIN, a pin with no RECT, a pin (not a body pin) with no li1/met1 RECT;
    not for the pins in ``broken`` ({(macro, pin)}: a statement of theirs was unreadable,
    already one line)."""
    if not pins:
        return [f"{name}: MACRO {name} has no PIN in {source}"]
    out = []
    for pin, rects in pins.items():
        if (name, pin) in broken:
            continue
        if not rects:
            out.append(f"{name}: pin {pin} has no RECT in {source}")
        elif pin not in BODY_PINS and not any(layer in PIN_LAYERS for layer, _ in rects):
            out.append(f"{name}: pin {pin} has no RECT on li1 or met1 in {source}")
    return out


def check_macro(name: str, pins: dict, gds: Path) -> list[str]:
    """Every li1/met1 rectangle of every LEF pin must lie on drawn shapes of the
    net that carries the pin's label (connectivity li1-mcon-met1-via1-met2 extracted by
    KLayout: a cell of several cores joins its sections on met2), not merely on some shape."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    if cell is None:
        return [f"{name}: GDS {gds} has no cell {name}"]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    lay = {}
    for key, (dl, dd) in (("li1", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)), ("via1", (68, 44)),
                          ("met2", (69, 20))):
        lay[key] = l2n.make_layer(ly.layer(dl, dd), key)
    text = {k: l2n.make_text_layer(ly.layer(*PIN_LAYERS[k][1]), k + "_lbl") for k in PIN_LAYERS}
    for k in lay.values():
        l2n.connect(k)
    l2n.connect(lay["li1"], lay["mcon"])
    l2n.connect(lay["mcon"], lay["met1"])
    l2n.connect(lay["met1"], lay["via1"])
    l2n.connect(lay["via1"], lay["met2"])
    for k in PIN_LAYERS:
        l2n.connect(lay[k], text[k])
    l2n.extract_netlist()
    dbu = ly.dbu
    problems = []
    for pin, rects in pins.items():
        for layer, (x1, y1, x2, y2) in rects:
            if layer not in PIN_LAYERS:
                continue  # wells (VNB, islands) are not checked here
            box = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
            where = f"LEF rect {layer} ({x1} {y1} {x2} {y2})"
            net = l2n.probe_net(lay[layer], db.DPoint((x1 + x2) / 2, (y1 + y2) / 2))
            if net is None:
                problems.append(f"{name}: pin {pin}: {where} lies on no drawn {layer} in {gds.name}")
                continue
            if net.expanded_name() != pin:
                problems.append(f"{name}: pin {pin}: {where} is not on the cell's own {pin} shape "
                                f"(it is on net {net.expanded_name()}) in {gds.name}")
                continue
            own = l2n.shapes_of_net(net, lay[layer], True)
            if not (box - own).is_empty():
                problems.append(f"{name}: pin {pin}: {where} is not on the cell's own {pin} shape in {gds.name}")
    return problems


def expected_cells(lef: Path) -> list[str] | None:
    """The cells a LEF must hold (see the module's text); None: whatever it holds."""
    lef = Path(lef).resolve()
    if lef.parent in (paths.LEF_DIR.resolve(), (paths.BUILD / "library").resolve()) or lef.name == LIBRARY_LEF:
        return list(celltable.LAYOUT_CELLS)
    return [lef.stem] if lef.stem in celltable.LAYOUT_CELLS else None


def check(lef: Path, gds_for, expect: list[str] | None = None) -> list[str]:
    """One line per finding of ``lef`` (see the module's text); gds_for(macro) -> Path of that
    cell's GDS; ``expect``: the cells the LEF must hold (None: whatever it holds).  A missing
    LEF or GDS raises FileNotFoundError naming it, before any GDS is read."""
    lef = Path(lef)
    if not lef.is_file():
        raise FileNotFoundError(f"no LEF {lef}")
    macros, probs, broken = read_lef(lef.read_text(), str(lef))
    if not macros and not probs:
        return [f"{lef}: no MACRO in it (empty or not a LEF)"]
    if expect is not None:
        probs += [f"{c}: no MACRO {c} in {lef}" for c in expect if c not in macros]
        probs += [f"{m}: MACRO {m} in {lef} is not one of the {len(expect)} cells it should hold"
                  for m in macros if m not in expect]
    todo = [m for m in macros if expect is None or m in expect]
    for m in todo:
        if not Path(gds_for(m)).is_file():
            raise FileNotFoundError(f"{m}: no GDS {gds_for(m)} for MACRO {m} of {lef}")
    for m in todo:
        probs += pin_problems(m, macros[m], str(lef), broken)
        probs += check_macro(m, macros[m], Path(gds_for(m)))
    return probs


def main(argv: list[str]) -> int:
    from stscl import InputError

    if len(argv) < 2:
        raise InputError("usage: python -m stscl.verify.lefcheck LEF GDS_DIR [CELL ...]")
    lef, gdir = Path(argv[0]), Path(argv[1])
    unknown = [c for c in argv[2:] if c not in celltable.LAYOUT_CELLS]
    if unknown:
        raise InputError(f"unknown cell '{unknown[0]}' (known: {', '.join(celltable.LAYOUT_CELLS)})")
    expect = list(argv[2:]) or expected_cells(lef)
    paths.pdk_root()  # the project's tools run with the kit (stscl/tech/paths.py)
    if not lef.is_file():
        raise FileNotFoundError(f"no LEF {lef}")
    if not gdir.is_dir():
        raise FileNotFoundError(f"no GDS folder {gdir}")
    probs = check(lef, lambda m: gdir / m / f"{m}.gds", expect)
    print("\n".join(probs) or f"{lef}: {len(expect) if expect else 'its'} macros read, LEF pins all on their shapes")
    return 1 if probs else 0


# ---------------------------------------------------------------------------
# met2 way out of a pin (the detailed abstract: Magic's LEF without -hide)

_UM = 1000  # nm per um
# half sizes from the rule table: M1M2_PR's met1 and met2 pads (via1 plus its one-direction
# overlap), L1M1_PR's met1 pad (mcon plus met1.5 / met1.4), the mcon, a met2 wire
VIA1_M1 = (r("via1.m") // 2 + r("via1.dir"), r("via1.m") // 2)
VIA1_M2 = (r("via1.m") // 2, r("via1.m") // 2 + r("via1.dir"))
MCON_M1 = (r("ct.1") // 2 + r("met1.5"), r("ct.1") // 2 + r("met1.4"))
MCON = r("ct.1") // 2
M1_SPACE, M2_SPACE = r("met1.2"), r("met2.2")
M2_WIRE = r("met2.1") // 2


def parse_abstract(text: str) -> dict[str, dict]:
    """{macro: {"size": (w, h), "pins": {pin: {layer: [box]}}, "obs": {layer: [box]}}} in nm."""
    out: dict = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, re.S | re.M):
        body = m.group(2)
        w, h = (round(float(v) * _UM) for v in re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body).groups())
        pins: dict = {}
        obs: dict = {}
        where, layer = None, None
        for raw in body.splitlines():
            line = raw.strip()
            if mm := re.match(r"PIN\s+(\S+)", line):
                where = pins.setdefault(mm.group(1), {})
            elif line == "OBS":
                where = obs
            elif re.match(r"END\s+\S+", line) or line == "END":
                where = None if line == "END" or where is not obs else where
            elif where is not None and (mm := re.match(r"LAYER\s+(\S+)\s*;", line)):
                layer = mm.group(1)
            elif where is not None and (mm := re.match(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", line)):
                where.setdefault(layer, []).append(tuple(round(float(v) * _UM) for v in mm.groups()))
        out[m.group(1)] = {"size": (w, h), "pins": pins, "obs": obs}
    return out


def _clear(box, others, space) -> bool:
    x1, y1, x2, y2 = box
    return not any(x1 - space < o[2] and o[0] < x2 + space and y1 - space < o[3] and o[1] < y2 + space
                   for o in others)


def met2_escape(macro: dict, pin: str, step: int = 10) -> tuple[int, int, str] | None:
    """Where the block router can take ``pin`` up to met2 and out of the cell: a via1
    (M1M2_PR, the tech LEF's default, stacked on an mcon when on li1) on the pin whose met1 and met2 pads keep
    met1/met2 spacing to every other shape of the abstract, and a met2 wire from it straight
    down to the cell's bottom edge or up to its top edge, clear of every other met2.
    Returns (x, y, "down"/"up") in nm, or None.  A pin with met2 of its own is reached on
    met2 and needs none."""
    pins, obs = macro["pins"], macro["obs"]
    own = pins[pin]
    if own.get("met2"):
        return 0, 0, "met2"
    m1_all = [b for p, ls in pins.items() if p != pin for b in ls.get("met1", [])] + obs.get("met1", [])
    m2_all = [b for p, ls in pins.items() if p != pin for b in ls.get("met2", [])] + obs.get("met2", [])
    height = macro["size"][1]
    cands = [(b, "li1") for b in own.get("li1", [])] + [(b, "met1") for b in own.get("met1", [])]
    reach = max(VIA1_M1[0], MCON_M1[0], VIA1_M2[0]) + M1_SPACE
    col = M2_WIRE + M2_SPACE
    for (x1, y1, x2, y2), layer in cands:
        m1 = [o for o in m1_all if o[0] < x2 + reach and x1 - reach < o[2]]
        m2 = [o for o in m2_all if o[0] < x2 + reach and x1 - reach < o[2]]
        e = MCON if layer == "li1" else 0
        for x in range(x1 + e, x2 - e + 1, step):
            # the wire straight down (up) from y is clear of every met2 beside it iff y lies
            # met2.2 below (above) all of them
            near = [o for o in m2 if o[0] < x + col and x - col < o[2]]
            down = min((o[1] for o in near), default=height + M2_SPACE) - M2_SPACE
            up = max((o[3] for o in near), default=-M2_SPACE) + M2_SPACE
            ys = range(y1 + e, y2 - e + 1, step)
            if down < up:  # the y from which neither way is clear are skipped (ascending order kept)
                ys = [*range(ys.start, min(ys.stop, down + 1), step),
                      *range(ys.start + max(0, -(-(up - ys.start) // step)) * step, ys.stop, step)]
            if not ys:
                continue
            # only the shapes beside this column can touch a pad at x: tried for those alone
            hx = max(VIA1_M1[0], MCON_M1[0] if layer == "li1" else 0) + M1_SPACE
            m1x = [o for o in m1 if o[0] < x + hx and x - hx < o[2]]
            m2x = [o for o in m2 if o[0] < x + VIA1_M2[0] + M2_SPACE and x - VIA1_M2[0] - M2_SPACE < o[2]]
            for y in ys:
                pads = [(x - VIA1_M1[0], y - VIA1_M1[1], x + VIA1_M1[0], y + VIA1_M1[1])]
                if layer == "li1":
                    pads.append((x - MCON_M1[0], y - MCON_M1[1], x + MCON_M1[0], y + MCON_M1[1]))
                m2pad = (x - VIA1_M2[0], y - VIA1_M2[1], x + VIA1_M2[0], y + VIA1_M2[1])
                if all(_clear(pd, m1x, M1_SPACE) for pd in pads) and _clear(m2pad, m2x, M2_SPACE):
                    return x, y, "down" if y <= down else "up"
    return None


def escape_problems(lef_text: str, power=("VPWR", "VGND", "VNB", "VPB")) -> list[str]:
    """Every signal pin of every macro of a detailed abstract has a met2 way out (met2_escape)."""
    out = []
    for name, macro in parse_abstract(lef_text).items():
        for pin in macro["pins"]:
            if pin not in power and met2_escape(macro, pin) is None:
                out.append(f"{name}: pin {pin}: no via1 on it with a met2 way out of the cell "
                           f"(met2 of the cell closes every column above and below it)")
    return out


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
