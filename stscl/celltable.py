"""The cell-description table: topology and sizes of every cell, stated once.

Layout generators, the reference benches, Verilog models and characterisation
read this table.  The CDL used for LVS (``cdl/<cell>.cdl``) is written by hand
and is *not* generated from it.

Topology of an STSCL core (Tajalli/Alioto/Leblebici, TCAS-II 2009, Fig. 1(a)
and Fig. 2; see ../shared/references/README.md):

* a tail nfet (``tail``) from node ``TAIL`` to VGND, gate on VBN;
* a BDD of differential pairs: each :class:`Pair` steers the current arriving
  at ``source`` to ``drain_p`` when ``<gate>_P`` is high and to ``drain_n``
  when ``<gate>_N`` is high;
* two pfet loads (``load``), source on VPWR, gate on VBP, drain = bulk on
  X_P and X_N (each in its own n-well island), or bulk on VPWR for the
  ``load="vpwr"`` comparison variant.

Current pulled into an output lowers it: a pair whose ``_P`` gate is high
sinks current from the *X_N* side to make X high.
"""
from __future__ import annotations

from dataclasses import dataclass, field

NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"


@dataclass(frozen=True)
class Device:
    model: str
    w: float  # um, per finger
    l: float  # um
    m: int = 1  # parallel fingers


@dataclass(frozen=True)
class Pair:
    gate: str  # input base name, e.g. "A" -> pins A_P / A_N
    source: str  # node the pair's common source sits on ("TAIL" or inner node)
    drain_p: str  # drain of the transistor gated by <gate>_P
    drain_n: str  # drain of the transistor gated by <gate>_N


@dataclass(frozen=True)
class Cell:
    name: str
    function: str  # Verilog expression of X on the P rails, e.g. "A_P & B_P"
    inputs: tuple[str, ...]
    pairs: tuple[Pair, ...]
    load: str = "island"  # "island" (drain-bulk tie) or "vpwr" (bulk on VPWR)
    sfb: int = 0  # 0: plain; n: source-follower buffers, buffer tail = n units
    sizes: dict = field(default_factory=dict)  # role -> Device


# Sizes of the plain core (ISS = 10 nA, VDD = 1.0 V, VSW = 200 mV).
CORE = {
    "pair": Device(NFET_LVT, w=0.42, l=0.15),
    "tail": Device(NFET_LVT, w=0.42, l=1.0),
    "load": Device(PFET, w=0.42, l=0.5),
}

BUF_PAIRS = (Pair("A", "TAIL", drain_p="X_N", drain_n="X_P"),)

CELLS: dict[str, Cell] = {
    c.name: c
    for c in (
        Cell("scl_buf", "A_P", ("A",), BUF_PAIRS, sizes=CORE),
    )
}


def cell(name: str) -> Cell:
    """Look a cell up by name; unknown names are a clear error."""
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell '{name}' (known: {', '.join(sorted(CELLS))})") from None
