"""Where things are: the project's folders and the process kit's files.

Every module reads its paths here; nothing else computes ``ROOT`` or falls
back to a guessed kit location.  ``$PDK_ROOT`` must be set and hold
``sky130A``; :func:`pdk_root` says so in one line when it does not.
"""
from __future__ import annotations

import os
from pathlib import Path

from stscl import InputError

ROOT = Path(__file__).resolve().parents[2]  # the project (stscl/tech/paths.py -> ..)
BUILD = ROOT / "build"  # everything generated; ignored by git
CDL = ROOT / "cdl"  # hand-written LVS references
VIEWS = ROOT / "views"  # committed LEF, Liberty, Verilog
LIB_DIR = VIEWS / "lib"
LEF_DIR = VIEWS / "lef"
VERILOG_DIR = VIEWS / "verilog"
REPORTS = ROOT / "reports"
CASES = ROOT / "tests" / "cases"


class KitError(InputError, RuntimeError):
    """The process kit is missing or incomplete."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    p = Path(root) / "sky130A"
    if not p.is_dir():
        raise KitError(f"PDK_ROOT={root} has no sky130A folder")
    return Path(root)


def kit(rel: str) -> Path:
    """A file of the sky130A kit, e.g. kit('libs.tech/magic/sky130A.magicrc')."""
    p = pdk_root() / "sky130A" / rel
    if not p.exists():
        raise KitError(f"sky130A has no {rel} (PDK_ROOT={pdk_root()})")
    return p


HD = "sky130_fd_sc_hd"
HD_GDS = f"libs.ref/{HD}/gds/{HD}.gds"  # the hd cells' layouts, within sky130A


def hd_spice() -> Path:
    return kit(f"libs.ref/{HD}/spice/{HD}.spice")


def hd_gds() -> Path:
    return kit(HD_GDS)


def hd_lef() -> Path:
    return kit(f"libs.ref/{HD}/lef/{HD}.lef")


def models_lib() -> Path:
    """The combined sky130 model library (corner sections tt, ss, ff, sf, fs, *_mm)."""
    return kit("libs.tech/combined/sky130.lib.spice")


def atomic_write(path: Path, text: str) -> Path:
    """``text`` into ``path``, whole or not at all (a temporary file beside it, then os.replace),
    with the mode of a file opened for writing: 0666 minus the umask (mkstemp's own is 0600)."""
    import os
    import tempfile
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        mask = os.umask(0o022)
        os.umask(mask)
        os.fchmod(fd, 0o666 & ~mask)
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path
