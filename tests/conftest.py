import json

import pytest

from stscl import build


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
