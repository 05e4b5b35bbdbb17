import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from stscl import build
from stscl.tech import paths

# The longest pieces of the run are started in the background when the session starts
# and run beside the single-threaded tests (CI has 2 cores; each of them alone is a third to a
# half of the run): the Liberty regeneration
# (tests/views/test_views.py::test_committed_liberty_equals_regenerated), the block flow of
# stscl_wake (tests/flow/test_block.py, build/block/result.json) and the wake detector RTL
# through ORFS (tests/flow/test_platform.py, build/orfs/wake_detect.check.json), the clocked
# design wake_seq through ORFS and sign-off (the same file, build/orfs/wake_seq.check.json), ORFS's
# own gcd the same way (build/orfs/gcd.check.json) and gcd through a copy of the package with a
# deliberate test bug (tests/planted_flow.py, build/orfs/gcd_no_tree_rebuild.check.json).  A test that
# needs one waits for it; one whose test is not in the session is not started.
REGEN = build.BUILD / "lib_regen"
REGEN_TEST = "test_committed_liberty_equals_regenerated"
BLOCK_TEST = "test_block_routes_clean"
ORFS_TEST = "test_orfs_routes_the_wake_detector_rtl"
ORFS_JSON = build.BUILD / "orfs" / "wake_detect.check.json"
ORFS_VECTORS = 24  # CI time: 24 of the CLI's 40
SEQ_TEST = "test_orfs_signs_off_the_clocked_design"
SEQ_JSON = build.BUILD / "orfs" / "wake_seq.check.json"
# ORFS's own gcd, read where ORFS keeps it (never copied): RTL the project did not write
GCD_RTL = Path(os.environ.get("FLOW_HOME", "")) / "designs" / "src" / "gcd" / "gcd.v"
GCD_TEST = "test_orfs_signs_off_orfs_gcd"
GCD_JSON = build.BUILD / "orfs" / "gcd.check.json"
# the same RTL through a copy of the package with tests/patches/no_tree_rebuild.patch
PLANT_TEST = "test_planted_no_tree_rebuild_fails_the_routed_slew"
PLANT_JSON = build.BUILD / "orfs" / "gcd_no_tree_rebuild.check.json"


def _jobs():
    """{test name: (log file, command, files removed before it starts)}."""
    return {
        REGEN_TEST: (REGEN / "charlib.log", [sys.executable, "-m", "stscl.characterize.charlib", "--out", str(REGEN)],
                     [REGEN]),
        BLOCK_TEST: (build.BUILD / "block.bg.log", [sys.executable, "-m", "stscl.flow", "--result-only"],
                     [build.BUILD / "block" / "result.json", build.BUILD / "block" / "error.txt"]),
        ORFS_TEST: (build.BUILD / "orfs_wake.bg.log",
                    [sys.executable, "-m", "stscl.flow.rtlflow", "wake_detect", "--rtl",
                     str(paths.CASES / "wake_detect.v"), "--check", str(ORFS_JSON), "--vectors", str(ORFS_VECTORS)],
                    [ORFS_JSON]),
        SEQ_TEST: (build.BUILD / "orfs_seq.bg.log",
                   [sys.executable, "-m", "stscl.flow.rtlflow", "wake_seq", "--rtl", str(paths.CASES / "wake_seq.v"),
                    "--check", str(SEQ_JSON), "--vectors", "0"], [SEQ_JSON]),
        GCD_TEST: (build.BUILD / "orfs_gcd.bg.log",
                   [sys.executable, "-m", "stscl.flow.rtlflow", "gcd", "--rtl", str(GCD_RTL), "--check", str(GCD_JSON),
                    "--vectors", "0"], [GCD_JSON]),
        PLANT_TEST: (build.BUILD / "orfs_gcd_plant.bg.log",
                     [sys.executable, str(paths.ROOT / "tests" / "planted_flow.py"), "no_tree_rebuild", "gcd", "--rtl",
                      str(GCD_RTL), "--check", str(PLANT_JSON), "--vectors", "0", "--timing-only"], [PLANT_JSON]),
    }


def pytest_collection_modifyitems(session, config, items):
    """The tests that wait for a background job run after every other test of the session, the
    Liberty regeneration's (the longest job) last: until then the session's own tests run beside
    the jobs instead of waiting behind them."""
    def waits(item):
        names = item.fixturenames
        return 2 if "liberty_regen" in names else 1 if "background_wait" in names else 0
    items.sort(key=waits)  # stable: the collection order within each group


@pytest.fixture(scope="session", autouse=True)
def background(request):
    """{test name: Popen} of the background jobs this session needs (see above)."""
    names = {i.name for i in request.session.items}
    procs = {}
    for test, (log_path, cmd, stale) in _jobs().items():
        if test not in names:
            continue
        for f in stale:
            if f.is_dir():
                shutil.rmtree(f, ignore_errors=True)
            else:
                f.unlink(missing_ok=True)
        log_path.parent.mkdir(parents=True, exist_ok=True)
        with open(log_path, "w") as log:
            procs[test] = subprocess.Popen(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=paths.ROOT)
    yield procs
    for p in procs.values():  # the session ended early: nothing half-written is kept
        if p.poll() is None:
            p.kill()
            p.wait()


@pytest.fixture(scope="session")
def liberty_regen(background):
    """The background ``python -m stscl.characterize.charlib --out build/lib_regen`` (a Popen,
    its log in build/lib_regen/charlib.log)."""
    REGEN.mkdir(parents=True, exist_ok=True)
    return background.get(REGEN_TEST)


@pytest.fixture(scope="session")
def background_wait(background):
    """wait(test name) -> (exit status, log tail) of its background job, (None, "") if not started."""
    def wait(test: str, timeout: float = 2 * 3600) -> tuple[int | None, str]:
        p = background.get(test)
        if p is None:
            return None, ""
        try:  # a hang guard, not a budget (CI's whole run is 2 h)
            rc = p.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            pytest.fail(f"{test}: its background job ({' '.join(map(str, _jobs()[test][1][1:]))}) has not ended "
                        f"after {timeout:.0f} s: stopped by the hang guard (not a budget)")
        return rc, _jobs()[test][0].read_text()[-3000:]
    return wait


@pytest.fixture(scope="session")
def built():
    """Results of a cell's build (build/<cell>/result.json), building it if missing."""
    cache = {}

    def get(name):
        if name not in cache:
            f = build.BUILD / name / "result.json"
            cache[name] = json.loads(f.read_text()) if f.is_file() else build.build_cell(name)
        return cache[name]

    return get
