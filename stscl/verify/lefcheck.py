"""LEF-vs-layout check: every LEF pin rectangle must lie on the cell's own
shape of that pin (the li1/met1 polygon that carries the pin's label in the GDS).

    python -m stscl.verify.lefcheck LEF GDS_DIR     (prints one line per problem)
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from stscl.tech.rules import r

# GDS (drawing, label) layers of the pin layers (sky130 layer map)
PIN_LAYERS = {"li1": ((67, 20), (67, 5)), "met1": ((68, 20), (68, 5))}


def parse_lef(text: str) -> dict[str, dict[str, list[tuple[str, tuple[float, ...]]]]]:
    """{macro: {pin: [(layer, (x1, y1, x2, y2)), ...]}} from a LEF text."""
    out: dict = {}
    macro = pin = layer = None
    for raw in text.splitlines():
        line = raw.strip()
        if m := re.match(r"MACRO\s+(\S+)", line):
            macro, pin = m.group(1), None
            out[macro] = {}
        elif macro and (m := re.match(r"PIN\s+(\S+)", line)):
            pin = m.group(1)
            out[macro][pin] = []
        elif macro and pin and (m := re.match(r"LAYER\s+(\S+)\s*;", line)):
            layer = m.group(1)
        elif macro and pin and (m := re.match(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;", line)):
            out[macro][pin].append((layer, tuple(float(v) for v in m.groups())))
        elif pin and re.match(rf"END\s+{re.escape(pin)}\b", line):
            pin = None
        elif macro and re.match(rf"END\s+{re.escape(macro)}\b", line):
            macro = pin = None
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


def check(lef: Path, gds_for) -> list[str]:
    """gds_for(macro) -> Path of that cell's GDS."""
    problems = []
    for macro, pins in parse_lef(Path(lef).read_text()).items():
        problems += check_macro(macro, pins, gds_for(macro))
    return problems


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
    lef, gdir = Path(sys.argv[1]), Path(sys.argv[2])
    probs = check(lef, lambda m: gdir / m / f"{m}.gds")
    print("\n".join(probs) or "LEF pins all on their shapes")
    sys.exit(1 if probs else 0)
