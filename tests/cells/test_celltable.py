"""The cell table alone: every row's BDD computes its function, every row has a
hand CDL with the pins the table implies, and every row names a real hd cell.
A new gate is one row here plus its CDL; these checks need no layout or tools."""
import itertools
import random

import pytest

from stscl.cells import celltable, hd, logic
from stscl.characterize import spice
from stscl.tech import paths

CELLS = sorted(celltable.CELLS)
COMB = [n for n in CELLS if not celltable.CELLS[n].seq]
SEQ = [n for n in CELLS if celltable.CELLS[n].seq]


def steer(c: celltable.Cell, bits: dict, tail: str = "TAIL", outs=("X_P", "X_N", "Y_P", "Y_N")) -> str:
    """Follow the tail current through the BDD: the output rail it ends on."""
    node, seen = tail, set()
    while node not in outs:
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


@pytest.mark.parametrize("name", COMB)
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
    # the table's pins in the table's order (celltable.port_order: every positional view's order;
    # LVS compares the extracted netlist's with it too)
    got = spice.subckt_ports(cdl, name)
    assert tuple(got) == celltable.port_order(name), f"{cdl}: ports {got}, the table's {celltable.port_order(name)}"


@pytest.mark.parametrize("name", [n for n in CELLS if celltable.CELLS[n].hd])
def test_nearest_hd_cell_exists(name):
    assert hd.area(celltable.CELLS[name].hd) > 0


def settle(c: celltable.Cell, bits: dict, state: dict) -> dict:
    """The cores' outputs once the BDDs (with their own outputs on some gates) stop changing."""
    for _ in range(8):
        new = dict(state)
        for tail, _, outs in logic.cores(c):
            new[outs[0][:-2]] = int(steer(c, {**bits, **state}, tail, outs) == outs[0])  # current into _N: high
        if new == state:
            return state
        state = new
    raise AssertionError(f"{c.name}: the cores oscillate at {bits}")


@pytest.mark.parametrize("name", SEQ)
def test_sequential_bdds_behave_as_their_role(name):
    """Random input sequences through the BDDs (the latch's hold pair fed back) against the
    reference behaviour of the cell's role: a latch follows its function (D) while CLK is high
    and holds while it is low; a flip-flop takes its function (D, or D & ~RESET) at the rising
    CLK edge."""
    c = celltable.CELLS[name]
    rnd = random.Random(name)
    inner = [oo[0][:-2] for _, _, oo in logic.cores(c)]
    for start in itertools.product((0, 1), repeat=len(inner)):
        state = dict(zip(inner, start))
        bits = {i: 0 for i in c.inputs}
        state = settle(c, bits, state)
        q = state[c.output]
        for _ in range(200):
            prev = bits  # a step moves the clock or the other inputs, never both (no race)
            if rnd.random() < 0.5:
                bits = {**bits, c.clock: 1 - bits[c.clock]}
            else:
                bits = {i: (v if i == c.clock else rnd.randint(0, 1)) for i, v in bits.items()}
            state = settle(c, bits, state)
            if bits[c.clock] and (c.seq == "latch" or not prev[c.clock]):
                q = int(logic.eval_function(c.function, bits))
            assert state[c.output] == q, f"{name}: {prev} -> {bits}: Q = {state[c.output]}, expected {q}"
