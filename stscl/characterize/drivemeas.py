"""Measurements behind the SFB drive strengths (stscl/cells/drive.py) and their check.

On the Magic-extracted SFB cells (``build/<cell>/<cell>_pex.spice``, flattened
into the deck so the core output can be probed), biased by the extracted
``scl_replica_bias`` fed by an ideal IREF (:mod:`stscl.tech.oppoint`):

* C_M: small-signal capacitance of the core output Y_P (the follower gate) at the
  balanced DC point -- input A at the middle of the SFB levels, the other inputs in
  A's first sensitising state -- as Im(Y)/omega at 100 kHz with every other signal
  node (Y_N, X_P, X_N, VBN, VBP) held by 1 uF: the same definition as the ring
  macros' C_M (stscl/macros/ringsim.py, node_caps);
* swing: |X_P - X_N| in the two logic states of A (the smaller);
* I_SS,C and 2 I_B: the follower drains moved onto their own supply (DC);
* n of the follower device (schematic Id-Vgs, stscl/characterize/design.py).

    python3 -m stscl.characterize.drivemeas          # print the measured inputs and the drive table
    python3 -m stscl.characterize.drivemeas --write  # and rewrite stscl/cells/drive_inputs.json
"""
from __future__ import annotations

import functools
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from stscl.cells import celltable, drive
from stscl.cells.logic import ccell, sensitising
from stscl.characterize import design, spice
from stscl.characterize.arcs import driver_levels
from stscl.characterize.netlists import Netlists
from stscl.tech.oppoint import IREF, TEMP, VDD

F_AC = 1e5
HOLD = "1u"


def _flat(path: Path) -> str:
    """The extracted subcircuit's body at top level (its ports become top-level nodes)."""
    out = []
    for ln in path.read_text().splitlines():
        low = ln.strip().lower()
        if low.startswith((".subckt", ".ends", ".end")):
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def _base(node: str) -> str:
    return node.split(".")[0]


def followers(text: str) -> list[tuple[int, list[str]]]:
    """(line index, fields) of the follower devices (celltable.SF: drain on VPWR, source on
    X_*; the extractor may write either diffusion first)."""
    sf = celltable.SF
    out = []
    for k, ln in enumerate(text.splitlines()):
        f = ln.split()
        if (f and f[0].upper().startswith("X") and sf.model in ln and f"w={sf.w:g}" in ln
                and f"l={sf.l:g}" in ln and {_base(f[1]), _base(f[3])} in ({"VPWR", "X_P"}, {"VPWR", "X_N"})):
            out.append((k, f))
    return out


def core_node(text: str, out: str) -> str:
    """A node of the core output that drives follower output ``out`` (X_P -> Y_P)."""
    for _, f in followers(text):
        if out in (_base(f[1]), _base(f[3])):
            return f[2]
    raise KeyError(f"no follower drives {out}")


def split_followers(text: str) -> str:
    """The flat body with every follower drain on node ``vpf`` (its own supply)."""
    lines = text.splitlines()
    for k, f in followers(text):
        f[1 if _base(f[1]) == "VPWR" else 3] = "vpf"
        lines[k] = " ".join(f)
    return "\n".join(lines) + "\n"


@functools.lru_cache(maxsize=None)  # a deterministic bench: measure() and the drive tests share the x1 points
def cell_point(name: str, corner: str = "tt", vdd: float = VDD, iref: float = IREF,
               temp: float = TEMP) -> dict:
    """C_M (F), swing (V), I_SS,C and I_B (A) of one extracted SFB cell (the same dict for the
    same arguments: not to be changed by the caller)."""
    c = ccell(name)
    nl = Netlists(sorted({name, "scl_buf_sfb_1"}), iref=iref)
    try:
        hi, lo = driver_levels(nl, corner, True, vdd, temp)
        flat = _flat(nl.paths[name])
        yp, yn = core_node(flat, "X_P"), core_node(flat, "X_N")
        flat = split_followers(flat)
        side = sensitising(c, "A")[0]
        body = nl.includes() + f"Vdd vdd 0 DC {vdd}\nVpwr VPWR 0 DC {vdd}\nVpf vpf 0 DC {vdd}\n"
        body += "Vgnd VGND 0 0\nVnb VNB 0 0\n" + nl.bias("", "vdd").replace("vbn ", "VBN ").replace("vbp ", "VBP ")
        mid = (hi + lo) / 2
        body += f"Vap A_P 0 DC {mid}\nVan A_N 0 DC {mid}\n"
        for i, b in side.items():
            body += f"V{i}p {i}_P 0 DC {hi if b else lo}\nV{i}n {i}_N 0 DC {lo if b else hi}\n"
        body += flat
        ctl = ""
        for k, (ap, an) in enumerate(((hi, lo), (lo, hi))):
            ctl += f"alter Vap={ap}\nalter Van={an}\nop\nlet d{k}=v(X_P)-v(X_N)\necho RES d{k} $&d{k}\n"
            ctl += f"echo RES ic{k} $&i(Vpwr)\necho RES ib{k} $&i(Vpf)\n"
        ctl += f"alter Vap={mid}\nalter Van={mid}\n"
        hold = "".join(f"Ch{k} {n} 0 {HOLD}\n" for k, n in enumerate((yn, "X_P", "X_N", "VBN", "VBP")))
        ac = body + hold + f"Iac 0 {yp} DC 0 AC 1\n"
        ctl_ac = (f"ac lin 1 {F_AC} {F_AC}\nlet yy = 1/v({yp})\nlet cc = imag(yy)/(2*pi*{F_AC})\n"
                  "echo RES cc $&cc\n")
        r = spice.run(body, ctl, cell=f"{name}(drive dc)", corner=corner, temp=temp,
                      want=("d0", "d1", "ic0", "ic1", "ib0", "ib1"))
        a = spice.run(ac, ctl_ac, cell=f"{name}(C_M)", corner=corner, temp=temp, want=("cc",))
    finally:
        nl.cleanup()
    return {"cell": name, "corner": corner, "c_m": a["cc"], "vsw": min(abs(r["d0"]), abs(r["d1"])),
            "i_core": -(r["ic0"] + r["ic1"]) / 2, "i_b": -(r["ib0"] + r["ib1"]) / 4}


def measure(corner: str = "tt", workers: int = 2, temp: float = TEMP) -> dict:
    """The inputs of stscl/cells/drive.py, measured: n of the follower, C_M and swing of every x1 cell."""
    names = [f[0] for f in celltable._LOGIC]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {n: ex.submit(cell_point, f"scl_{n}_sfb_1", corner, temp=temp) for n in names}
        n_sf = design.subthreshold(corner, dev=celltable.SF)["n"]
        pts = {n: f.result() for n, f in futs.items()}
    return {"corner": corner, "temp_c": temp, "n_sf": n_sf,
            "cells": {n: {"c_m": p["c_m"], "vsw": p["vsw"]} for n, p in pts.items()}}


def rounded(m: dict) -> dict:
    """4 significant digits: what the committed table holds."""
    def r4(x):
        return float(f"{x:.4g}")
    return {"corner": m["corner"], "temp_c": m["temp_c"], "n_sf": r4(m["n_sf"]),
            "cells": {n: {k: r4(v) for k, v in d.items()} for n, d in m["cells"].items()}}


def table(m: dict) -> list[str]:
    L = ["| cell | C_M (fF) | swing (mV) | n | S | C_L,opt (fF) | fingers exact | built | rounding |",
         "|---|---|---|---|---|---|---|---|---|"]
    for n, d in m["cells"].items():
        x1 = celltable.CELLS[f"scl_{n}_sfb_1"]
        for s in (1,) + drive.DRIVES:
            dv = drive.drive_of(n, s, celltable.follower_fingers(x1), celltable.TAIL.m, m)
            L.append(f"| scl_{n}_sfb_{s} | {d['c_m'] * 1e15:.3f} | {d['vsw'] * 1e3:.1f} | {m['n_sf']:.4f} | {s} | "
                     f"{dv.c_l_opt * 1e15:.1f} | {dv.exact:.3f} | {dv.fingers} | {100 * dv.error:+.2f} % |")
    return L


def main(argv: list[str]) -> int:
    m = rounded(measure())
    print("\n".join(table(m)))
    if "--write" in argv:
        drive.INPUTS.write_text(json.dumps(m, indent=1, sort_keys=True) + "\n")
        print(f"wrote {drive.INPUTS}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
