"""LEF-vs-layout check: every LEF pin rectangle must lie on the cell's own
shape of that pin (the li1/met1 polygon that carries the pin's label in the GDS).

    python -m stscl.verify.lefcheck LEF GDS_DIR     (prints one line per problem)
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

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


if __name__ == "__main__":
    lef, gdir = Path(sys.argv[1]), Path(sys.argv[2])
    probs = check(lef, lambda m: gdir / m / f"{m}.gds")
    print("\n".join(probs) or "LEF pins all on their shapes")
    sys.exit(1 if probs else 0)
