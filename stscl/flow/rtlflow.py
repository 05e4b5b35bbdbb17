"""RTL to a checked block: ``make synth`` -> ORFS -> sign-off -> ngspice on the extracted block
against the RTL, in one call (what CI runs in the background for its designs).

    python -m stscl.flow.rtlflow TOP --rtl RTL.v --check OUT.json [--vectors 40] [--timing-only]
                                 [--allow-latch]

Synthesis is :func:`stscl.flow.sizing.synthesise_placed` into build/synth/<TOP>/, the route
:func:`stscl.flow.orfs.run_orfs` into build/orfs/<TOP>/, the sign-off
:func:`stscl.flow.orfs.signoff` (or its timing alone), the simulation
:func:`stscl.flow.rtlcheck.check`.  Every result goes into OUT.json, whole or not at all; the
verdict is the caller's (tests/flow/test_platform.py).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from stscl.flow import orfs, rtlcheck, sizing
from stscl.flow.views import FlowError
from stscl.synth import fanout, libview
from stscl.synth.dualrail import SynthError
from stscl.tech import paths


def rtl_to_checked_block(rtl: Path, top: str, vectors: int, out: Path | None = None, allow_latch: bool = False,
                         timing_only: bool = False) -> dict:
    """RTL -> `make synth` -> ORFS -> sign-off -> ngspice on the extracted block against the RTL
    (:mod:`stscl.flow.rtlcheck`, tt; none with ``vectors`` 0): every result, no verdict (the tests
    judge it; ``signoff.timing.failures`` lists the timing violations).  ``out``:
    also written there as JSON, whole or not at all (CI runs this in the background)."""
    rep = sizing.synthesise_placed([Path(rtl)], top, log=lambda *a, **k: None, allow_latch=allow_latch)
    res = {"synth": rep, "orfs": orfs.run_orfs(top, util=rep["util"])}
    res["signoff"] = {"timing": orfs.timing(top)} if timing_only else orfs.signoff(top)
    if vectors:
        res["rtlcheck"] = rtlcheck.check([Path(rtl)], top, "tt", n=vectors)
    if out:
        paths.atomic_write(Path(out), json.dumps(res, indent=1, default=str))
    return res


def main(argv: list[str]) -> int:
    ap = orfs.OneLineParser(prog="python -m stscl.flow.rtlflow", description=__doc__.split("\n\n")[0])
    ap.add_argument("top")
    ap.add_argument("--rtl", type=Path, required=True, help="the RTL, synthesised first (make synth)")
    ap.add_argument("--check", type=Path, required=True, metavar="JSON",
                    help="RTL -> synth -> ORFS -> sign-off -> ngspice against the RTL, results into JSON")
    ap.add_argument("--vectors", type=int, default=40, help="random vectors of the simulation (0: none)")
    ap.add_argument("--timing-only", action="store_true",
                    help="the timing verdict alone after ORFS (no Magic, LVS or antenna check)")
    ap.add_argument("--allow-latch", action="store_true", help="keep the latches left after optimisation")
    a = ap.parse_args(argv)
    paths.pdk_root()  # the kit first, before any work or write (KitError: one line, exit 2)
    if not a.rtl.is_file():
        raise FileNotFoundError(f"{a.rtl}: no such RTL file")  # one line, exit 2 (stscl/__init__.py)
    try:
        rtl_to_checked_block(a.rtl, a.top, a.vectors, a.check, a.allow_latch, a.timing_only)
    except (SynthError, FlowError, fanout.FanoutError, libview.SynthViewError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"{a.top}: every result in {a.check}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
