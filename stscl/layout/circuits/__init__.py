"""Layouts of the non-STSCL cells: the replica bias (``scl_replica_bias``) and
the converters (``cmos2scl``, ``scl2cmos``).  Double height (SITE unithddbl)
in the library's frame; devices and pins follow ``celltable.CIRCUITS`` and the
hand-written CDL.

Each cell is drawn from a few kinds of device groups, placed by hand per cell:

* horizontal strips (``strip``) beside a rail: n-fets near a VGND rail, p-fets
  hanging from / standing on the VPWR rail inside a VPWR n-well; gates of one
  net bridged by a poly bar on the side away from the rail, one poly contact
  per group;
* vertical-channel columns (``prims.vfet_columns``) under one poly plate for the
  long (L = 2) devices, one row high, sources on the rail;
* the STSCL load (``prims.pfet_island``) in its own n-well island.

Everything is drawn in *row-local* coordinates (``Local``: distance from a
rail, growing away from it) and mirrored into the cell, so one drawing serves
the four rail sides of a double-height cell.  Nets with several terminals are
joined by ``route.Router`` (li1 stubs + met1 bars); VPWR/VGND terminals go
straight to their rail.
"""
from __future__ import annotations

from typing import Callable

from stscl.layout.circuits.bias import scl_replica_bias
from stscl.layout.circuits.converters import cmos2scl, scl2cmos
from stscl.layout.geom import Cell

GENERATORS: dict[str, Callable[[str], Cell]] = {
    "scl_replica_bias": scl_replica_bias,
    "cmos2scl": cmos2scl,
    "scl2cmos": scl2cmos,
}
