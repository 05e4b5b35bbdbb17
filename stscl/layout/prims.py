"""Device and contact primitives built only from the rule table (nm units)."""
from __future__ import annotations

from dataclasses import dataclass, field

from stscl.layout.geom import Cell, Rect
from stscl.tech.rules import GRID, ceil_to, r, snap

# magic layer (type) names of the sky130A tech file
NDIFF, PDIFF, NTAP = "ndiff", "pdiff", "nsubdiff"
NDC, PDC, NTAPC = "ndiffc", "pdiffc", "nsubdiffcont"
POLY, PC, LI, MCON, M1, NWELL, PWELL = "poly", "polycont", "locali", "viali", "metal1", "nwell", "pwell"
V1, M2 = "via1", "metal2"
FET = {"sky130_fd_pr__nfet_01v8_lvt": "nfetlvt", "sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet",
       "sky130_fd_pr__pfet_01v8_lvt": "pfetlvt"}


def licon_column(x1: int, y1: int, y2: int) -> list[Rect]:
    """As many licons as fit between y1..y2 (already inside the enclosure), centred."""
    c, sp = r("licon.1"), r("licon.2")
    n = max(1, (y2 - y1 + sp) // (c + sp))
    used = n * c + (n - 1) * sp
    y = y1 + snap((y2 - y1 - used) // 2)
    out = []
    for _ in range(n):
        out.append(Rect(x1, y, x1 + c, y + c))
        y += c + sp
    return out


def fet_type(model: str) -> str:
    try:
        return FET[model]
    except KeyError:
        raise ValueError(f"no Magic device type for model '{model}'") from None


@dataclass
class Strip:
    """A horizontal diffusion strip: contact columns and vertical gates alternate."""

    contacts: dict[int, tuple[str, Rect, Rect]] = field(default_factory=dict)  # idx -> (net, licon-span, li pad)
    gates: dict[int, tuple[str, Rect]] = field(default_factory=dict)  # idx -> (net, gate rect)
    extent: Rect | None = None


def nstrip(cell: Cell, x0: int, yd: int, w: int, items: list[tuple], gap=None) -> Strip:
    """Draw an n-diffusion strip from x0 with bottom at yd and width (height) w.

    items: ("c", net) contact columns and ("g", net, L, model) gates, starting and
    ending with a contact.  Gate poly gets its endcap below; the caller extends
    it upward.  gap(gate_item) gives the contact-to-gate distance beside that
    gate (default licon.11).  Returns positions of every contact and gate.
    """
    if items[0][0] != "c" or items[-1][0] != "c":
        raise ValueError("a strip starts and ends with a contact column")
    if w < r("difftap.2"):
        raise ValueError(f"transistor width {w} nm < difftap.2 {r('difftap.2')} nm")
    c, g2c, enc1 = r("licon.1"), r("licon.11"), r("licon.5c")
    s = Strip()
    x = x0
    diff_rects, gate_rects = [], []
    for i, it in enumerate(items):
        if it[0] == "c":
            gp = gap or (lambda _it: g2c)
            left = enc1 if i == 0 else gp(items[i - 1])
            right = enc1 if i == len(items) - 1 else gp(items[i + 1])
            col = Rect(x, yd, x + left + c + right, yd + w)
            lic = licon_column(x + left, yd + r("licon.5a"), yd + w - r("licon.5a"))
            span = lic[0].union(lic[-1])
            pad = Rect(span.x1, span.y1 - r("li.5"), span.x2, span.y2 + r("li.5"))
            s.contacts[i] = (it[1], span, pad)
            diff_rects.append(col)
            x = col.x2
            for l in lic:
                gate_rects.append((NDC, l))
        else:
            _, net, length, model = it
            g = Rect(x, yd, x + length, yd + w)
            s.gates[i] = (net, g)
            diff_rects.append(g)
            x = g.x2
    for d in diff_rects:
        cell.paint(NDIFF, d)
    for i, (net, g) in s.gates.items():
        model = items[i][3]
        cell.paint(POLY, Rect(g.x1, g.y1 - r("poly.8"), g.x2, g.y2))
        cell.paint(fet_type(model), g)
    for t, l in gate_rects:
        cell.paint(t, l)
    for i, (net, span, pad) in s.contacts.items():
        cell.paint(LI, pad)
    s.extent = Rect(x0, yd, x, yd + w)
    if r("licon.5c") + c + g2c < r("poly.7"):
        raise ValueError("end contact column shorter than poly.7")
    return s


def poly_contact(cell: Cell, cx: int, y1: int) -> tuple[Rect, Rect, Rect]:
    """A poly contact with its poly pad (licon.8/8a) and li pad (li.5).

    Returns (licon, poly pad, li pad); licon centred on cx, bottom at y1.
    """
    c = r("licon.1")
    lic = Rect(cx - c // 2, y1, cx - c // 2 + c, y1 + c)
    pad = Rect(lic.x1 - r("licon.8a"), lic.y1 - r("licon.8"), lic.x2 + r("licon.8a"), lic.y2 + r("licon.8"))
    li = Rect(lic.x1, lic.y1 - r("li.5"), lic.x2, lic.y2 + r("li.5"))
    cell.paint(POLY, pad)
    cell.paint(PC, lic)
    cell.paint(LI, li)
    return lic, pad, li


def mcon(cell: Cell, cx: int, cy: int) -> Rect:
    c = r("ct.1")
    m = Rect(cx - c // 2, cy - c // 2, cx - c // 2 + c, cy - c // 2 + c)
    cell.paint(MCON, m)
    return m


@dataclass
class Load:
    island: Rect
    drain_pad: Rect  # li pad over drain + n-tap (the output node)
    source_pad: Rect
    gate: Rect  # gate poly (the caller joins gates into the VBP bar)
    tap: Rect | None  # the n-tap tying bulk to drain


def pfet_island(cell: Cell, xc: int, y_src: int, w: int, length: int, bulk: str = "drain") -> Load:
    """A pfet_01v8 load with vertical channel: source contact centred on y_src
    (the VPWR rail), gate below, drain below the gate, all in its own n-well
    island.  bulk="drain": an n-tap butted below the drain shares its li1 pad
    (bulk = drain).  bulk="vpwr": the n-tap is butted above the source and
    shares the source pad (bulk = VPWR, the comparison variant)."""
    if bulk not in ("drain", "vpwr"):
        raise ValueError(f"pfet load bulk must be 'drain' or 'vpwr', not {bulk!r}")
    c = r("licon.1")
    half = w // 2
    src = Rect(xc - c // 2, y_src - c // 2, xc - c // 2 + c, y_src - c // 2 + c)
    gate_top = src.y1 - r("licon.11")
    gate = Rect(xc - half, gate_top - length, xc - half + w, gate_top)
    drn = Rect(src.x1, gate.y1 - r("licon.11") - c, src.x2, gate.y1 - r("licon.11"))
    # butted junctions: licon.2 between the p- and n-contacts, split evenly (>= licon.5b)
    half_sp = max(ceil_to(-(-r("licon.2") // 2)), r("licon.5b"))
    if bulk == "drain":
        junction = drn.y1 - half_sp
        pd = Rect(xc - half, junction, xc - half + w, src.y2 + r("licon.5c"))
        tap_lic = Rect(src.x1, junction - half_sp - c, src.x2, junction - half_sp)
        tap = Rect(xc - half, min(tap_lic.y1 - r("licon.5c"), junction - r("difftap.4")), xc - half + w, junction)
        drain_pad = Rect(src.x1, tap_lic.y1 - r("li.5"), src.x2, drn.y2 + r("li.5"))
        src_pad = Rect(src.x1, src.y1 - r("li.5"), src.x2, src.y2 + r("li.5"))
    else:
        junction = src.y2 + half_sp
        pd = Rect(xc - half, drn.y1 - r("licon.5c"), xc - half + w, junction)
        tap_lic = Rect(src.x1, junction + half_sp, src.x2, junction + half_sp + c)
        tap = Rect(xc - half, junction, xc - half + w, max(tap_lic.y2 + r("licon.5c"), junction + r("difftap.4")))
        drain_pad = Rect(src.x1, drn.y1 - r("li.5"), src.x2, drn.y2 + r("li.5"))
        src_pad = Rect(src.x1, src.y1 - r("li.5"), src.x2, tap_lic.y2 + r("li.5"))
    cell.paint(PDIFF, pd)
    cell.paint(NTAP, tap)
    cell.paint(NTAPC, tap_lic)
    cell.paint(POLY, Rect(gate.x1 - r("poly.8"), gate.y1, gate.x2 + r("poly.8"), gate.y2))
    cell.paint(FET["sky130_fd_pr__pfet_01v8"], gate)
    cell.paint(PDC, src)
    cell.paint(PDC, drn)
    cell.paint(LI, drain_pad)
    cell.paint(LI, src_pad)
    enc = r("difftap.8")
    iw = max(r("nwell.1"), w + 2 * enc)
    lo = min(pd.y1 - enc, tap.y1 - r("difftap.10"))
    hi = max(pd.y2 + enc, tap.y2 + r("difftap.10"))
    isl = Rect(xc - iw // 2, lo, xc - iw // 2 + iw, hi)
    return Load(isl, drain_pad, src_pad, gate, tap)


def island_src_y(w: int, length: int, bulk: str, y_rail: int, floor: int, pad_floor: int = 0) -> int:
    """Source contact y of a :func:`pfet_island` hanging from the VPWR rail: on the
    rail mcon (y_rail) unless the island would then reach below ``floor`` or its
    drain pad below ``pad_floor`` (long loads); then raised just enough, the caller
    joining its source pad to the rail mcon by li1 (:func:`island_to_rail`)."""
    probe = pfet_island(Cell("probe", w, w), 0, y_rail, w, length, bulk)
    return y_rail + max(0, ceil_to(floor - probe.island.y1, GRID), ceil_to(pad_floor - probe.drain_pad.y1, GRID))


def island_to_rail(cell: Cell, ld: Load, y_rail: int) -> Rect:
    """li1 from a raised island's source pad down over its gate to the rail mcon at
    y_rail, and that mcon; returns the source pad with the li1 (an obstacle)."""
    c = r("licon.1")
    sp = ld.source_pad
    pad = Rect(sp.x1, min(sp.y1, y_rail - c // 2), sp.x2, sp.y2)
    cell.paint(LI, pad)
    mcon(cell, sp.cx, y_rail)
    return pad


def licon_row(x1: int, x2: int, y1: int) -> list[Rect]:
    """As many licons as fit between x1..x2 (already inside the enclosure), centred, bottom at y1."""
    return [Rect(l.y1, y1, l.y2, y1 + r("licon.1")) for l in licon_column(0, x1, x2)]


@dataclass
class Column:
    x: int
    diff: Rect
    bot_pad: Rect
    top_pad: Rect
    gate: Rect


def vfet_columns(cell: Cell, xs: list[int], w: int, lic_bot_y: int, length: int, model: str,
                 pad_dir: str = "y") -> list[Column]:
    """nfets with vertical channel, one per column centre in xs: a contact row at
    the bottom (licon bottom at lic_bot_y), the gate (length L upward) and a
    contact row at the top.  One poly plate across all columns joins the gates.
    pad_dir="x" puts the li.5 enclosure of the contact pads left/right (short
    channels, where pads grown up/down would come within li.3 of each other)."""
    if w < r("difftap.2"):
        raise ValueError(f"transistor width {w} nm < difftap.2 {r('difftap.2')} nm")
    c, e1, g2c = r("licon.1"), r("licon.5c"), r("licon.11")
    out = []
    g_y1 = lic_bot_y + c + g2c
    g_y2 = g_y1 + length
    lic_top_y = g_y2 + g2c
    for x in xs:
        x1 = x - w // 2
        diff = Rect(x1, lic_bot_y - e1, x1 + w, lic_top_y + c + e1)
        gate = Rect(x1, g_y1, x1 + w, g_y2)
        cell.paint(NDIFF, diff)
        out.append((x, diff, gate))
    plate = Rect(out[0][2].x1 - r("poly.8"), g_y1, out[-1][2].x2 + r("poly.8"), g_y2)
    cell.paint(POLY, plate)
    cols = []
    for x, diff, gate in out:
        cell.paint(fet_type(model), gate)
        pads = []
        for ly in (lic_bot_y, lic_top_y):
            row = licon_row(diff.x1 + r("licon.5a"), diff.x2 - r("licon.5a"), ly)
            for l in row:
                cell.paint(NDC, l)
            span = row[0].union(row[-1])
            if pad_dir == "x":
                pw = max(span.w + 2 * r("li.5"), -(-r("li.6") // span.h) + 1)
                pw = ceil_to(pw, 2 * GRID)  # even, on the grid either side
                pad = Rect(span.cx - pw // 2, span.y1, span.cx - pw // 2 + pw, span.y2)
            else:
                pad = Rect(span.x1, span.y1 - r("li.5"), span.x2, span.y2 + r("li.5"))
            cell.paint(LI, pad)
            pads.append(pad)
        cols.append(Column(x, diff, pads[0], pads[1], gate))
    return cols


def column_groups(nets: list[str], cols: list[Column]) -> list[tuple[str, list[Column]]]:
    """Runs of neighbouring columns of one net, left to right: (net, columns)."""
    groups: list[tuple[str, list[Column]]] = []
    for net, col in zip(nets, cols):
        if groups and groups[-1][0] == net:
            groups[-1][1].append(col)
        else:
            groups.append((net, [col]))
    return groups
