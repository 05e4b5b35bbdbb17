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
