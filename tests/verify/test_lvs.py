"""LVS sees what a user wires: damaged copies of the hand reference (the layout untouched, its
DRC clean) that LVS alone must fail, each beside the copy just inside the limit that must match.

* W and L of one device (an nfet_01v8_lvt pair device, the tail, a pfet load) just past the
  kit netgen set-up's tolerance on each side, and just inside it;
* two ports swapped in the ``.subckt`` line (a pair's _P/_N, two inputs, the output pair):
  netgen pairs pins by name and says "match", the port order check of stscl.verify.tools
  (every positional view follows celltable.port_order) fails, naming the two ports;
* a W error inside a cell of a two-level netlist (netgen's final line then still says
  "Circuits match uniquely."), read as the property error it is;
* a report without its final result, and a missing netlist, are never a match.
"""
import re
from pathlib import Path

import pytest

from stscl import build
from stscl.cells import celltable
from stscl.characterize import spice
from stscl.tech.paths import pdk_root
from stscl.verify import tools

pytestmark = pytest.mark.layout

SETUP = Path("sky130A/libs.tech/netgen/sky130A_setup.tcl")


def tolerance(device: str, param: str) -> float:
    """The kit netgen set-up's relative tolerance of ``param`` (w or l) for ``device``: the
    ``tolerance`` of the ``set devices {}`` block that lists it (none, or two, is an error)."""
    text = (pdk_root() / SETUP).read_text()
    blocks = [b for b in text.split("set devices {}")[1:] if re.search(rf"lappend devices {device}\s*$", b, re.M)]
    assert len(blocks) == 1, f"{pdk_root() / SETUP}: {len(blocks)} device blocks list {device}"
    vals = {float(v) for v in re.findall(rf"tolerance\s+.*\{{{param}\s+([0-9.eE+-]+)\}}", blocks[0])}
    assert len(vals) == 1, f"{pdk_root() / SETUP}: tolerance of {device} {param}: {sorted(vals) or 'none'}"
    return vals.pop()


def layout_netlist(built, name: str) -> Path:
    built(name)
    return build.BUILD / name / f"{name}_lvs.spice"


def scaled_copy(name: str, dev: str, param: str, factor: float, out: Path) -> Path:
    """The hand CDL of ``name`` with ``param`` (W or L) of device ``dev`` times ``factor``."""
    text = (build.CDL / f"{name}.cdl").read_text()
    lines, hit = [], 0
    for ln in text.splitlines():
        if ln.split()[:1] == [dev]:
            ln, k = re.subn(rf"\b{param}=([0-9.]+)", lambda m: f"{param}={float(m.group(1)) * factor:.9g}", ln)
            hit += k
        lines.append(ln)
    assert hit == 1, f"{name}: device {dev} has no single {param}= in its CDL"
    out.write_text("\n".join(lines) + "\n")
    return out


def swapped_copy(name: str, a: str, b: str, out: Path) -> Path:
    """The hand CDL of ``name`` with ports ``a`` and ``b`` exchanged in its .subckt line only."""
    text = (build.CDL / f"{name}.cdl").read_text()
    head = next(ln for ln in text.splitlines() if ln.lower().startswith(".subckt"))
    t = head.split()
    i, j = t.index(a), t.index(b)
    t[i], t[j] = t[j], t[i]
    out.write_text(text.replace(head, " ".join(t)))
    return out


def lvs(built, name: str, ref: Path) -> tools.LvsResult:
    return tools.netgen_lvs(layout_netlist(built, name), name, ref, name, ref.parent, f"{name}: damaged reference")


# ---------------------------------------------------------------------------
# W and L just past / just inside the tolerance

DEVICES = [("scl_buf", "XMAP", "pair device (nfet_01v8_lvt)"), ("scl_buf", "XMT", "tail (nfet_01v8_lvt, m=2)"),
           ("scl_buf", "XLP", "load (pfet_01v8)")]
MODEL = {"XMAP": "sky130_fd_pr__nfet_01v8_lvt", "XMT": "sky130_fd_pr__nfet_01v8_lvt", "XLP": "sky130_fd_pr__pfet_01v8"}
MARGIN_PAST, MARGIN_INSIDE = 1.01, 0.99  # times the tolerance: 1.01 % and 0.99 % for the kit's 1 %


def test_setup_tolerance_is_read():
    for m in set(MODEL.values()):
        assert tolerance(m, "w") == pytest.approx(0.01) and tolerance(m, "l") == pytest.approx(0.01), m


@pytest.mark.parametrize("sign", [+1, -1], ids=["plus", "minus"])
@pytest.mark.parametrize("param", ["W", "L"])
@pytest.mark.parametrize("cell,dev,role", DEVICES, ids=[d[1] for d in DEVICES])
def test_w_l_just_past_tolerance_fails_just_inside_matches(built, tmp_path, cell, dev, role, param, sign):
    tol = tolerance(MODEL[dev], param.lower())
    past = lvs(built, cell, scaled_copy(cell, dev, param, 1 + sign * MARGIN_PAST * tol, tmp_path / "past.cdl"))
    assert not past.match, f"{cell} {dev} ({role}) {param} {sign * MARGIN_PAST * tol:+.4%}: LVS matched"
    assert any("property errors" in r for r in past.reasons), past.reasons
    inside = lvs(built, cell, scaled_copy(cell, dev, param, 1 + sign * MARGIN_INSIDE * tol, tmp_path / "in.cdl"))
    assert inside.match, f"{cell} {dev} ({role}) {param} {sign * MARGIN_INSIDE * tol:+.4%}: {inside.reasons}"


# ---------------------------------------------------------------------------
# ports swapped in the .subckt line

SWAPS = [("scl_and2", "A_P", "A_N"), ("scl_and2", "A_P", "B_P"), ("scl_and2", "X_P", "X_N"),
         ("scl_dff", "CLK_P", "D_P"), ("scl2cmos", "A_P", "A_N"), ("scl_replica_bias", "VBN", "VBP")]


@pytest.mark.parametrize("cell,a,b", SWAPS, ids=[f"{c}-{a}-{b}" for c, a, b in SWAPS])
def test_ports_swapped_in_subckt_line_fail_lvs(built, tmp_path, cell, a, b):
    r = lvs(built, cell, swapped_copy(cell, a, b, tmp_path / f"{cell}.cdl"))
    assert not r.match, f"{cell}: LVS matched a reference with {a} and {b} swapped in its .subckt line"
    order = [x for x in r.reasons if x.startswith("port order:")]
    assert order and a in order[0] and b in order[0], r.reasons
    same = lvs(built, cell, swapped_copy(cell, a, a, tmp_path / "same.cdl"))  # the unswapped copy
    assert same.match, same.reasons


@pytest.mark.parametrize("name", build.LAYOUT_CELLS)
def test_extracted_port_order_is_the_cdl_order(built, name):
    """Magic numbers the ports in celltable.port_order (which every hand CDL follows:
    tests/cells/test_celltable.py)."""
    got = spice.subckt_ports(layout_netlist(built, name), name)
    assert tuple(got) == celltable.port_order(name), f"{name}: extracted {got}"


def test_port_order_errors_names_both_ports(tmp_path):
    a = tmp_path / "a.sp"
    b = tmp_path / "b.sp"
    a.write_text(".subckt c P Q R\n.ends\n.subckt d X Y\n.ends\n")
    b.write_text(".subckt c P R Q\n.ends\n.subckt d X Y\n.ends\n")
    err = tools.port_order_errors(a, b)
    assert len(err) == 1 and "port 2 is R" in err[0] and "Q" in err[0], err
    assert tools.port_order_errors(a, a) == []
    assert "no .subckt e" in tools.port_order_errors(a, b, ["e"])[0]


# ---------------------------------------------------------------------------
# property errors below the top of the netlist

def _wrapped(src: str, cell: str, ports: list[str], nets: dict[str, str]) -> str:
    return src + f"\n.subckt top {' '.join(sorted(nets.values()))}\nX1 {' '.join(nets[p] for p in ports)} {cell}\n.ends top\n"


@pytest.mark.parametrize("factor", [1 + MARGIN_PAST * 0.01, 1.0], ids=["w_past", "clean"])
def test_two_level_netlist_reads_a_cell_property_error(built, tmp_path, factor):
    """One instance of scl_buf in a wrapper on both sides: a W error inside the cell fails
    (netgen's last line still says "Circuits match uniquely."); the clean copy matches."""
    cell = "scl_buf"
    order = list(celltable.port_order(cell))
    nets = {p: f"n{k}" for k, p in enumerate(order)}
    ref = scaled_copy(cell, "XMAP", "W", factor, tmp_path / "cell.cdl")
    (tmp_path / "ref.cdl").write_text(_wrapped(ref.read_text(), cell, order, nets))
    lay = layout_netlist(built, cell)
    (tmp_path / "lay.spice").write_text(_wrapped(lay.read_text(), cell, spice.subckt_ports(lay, cell), nets))
    r = tools.netgen_lvs(tmp_path / "lay.spice", "top", tmp_path / "ref.cdl", "top", tmp_path, "wrapper")
    if factor == 1.0:
        assert r.match, r.reasons
    else:
        assert "Circuits match uniquely." in r.text.split("Final result")[-1]  # what the old reader took
        assert not r.match and any("property errors" in x for x in r.reasons), r.reasons


# ---------------------------------------------------------------------------
# inputs that cannot give a verdict

def test_report_without_final_result_is_no_match(built):
    text = Path(built("scl_buf")["lvs"]["log"]).read_text()
    assert tools.lvs_verdict(text)[0]
    cut = text.split("Final result")[0]
    ok, why = tools.lvs_verdict(cut)
    assert not ok and "no final" in why[0]
    assert not tools.lvs_verdict("")[0]


def test_missing_layout_netlist_is_no_match(tmp_path):
    try:
        r = tools.netgen_lvs(tmp_path / "none.spice", "scl_buf", build.CDL / "scl_buf.cdl", "scl_buf", tmp_path, "missing")
    except (tools.ToolError, FileNotFoundError):
        return
    assert not r.match, r.reasons
