"""The programs and variables that `make` and the tests run with, checked before any work.

    python3 -m stscl.verify.prereq [--no-install]

`make` runs this first, with the machine's python3 and before build/venv exists, so it
uses the standard library only.  A missing program that Debian packages under that name
(:data:`TOOLS`), Python's venv module and the PyYAML of the Python that ORFS runs are
installed with ``apt-get install -y`` when running as root (``apt-get update`` first);
only what is missing is installed, never a package over a program that is present, and
a package only when every program of the table it provides is missing.  Anything still
missing (no Debian package, not root, ``--no-install``, ``$PDK_ROOT`` without sky130A,
``$FLOW_HOME`` not an OpenROAD-flow-scripts flow/ folder) is one ``error:`` line naming
all of it and how to get it, and exit status 2.  With everything present: one line, no
network use.
"""
from __future__ import annotations

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

from stscl.tech.paths import KitError, pdk_root
from stscl.verify.tools import MissingTool, tool

# program on PATH, the Debian package that installs it under that name, how to get it where Debian has none
TOOLS = (
    ("magic", "", "Magic 8.3 from opencircuitdesign.com/magic"),
    ("netgen", "", "Netgen 1.5 from opencircuitdesign.com/netgen; Debian's netgen-lvs names it netgen-lvs"),
    ("openroad", "", "OpenROAD, built with OpenROAD-flow-scripts' tools"),
    ("klayout", "klayout", ""),
    ("ngspice", "ngspice", ""),
    ("sta", "opensta", ""),
    ("yosys", "yosys", ""),
    ("yosys-abc", "yosys-abc", ""),
    ("iverilog", "iverilog", ""),
    ("vvp", "iverilog", ""),
    ("verilator", "verilator", ""),
    ("make", "make", ""),
    ("time", "time", ""),  # OpenROAD-flow-scripts runs `env time -f`
    ("git", "git", ""),
)
ORFS_PYTHON = "/usr/bin/python3"  # what ORFS runs when PYTHON_EXE is unset (flow/scripts/variables.mk)


def orfs_python_ok() -> bool:
    """The Python that ORFS runs ($PYTHON_EXE, else /usr/bin/python3) imports yaml."""
    py = os.environ.get("PYTHON_EXE") or ORFS_PYTHON
    try:
        return subprocess.run([py, "-c", "import yaml"], capture_output=True, timeout=60).returncode == 0
    except OSError:
        return False


def missing() -> dict[str, str]:
    """{what is missing: the Debian package that brings it ("" if none)}."""
    out = {}
    for name, pkg, _ in TOOLS:
        try:
            tool(name)
        except MissingTool:
            out[name] = pkg
    if importlib.util.find_spec("ensurepip") is None:  # `python3 -m venv` makes build/venv with it
        out["python3's venv module"] = "python3-venv"
    if not orfs_python_ok():
        out["PyYAML"] = "" if os.environ.get("PYTHON_EXE") else "python3-yaml"
    return out


def installable(miss: dict[str, str]) -> list[str]:
    """The Debian packages to install: those of which every program in TOOLS is missing."""
    pkgs = {p for p in miss.values() if p}
    return sorted(p for p in pkgs if all(n in miss for n, q, _ in TOOLS if q == p))


def apt_install(pkgs: list[str]) -> None:
    env = {**os.environ, "DEBIAN_FRONTEND": "noninteractive"}
    subprocess.run(["apt-get", "update", "-qq"], env=env)
    subprocess.run(["apt-get", "install", "-y", "-qq", *pkgs], env=env)


def flow_home() -> Path:
    """$FLOW_HOME: OpenROAD-flow-scripts' flow/ folder with the sky130hd platform and its
    tools (OPENROAD_EXE and YOSYS_EXE, else the ones under tools/install, as ORFS picks them)."""
    flow = os.environ.get("FLOW_HOME")
    how = "point FLOW_HOME at OpenROAD-flow-scripts' flow/ folder, with its tools built"
    if not flow:
        raise MissingTool(f"FLOW_HOME is not set: {how}")
    f = Path(flow)
    need = [f / "Makefile", f / "platforms/sky130hd/sky130hd.lyt",
            Path(os.environ.get("OPENROAD_EXE") or f.parent / "tools/install/OpenROAD/bin/openroad"),
            Path(os.environ.get("YOSYS_EXE") or f.parent / "tools/install/yosys/bin/yosys")]
    gone = [str(p) for p in need if not p.is_file()]
    if gone:
        raise MissingTool(f"FLOW_HOME={flow}: no {', '.join(gone)} ({how})")
    return f


def hint(name: str, pkg: str) -> str:
    if name == "PyYAML":
        py = os.environ.get("PYTHON_EXE")
        return (f"PyYAML in PYTHON_EXE={py} (ORFS runs it: pip install pyyaml into it, or unset PYTHON_EXE "
                f"for {ORFS_PYTHON} with Debian's python3-yaml)" if py else
                f"PyYAML in {ORFS_PYTHON}, which ORFS runs (apt-get install python3-yaml, or set PYTHON_EXE)")
    return f"{name} ({f'apt-get install {pkg}, as root' if pkg else next(w for n, _, w in TOOLS if n == name)})"


def check(install: bool) -> str:
    """Install what Debian packages and is missing (if install, as root, with apt-get on PATH),
    then raise MissingTool naming everything still missing; the one line when all is there."""
    miss = missing()
    pkgs = installable(miss)
    if pkgs and install and os.geteuid() == 0 and shutil.which("apt-get"):
        print(f"prereq: missing {', '.join(miss)}: apt-get install -y {' '.join(pkgs)}", file=sys.stderr)
        apt_install(pkgs)
        miss = missing()
    problems = []
    if miss:
        problems.append("missing " + "; ".join(hint(n, p) for n, p in miss.items()))
    for need in (pdk_root, flow_home):
        try:
            need()
        except (KitError, MissingTool) as e:
            problems.append(str(e))
    if problems:
        raise MissingTool("; ".join(problems))
    return (f"prereq: {len(TOOLS)} programs on PATH, PDK_ROOT={os.environ['PDK_ROOT']}, "
            f"FLOW_HOME={os.environ['FLOW_HOME']}")


def main(argv: list[str]) -> int:
    try:
        print(check(install="--no-install" not in argv))
    except MissingTool as e:
        print(f"error: {e}", file=sys.stderr, flush=True)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
