"""RTL to a structural netlist of this library.

    python -m stscl.synth RTL.v [RTL2.v ...] --top TOP [--out DIR] [--cluster N] [--lib LIB]
    make synth RTL=<file.v> TOP=<module>

writes ``build/synth/<TOP>/<TOP>.v``: the module ``TOP`` with the RTL's ports (CMOS
levels: ``cmos2scl`` behind every input bit, ``scl2cmos`` before every output bit)
plus the bias-reference ports (``IREF``; ``IREF_0`` ... with more than one bias
cell), built from the library's cells only.  Beside it: the synthesis view of the
Liberty (``stscl_synth.lib``), Yosys's log and JSON netlist, and ``report.txt``.

Yosys does what Yosys does: read, elaborate, ``proc``, optimise, ``dfflibmap``
(when the Liberty has a cell with an ``ff`` group), ``abc -liberty`` on the
synthesis view (:mod:`.libview`).  The project does the rest (:mod:`.dualrail`).

Bad RTL stops with one line naming the file and the construct (exit 1): a syntax
error, a latch (an always block that leaves a signal unassigned on some path), a
flip-flop while the library has none, a cell Yosys could not map, a constant without
a tie cell.  Nothing half-written is left where a good netlist stood.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

from stscl.cells import celltable
from stscl.characterize.arcs import BIAS_GROUP
from stscl.characterize.liberty import lib_path
from stscl.synth import dualrail, libview
from stscl.synth.dualrail import SynthError
from stscl.tech import paths
from stscl.tech.paths import atomic_write

OUT = paths.BUILD / "synth"
# gates per bias cell: the characterisation shares one replica bias among BIAS_GROUP copies
# switching together (delays within 1 % of a bias cell per copy, stscl/characterize/arcs.py)
CLUSTER = BIAS_GROUP
_ERR = re.compile(r"ERROR:\s*(.*)")
_FF_TYPES = re.compile(r"^\$_(S?DFF|DFFE|SDFFE|SDFFCE|ALDFF|DFFSR|DFFSRE)")
STATUS = "status.json"  # beside the netlist (recorded)


def _check_top(rtl: list[Path], top: str) -> None:
    if not re.fullmatch(r"[A-Za-z_]\w*", top):
        raise SynthError(f"{rtl[0] if rtl else 'RTL'}: top module name {top!r} is not a Verilog identifier")


def write_status(out_dir: Path, top: str, rtl: list[Path], state: str, error: str | None = None) -> Path:
    """``out_dir/status.json``: ``state`` (running, failed with ``error``, ok) of the synthesis of
    ``top`` into ``out_dir`` from ``rtl`` (resolved paths)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    st = {"top": top, "netlist": f"{top}.v", "state": state, "rtl": [str(Path(p).resolve()) for p in rtl],
          "time": time.strftime("%Y-%m-%d %H:%M:%S")}
    if error is not None:
        st["error"] = error
    return atomic_write(out_dir / STATUS, json.dumps(st, indent=1) + "\n")


@contextmanager
def recorded(rtl: list[Path], top: str, out_dir: Path | None = None):
    """The state of a synthesis into ``out_dir`` (default build/synth/<top>/) in its status.json:
    running from the start, failed with the error on any exception (the error's first line;
    an interrupt too), ok once the block ends; the netlist of a killed run stays "running"."""
    rtl = [Path(p) for p in rtl]
    _check_top(rtl, top)
    out_dir = Path(out_dir) if out_dir else OUT / top
    write_status(out_dir, top, rtl, "running")
    try:
        yield out_dir
    except BaseException as e:
        msg = (str(e).strip().splitlines() or [type(e).__name__])[0]
        write_status(out_dir, top, rtl, "failed", msg)
        raise
    write_status(out_dir, top, rtl, "ok")


def yosys_script(rtl: list[Path], top: str, lib: Path, has_ff: bool, json_out: Path) -> str:
    reads = "\n".join(f"read_verilog -sv {p}" for p in rtl)
    ff = f"dfflibmap -liberty {lib}\n" if has_ff else ""
    return f"""read_liberty -lib {lib}
{reads}
hierarchy -check -top {top}
proc
flatten
opt -full
memory
opt -full
techmap
opt -fast
{ff}abc -liberty {lib}
opt_clean -purge
stat -liberty {lib}
write_json {json_out}
"""


def _yosys_error(log: str, rtl: list[Path]) -> str:
    for ln in log.splitlines():
        m = _ERR.search(ln)
        if m:
            msg = m.group(1).strip()
            pre = ln[:m.start()].strip().rstrip(":")
            where = pre if pre else ""
            if not any(str(p.name) in msg or str(p.name) in where for p in rtl):
                where = f"{rtl[0]}" + (f": {where}" if where else "")
            if "async set or reset" in msg:  # say what the library offers instead
                msg += " (scl_dffr resets synchronously: reset inside `always @(posedge clk)`)"
            return f"{where}: {msg}" if where else msg
    return f"{rtl[0]}: yosys failed (no ERROR line)"


def sizing_libs(lib: Path | None = None) -> list[Path]:
    """The Liberty files the buffer trees are sized with: the tt and ss files, or the one given."""
    lib = Path(lib) if lib else lib_path("tt")
    return [lib, lib_path("ss")] if lib == lib_path("tt") else [lib]


def latches_left(mod: dict) -> list[tuple[str, str]]:
    """(source location, signal) of every latch in Yosys's optimised, mapped module ``mod``: a
    latch cell of the library (``scl_dlatch``) or one left unmapped (``$_DLATCH_*``, ``$dlatch``).
    Yosys's ``proc`` reports a latch for every signal an always block leaves unassigned on some
    path; the optimisation after it removes those whose value is never used (ORFS's gcd has two),
    so only what is left here is a latch of the design."""
    seq_latches = {n for n, c in celltable.CELLS.items() if c.seq and "latch" in n}
    out = []
    for cname, c in mod["cells"].items():
        if c["type"] in seq_latches or c["type"].startswith(("$_DLATCH", "$dlatch", "$adlatch")):
            q = set(c["connections"].get("Q", []))
            names = [n for n, nn in mod["netnames"].items() if not nn.get("hide_name") and set(nn["bits"]) & q]
            src = c.get("attributes", {}).get("src", "?").split("|")[0]
            out.append((re.sub(r"\.\d+-\d+\.\d+$", "", src), names[0].lstrip(chr(92)) if names else cname))
    return sorted(out)


def synthesise(rtl: list[Path], top: str, out_dir: Path | None = None, cluster: int = CLUSTER,
               lib: Path | None = None, allow_latch: bool = False, log=print, pos: dict | None = None) -> dict:
    """RTL -> ``out_dir/<top>.v`` (module notes); ``pos``: a placement of an earlier pass of the same
    RTL ({(instance, pin): (x, y) um}, stscl/flow/sizing.py) to cut the buffer trees by place."""
    t0 = time.time()
    rtl = [Path(p) for p in rtl]
    for p in rtl:
        if not p.is_file():
            raise SynthError(f"{p}: no such RTL file")
    _check_top(rtl, top)
    if shutil.which("yosys") is None:
        raise SynthError("yosys not found on PATH")
    lib = Path(lib) if lib else lib_path("tt")
    out_dir = Path(out_dir) if out_dir else OUT / top
    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="stscl_synth_") as td:
        d = Path(td)
        view = libview.synth_liberty(lib, d / "stscl_synth.lib")
        script = yosys_script([p.resolve() for p in rtl], top, d / "stscl_synth.lib", bool(view["sequential"]),
                              d / f"{top}.json")
        (d / "synth.ys").write_text(script)
        p = subprocess.run(["yosys", "-q", "-l", str(d / "yosys.log"), "-s", "synth.ys"], cwd=d,
                           capture_output=True, text=True)
        ylog = (d / "yosys.log").read_text() if (d / "yosys.log").is_file() else p.stdout + p.stderr
        for f in ("stscl_synth.lib", "synth.ys", "yosys.log"):
            if (d / f).is_file():
                shutil.copyfile(d / f, out_dir / f)
        if p.returncode != 0:
            raise SynthError(_yosys_error(ylog + p.stderr, rtl))
        data = json.loads((d / f"{top}.json").read_text())
        shutil.copyfile(d / f"{top}.json", out_dir / f"{top}.json")
    mod = data["modules"][top]
    kept = latches_left(mod)
    if kept and not allow_latch:
        src, q = kept[0]
        raise SynthError(f"{src}: latch inferred for {q} (an always block leaves it unassigned on some path; assign "
                         f"it on every path or clock it; {len(kept)} latch(es) left after optimisation, "
                         "ALLOW_LATCH=1 keeps them as scl_dlatch)")
    for cname, c in mod["cells"].items():
        src = c.get("attributes", {}).get("src", "?").split("|")[0]
        if _FF_TYPES.match(c["type"]):
            q = [n for n, nn in mod["netnames"].items() if not nn.get("hide_name")
                 and set(nn["bits"]) & set(c["connections"].get("Q", []))]
            raise SynthError(f"{src}: flip-flop for {q[0] if q else 'a signal'}: the library has no flip-flop "
                             f"cell in {lib.name} (no cell with an ff group)")
        if c["type"].startswith("$"):
            raise SynthError(f"{src}: {c['type']} ({cname.lstrip(chr(92))}) could not be mapped onto the library")
    from stscl.synth import fanout
    limits = fanout.limits(sizing_libs(lib))
    nl = dualrail.build(mod, top, str(rtl[0]), cluster, limits, pos)
    text = nl.verilog(f"synthesised by stscl.synth from {', '.join(p.name for p in rtl)} onto the stscl cells "
                      f"({lib.name}); do not edit")
    target = out_dir / f"{top}.v"
    atomic_write(target, text)
    cells = nl.cells_used()
    gates = sum(n for c, n in cells.items() if c not in (dualrail.BIAS, dualrail.C2S, dualrail.S2C))
    rep = {"top": top, "netlist": str(target), "cells": cells, "gates": gates,
           "bias_cells": cells.get(dualrail.BIAS, 0), "irefs": nl.irefs, "cluster": cluster,
           "swaps_folded": sum(1 for c in mod["cells"].values() if c["type"] == libview.SWAP),
           "seconds": round(time.time() - t0, 2), "liberty": str(lib), "sequential_cells": view["sequential"],
           "fanout": nl.fanout, "placed": pos is not None,
           "rtl": [str(p.resolve()) for p in rtl]}
    (out_dir / "report.txt").write_text(json.dumps(rep, indent=1) + "\n")
    log(f"{target}: {gates} gates, {rep['bias_cells']} bias cell(s), cells {cells} "
        f"({rep['swaps_folded']} inversions folded into rail swaps; {rep['seconds']} s)")
    for f in nl.fanout:
        log(f"  fan-out: {f['net']}{' (clock)' if f['clock'] else ''}: {f['sinks']} sinks, {f['load_pf'] * 1e3:.1f} fF "
            f"on {f['driver']} (limit {f['limit_pf'] * 1e3:.1f} fF) -> {f['tree']}, depth {f['depth']}")
    if not view["sequential"]:
        log(f"note: {lib.name} has no flip-flop (no cell with an ff group): sequential RTL cannot be mapped yet")
    return rep


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m stscl.synth", description=__doc__.split("\n\n")[0])
    ap.add_argument("rtl", nargs="+", type=Path)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", type=Path)
    ap.add_argument("--cluster", type=int, default=CLUSTER, help=f"cells per bias cell (default {CLUSTER})")
    ap.add_argument("--lib", type=Path, help="Liberty to map onto (default views/lib tt)")
    ap.add_argument("--allow-latch", action="store_true")
    a = ap.parse_args(argv)
    try:
        with recorded(a.rtl, a.top, a.out) as out:
            synthesise(a.rtl, a.top, out, a.cluster, a.lib, a.allow_latch)
    except (SynthError, libview.SynthViewError) as e:
        msg = str(e)
        for p in a.rtl:  # name the file as the user gave it
            msg = msg.replace(str(p.resolve()), str(p))
        print(f"error: {msg}", file=sys.stderr)
        return 1
    return 0
