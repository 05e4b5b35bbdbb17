"""No kit cell copied: XOR diffusion (65/20), poly (66/20), li1 (67/20) and
met1 (68/20) of every project cell against every sky130_fd_sc_hd cell whose
drawn extent on those layers has the same size, in the four orientations.
A cell equal to a kit cell on all four layers in any orientation is a copy.

    python -m stscl.verify.xorcheck GDS [GDS ...]
"""
from __future__ import annotations

import sys
from pathlib import Path

from stscl.verify.tools import pdk_root

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]


def kit_gds() -> Path:
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def _layers(ly, cell):
    import klayout.db as db

    regs = []
    for l, d in LAYERS:
        li = ly.find_layer(l, d)
        regs.append((db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()).merged())
    return regs


def _extent(regs):
    import klayout.db as db

    b = db.Box()
    for r in regs:
        b += r.bbox()
    return b


def copies(gds_files: list[Path]) -> list[str]:
    """Lines naming each (our cell, kit cell, orientation) identical on all four layers."""
    import klayout.db as db

    kit = db.Layout()
    kit.read(str(kit_gds()))
    kits = []
    for c in kit.each_cell():
        if c.name.startswith("sky130_fd_sc_hd__"):
            regs = _layers(kit, c)
            if not _extent(regs).empty():
                kits.append((c.name, regs, _extent(regs)))
    found = []
    orients = (("R0", db.Trans.R0), ("MX", db.Trans.M0), ("MY", db.Trans.M90), ("R180", db.Trans.R180))
    for g in gds_files:
        ly = db.Layout()
        ly.read(str(g))
        for top in ly.top_cells():
            ours = _layers(ly, top)
            obox = _extent(ours)
            if obox.empty():
                continue
            for kname, kregs, kbox in kits:
                if (kbox.width(), kbox.height()) != (obox.width(), obox.height()):
                    continue
                for oname, rot in orients:
                    t = db.Trans(rot)
                    tb = kbox.transformed(t)
                    t = db.Trans(obox.left - tb.left, obox.bottom - tb.bottom) * t
                    if all((a ^ b.transformed(t)).is_empty() for a, b in zip(ours, kregs)):
                        found.append(f"{top.name} in {Path(g).name} equals kit cell {kname} ({oname})")
    return found


if __name__ == "__main__":
    res = copies([Path(a) for a in sys.argv[1:]])
    print("\n".join(res) or "no project cell equals a sky130_fd_sc_hd cell")
    sys.exit(1 if res else 0)
