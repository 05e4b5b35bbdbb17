"""The nearest sky130_fd_sc_hd cells: area from the kit's LEF, netlist from its SPICE.

Read from ``$PDK_ROOT`` at run time (never copied into the project).
"""
from __future__ import annotations

import functools
import re

from stscl.tech import paths

PREFIX = f"{paths.HD}__"


@functools.cache
def _lef() -> str:
    return paths.hd_lef().read_text()


@functools.cache
def _spice() -> str:
    return paths.hd_spice().read_text()


def area(name: str) -> float:
    """Area (um^2) of an hd cell, e.g. area('and2_1') from its LEF SIZE."""
    m = re.search(rf"^MACRO {PREFIX}{name}\n.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", _lef(), re.M | re.S)
    if not m:
        raise KeyError(f"{paths.hd_lef()}: no MACRO {PREFIX}{name}")
    return float(m.group(1)) * float(m.group(2))


def subckt(name: str) -> str:
    """The kit's .subckt text of an hd cell."""
    m = re.search(rf"^\.subckt {PREFIX}{name} .*?^\.ends.*?$", _spice(), re.M | re.S | re.I)
    if not m:
        raise KeyError(f"{paths.hd_spice()}: no subckt {PREFIX}{name}")
    return m.group(0) + "\n"
