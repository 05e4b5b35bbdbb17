"""Library-level checks: merged LEF equals the committed one, the library abutment array is clean."""
import json

import pytest

from stscl import build
from stscl.views import library

pytestmark = pytest.mark.layout


@pytest.fixture(scope="module")
def array():
    f = library.LIB_DIR / "result.json"
    if f.is_file():
        return json.loads(f.read_text())
    return library.check_array(build.LAYOUT_CELLS)


def test_committed_lef_equals_regenerated():
    """views/lef/stscl.lef (committed; `make test` never writes it) equals the LEF merged from this build."""
    want = library.merged_lef(build.LAYOUT_CELLS)
    have = library.LEF.read_text() if library.LEF.is_file() else ""
    assert have == want, (f"{library.LEF} differs from the LEF regenerated from build/: run `make` and commit it"
                          f" ({len(have)} vs {len(want)} chars)")


def test_library_array_magic_drc(array):
    assert array["cells"] == build.LAYOUT_CELLS, "library array is stale: rebuild with `make`"
    m = array["magic"]
    assert m["count"] == 0, f"library abutment array: Magic drc(full) {m['count']} errors: {m['summary']}"


def test_library_array_klayout_drc(array):
    k = array["klayout"]
    assert k["count"] == 0, f"library abutment array: KLayout sky130A_mr.drc {k['count']} errors: {k['summary']}"


def test_library_array_islands_not_merged(array):
    """Extraction of the flattened array: no two loads share a bulk net, each bulk is its own drain."""
    w = array["wells"]
    assert w["islands"] > 0, "no island loads found in the extracted array"
    assert not w["shared"], f"island wells merged across cells: bulk nets {w['shared'][:10]}"
    assert not w["bulk_not_terminal"], f"load bulk is not its own drain: {w['bulk_not_terminal']}"


def test_lef_and_liberty_directions_agree():
    """Every signal pin has the same direction in the committed LEF and in each Liberty
    (scl_replica_bias VBN/VBP are outputs in both); power pins are pg_pins, INOUT in the LEF."""
    import re

    from stscl.characterize import libparse, liberty
    from stscl.tech.oppoint import CORNERS
    lef = library.LEF.read_text()
    bad = []
    for corner in CORNERS:
        lib = libparse.read(liberty.lib_path(corner))
        for cell in lib.find("cell"):
            name = cell.args[0]
            m = re.search(rf"^MACRO {name}\n(.*?)^END {name}\s*$", lef, re.S | re.M)
            assert m, f"{name}: in {liberty.lib_path(corner)} but not in {library.LEF}"
            dirs = dict(re.findall(r"^  PIN (\S+)\n\s+DIRECTION (\w+) ;", m.group(1), re.M))
            for p in cell.find("pin"):
                want = p.attrs["direction"].upper()
                if dirs.get(p.args[0]) != want:
                    bad.append(f"{corner} {name}/{p.args[0]}: Liberty {want}, LEF {dirs.get(p.args[0])}")
            for p in cell.find("pg_pin"):
                if dirs.get(p.args[0]) != "INOUT":
                    bad.append(f"{name}/{p.args[0]}: pg_pin, LEF {dirs.get(p.args[0])}")
    assert not bad, bad


def test_views_list_the_cdl_ports():
    """celltable.port_order (the hand CDL's .subckt order, which LVS holds the extracted netlist
    to) is also the order of the committed LEF's pins and of each Verilog module's ports (power
    pins under USE_POWER_PINS, last); each Liberty holds the same pins (Liberty groups are
    bound by name: its pg_pins come first, as in the kit's files)."""
    import re

    from stscl.cells import celltable
    from stscl.characterize import libparse, liberty
    from stscl.tech.oppoint import CORNERS
    from stscl.views import verilog
    lef = library.LEF.read_text()
    libs = [libparse.read(liberty.lib_path(c)) for c in CORNERS]
    bad = []
    for name in build.LAYOUT_CELLS:
        want = list(celltable.port_order(name))
        m = re.search(rf"^MACRO {name}\n(.*?)^END {name}\s*$", lef, re.S | re.M)
        pins = re.findall(r"^  PIN (\S+)$", m.group(1), re.M) if m else None
        if pins != want:
            bad.append(f"{name}: LEF pins {pins}")
        v = (verilog.VDIR / f"{name}.v").read_text()
        h = re.search(r"module \w+ \((.*?)\);", v, re.S)
        ports = re.findall(r"\w+", re.sub(r"`(ifdef|endif)\s*\w*", "", h.group(1))) if h else None
        if ports != want:
            bad.append(f"{name}: Verilog ports {ports}")
        for lib in libs:
            cell = [c for c in lib.find("cell") if c.args[0] == name]
            got = sorted(p.args[0] for g in ("pin", "pg_pin") for p in cell[0].find(g)) if cell else None
            if got != sorted(want):
                bad.append(f"{name}: Liberty pins {got}")
    assert not bad, bad
