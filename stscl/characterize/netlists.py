"""The netlists a characterisation or post-extraction check simulates.

A snapshot of the extracted views (others may rebuild build/ meanwhile):
``build/<cell>/<cell>_pex.spice`` of every cell used, checked against its
LVS result, plus ``scl_replica_bias`` (extracted when available, else its
hand CDL) fed by an ideal IREF; supply lines and instance connections.
"""
from __future__ import annotations

import json
import shutil
import tempfile
import threading
import time
from pathlib import Path

from stscl.tech import paths
from stscl.cells import celltable
from stscl.cells.logic import CIRCUIT_CELLS, CCell
from stscl.characterize import spice
from stscl.tech.oppoint import IREF, VDD

BUILD = paths.BUILD
BIAS = "scl_replica_bias"

LOGIC_CELLS = tuple(celltable.CELLS)  # STSCL cells
ALL_CELLS = LOGIC_CELLS + CIRCUIT_CELLS + (BIAS,)


class CharError(RuntimeError):
    """Characterisation cannot produce a trustworthy value for a cell."""

    def __init__(self, cell: str, corner: str, msg: str):
        self.cell, self.corner, self.msg = cell, corner, msg
        super().__init__(f"characterisation stopped at {cell} @ {corner}: {msg}")

    def __reduce__(self):  # across a process pool (stscl.characterize.corners)
        return CharError, (self.cell, self.corner, self.msg)


def pex_path(name: str) -> Path:
    return BUILD / name / f"{name}_pex.spice"


def extracted_bias_available() -> bool:
    return pex_path(BIAS).is_file()


def available_cells() -> tuple[list[str], list[str]]:
    have, missing = [], []
    for n in ALL_CELLS:
        (have if pex_path(n).is_file() else missing).append(n)
    return have, missing


def supply(*nets: str, vdd: float = VDD) -> str:
    """DC sources at vdd on each net, named after it: net ``vdd3`` -> ``Vdd3 vdd3 0 DC <vdd>``."""
    return "".join(f"V{n[1:]} {n} 0 DC {vdd}\n" for n in nets)


class Netlists:
    """Copies of the netlists used by one run, in a private folder; ``iref`` feeds every bias cell."""

    def __init__(self, cells, allow_cdl_bias: bool = True, iref: float = IREF):
        self.iref = iref
        self._dc: dict = {}  # (corner, vdd, temp) -> bias cell's (VBN, VBP), see dc_bias
        self._lock = threading.Lock()
        self.dir = Path(tempfile.mkdtemp(prefix="stscl_char_"))
        self.paths: dict[str, Path] = {}
        self.results: dict[str, dict] = {}  # build/<cell>/result.json, read now
        for name in cells:
            src = pex_path(name)
            if not src.is_file():
                raise CharError(name, "-", f"extracted netlist {src} missing (run `python3 -m stscl.build {name}`)")
            res = BUILD / name / "result.json"
            if not res.is_file():
                raise CharError(name, "-", f"{res} missing (cell being rebuilt?)")
            self.results[name] = json.loads(res.read_text())
            if not self.results[name].get("lvs", {}).get("match", False):
                raise CharError(name, "-", f"LVS of {name} did not match ({res}): extraction not trusted")
            self.paths[name] = self.dir / src.name
            shutil.copyfile(src, self.paths[name])
        if extracted_bias_available():
            self.bias_kind = "extracted"
            self.results[BIAS] = json.loads((BUILD / BIAS / "result.json").read_text())
            self.paths[BIAS] = self.dir / pex_path(BIAS).name
            shutil.copyfile(pex_path(BIAS), self.paths[BIAS])
        elif allow_cdl_bias:
            self.bias_kind = "cdl"
            self.paths[BIAS] = spice.CDL_DIR / f"{BIAS}.cdl"
        else:
            raise CharError(BIAS, "-", f"extracted {pex_path(BIAS)} missing")

    @property
    def tscale(self) -> float:
        """How much slower every gate of this run is than at the nominal IREF (1 at 10 nA, 10 at
        1 nA): the benches' settling windows are multiplied by it, their edges and input ramps
        are not (a gate's time constant is C * VSW / ISS)."""
        return max(1.0, IREF / self.iref)

    def includes(self, *cells: str) -> str:
        seen = []
        for c in (BIAS,) + cells:
            if c not in seen:
                seen.append(c)
        return "".join(f".include {self.paths[c]}\n" for c in seen)

    def inst(self, iname: str, name: str, conn: dict) -> str:
        return spice.instance(iname, name, self.paths[name], conn)

    def bias(self, tag: str, vdd: str = "vdd") -> str:
        """IREF + bias cell; nets vbn<tag>, vbp<tag>."""
        return (f"Iref{tag} {vdd} iref{tag} {self.iref}\n"
                + self.inst(f"bias{tag}", BIAS, {"IREF": f"iref{tag}", "VBN": f"vbn{tag}", "VBP": f"vbp{tag}",
                                                 "VGND": "0", "VNB": "0", "VPWR": vdd}))

    def dc_bias(self, tag: str, corner: str, vdd: float = VDD, temp: float | None = None) -> str:
        """Ideal VBN/VBP sources (nets vbn<tag>, vbp<tag>) at the DC outputs of this run's bias
        cell (extracted, fed by IREF) at (corner, vdd, temp): what the transient decks use, as a
        Liberty uses ideal supplies.  The kick of gates switching on a shared bias net is the
        block's, like supply droop (16 copies switching together on one extracted bias cell were
        1-3 % slower, measured on scl_xor2_sfb_2 at ss; the README's cluster rule)."""
        from stscl.tech.oppoint import TEMP
        temp = TEMP if temp is None else temp
        key = (corner, vdd, temp)
        with self._lock:
            if key not in self._dc:
                body = self.includes() + supply("vdd", vdd=vdd) + self.bias("")
                r = spice.run(body, "op\necho RES vbn $&v(vbn)\necho RES vbp $&v(vbp)\n", cell=f"{BIAS}(dc)",
                              corner=corner, want=("vbn", "vbp"), temp=temp)
                self._dc[key] = (r["vbn"], r["vbp"])
            vbn, vbp = self._dc[key]
        return f"Vvbn{tag} vbn{tag} 0 DC {vbn:.6e}\nVvbp{tag} vbp{tag} 0 DC {vbp:.6e}\n"

    def cleanup(self):
        shutil.rmtree(self.dir, ignore_errors=True)


def conn_of(c: CCell, tag: str, vdd: str, inputs: dict, outputs: dict, bias_tag: str) -> dict:
    conn = {"VGND": "0", "VNB": "0", "VPWR": vdd, "VBN": f"vbn{bias_tag}"}
    if "VBP" in c.pins:
        conn["VBP"] = f"vbp{bias_tag}"
    conn.update(inputs)
    conn.update(outputs)
    return conn


def wait_for_rebuilds(timeout: float = 1800.0, log=print) -> None:
    """build.py rebuilds a cell in build/<cell>.tmp and swaps it for build/<cell> when its checks
    pass: wait until no cell of ours is half-built, so a characterisation reads the new views, not
    the ones about to be replaced.  ``timeout``: a hang guard, not a budget (a rebuild of every
    cell takes ~10 min on 3 cores)."""
    t0 = time.time()
    while True:
        now = time.time()
        busy = []
        for n in ALL_CELLS:  # a .tmp folder untouched for a minute is a failed build, not a running one
            d = BUILD / f"{n}.tmp"
            try:
                latest = max([d.stat().st_mtime] + [f.stat().st_mtime for f in d.iterdir()])
            except (FileNotFoundError, ValueError):
                continue
            if now - latest < 60:
                busy.append(n)
        if not busy:
            return
        if time.time() - t0 > timeout:
            raise CharError(busy[0], "-", f"still being rebuilt after {timeout:.0f} s ({BUILD / busy[0]}.tmp): "
                            f"stopped by the hang guard of the wait (not a budget)")
        log(f"waiting for the rebuild of {', '.join(busy)}", flush=True)
        time.sleep(10)
