"""The cell table alone: every row's BDD computes its function, every row has a
hand CDL with the pins the table implies, and every row names a real hd cell.
A new gate is one row here plus its CDL; these checks need no layout or tools."""
import itertools

import pytest

from stscl.cells import celltable, hd, logic
from stscl.characterize import spice
from stscl.tech import paths

CELLS = sorted(celltable.CELLS)


def steer(c: celltable.Cell, bits: dict) -> str:
    """Follow the tail current through the BDD: the output rail it ends on."""
    node, seen = "TAIL", set()
    while node not in ("X_P", "X_N", "Y_P", "Y_N"):
        pairs = [p for p in c.pairs if p.source == node]
        assert len(pairs) == 1, f"{c.name}: node {node} feeds {len(pairs)} pairs"
        assert node not in seen, f"{c.name}: loop at {node}"
        seen.add(node)
        p = pairs[0]
        if isinstance(p, celltable.Fixed):  # always on (a tie cell)
            node = p.drain
            continue
        node = p.drain_p if bits[p.gate] else p.drain_n
    return node


@pytest.mark.parametrize("name", CELLS)
def test_bdd_computes_the_function(name):
    c = celltable.CELLS[name]
    for combo in itertools.product((0, 1), repeat=len(c.inputs)):
        bits = dict(zip(c.inputs, combo))
        x = logic.eval_function(c.function, bits)
        # current pulled into X_N lowers X_N: X high
        assert steer(c, bits) == ("X_N" if x else "X_P"), f"{name}: BDD disagrees with {c.function} at {bits}"


@pytest.mark.parametrize("name", CELLS)
def test_hand_cdl_has_the_table_pins(name):
    c = celltable.CELLS[name]
    cdl = paths.CDL / f"{name}.cdl"
    assert cdl.is_file(), f"{name}: no hand-written reference {cdl}"
    want = {f"{i}_{r}" for i in c.inputs for r in "PN"} | {"X_P", "X_N", "VBN", "VBP", "VGND", "VNB", "VPWR"}
    assert set(spice.subckt_ports(cdl, name)) == want, f"{cdl}: ports differ from the table's pins"


@pytest.mark.parametrize("name", [n for n in CELLS if celltable.CELLS[n].hd])
def test_nearest_hd_cell_exists(name):
    assert hd.area(celltable.CELLS[name].hd) > 0
