import json
import shutil
import subprocess
import sys

import pytest

from stscl import build
from stscl.tech import paths

# The committed Liberty is compared with one regenerated from the extracted cells
# (tests/views/test_views.py::test_committed_liberty_equals_regenerated). That takes most
# of the CI run's CPU, so it starts in the background when the session starts and runs
# beside the single-threaded tests; the test waits for it.
REGEN = build.BUILD / "lib_regen"
REGEN_TEST = "test_committed_liberty_equals_regenerated"


@pytest.fixture(scope="session", autouse=True)
def liberty_regen(request):
    """The background ``python -m stscl.characterize.charlib --out build/lib_regen`` (a Popen,
    its log in build/lib_regen/charlib.log), or None when the session does not compare it."""
    if not any(i.name == REGEN_TEST for i in request.session.items):
        yield None
        return
    shutil.rmtree(REGEN, ignore_errors=True)
    REGEN.mkdir(parents=True)
    with open(REGEN / "charlib.log", "w") as log:
        p = subprocess.Popen([sys.executable, "-m", "stscl.characterize.charlib", "--out", str(REGEN)],
                             stdout=log, stderr=subprocess.STDOUT, cwd=paths.ROOT)
    yield p
    if p.poll() is None:  # the session ended early: no half-written files are kept
        p.kill()
        p.wait()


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
