"""The antenna verdict (stscl/flow/antenna.py) proven at its limits, in each tool's own terms.

The case: one ``cmos2scl`` (its input A: li1 + met1 in the detailed LEF, ANTENNAGATEAREA 0.273)
and one block pin, the net between them routed from A's met1 bar up a via stack (the tech LEF's
M1M2_PR, M2M3_PR) to a straight met3 wire of length L that ends on the pin.  met3 because the
cell has no met2 or met3 of its own: on met3 both tools see exactly the wire and the via's met3
pad, while on met1 OpenROAD leaves A's pin metal out of the via pad and Magic counts it with the
cell's own layout.  For each tool the ratio follows from its own definitions:

* OpenROAD: side area = perimeter of the merged met3 shapes x the tech LEF's met3 THICKNESS
  (0.8), over the pin's ANTENNAGATEAREA; limit the met3 ANTENNADIFFSIDEAREARATIO PWL at
  diffusion area 0 (400; the net has no diffusion).
* Magic (``model partial``): the same perimeter x Magic's met3 thickness (``height allm3
  2.7861 0.845``) plus the cut area of the one via2 contact on the met3 plane (the cifoutput
  ``squares-grid 40 200 200`` cut, 0.2 um), over the gate area Magic extracts on A (sum of l x w of
  the cell's transistors gated by A); limit ``antenna m1,m2,m3 sidewall 400``.

L is chosen, on the 5 nm grid, 1 % past the limit (the tool must name the net / the gate) and
1 % inside it (clean).  The cases differ only in that length.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from stscl.flow import antenna
from stscl.flow.views import FlowError, cell_dir, tlef
from stscl.tech import paths
from stscl.verify import tools

CELL = "cmos2scl"
CELL_LEF = paths.BUILD / "platform" / "stscl_cells.lef"
MAGIC_TECH = "libs.tech/magic/sky130A.tech"
ORIGIN = (10120, 10880)  # the cell's placement (nm)
VIA_AT = (1850, 1190)  # the via stack on A's met1 bar, from the cell's origin (nm)
GRID = 5  # nm, the kit's manufacturing grid
MARGIN = 0.01
# the lengths (um) the definitions give, planted as data: (tool, side) -> L
LENGTHS = {("openroad", "past"): 68.29, ("openroad", "inside"): 66.92,
           ("magic", "past"): 64.595, ("magic", "inside"): 63.3}
CASES = [pytest.param(side, id=side) for side in ("past", "inside")]


# ---------------------------------------------------------------------------
# the definitions, read from the kit's files and the cell's views


def _lef_block(text: str, head: str, name: str) -> str:
    m = re.search(rf"^[ \t]*{head} {re.escape(name)}\b.*?^[ \t]*END {re.escape(name)}\b", text, re.M | re.S)
    assert m, f"no {head} {name}"
    return m.group(0)


def _rects(block: str, layer: str) -> list[tuple[float, ...]]:
    """RECTs of ``layer`` in a LEF VIA or PORT block."""
    out, cur = [], None
    for ln in block.splitlines():
        if m := re.match(r"\s*LAYER (\S+) ;", ln):
            cur = m.group(1)
        elif (m := re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", ln)) and cur == layer:
            out.append(tuple(float(g) for g in m.groups()))
    return out


def _defs() -> dict:
    from stscl.flow import orfs
    orfs._prepared(log=lambda *a, **k: None)  # build/platform/: the detailed LEF of the built cells
    tech = tlef().read_text()
    met3 = _lef_block(tech, "LAYER", "met3")
    via23 = _lef_block(tech, "VIA", "M2M3_PR")
    cell = _lef_block(_lef_block(CELL_LEF.read_text(), "MACRO", CELL), "PIN", "A")
    mtech = paths.kit(MAGIC_TECH).read_text()
    cut = re.search(r"^\s*layer VIA2\s+via2\s*\n(?:.*\n){0,6}?\s*squares-grid (\d+) (\d+) (\d+)", mtech, re.M)
    rule = re.search(r"^\s*antenna m1,m2,m3 sidewall (\d+)", mtech, re.M)
    return {
        "or_thick": float(re.search(r"THICKNESS ([\d.]+) ;", met3).group(1)),
        "or_limit": float(re.search(r"ANTENNADIFFSIDEAREARATIO PWL \( \( 0 ([\d.]+) \)", met3).group(1)),
        "width": float(re.search(r"^\s*WIDTH ([\d.]+) ;", met3, re.M).group(1)),
        "pad": _rects(via23, "met3")[0],
        "gate_lef": float(re.search(r"ANTENNAGATEAREA ([\d.]+) ;", cell).group(1)),
        "a_met1": _rects(cell, "met1"),
        "mg_thick": float(re.search(r"^\s*height allm3\s+[\d.]+\s+([\d.]+)", mtech, re.M).group(1)),
        "mg_model": re.search(r"^\s*model (\S+)", mtech, re.M).group(1),
        "mg_limit": float(rule.group(1)),
        "mg_cut": int(cut.group(2)) / 1000,  # squares-grid border size separation, nm
    }


class _Defs(dict):
    """The definitions, read on first use (at collection the platform LEF may not be built yet)."""
    def __missing__(self, key):
        if not self:
            self.update(_defs())
            return self[key]
        raise KeyError(key)


DEFS = _Defs()


def met3_perimeter(length_nm: int) -> float:
    """Perimeter (um) of the net's merged met3: the wire (WIDTH wide, extended half its width
    past both ends, as DEF routes are) and M2M3_PR's met3 pad."""
    hw = round(DEFS["width"] * 500)
    x0, y0 = ORIGIN[0] + VIA_AT[0], ORIGIN[1] + VIA_AT[1]
    pad = [round(v * 1000) for v in DEFS["pad"]]
    r = kdb.Region(kdb.Box(x0 - hw, y0 - hw, x0 + length_nm + hw, y0 + hw))
    r.insert(kdb.Box(x0 + pad[0], y0 + pad[1], x0 + pad[2], y0 + pad[3]))
    return r.merged().perimeter() / 1000


def predicted(tool: str, length_nm: int, gate_area: float | None = None) -> float:
    p = met3_perimeter(length_nm)
    if tool == "openroad":
        return p * DEFS["or_thick"] / DEFS["gate_lef"]
    return (p * DEFS["mg_thick"] + DEFS["mg_cut"] ** 2) / (gate_area or DEFS["gate_lef"])


def limit(tool: str) -> float:
    return DEFS["or_limit"] if tool == "openroad" else DEFS["mg_limit"]


def length_for(tool: str, side: str) -> int:
    """The length (nm, on the grid) whose predicted ratio is at least 1 % past the limit (past) or
    at least 1 % inside it (inside), the nearest such grid length."""
    target = limit(tool) * (1 + MARGIN if side == "past" else 1 - MARGIN)
    lo, hi = 0, 1_000_000
    while hi - lo > 1:  # the ratio grows with the length
        mid = (lo + hi) // 2
        (lo, hi) = (mid, hi) if predicted(tool, mid * GRID) < target else (lo, mid)
    return hi * GRID if side == "past" else lo * GRID


def case_def(length_nm: int) -> str:
    """The DEF: DIEAREA, the cell at ORIGIN, block pin ``a`` (met3, on the wire's end), net ``a``
    from the pin to u1/A: M1M2_PR and M2M3_PR on A's met1, then met3 for ``length_nm``."""
    xv, yv = ORIGIN[0] + VIA_AT[0], ORIGIN[1] + VIA_AT[1]
    xe = xv + length_nm
    hw = round(DEFS["width"] * 500)
    return f"""VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN antenna_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( {xe + 10000} {ORIGIN[1] + 15440} ) ;
COMPONENTS 1 ;
- u1 {CELL} + PLACED ( {ORIGIN[0]} {ORIGIN[1]} ) N ;
END COMPONENTS
PINS 1 ;
- a + NET a + DIRECTION INPUT + USE SIGNAL
  + LAYER met3 ( {-hw} {-hw} ) ( {hw} {hw} )
  + FIXED ( {xe} {yv} ) N ;
END PINS
NETS 1 ;
- a ( PIN a ) ( u1 A )
  + ROUTED met1 ( {xv} {yv} ) M1M2_PR
    NEW met2 ( {xv} {yv} ) M2M3_PR
    NEW met3 ( {xv} {yv} ) ( {xe} * ) ;
END NETS
END DESIGN
"""


def magic_gate_area(ext: Path, unit: float) -> float:
    """Gate area (um^2) Magic extracted on A: l x w of every device of the cell's .ext whose gate
    terminal (the first after the substrate) is A."""
    lw = re.findall(r'^device \S+ \S+ (?:-?\d+ ){4}l=(\d+) w=(\d+) "[^"]*" "A" ', ext.read_text(), re.M)
    assert lw, f"{ext}: no device gated by A"
    return sum(int(l) * int(w) for l, w in lw) * unit * unit


# ---------------------------------------------------------------------------
# the tools on the case


def run_openroad(length_nm: int, d: Path) -> dict:
    d.mkdir(parents=True, exist_ok=True)
    (d / "case.def").write_text(case_def(length_nm))
    (d / "to_odb.tcl").write_text(f"read_lef {tlef()}\nread_lef {CELL_LEF}\nread_def case.def\nwrite_db case.odb\n")
    tools.run([tools.tool("openroad"), "-exit", "-no_init", "-threads", "1", "to_odb.tcl"], d, d / "to_odb.log",
              "antenna case: DEF to odb", timeout=600)
    return antenna.openroad_check(d / "case.odb", d / "check")


def run_magic(length_nm: int, d: Path) -> tuple[dict, str]:
    d.mkdir(parents=True, exist_ok=True)
    (d / "case.def").write_text(case_def(length_nm))
    script = (f"addpath {cell_dir(CELL)}\nlef read {tlef()}\ndef read case.def\nload antenna_case\n"
              f"extract do local\nextract all\n{antenna.MAGIC_ANTENNA_TCL}\nputs MAGIC_DONE\n")
    out = tools.magic(script, d, "magic", "antenna case: Magic antennacheck")
    return antenna.magic_parse(out, d / "magic.log"), out


def test_definitions_give_the_planted_lengths():
    """The kit's numbers behind the cases, and the lengths they give (1 % past / inside)."""
    assert DEFS["gate_lef"] == 0.273 and DEFS["or_thick"] == 0.8 and DEFS["mg_thick"] == 0.845
    assert DEFS["or_limit"] == 400 and DEFS["mg_limit"] == 400 and DEFS["mg_model"] == "partial"
    assert DEFS["mg_cut"] == 0.2 and DEFS["width"] == 0.3
    x, y = VIA_AT[0] / 1000, VIA_AT[1] / 1000  # the stack lands on A's met1
    assert any(r[0] < x < r[2] and r[1] < y < r[3] for r in DEFS["a_met1"])
    for (tool, side), um in LENGTHS.items():
        nm = length_for(tool, side)
        assert nm == round(um * 1000), (tool, side, nm)
        r = predicted(tool, nm) / limit(tool)
        assert (1.01 <= r < 1.0101) if side == "past" else (0.9899 < r <= 0.99), (tool, side, r)


@pytest.mark.parametrize("side", CASES)
def test_openroad_met3_side_area_ratio_at_the_limit(side, tmp_path):
    nm = round(LENGTHS["openroad", side] * 1000)
    res = run_openroad(nm, tmp_path)
    want = predicted("openroad", nm)
    w = res["worst"]  # the entry nearest its limit: the met3 side-area ratio of u1/A
    assert (w["net"], w["pin"], w["layer"], w["kind"], w["limit"]) == ("a", "u1/A", "met3", "Side area", 400)
    assert w["ratio"] == pytest.approx(want, abs=0.006)  # the report prints 2 decimals
    assert res["gate_nets"] == 1 and res["reported_nets"] == 1
    lines = antenna.failures(res, {"violations": [], "count": 0})
    if side == "past":
        assert (res["nets"], res["pins"]) == (1, 1) and res["violations"] == [w]
        assert lines == [f"antenna (OpenROAD check_antennas): net a pin u1/A met3 Side area "
                         f"ratio {w['ratio']:.2f} > 400.00"]
    else:
        assert (res["nets"], res["pins"], res["violations"], lines) == (0, 0, [], [])


@pytest.mark.parametrize("side", CASES)
def test_magic_met3_sidewall_ratio_at_the_limit(side, tmp_path):
    nm = round(LENGTHS["magic", side] * 1000)
    res, out = run_magic(nm, tmp_path)
    gate = magic_gate_area(tmp_path / f"{CELL}.ext", res["unit"])
    assert gate == pytest.approx(DEFS["gate_lef"], rel=1e-9)
    want = predicted("magic", nm, gate)
    lines = antenna.failures({"violations": []}, res)
    if side == "inside":
        assert (res["violations"], res["count"], lines) == ([], 0, [])
        assert want < 0.99 * 400 + 1e-9
        return
    assert res["count"] == 1
    v = res["violations"][0]
    assert (v["cell"], v["plane"], v["limit"]) == ("u1", "metal3", 400)
    assert v["ratio"] == pytest.approx(want, rel=2e-5)  # Magic prints 6 significant digits
    x1, y1, x2, y2 = v["gate_rect"]  # a gate of u1
    ox, oy = ORIGIN[0] / 1000, ORIGIN[1] / 1000
    assert ox <= x1 < x2 <= ox + 8.28 and oy <= y1 < y2 <= oy + 5.44
    assert lines == [f"antenna (Magic antennacheck): gate in u1 at ({x1:.3f} {y1:.3f}) to ({x2:.3f} {y2:.3f}) um, "
                     f"metal3 ratio {v['ratio']:g} > 400"]


# ---------------------------------------------------------------------------
# garbled input fails, never reads as 0 violations

MAGIC_LOG = (paths.CASES / "antenna_magic_violation.txt").read_text()
OR_LOG = "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n"
OR_REPORT = (paths.CASES / "antenna_openroad_violation.rpt").read_text()


def test_committed_samples_parse():
    """The samples the garbling tests cut are whole (taken from runs of the case past its limits)."""
    m = antenna.magic_parse(MAGIC_LOG)
    assert m["count"] == 1 and m["violations"][0]["ratio"] == 404.013
    o = antenna.openroad_parse(OR_LOG, OR_REPORT)
    assert (o["nets"], o["pins"], [v["ratio"] for v in o["violations"]]) == (1, 1, [404.01])


def test_missing_odb_fails(tmp_path):
    with pytest.raises(FlowError, match="no such OpenROAD database"):
        antenna.openroad_check(tmp_path / "missing.odb", tmp_path / "run")


def test_unreadable_odb_fails(tmp_path):
    bad = tmp_path / "garbage.odb"
    bad.write_text("not a database\n")
    with pytest.raises(FlowError, match="check_antennas"):
        antenna.openroad_check(bad, tmp_path / "run")


@pytest.mark.parametrize("cut", ["antennacheck finished.", "Running antenna checks.", "ANTENNA_DONE",
                                 "ANTENNA_FEEDBACK"])
def test_magic_log_missing_a_line_fails(cut):
    text = "\n".join(ln for ln in MAGIC_LOG.splitlines() if not ln.startswith(cut))
    with pytest.raises(FlowError):
        antenna.magic_parse(text)


@pytest.mark.parametrize("cut", ["Effective antenna ratio", "Gate rect", "Cell: "])
def test_magic_violation_block_cut_fails(cut):
    text = "\n".join(ln for ln in MAGIC_LOG.splitlines() if not ln.startswith(cut))
    with pytest.raises(FlowError):
        antenna.magic_parse(text)


def test_magic_ratio_line_garbled_fails():
    text = MAGIC_LOG.replace("Effective antenna ratio 404.013 > limit 400", "Effective antenna ratio 404.013")
    with pytest.raises(FlowError, match="expected its ratio line"):
        antenna.magic_parse(text)


def test_magic_feedback_without_report_fails():
    """antennacheck marked something but printed no block: not 0 violations."""
    text = "\n".join(ln for ln in MAGIC_LOG.splitlines() if not ln.startswith(antenna._MAGIC_PREFIX))
    with pytest.raises(FlowError, match="feedback"):
        antenna.magic_parse(text)


def test_openroad_log_without_its_count_fails():
    with pytest.raises(FlowError, match="ANT-0002"):
        antenna.openroad_parse(OR_LOG.splitlines()[1], OR_REPORT)


def test_openroad_report_garbled_fails():
    lines = OR_REPORT.splitlines()
    i = next(k for k, ln in enumerate(lines) if "(VIOLATED)" in ln)
    with pytest.raises(FlowError, match="not understood"):  # the limit cut off the violation
        antenna.openroad_parse(OR_LOG, "\n".join(lines[:i] + [lines[i].split(":")[0]] + lines[i + 1:]))
    with pytest.raises(FlowError, match="counted 1 nets"):  # the violation lost: counts disagree
        antenna.openroad_parse(OR_LOG, "\n".join(lines[:i - 1] + lines[i + 1:]))
    with pytest.raises(FlowError, match="required ratio"):  # a ratio left without its limit
        antenna.openroad_parse(OR_LOG, "\n".join(lines[:i]))


# ---------------------------------------------------------------------------
# the platform's antenna hooks and the diode in the post-layout simulation

PLATFORM = paths.ROOT / "platform" / "stscl"


def test_diode_turned_to_its_row(tmp_path):
    """antenna_close.tcl turns an antenna diode placed MX in an R0 single-height row (as OpenROAD's
    repair placed all five of gcd's, beside our MX double-height cells) to R0 at the same place,
    and leaves one that already matches its row as it is."""
    hd = paths.kit("libs.ref/sky130_fd_sc_hd")
    (tmp_path / "t.v").write_text("module t ();\n  sky130_fd_sc_hd__diode_2 a (.DIODE());\n"
                                  "  sky130_fd_sc_hd__diode_2 b (.DIODE());\nendmodule\n")
    (tmp_path / "t.tcl").write_text(f"""
read_lef {hd}/techlef/sky130_fd_sc_hd__nom.tlef
read_lef {hd}/lef/sky130_fd_sc_hd.lef
read_lef {paths.ROOT / 'views' / 'lef' / 'stscl.lef'}
read_liberty {hd}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog {tmp_path / 't.v'}
link_design t
initialize_floorplan -site unithd -additional_sites unithddbl -die_area {{0 0 40 40}} -core_area {{5.52 5.44 34.5 35.36}}
set block [ord::get_db_block]
set r0 ""
foreach row [$block getRows] {{
    if {{[[$row getSite] getHeight] == 2720 && [$row getOrient] eq "R0" && $r0 eq ""}} {{ set r0 $row }}
}}
set y [lindex [$r0 getOrigin] 1]
set a [$block findInst a]
$a setOrient MX
$a setLocation 10120 $y
$a setPlacementStatus PLACED
set b [$block findInst b]
$b setOrient R0
$b setLocation 20240 $y
$b setPlacementStatus PLACED
source {PLATFORM / 'antenna_close.tcl'}
foreach i [list $a $b] {{ puts "AFTER [$i getName] [$i getOrient] [$i getLocation]" }}
puts "ROWY $y"
exit
""")
    p = tools.run([tools.tool("openroad"), "-no_init", "-exit", "t.tcl"], tmp_path, tmp_path / "t.log", "diode turn")
    y = re.search(r"^ROWY (\d+)", p, re.M).group(1)
    assert f"AFTER a R0 10120 {y}" in p, p[-2000:]
    assert f"AFTER b R0 20240 {y}" in p, p[-2000:]
    assert "stscl: 2 antenna diodes in the block, 1 turned to their row's orientation" in p, p[-2000:]


def test_extracted_diode_made_simulable():
    """postroute.with_diodes: the extracted diode's area/perim in um^2/um (the kit's 0.4347 um^2 and
    2.64 um, stscl.characterize.diode.geometry) and the device's subcircuit appended; a netlist
    without a diode is left as it is."""
    from stscl.characterize import diode
    from stscl.flow import postroute
    line = "X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11"
    text = f".subckt sky130_fd_sc_hd__diode_2 DIODE VGND VNB VPB VPWR\n{line}\n.ends\n"
    out = postroute.with_diodes(text)
    g = diode.geometry(diode.kit_files())
    m = re.search(r"perim=(\S+) area=(\S+)", out)
    assert float(m.group(1)) == pytest.approx(g["perim_um"], rel=1e-6) == pytest.approx(2.64)
    assert float(m.group(2)) == pytest.approx(g["area_um2"], rel=1e-6) == pytest.approx(0.4347)
    assert out.count(".subckt  sky130_fd_pr__diode_pw2nd_05v5") + out.count(".subckt sky130_fd_pr__diode_pw2nd_05v5") == 1
    plain = ".subckt x a b\nR1 a b 1k\n.ends\n"
    assert postroute.with_diodes(plain) == plain
