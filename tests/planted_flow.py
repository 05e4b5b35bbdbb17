"""A flow run of a copy of the package with a deliberate test bug (tests/patches/<name>.patch),
started by tests/conftest.py in the background like the other flow runs:

    python tests/planted_flow.py <patch name> <flow arguments ...>

The copy is build/planted/<patch name>/ (the package with the patch applied; cdl/, views/,
platform/ and the built cells linked read only), so its runs land in its own build/ and never
over the real ones.  The arguments are those of ``python -m stscl.flow.rtlflow`` (RTL -> make synth
-> ORFS -> sign-off, results into a JSON file)."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def patched_copy(name: str) -> Path:
    root = ROOT / "build" / "planted" / name
    shutil.rmtree(root, ignore_errors=True)
    root.mkdir(parents=True)
    shutil.copytree(ROOT / "stscl", root / "stscl", ignore=shutil.ignore_patterns("__pycache__"))
    for d in ("cdl", "views", "platform"):
        (root / d).symlink_to(ROOT / d)
    (root / "build").mkdir()
    for cell in (ROOT / "build").iterdir():  # the built cells (each with its result.json), read only
        if (cell / "result.json").is_file() and cell.name != "block":
            (root / "build" / cell.name).symlink_to(cell)
    patch = ROOT / "tests" / "patches" / f"{name}.patch"
    p = subprocess.run(["git", "apply", "--unsafe-paths", str(patch)], cwd=root, capture_output=True, text=True)
    if p.returncode:
        sys.exit(f"error: {patch} does not apply: {p.stderr.strip()}")
    return root


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print("usage: python tests/planted_flow.py <patch name> <stscl.flow.rtlflow arguments>", file=sys.stderr)
        return 2
    root = patched_copy(argv[0])
    env = {**os.environ, "PYTHONPATH": str(root)}
    return subprocess.run([sys.executable, "-m", "stscl.flow.rtlflow", *argv[1:]], cwd=root, env=env).returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
