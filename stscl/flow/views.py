"""What the block flow reads: the kit's files, our cells' built views (LEF
merged per run) and the Liberty (the library's, or a development stand-in)."""
from __future__ import annotations

import json
import re
from pathlib import Path

from stscl.cells import celltable
from stscl.flow import tclscript
from stscl.tech import paths
from stscl.tech.oppoint import CORNERS, VDD, TEMP, corner_name
from stscl.verify import tools

BUILD = paths.BUILD
LIB_DIR = paths.LIB_DIR
CDL_DIR = paths.CDL
SITE_W, ROW_H = 0.46, 2.72
HD = paths.HD
TAP = f"{HD}__tapvpwrvgnd_1"
FILLS = tuple(f"{HD}__fill_{n}" for n in (1, 2, 4, 8))


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# the kit (through stscl.tech.paths)


_INST = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", re.S | re.M)
_CONN = re.compile(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)")
_NOT_CELLS = ("module", "input", "output", "wire", "inout", "assign")


def instances(text: str) -> list[tuple[str, str, dict]]:
    """(cell, instance, {pin: net}) of every instance of a structural Verilog text (comments
    removed first); declarations are not instances."""
    text = re.sub(r"//.*", "", text)
    return [(cell, name, dict(_CONN.findall(conns))) for cell, name, conns in _INST.findall(text)
            if cell not in _NOT_CELLS]


def kit(rel: str) -> Path:
    """A file of the kit's hd library, e.g. kit('lef/sky130_fd_sc_hd.lef')."""
    try:
        return paths.kit(f"libs.ref/{HD}/{rel}")
    except paths.KitError as e:
        raise FlowError(f"kit file missing: {e}") from None


def tlef() -> Path:
    return kit(f"techlef/{HD}__nom.tlef")


def hd_lib(corner: str) -> Path:
    return kit(f"lib/{HD}__{'tt_025C_1v80' if corner == 'tt' else 'ss_n40C_1v60'}.lib")


# ---------------------------------------------------------------------------
# cell views


def cell_dir(name: str) -> Path:
    return BUILD / name


def need_views(cells) -> None:
    """Every used cell must be built (LEF, .mag, GDS, LVS netlist) and match LVS."""
    bad = []
    for c in cells:
        d = cell_dir(c)
        miss = [s for s in (".lef", ".mag", ".gds") if not (d / f"{c}{s}").is_file()]
        res = d / "result.json"
        if miss:
            bad.append(f"{c}: missing {', '.join(c + s for s in miss)} in {d}")
        elif res.is_file():
            r = json.loads(res.read_text())
            if r.get("lvs", {}).get("match") is False:
                bad.append(f"{c}: cell LVS does not match ({r['lvs'].get('log')})")
        if not (CDL_DIR / f"{c}.cdl").is_file():
            bad.append(f"{c}: no hand CDL {CDL_DIR / (c + '.cdl')}")
    if bad:
        raise FlowError("cell views not ready (run `python -m stscl.build`):\n  " + "\n  ".join(bad))


_MACRO = re.compile(r"^MACRO (\S+)\n.*?^END \1\s*$", re.S | re.M)


def merged_lef(cells, out: Path, src: Path | None = None) -> Path:
    """One LEF with the macros of ``cells`` taken from their fresh build views."""
    parts = ["VERSION 5.7 ;", "  NOWIREEXTENSIONATPIN ON ;", '  DIVIDERCHAR "/" ;', '  BUSBITCHARS "[]" ;']
    for c in sorted(cells):
        text = ((src or cell_dir(c)) / f"{c}.lef").read_text()
        m = _MACRO.search(text)
        if not m or m.group(1) != c:
            raise FlowError(f"{cell_dir(c) / (c + '.lef')}: no MACRO {c}")
        parts.append(m.group(0))
    parts.append("END LIBRARY")
    out.write_text("\n".join(parts) + "\n")
    return out


def detailed_lef(cells, run: Path) -> Path:
    """The cells' LEF as Magic writes it *without* ``-hide`` (real li1/met1
    obstructions), from the built ``.mag``, merged into ``run/stscl_cells.lef``,
    with every mcon and via1 cut of the built GDS as an obstruction
    (:func:`with_cut_obstructions`).

    Measured: with the library's hidden LEF (one li1/met1 obstruction per
    cell) the detailed router finds no access point for 12 pins of the small
    block (scl_xor2 VBP, the SFB cells' X_N, cmos2scl A, scl2cmos A_P): the
    met1 obstruction and the VPWR rail leave no room for an mcon on the li1
    pin.  The detailed abstract of the same layout gives every pin access."""
    d = run / "lef"
    d.mkdir(parents=True, exist_ok=True)
    pairs = [w for c in sorted(cells) for w in (c, cell_dir(c))]
    tools.magic(tclscript.script("magic_lef.tcl", cells=pairs, lef_dir=d), d, "lefs", "detailed LEF")
    for c in cells:
        if not (d / f"{c}.lef").is_file():
            raise FlowError(f"{c}: Magic wrote no LEF into {d}")
    lef = merged_lef(cells, run / "stscl_cells.lef", src=d)
    lef.write_text(with_cut_obstructions(lef.read_text(), {c: cell_dir(c) / f"{c}.gds" for c in cells}))
    return lef


CUTS_GDS = {"mcon": (67, 44), "via": (68, 44)}  # LEF cut layer -> sky130 GDS (drawing)


def with_cut_obstructions(lef: str, gds: dict) -> str:
    """Every mcon and via1 cut of a cell as an obstruction of its MACRO.  Magic's abstract
    has none, and the router then dropped a cut of its own half over a cell's: an mcon on
    synth_alu (KLayout ct.1_b, a 0.22 um cut), a via1 beside a flip-flop's met2-bar landing
    in stscl_wake (via.1a, via.2 0.005 um); with them it keeps the cut spacing."""
    import klayout.db as kdb
    out = lef
    for c, path in gds.items():
        ly = kdb.Layout()
        ly.read(str(path))
        top = ly.cell(c)
        if top is None:
            continue
        text = ""
        for layer, gl in CUTS_GDS.items():
            li = ly.find_layer(*gl)
            if li is None:
                continue
            reg = kdb.Region(top.begin_shapes_rec(li)).merged()
            rects = [f"        RECT {b.left * ly.dbu:.3f} {b.bottom * ly.dbu:.3f} {b.right * ly.dbu:.3f} "
                     f"{b.top * ly.dbu:.3f} ;" for b in sorted((p.bbox() for p in reg.each()),
                                                                 key=lambda b: (b.left, b.bottom))]
            if rects:
                text += f"      LAYER {layer} ;\n" + "\n".join(rects) + "\n"
        m = re.search(rf"^MACRO {c}\n.*?^  OBS\n", out, re.S | re.M)
        if m and text:
            out = out[:m.end()] + text + out[m.end():]
    return out


def lef_sizes(lef: Path) -> dict[str, tuple[float, float]]:
    out = {}
    for m in _MACRO.finditer(lef.read_text()):
        s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(0))
        out[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return out


# ---------------------------------------------------------------------------
# Liberty


def library_liberty(corner: str) -> Path:
    return LIB_DIR / f"stscl__{corner_name(corner)}.lib"


def liberty_cells(path: Path) -> set[str]:
    return set(re.findall(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', path.read_text(), re.M))


def pins_of(cell: str) -> dict[str, str]:
    """pin -> direction ("input"/"output") from the cell table."""
    if cell in celltable.CELLS:
        c = celltable.CELLS[cell]
        d = {f"{i}_{s}": "input" for i in c.inputs for s in "PN"}
        d.update({f"{c.output}_P": "output", f"{c.output}_N": "output", "VBN": "input", "VBP": "input"})
        return d
    outs = {"cmos2scl": ("X_P", "X_N"), "scl2cmos": ("X",), "scl_replica_bias": ("VBN", "VBP")}[cell]
    return {p: ("output" if p in outs else "input") for p in celltable.CIRCUITS[cell].pins
            if p not in ("VPWR", "VGND", "VNB")}


def dev_liberty(corner: str, cells, areas: dict, out: Path) -> Path:
    """A minimal Liberty for developing the flow (scalar 1 us delays): used only
    while the library's own Liberty is missing, written into the run folder."""
    L = ["/* DEVELOPMENT STAND-IN written by stscl/flow/views.py: NOT characterised. */",
         f'library ("stscl_dev_{corner}") {{', '  delay_model : "table_lookup";', '  time_unit : "1ns";',
         '  voltage_unit : "1V";', '  current_unit : "1mA";', '  capacitive_load_unit (1.0, "pf");',
         '  leakage_power_unit : "1nW";', '  pulling_resistance_unit : "1kohm";',
         f"  nom_voltage : {VDD};", f"  nom_temperature : {TEMP};", "  nom_process : 1.0;",
         f'  voltage_map ("VPWR", {VDD});', '  voltage_map ("VGND", 0.0);', '  voltage_map ("VNB", 0.0);',
         "  input_threshold_pct_rise : 50.0;", "  input_threshold_pct_fall : 50.0;",
         "  output_threshold_pct_rise : 50.0;", "  output_threshold_pct_fall : 50.0;",
         "  slew_lower_threshold_pct_rise : 20.0;", "  slew_lower_threshold_pct_fall : 20.0;",
         "  slew_upper_threshold_pct_rise : 80.0;", "  slew_upper_threshold_pct_fall : 80.0;"]
    for c in sorted(cells):
        pins = pins_of(c)
        L += [f'  cell ("{c}") {{', f"    area : {areas[c]:.4f};", "    dont_use : true;",
              '    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }',
              '    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }',
              '    pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; physical_connection : "device_layer"; }']
        ins = [p for p, d in pins.items() if d == "input" and p not in ("VBN", "VBP", "IREF")]
        for p, d in pins.items():
            L += [f'    pin ("{p}") {{', f'      direction : "{d}";',
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
            if d == "input":
                L.append("      capacitance : 0.001;")
            elif ins:
                for i in ins:
                    L += [f'      timing () {{ related_pin : "{i}"; timing_sense : "non_unate";',
                          "        cell_rise (scalar) { values (\"1000\"); }",
                          "        cell_fall (scalar) { values (\"1000\"); }",
                          "        rise_transition (scalar) { values (\"500\"); }",
                          "        fall_transition (scalar) { values (\"500\"); } }"]
            L.append("    }")
        L.append("  }")
    L.append("}")
    out.write_text("\n".join(L) + "\n")
    return out


def liberties(cells, areas: dict, run: Path) -> tuple[dict, str]:
    """corner -> Liberty path, and where they come from ("library" / "development")."""
    lib = {c: library_liberty(c) for c in CORNERS}
    if all(p.is_file() for p in lib.values()):
        for corner, p in lib.items():
            missing = set(cells) - liberty_cells(p)
            if missing:
                raise FlowError(f"{p}: no cell group for {sorted(missing)}")
        return lib, "library"
    return {c: dev_liberty(c, cells, areas, run / f"dev_stscl_{c}.lib") for c in CORNERS}, "development"
