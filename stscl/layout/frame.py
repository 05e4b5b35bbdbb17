"""Row frame of a double-height (unithddbl) cell: VGND-VPWR-VGND met1 rails,
edge well stubs tapped to VPWR, hd-compatible implant bands at the edges."""
from __future__ import annotations

from stscl.layout.geom import Cell, Rect
from stscl.layout.prims import LI, M1, NTAP, NTAPC, NWELL, mcon
from stscl.tech.rules import GRID, ceil_to, r


def stub_x2() -> int:
    """Right edge of the left well stub: as the kit tap cell (one site + overhang)."""
    return r("site.w") + r("hd.nwell.ovh")


def frame(cell: Cell, rows: int = 2) -> None:
    W, H, rh = cell.width, cell.height, r("row.h")
    if W % r("site.w") or H != rows * rh:
        raise ValueError(f"{cell.name}: {W}x{H} nm is not whole sites x {rows} rows")
    rail_h = r("rail.w") // 2
    lih = r("rail.li") // 2
    sx2 = stub_x2()
    power = {0: "VGND", rh: "VPWR", 2 * rh: "VGND"}
    for k in range(rows + 1):
        y = k * rh
        net = power[y]
        m1 = cell.paint(M1, Rect(0, y - rail_h, W, y + rail_h))
        use = "power" if net == "VPWR" else "ground"
        cell.port(net, M1, m1, "bidirectional", use, abutment=True)
        # VGND: a full-width li1 rail with mcons on the hd grid, as hd cells, so
        # that abutting cells' li1 on the rail merges; VPWR: li1 only on the
        # edge stubs, li1 stubs of the cell cross under the VPWR met1 rail
        full = net == "VGND"
        spans = ((0, W),) if full else ((0, sx2), (W - sx2, W))
        for x1, x2 in spans:
            cell.paint(LI, Rect(x1, y - lih, x2, y + lih))
        x = r("rail.mcon.offset")
        while x + r("ct.1") <= W:
            if full or x + r("ct.1") <= sx2 or x >= W - sx2:
                mcon(cell, x + r("ct.1") // 2, y)
            x += r("rail.mcon.pitch")
    # well stubs on the VPWR rail, each with an n-tap to VPWR (nwell.4),
    # continuing the hd row well of the neighbours (hd nwell band)
    y1 = r("hd.nwell.y")
    y2 = H - r("hd.nwell.y")
    ov = r("hd.nwell.ovh")
    c = r("licon.1")
    for x1, x2 in ((-ov, sx2), (W - sx2, W + ov)):
        cell.paint(NWELL, Rect(x1, y1, x2, y2))
    for xm in (r("rail.mcon.offset"), W - r("rail.mcon.offset") - c):
        lic = Rect(xm, rh - c // 2, xm + c, rh - c // 2 + c)
        tap_h = max(c + 2 * r("licon.7"), ceil_to(-(-r("nsd.10b") // c), 2 * GRID))
        tap = Rect(xm, rh - tap_h // 2, xm + c, rh - tap_h // 2 + tap_h)
        cell.paint(NTAP, tap)
        cell.paint(NTAPC, lic)
    # implant bands as hd: nsdm under the nfet band of each row, nsdm over the
    # edge taps (as tapvpwrvgnd_1), nothing in the 0.38 gaps between
    io = r("hd.impl.ovh")
    cell.hint("NSDM", Rect(0, -io, W, r("hd.nsdm.top")))
    cell.hint("NSDM", Rect(0, H - r("hd.nsdm.top"), W, H + io))
    for x1, x2 in ((0, sx2), (W - sx2, W)):
        cell.hint("NSDM", Rect(x1, r("hd.tap.nsdm.y"), x2, H - r("hd.tap.nsdm.y")))
    cell.props["LEFclass"] = "CORE"
    cell.props["LEFsite"] = "unithddbl" if rows == 2 else "unithd"
    cell.props["LEFsymmetry"] = "X Y"
