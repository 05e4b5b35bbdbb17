"""LEF-vs-layout check: every LEF pin rectangle must lie on the cell's own
shape of that pin (the li1/met1 polygon that carries the pin's label in the GDS).

    python -m stscl.lefcheck LEF GDS_DIR     (prints one line per problem)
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
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    if cell is None:
        return [f"{name}: GDS {gds} has no cell {name}"]
    dbu = ly.dbu
    problems = []
    for pin, rects in pins.items():
        for layer, (x1, y1, x2, y2) in rects:
            if layer not in PIN_LAYERS:
                continue  # wells (VNB/VPB) are not checked here
            (dl, dd), (ll, ld) = PIN_LAYERS[layer]
            li = ly.find_layer(dl, dd)
            lab = ly.find_layer(ll, ld)
            shapes = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
            labels = [] if lab is None else [
                s.text for s in cell.shapes(lab).each() if s.is_text() and s.text.string == pin]
            own = db.Region()
            for poly in shapes.each():
                if any(poly.inside(db.Point(t.x, t.y)) or poly.bbox().contains(db.Point(t.x, t.y)) for t in labels):
                    own.insert(poly)
            box = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
            if not labels:
                problems.append(f"{name}: pin {pin}: no {layer} label {pin} in {gds.name}")
            elif not (box - own).is_empty():
                problems.append(f"{name}: pin {pin}: LEF rect {layer} ({x1} {y1} {x2} {y2}) is not on the "
                                f"cell's own {pin} shape in {gds.name}")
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
