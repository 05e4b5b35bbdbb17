"""The OpenROAD-flow-scripts platform (platform/stscl) and what keeps resizers off the STSCL nets:
function classes in the Liberty, dont_touch nets in the flow scripts.  The ORFS run itself is slow."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from stscl.characterize import liberty
from stscl.characterize.liberty import lib_path
from stscl.flow import orfs
from stscl.synth import run as synth
from stscl.tech import paths

PLATFORM = paths.ROOT / "platform" / "stscl"
CASES = paths.ROOT / "tests" / "cases"
MAX_TRANSITION_NS = 3000.0  # the differential inputs' max_transition in the Liberty (test_views checks it)
SLEW_SIGNOFF = 0.8  # the stated margin: a routed STSCL input slew at most 80 % of it


def test_platform_reads_the_kit_never_copies_it():
    files = sorted(p.name for p in PLATFORM.iterdir())
    assert files == ["antenna_close.tcl", "antenna_drt.tcl", "antenna_open.tcl", "config.mk", "cts_post.tcl",
                     "cts_pre.tcl", "dont_touch.tcl", "fastroute.tcl", "make_tracks.tcl", "pdn.tcl", "setRC.tcl",
                     "tapcell.tcl"], files
    cfg = (PLATFORM / "config.mk").read_text()
    for var in ("TECH_LEF", "SC_LEF", "LIB_FILES", "GDS_FILES"):
        assert re.search(rf"^export {var}\s*=\s*\$\(HD_DIR\)/", cfg, re.M), var
    assert "HD_DIR       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd" in cfg
    assert "ADDITIONAL_SITES ?= unithddbl" in cfg and "dont_touch.tcl" in cfg
    assert "PRE_CTS_TCL ?= $(PLATFORM_DIR)/cts_pre.tcl" in cfg and "POST_CTS_TCL ?= $(PLATFORM_DIR)/cts_post.tcl" in cfg
    assert "sky130_fd_sc_hd__fill_1" in cfg and "sky130_fd_sc_hd__tapvpwrvgnd_1" in cfg
    # antennas: the nets opened to the repair only where nothing else may change them
    for line in ("export SKIP_INCREMENTAL_REPAIR = 1", "export RECOVER_POWER = 0",
                 "export SKIP_ANTENNA_REPAIR_POST_DRT = 1",
                 "export PRE_GLOBAL_ROUTE_TCL ?= $(PLATFORM_DIR)/antenna_open.tcl",
                 "export POST_GLOBAL_ROUTE_TCL ?= $(PLATFORM_DIR)/antenna_close.tcl",
                 "export POST_DETAIL_ROUTE_TCL ?= $(PLATFORM_DIR)/antenna_drt.tcl"):
        assert re.search(rf"^{re.escape(line)}$", cfg, re.M), line
    assert not re.search(r"^export SKIP_ANTENNA_REPAIR\s*=", cfg, re.M), "the repair after global routing stays on"


def test_stream_out_draws_every_block_pin(tmp_path):
    """ORFS streams the routed DEF out with build/platform/stscl.lyt: every DEF pin on its metal's
    pin datatype and on its drawing datatype (synth_alu at 30 % utilisation ended a met3 route in
    a 0.128 um^2 stub on a pin drawn only as 70/16: m3.6 in KLayout)."""
    import klayout.db as kdb
    lyt = orfs.write_lyt(tmp_path / "t.lyt")
    text = lyt.read_text()
    for m, n in orfs.pin_layers().items():
        assert f"'{m}.pin : {n}/16'" in text and f"'+{m}.pin : {n}/20'" in text, m
    assert "$(STSCL_BUILD)/platform/stscl.lyt" in (PLATFORM / "config.mk").read_text()
    # the same layer map as KLayout reads it: a met3 pin goes to both datatypes
    lm = kdb.LayerMap.from_string("\n".join(x.strip("'") for x in re.findall(
        r"'(?:met3\.pin|\+met3\.pin) : \d+/\d+'", text)))
    assert sorted(lm.to_string().split()) == sorted("+met3.pin : 70/16 +met3.pin : 70/20".split()), lm.to_string()


def _openroad(tcl: str, tmp_path) -> str:
    (tmp_path / "t.tcl").write_text(tcl + "\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-exit", str(tmp_path / "t.tcl")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    return p.stdout


def test_resizer_never_swaps_plain_and_sfb_nor_buffers_our_nets(tmp_path):
    """With the Liberty's function classes no cell of ours is equivalent to another level family;
    after the platform's dont_touch.tcl repair_design inserts nothing."""
    from stscl.characterize import libparse
    lib = libparse.read(lib_path("tt"))
    assert not [c.args[0] for c in lib.find("cell") if "dont_use" in c.attrs], \
        "cells are dont_use: the equivalence check below would see none (regenerate the Liberty: make views)"
    synth.synthesise([CASES / "synth_alu.v"], "synth_alu", tmp_path, log=lambda *a: None)
    hd = paths.kit("libs.ref/sky130_fd_sc_hd")
    script = lambda dont_touch: f"""
read_lef {hd}/techlef/sky130_fd_sc_hd__nom.tlef
read_lef {hd}/lef/sky130_fd_sc_hd.lef
read_lef {paths.LEF_DIR / 'stscl.lef'}
read_liberty {hd}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty {lib_path('tt')}
read_verilog {tmp_path / 'synth_alu.v'}
link_design synth_alu
foreach c {{scl_buf scl_and2 scl_mux2_sfb_1 scl_xor2}} {{ report_equiv_cells [get_lib_cells */$c] }}
initialize_floorplan -site unithd -additional_sites unithddbl -utilization 30 -core_space 5
{dont_touch}
set_max_fanout 2 [current_design]
repair_design
puts "INSTANCES [llength [get_cells *]]"
"""
    out = _openroad(script(f"source {PLATFORM / 'dont_touch.tcl'}"), tmp_path)
    for m in re.finditer(r"The following (\d+) cells are equivalent to (\w+)", out):
        # only the drives of one level family (scl_mux2_sfb_1/_2/_4) may stand for each other
        names = re.findall(r"\b(scl_\w+|sky130_\w+)", out[m.end():m.end() + 80 * int(m.group(1)) + 200])
        names = [n for n in names if n != m.group(2)][:int(m.group(1)) - 1]
        fam = liberty.function_class(m.group(2))
        assert all(liberty.function_class(n) == fam for n in names), \
            f"{m.group(2)} has equivalents of another family: {out[m.start():m.start() + 800]}"
    assert "stscl: dont_touch on" in out
    assert not re.search(r"RSZ-0038|Inserted [1-9]\d* buffers", out), out[-3000:]
    assert re.search(r"INSTANCES 70\b", out), re.findall(r"INSTANCES \d+", out)
    # damage: without the platform's dont_touch the same repair buffers our nets
    bare = _openroad(script(""), tmp_path)
    assert not re.search(r"INSTANCES 70\b", bare), "repair_design inserted nothing even without dont_touch"


def _orfs_check(background_wait, test: str, top: str, vectors: int, log_name: str) -> dict:
    """The RTL -> make synth -> ORFS -> sign-off result of tests/cases/<top>.v (the background job
    of tests/conftest.py, else run here), with every check both CI designs share: route 0, the
    routed netlist the synthesised one (no hd logic cell), KLayout 0, every pin drawn, Magic 0,
    LVS match, every gate on a bias cell's VBN/VBP (at most a cluster each), timing with the
    SPEF and no failure at tt and ss."""
    rc, log = background_wait(test)
    out = paths.BUILD / "orfs" / f"{top}.check.json"
    if rc is None:  # not started with the session: run it here
        from stscl.flow import rtlflow
        rtlflow.rtl_to_checked_block(CASES / f"{top}.v", top, vectors, out)
    assert out.is_file(), f"RTL -> ORFS -> sign-off stopped (build/{log_name}):\n{log}"
    res = json.loads(out.read_text())
    r, s = res["orfs"], res["signoff"]
    assert r["route_violations"] == 0, r
    assert r["netlist_unchanged"] and r["hd_logic_cells"] == 0, r["cells"]
    assert r["klayout_drc"] == 0, r["klayout_summary"]
    assert r["pins_undrawn"] == 0, "a block pin is only on its metal's pin datatype (stscl.lyt)"
    assert s["magic"]["drc"] == 0, s["magic"]["summary"]
    assert s["lvs"]["match"], s["lvs"]["final"]
    assert not s["bias"]["bad"] and max(s["bias"]["vbn_fanout"]) <= synth.CLUSTER, s["bias"]
    t = s["timing"]
    assert t["sequential"] and t["spef"] and t["failures"] == [], t["failures"][:5]
    # antennas: OpenROAD's check on the final database and Magic's on the extraction, both clean
    a = s["antenna"]
    assert a["openroad"]["nets"] == 0 and a["magic"]["count"] == 0 and a["failures"] == [], a["failures"][:5]
    # the routed slew at every differential input of our cells inside the stated margin:
    # SLEW_SIGNOFF of the inputs' max_transition (README, "Fan-out and the clock tree")
    for corner in ("tt", "ss"):
        c = t[corner]
        assert c["stscl_slew"] is not None and c["stscl_slew"] <= SLEW_SIGNOFF * MAX_TRANSITION_NS, \
            (corner, c["stscl_slew"], c["stscl_slew_pin"])
    return res


@pytest.mark.slow
def test_orfs_routes_the_wake_detector_rtl(background_wait):
    """The wake-up detector RTL (tests/cases/wake_detect.v: sampled input, comparator, saturating
    counter, sticky flag with clear; 7 scl_dff) -> make synth -> ORFS -> the shared checks of
    _orfs_check -> ngspice on the extracted block equal to the RTL on make rtlcheck's default
    vectors (24 of them; clr asserted in the first), every output bit toggled, ngspice's log kept."""
    res = _orfs_check(background_wait, "test_orfs_routes_the_wake_detector_rtl", "wake_detect", 24,
                      "orfs_wake.bg.log")
    assert res["orfs"]["cells"].get("scl_dff", 0) >= 7, res["orfs"]["cells"]
    c = res["rtlcheck"]
    assert c["compared"] >= 60 and not c["bad"], c["bad"][:5]
    assert c["never"] == [] and c["exit"] == 0, c["verdict"]  # every output bit toggled: a verdict, PASSED
    assert "Circuit Equations" in Path(c["log"]).read_text()  # ngspice's log, kept beside the result


@pytest.mark.slow
def test_orfs_signs_off_the_clocked_design(background_wait):
    """A clocked RTL design of 32 flip-flops (tests/cases/wake_seq.v) -> make synth (the library's
    buffer tree on the clock and every net past its driver's limit, stscl/synth/fanout.py) ->
    ORFS with the clock on its port -> the shared checks of _orfs_check; at tt and ss
    flip-flop-to-flip-flop setup and hold timed with positive slack, insertion delay and skew
    reported; its netlist equal to the RTL on a vector file that toggles every output bit."""
    res = _orfs_check(background_wait, "test_orfs_signs_off_the_clocked_design", "wake_seq", 0, "orfs_seq.bg.log")
    y = res["synth"]
    assert y["cells"].get("scl_dff", 0) >= 32, y["cells"]
    clk = [f for f in y["fanout"] if f["clock"]]
    assert clk and clk[0]["depth"] >= 1, y["fanout"]
    for corner in ("tt", "ss"):
        c = res["signoff"]["timing"][corner]
        assert c["ff_paths"] and c["setup_ff"] > 0 and c["hold_ff"] > 0, c
        assert c["latency_max"] is not None and c["skew"] is not None, c
    # make synth-check of the routed block's netlist: the default vectors never toggle hit or the
    # counter (a row of reports/unmet.md, tests/synth/test_vectors.py); tests/cases/wake_seq_full.vec
    # (491551 vectors) toggles every output bit, and the netlist equals the RTL on all of them
    from stscl.synth import equiv
    netlist = paths.BUILD / "synth" / "wake_seq" / "wake_seq.v"
    r = equiv.check([CASES / "wake_seq.v"], "wake_seq", netlist, clock="clk", vector_file=CASES / "wake_seq_full.vec")
    assert r["vectors"] == 491551 and r["mismatches"] == 0 and r["never"] == [], r["toggles"]
    assert r["toggles"]["cnt_hi[3]"] == 1 and r["toggles"]["cnt_hi[0]"] == 8, r["toggles"]


@pytest.mark.slow
def test_orfs_signs_off_orfs_gcd(background_wait):
    """ORFS's own gcd (read from $FLOW_HOME/designs/src/gcd, RTL this project did not write) ->
    make synth (its trees cut on its own placement, stscl/flow/sizing.py; the two latches Yosys's
    proc reports are gone after optimisation) -> ORFS with antenna repair -> the shared checks of
    _orfs_check (route, DRC, LVS, antennas, bias, timing with 0 slew, capacitance and fan-out
    violations and positive setup/hold slack at tt and ss); and make synth-check's comparison of
    the netlist with the RTL on its default vectors (2000, reset asserted in the first and then
    rarely), which toggle every output bit."""
    from conftest import GCD_RTL
    from stscl.flow.blocktiming import clock_port
    from stscl.synth import equiv
    res = _orfs_check(background_wait, "test_orfs_signs_off_orfs_gcd", "gcd", 0, "orfs_gcd.bg.log")
    y = res["synth"]
    assert y["cells"].get("scl_dff", 0) >= 32 and y["placed"], y["cells"]
    assert y["sizing"][-1]["over"] == [] or y["kept_pass"] < len(y["sizing"]), y["sizing"]
    for corner in ("tt", "ss"):
        c = res["signoff"]["timing"][corner]
        assert c["ff_paths"] and c["setup_ff"] > 0 and c["hold_ff"] > 0, c
    netlist = paths.BUILD / "synth" / "gcd" / "gcd.v"
    r = equiv.check([GCD_RTL], "gcd", netlist, clock=clock_port(netlist))  # make synth-check's default vectors
    assert r["checked"] >= 1999 and r["mismatches"] == 0, r["first"]
    # every output bit toggled: resp_val rises only when a result comes back between two resets
    assert r["never"] == [] and r["toggles"]["resp_val"] >= 20, r["toggles"]
    # the 41 vectors of tests/cases/gcd_handshake.vec (what make rtlcheck can afford) toggle every bit too
    r = equiv.check([GCD_RTL], "gcd", netlist, clock=clock_port(netlist), vector_file=CASES / "gcd_handshake.vec")
    assert r["vectors"] == 41 and r["mismatches"] == 0 and r["never"] == [], r["toggles"]


@pytest.mark.slow
def test_planted_no_tree_rebuild_fails_the_routed_slew(background_wait):
    """gcd through a copy of the package with tests/patches/no_tree_rebuild.patch (the trees never
    cut again on a placement: the wire per sink alone): the routed timing verdict fails on max slew
    and names the pin."""
    from conftest import PLANT_JSON
    rc, log = background_wait("test_planted_no_tree_rebuild_fails_the_routed_slew")
    if rc is None:  # not started with the session: run it here
        subprocess.run([sys.executable, str(paths.ROOT / "tests" / "planted_flow.py"), "no_tree_rebuild", "gcd",
                        "--rtl", str(Path(os.environ["FLOW_HOME"]) / "designs/src/gcd/gcd.v"), "--check",
                        str(PLANT_JSON), "--vectors", "0", "--timing-only"], check=True)
    assert PLANT_JSON.is_file(), f"the planted run stopped (build/orfs_gcd_plant.bg.log):\n{log}"
    res = json.loads(PLANT_JSON.read_text())
    y = res["synth"]
    assert len(y["sizing"]) == 2 and y["sizing"][0]["over"], "the planted copy still cut its trees"
    fails = res["signoff"]["timing"]["failures"]
    slew = [f for f in fails if re.match(r"^(tt|ss): max slew at \S+/[A-Z]+_[PN]: [\d.]+ against the limit 3000$", f)]
    assert slew, fails[:10]
