"""Neighbour arrangements (tap context, abutment array), described once and
emitted both as Magic Tcl (getcell) and as a GDS assembled by KLayout from
the cell's own GDS and the kit's hd GDS (no bridging shapes from a parent)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from stscl.tech import paths
from stscl.tech.rules import r

HD = "sky130_fd_sc_hd__"
HD_W = {"tapvpwrvgnd_1": 1, "inv_1": 3, "fill_1": 1, "fill_2": 2}  # width in sites


@dataclass(frozen=True)
class Place:
    cell: str
    x: int  # nm, left edge of the placed cell
    y: int  # nm, bottom edge
    w: int  # nm, cell width
    h: int  # nm, cell height
    mirror_x: bool = False  # mirrored left-right
    flip_y: bool = False  # upside down


def hd_row(x: int, y: int, sites: int, flip: bool) -> list[Place]:
    """One hd row of *sites* sites: a tap every 8 sites (LU.2/LU.3 reach), inv_1s
    between, fill_1s where an inv_1 does not fit."""
    out, s, site, rh = [], 0, r("site.w"), r("row.h")
    while s < sites:
        if s % 8 == 0:
            c = "tapvpwrvgnd_1"
        elif sites - s >= HD_W["inv_1"] and (s % 8) + HD_W["inv_1"] <= 8:
            c = "inv_1"
        else:
            c = "fill_1"
        out.append(Place(HD + c, x + s * site, y, HD_W[c] * site, rh, flip_y=flip))
        s += HD_W[c]
    return out


def hd_dbl(x: int, y: int, sites: int) -> list[Place]:
    """Two hd rows sharing the VPWR rail (bottom N, top flipped), as beside a unithddbl cell."""
    return hd_row(x, y, sites, False) + hd_row(x, y + r("row.h"), sites, True)


def tap_context(name: str, w: int, h: int) -> list[Place]:
    site, rh = r("site.w"), r("row.h")
    out = [Place(name, site, 0, w, h)]
    for x in (0, site + w):
        for k in range(h // rh):
            out.append(Place(HD + "tapvpwrvgnd_1", x, k * rh, site, rh, flip_y=bool(k % 2)))
    return out


def abutment_array(name: str, w: int, h: int) -> list[Place]:
    """The cell beside hd cells and itself, mirrored, and in flipped rows above and below."""
    site, rh = r("site.w"), r("row.h")
    ws, side = w // site, 4  # hd columns of 4 sites (tap + inv_1) each side
    x0, x1, x2, x3 = 0, side * site, side * site + w, side * site + 2 * w
    total = 2 * side + 2 * ws
    out = hd_row(0, -rh, total, True)  # flipped hd row below, shares VGND at y=0
    out += hd_dbl(x0, 0, side) + hd_dbl(x3, 0, side)
    out += [Place(name, x1, 0, w, h), Place(name, x2, 0, w, h, mirror_x=True)]
    # above: the cell flipped across the top VGND, hd rows beside it
    out += hd_dbl(x0, h, side) + [Place(name, x1, h, w, h, flip_y=True)] + hd_dbl(x2, h, ws + side)
    return out


def magic_tcl(top: str, places: list[Place]) -> str:
    lines = [f"load {top} -silent"]
    for p in places:
        # Magic's "h v" does not compose into a rotation: use "180" for both flips
        orient = "180 " if (p.mirror_x and p.flip_y) else ("h " if p.mirror_x else "") + ("v " if p.flip_y else "")
        px = p.x + (p.w if p.mirror_x else 0)
        py = p.y + (p.h if p.flip_y else 0)
        lines.append(f"getcell {p.cell} {orient}child 0um 0um parent {px / 1000:.3f}um {py / 1000:.3f}um")
    return "\n".join(lines)


def klayout_gds(top: str, places: list[Place], own_gds: dict[str, Path], out: Path) -> Path:
    import klayout.db as db

    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(str(paths.hd_gds()))
    for g in own_gds.values():
        ly.read(str(g))
    topc = ly.create_cell(top)
    for p in places:
        ci = ly.cell_by_name(p.cell)
        if ci is None or ly.cell(ci) is None:
            raise KeyError(f"{top}: no GDS for cell {p.cell}")
        # mirror_x: x -> -x ; flip_y: y -> -y  (both = rotation by 180)
        if p.mirror_x and p.flip_y:
            t = db.Trans(db.Trans.R180, p.x + p.w, p.y + p.h)
        elif p.mirror_x:
            t = db.Trans(db.Trans.M90, p.x + p.w, p.y)
        elif p.flip_y:
            t = db.Trans(db.Trans.M0, p.x, p.y + p.h)
        else:
            t = db.Trans(db.Trans.R0, p.x, p.y)
        topc.insert(db.CellInstArray(ci, t))
    keep = {topc.cell_index()}
    for ci in topc.called_cells():
        keep.add(ci)
    drop = [c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep]
    for ci in drop:
        ly.delete_cell(ci)
    tmp = out.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(out)
    return out


def place_label(p: Place) -> str:
    """How a report names one placed instance: its cell, its lower-left corner (um) and its orientation."""
    orient = "R180" if (p.mirror_x and p.flip_y) else "MY" if p.mirror_x else "MX" if p.flip_y else "R0"
    return f"{p.cell} at ({p.x / 1000:.3f}, {p.y / 1000:.3f}) {orient}"


def where(marks, top: str, places: list[Place]) -> dict[str, int]:
    """{instance label: markers} of DRC markers (rule, cell, x um, y um): a marker in the top's own
    coordinates (cell "" or ``top``) counts for every instance whose box holds it (both, on a shared
    edge), one outside every instance for "<top> (between instances) at (x, y)"; a marker found inside
    a cell (KLayout's deep mode reports it once, in the cell's own coordinates) counts for every
    instance of that cell."""
    out: dict[str, int] = {}
    for _rule, cell, x, y in marks:
        if cell in ("", top):
            xn, yn = round(x * 1000), round(y * 1000)
            hit = [p for p in places if p.x <= xn <= p.x + p.w and p.y <= yn <= p.y + p.h]
            labels = [place_label(p) for p in hit] or [f"{top} (between instances) at ({x:.3f}, {y:.3f})"]
        else:
            labels = [place_label(p) for p in places if p.cell == cell] or [f"{cell} (not placed in {top})"]
        for lb in labels:
            out[lb] = out.get(lb, 0) + 1
    return out
