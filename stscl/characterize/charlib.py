"""Characterisation of the Magic-extracted cells (R and C) with ngspice, and the
Liberty files written from it.

    python -m stscl.characterize.charlib            # both corners -> views/lib/stscl__<corner>_025C_1v00.lib
    python -m stscl.characterize.charlib --out DIR --workers 3   # into DIR, 3 decks at a time (default 2)

Every simulation uses ``build/<cell>/<cell>_pex.spice`` (the extracted
netlist with parasitics) biased by ``scl_replica_bias`` fed by an ideal
IREF (:mod:`stscl.tech.oppoint`): its extracted netlist when
``build/scl_replica_bias/`` exists, otherwise its hand CDL -- the Liberty
header says which (and a test fails until it is the extracted one).

The pieces: :mod:`stscl.cells.logic` (functions, ports), :mod:`.netlists`
(the staged netlists, bias, supplies), :mod:`.arcs` (decks, measurements,
tables; the delay threshold and input levels are described there),
:mod:`.liberty` (the writer).  This module runs them over cells and corners.

A cell whose extracted netlist is missing, whose LVS did not match, whose
simulation fails or whose output swing stays below 200 mV stops the run
with a :class:`CharError` naming it; nothing is ever written from a
made-up value.

The run's budget is a count, not seconds: ngspice's Newton iterations of every deck times its
circuit equations (:data:`MEASURE`), written per cell and deck beside the Liberty (``stscl_counts.json``, see
:func:`counts_doc`).  A run at the nominal operating point into another folder (the check that
the committed Liberty regenerates) holds every deck to its count in the committed
views/lib/stscl_counts.json, and each cell's total and the grand total to theirs: a deck over
its count, or one the file does not have, stops the run naming cell, corner, deck, count and
limit (:func:`check_counts`).  ``make views`` (into views/lib) writes the file anew.
"""
from __future__ import annotations

import json
import os
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from stscl.cells.logic import ccell, sensitising
from stscl.cells import celltable
from stscl.characterize import sequential, spice
from stscl.characterize.arcs import (CMOS_TMAX, REF_LOAD_PF, REF_SLEW_NS, SLEWS_NS, T_SETTLE, T_SETTLE_CELL, arc_deck,
                                     bias_static, characterise, driver_levels, ref_slew_of)
from stscl.characterize.liberty import LIB_DIR, area_of, liberty, lib_path
from stscl.characterize.netlists import (ALL_CELLS, BIAS, CharError, Netlists, available_cells, pex_path,
                                         wait_for_rebuilds)
from stscl.tech.oppoint import CORNERS, IREF, TEMP, VDD

SEQ = tuple(n for n, c in celltable.CELLS.items() if c.seq)  # the sequential procedure's cells

# The budget's measure, "work": a deck's Newton iterations (ngspice's "Total iterations": DC and
# transient) times its circuit equations (the matrix each iteration loads, factors and solves).
# Measured over the 789 decks of one regeneration (18 Dec, 2649 CPU s of ngspice, 3 workers on
# 3 cores): CPU s = a * count + b per deck fits with r = 0.948 for work, 0.815 for iterations
# alone, 0.831 for time points; on the 99 decks over 5 s the median error is 25 % for work, 53 %
# for iterations, 59 % for time points.  An iteration of a constraint round of scl_dff (30 copies,
# 6907 equations) takes 11 ms, one of an scl2cmos arc deck (763 equations) 0.6 ms: iterations
# alone would weigh them alike.  Within one deck (one matrix) work is its iterations.  b (~1 s:
# reading the netlists and models) is per deck: the file bounds the number of decks too.
MEASURE = "work"
COUNTS_NAME = "stscl_counts.json"


def _counted(fn, *a):
    """fn(*a) and the (cell label, counts) of every deck it ran, in order."""
    with spice.counting() as decks:
        return fn(*a), decks


def deck_ids(corner: str, decks) -> dict:
    """{deck id: counts and their :data:`MEASURE`}: "<corner> <label> #<k>", the k-th deck of that
    label in a job (a job's decks run in one order: every id names the same deck in every run)."""
    seen: Counter = Counter()
    out = {}
    for label, counts in decks:
        seen[label] += 1
        out[f"{corner} {label} #{seen[label]}"] = {**counts, MEASURE: counts["iterations"] * counts["equations"]}
    return out


def counts_doc(decks: dict) -> dict:
    """The counts file: {cell: {deck id: counts}} with each cell's total and the grand total of
    :data:`MEASURE`."""
    cells = {n: {"total": sum(c[MEASURE] for c in d.values()), "decks": d} for n, d in sorted(decks.items())}
    return {"measure": MEASURE, "total": sum(c["total"] for c in cells.values()), "cells": cells}


def counts_text(doc: dict) -> str:
    """The counts file's JSON text: one line per deck."""
    cells = ",\n".join(f' {json.dumps(n)}: {{"total": {c["total"]}, "decks": {{\n'
                       + ",\n".join(f"  {json.dumps(k)}: {json.dumps(v)}" for k, v in c["decks"].items()) + "}}"
                       for n, c in doc["cells"].items())
    return f'{{\n "measure": {json.dumps(doc["measure"])},\n "total": {doc["total"]},\n "cells": {{\n{cells}\n }}\n}}\n'


def check_counts(decks: dict, limits: dict, path) -> None:
    """Hold ``decks`` ({cell: {deck id: counts}}, all or part of a run) to the committed counts
    file ``limits`` (read from ``path``): every deck to its own count, each cell's sum to the
    cell's total, the sum of all to the grand total.  Over, or a deck the file does not have:
    CharError naming cell, corner, deck, count and limit."""
    for n, d in decks.items():
        have = limits["cells"].get(n, {}).get("decks", {})
        for k, c in d.items():
            corner = k.split(" ", 1)[0]
            if k not in have:
                raise CharError(n, corner, f"deck '{k}' ({MEASURE} {c[MEASURE]}) is not in {path}")
            if c[MEASURE] > have[k][MEASURE]:
                raise CharError(n, corner, f"deck '{k}': {MEASURE} {c[MEASURE]} ({c['iterations']} Newton iterations x "
                                f"{c['equations']} equations) > {have[k][MEASURE]}, its count in {path}")
        tot = sum(c[MEASURE] for c in d.values())
        if d and tot > limits["cells"][n]["total"]:
            raise CharError(n, "-", f"{MEASURE} {tot} over the cell's decks > {limits['cells'][n]['total']}, "
                            f"its total in {path}")
    tot = sum(c[MEASURE] for d in decks.values() for c in d.values())
    if tot > limits["total"]:
        raise CharError("(all cells)", "-", f"{MEASURE} {tot} over all decks > {limits['total']}, the total in {path}")


# --------------------------------------------------------------------------
# driver: every available cell, both corners, 2 workers
# --------------------------------------------------------------------------
def driver_levels_all(ex, nl: Netlists, corners, vdd: float = VDD, temp: float = TEMP,
                      keep_going: bool = False, decks: dict | None = None) -> dict:
    """{corner: {"plain": (hi, lo), "sfb": (hi, lo)}}, simulated on the executor ``ex``;
    ``keep_going``: a driver below 200 mV gives its CharError in place of its levels.  ``decks``:
    also run the bias cell's DC of each corner (Netlists.dc_bias, which the cells' decks then
    share) and add every deck's counts to it ({cell: {deck id: counts}})."""
    fl = {(corner, k): ex.submit(_counted, driver_levels, nl, corner, k == "sfb", vdd, temp)
          for corner in corners for k in ("plain", "sfb")}
    if decks is not None:
        fl.update({(corner, BIAS): ex.submit(_counted, nl.dc_bias, "", corner, vdd, temp) for corner in corners})
    levels: dict = {}
    for (corner, k), f in fl.items():
        try:
            v, ran = f.result()
        except (CharError, spice.SpiceError) as e:
            if not keep_going or (k != BIAS and not isinstance(e, CharError)):
                raise
            if k != BIAS:  # the bias cell's DC: each cell's job meets its error again
                levels.setdefault(corner, {})[k] = e
            continue
        if k != BIAS:
            levels.setdefault(corner, {})[k] = v
        if decks is not None:
            decks.setdefault(BIAS if k == BIAS else ("scl_buf_sfb_1" if k == "sfb" else "scl_buf"), {}).update(
                deck_ids(corner, ran))
    return levels


def levels_kind(n: str) -> str | None:
    """Which driver's levels a cell's inputs take (None: a CMOS input, no input, the bias cell)."""
    if n == BIAS or n not in ALL_CELLS:
        return None
    c = celltable.CELLS.get(n)
    if c is not None:
        return "sfb" if c.sfb else ("plain" if c.inputs else None)
    c = ccell(n)
    return ("sfb" if c.sfb else "plain") if c.in_diff else None


def _cpu_s() -> float:
    """CPU seconds of this process and of every child it has waited for (the ngspice runs)."""
    import resource
    return sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                                 resource.getrusage(resource.RUSAGE_CHILDREN)))


def run(corners=CORNERS, cells=None, workers: int = 2, out_dir: Path | None = None, log=print,
        vdd: float = VDD, iref: float = IREF, temp: float = TEMP, keep_going: bool = False,
        notes=None) -> dict:
    """Characterise ``cells`` (default: every one with an extracted netlist) at ``corners`` and
    write one Liberty file per corner into ``out_dir`` (default views/lib) at the operating
    point (vdd, iref, temp).  ``keep_going``: a cell that fails (swing below 200 mV, wrong
    logic, no DC solution) is left out of the file and named with its figure in the file's
    header (``results["failed"]``) instead of stopping the run; ``notes(corner, results,
    failed)`` gives more header lines.  Every deck's counts: ``results["counts"]`` (the counts
    file's form); at the nominal operating point also written into ``out_dir`` beside the
    Liberty, and, with ``out_dir`` not views/lib, held to the committed file (module notes)."""
    t0, cpu0 = time.time(), _cpu_s()
    # ngspice's OpenMP threads do not pay off on cells this small: one core per worker
    os.environ["OMP_NUM_THREADS"] = "1"
    wait_for_rebuilds(log=log)
    have, missing = available_cells()
    for n in ("scl_buf", "scl_buf_sfb_1"):  # the level drivers
        if n not in have:
            raise CharError(n, "-", f"extracted {pex_path(n)} missing: needed for the input levels")
    cells = [n for n in (cells or have) if n != BIAS or n in have]
    logic = [n for n in cells if n != BIAS]
    nl = Netlists(sorted(set(logic) | {"scl_buf", "scl_buf_sfb_1"}), iref=iref)
    if BIAS in cells and nl.bias_kind != "extracted":
        raise CharError(BIAS, "-", "extracted netlist vanished while starting")
    out_dir = out_dir or LIB_DIR
    nominal = (vdd, iref, temp) == (VDD, IREF, TEMP)
    committed = LIB_DIR / COUNTS_NAME
    limits = None
    if nominal and out_dir.resolve() != LIB_DIR.resolve():
        if not committed.is_file():
            raise CharError("(all cells)", "-", f"{committed} missing: the counts every deck is held to")
        limits = json.loads(committed.read_text())
    decks: dict = {}
    try:
        with ThreadPoolExecutor(max_workers=workers) as ex:
            levels = driver_levels_all(ex, nl, corners, vdd, temp, keep_going, decks)
        if limits:
            check_counts(decks, limits, committed)
        results: dict = {corner: {} for corner in corners}
        failed: dict = {corner: {} for corner in corners}
        for corner in corners:
            lv = levels[corner]
            log(f"levels {corner}: " + ", ".join(
                f"{k} {v}" if isinstance(v, CharError) else f"{k} {v[0]:.4f}/{v[1]:.4f} V" for k, v in lv.items()),
                flush=True)
            for n in cells:  # keep_going: a driver below 200 mV fails every cell driven at its levels
                k = levels_kind(n)
                if k and isinstance(lv[k], CharError):
                    failed[corner][n] = f"{lv[k]} (the {k} driver of its inputs)"
        def cost(n):  # longest first, for an even finish on 2 workers
            if n == BIAS:
                return 0.0
            if n in SEQ:  # the longest jobs, about in proportion to their searches (measured)
                from stscl.characterize.seqsearch import searches
                return 1e3 * len(searches(celltable.cell(n)))
            c = ccell(n)
            # a CMOS output (6 ns edges) runs again at a ~1 ns step: ~15x a plain deck (measured);
            # a CMOS input runs at CMOS_TMAX instead of a quarter of the fastest STSCL ramp
            fine = 15.0 if not c.out_diff else (min(SLEWS_NS) * 1e-9 / 4 / CMOS_TMAX if not c.in_diff else 1.0)
            return fine * sum(len(sensitising(c, i)) for i in c.inputs) * T_SETTLE_CELL.get(n, T_SETTLE) / T_SETTLE
        jobs = sorted(((n, corner) for corner in corners for n in cells if n not in failed[corner]),
                      key=lambda j: -cost(j[0]))
        # a failed driver's levels are read by no job left (its cells failed above); (VDD, VDD) stands in
        usable = {corner: {k: (vdd, vdd) if isinstance(v, CharError) else v for k, v in levels[corner].items()}
                  for corner in corners}
        with ThreadPoolExecutor(max_workers=workers) as ex:
            fut = {}
            for n, corner in jobs:
                if n == BIAS:
                    fut[ex.submit(_counted, bias_static, nl, corner, vdd, temp)] = (n, corner)
                elif n in SEQ:
                    fut[ex.submit(_counted, sequential.characterise, nl, n, corner, usable[corner], vdd, temp,
                                  log)] = (n, corner)
                else:
                    fut[ex.submit(_counted, characterise, nl, n, corner, usable[corner], vdd, temp)] = (n, corner)
            left = len(fut)
            try:
                for f in as_completed(fut):
                    n, corner = fut[f]
                    left -= 1
                    try:
                        results[corner][n], ran = f.result()  # a CharError / SpiceError stops the run here
                        job = {n: deck_ids(corner, ran)}
                        if limits:  # a deck over its count stops the run now
                            check_counts(job, limits, committed)
                        decks.setdefault(n, {}).update(job[n])
                    except (CharError, spice.SpiceError) as e:
                        if not keep_going:
                            raise
                        failed[corner][n] = str(e)
                        log(f"[{time.time() - t0:6.1f} s] {n} @ {corner} FAILED ({left} left): {e}", flush=True)
                        continue
                    log(f"[{time.time() - t0:6.1f} s] {n} @ {corner} done ({left} left)", flush=True)
            except BaseException:
                for g in fut:
                    g.cancel()
                raise
        areas = {n: area_of(nl.results[n]) for n in cells}
        texts = {corner: liberty(corner, results[corner], areas, nl.bias_kind, missing, vdd, iref, temp,
                                 failed=failed[corner],
                                 notes=notes(corner, results[corner], failed[corner]) if notes else ())
                 for corner in corners}
        # each corner's decks in the order of CORNERS, whatever order the jobs ended in
        decks = {n: {k: v for corner in corners for k, v in d.items() if k.startswith(f"{corner} ")}
                 for n, d in decks.items()}
        counts = counts_doc(decks)
        if limits:
            check_counts(decks, limits, committed)
        out_dir.mkdir(parents=True, exist_ok=True)
        files = {lib_path(corner, temp, vdd, iref).name: text for corner, text in texts.items()}
        # the counts file is the nominal files' (every corner of CORNERS): a corner file at the nominal
        # supply, temperature and IREF (ff_025C_1v00 of `make corners`) overwrote it with its own decks
        if nominal and tuple(corners) == tuple(CORNERS):
            files[COUNTS_NAME] = counts_text(counts)
        for name, text in files.items():  # whole files only: a good one is never half overwritten
            dst = out_dir / name
            tmp = dst.with_name(f"{name}.{os.getpid()}.tmp")
            tmp.write_text(text)
            os.replace(tmp, dst)
        dt, cpu = time.time() - t0, _cpu_s() - cpu0
        log(f"characterised {len(cells)} cells x {len(corners)} corners in {dt:.1f} s, cpu {cpu:.0f} s, "
            f"{MEASURE} {counts['total']} (bias: {nl.bias_kind}; missing: {', '.join(missing) or 'none'})", flush=True)
        return {"results": results, "levels": levels, "seconds": dt, "cpu_s": cpu, "bias": nl.bias_kind,
                "missing": missing, "texts": texts, "failed": failed, "counts": counts}
    finally:
        nl.cleanup()


# --------------------------------------------------------------------------
# spot check: one arc per cell re-simulated against the committed tables
# --------------------------------------------------------------------------
def _per_cell(one, nl, cells, corners, workers: int, vdd: float, temp: float) -> dict:
    """``one(corner, cell, driver levels)`` for every corner and cell on ``workers`` threads
    (the driver levels measured once per corner); {corner: [entries of every cell]}."""
    with ThreadPoolExecutor(max_workers=workers) as ex:
        lv = driver_levels_all(ex, nl, corners, vdd, temp, keep_going=True)  # a cell that needs a failed one raises it
        futs = {(corner, n): ex.submit(one, corner, n, lv[corner]) for corner in corners for n in cells}
        out = {corner: [] for corner in corners}
        for (corner, n), f in futs.items():
            out[corner] += f.result()
    return out


def resimulate_arcs(corners=CORNERS, workers: int = 2,
                    vdd: float = VDD, iref: float = IREF, temp: float = TEMP, cells=None) -> dict:
    """For every cell in the Liberty files: input 1 in every state of the other
    inputs that sensitises it, both edges, one copy each at (REF_SLEW_NS,
    REF_LOAD_PF) -- a deck of its own (its own bias cell).  The table holds the
    worst case over those states and edges (arcs.tables), so every state is
    re-simulated and compare_arcs takes the same worst case.  Returns
    {corner: [entry]} with entry = dict(cell, related (X_P's related pin), table
    (cell_rise/cell_fall), in_edge, side, delay_ns)."""
    have = [n for n in available_cells()[0] if n != BIAS and n not in SEQ and ccell(n).inputs  # a tie cell has no arc
            and (cells is None or n in cells)]
    nl = Netlists(sorted(set(have) | {"scl_buf", "scl_buf_sfb_1"}), iref=iref)
    try:
        def one(corner, name, levels):
            c = ccell(name)
            i = c.inputs[0]
            if levels_kind(name) and isinstance(levels[levels_kind(name)], CharError):
                raise levels[levels_kind(name)]
            ev = arc_deck(nl, c, corner, levels["sfb" if c.sfb else "plain"], i, sensitising(c, i),
                          slews=(ref_slew_of(c),), loads=(REF_LOAD_PF,), vdd=vdd, temp=temp)
            rel = f"{i}_P" if c.in_diff else i
            return [{"cell": name, "corner": corner, "related": rel, "table": f"cell_{e['out_edge']}",
                     "in_edge": e["in_edge"], "side": e["side"], "delay_ns": e["delay"] * 1e9} for e in ev]

        return _per_cell(one, nl, have, corners, workers, vdd, temp)
    finally:
        nl.cleanup()


def resimulate_seq(corners=CORNERS, workers: int = 2,
                   vdd: float = VDD, iref: float = IREF, temp: float = TEMP) -> dict:
    """For every latch and flip-flop: its clock-to-Q arc (Q falling, then rising) at
    (REF_SLEW_NS, REF_LOAD_PF), one copy in a deck of its own (its own bias cell) with the
    long settling window -- the tables came from decks of 4 copies with the short one.
    Returns {corner: [entry]} as :func:`resimulate_arcs` (pin Q_P, related CLK_P)."""
    have = [n for n in available_cells()[0] if n in SEQ]
    nl = Netlists(sorted(set(have) | {"scl_buf", "scl_buf_sfb_1"}), iref=iref)
    try:
        def one(corner, name, levels):
            c = celltable.cell(name)
            load = REF_LOAD_PF
            cp, ev = sequential.c2q_copy(c, REF_SLEW_NS, load, sequential.SETTLE_LONG[load])
            ev = [e for e in ev if e[0] == "c2q"]
            if isinstance(levels["plain"], CharError):
                raise levels["plain"]
            w = sequential.run_deck(nl, c, corner, levels["plain"], [cp], "clock-to-Q spot check", vdd, temp)
            out = sequential.c2q_events(c, corner, REF_SLEW_NS, [cp], [ev], w)
            return [{"cell": name, "corner": corner, "pin": f"{c.output}_P", "related": f"{c.clock}_P",
                     "table": f"cell_{edge}", "delay_ns": d * 1e9} for _, edge, _, _, d, _, _ in out]

        return _per_cell(one, nl, have, corners, workers, vdd, temp)
    finally:
        nl.cleanup()


def compare_arcs(lib, entries, tol: float = 0.10) -> list[str]:
    """Table entries not within tol of the re-simulated delay: per (cell, related
    pin, table), the worst re-simulated case, as the table was built."""
    from stscl.characterize import libparse
    worst: dict = {}
    for e in entries:
        k = (e["cell"], e["related"], e["table"])
        if k not in worst or e["delay_ns"] > worst[k]["delay_ns"]:
            worst[k] = e
    bad = []
    for e in worst.values():
        out = e.get("pin") or ("X_P" if ccell(e["cell"]).out_diff else "X")
        t = libparse.arc(lib, e["cell"], out, e["related"]).one(e["table"])
        v = libparse.lookup(t, ref_slew_of(ccell(e["cell"])), REF_LOAD_PF)
        if abs(v - e["delay_ns"]) > tol * abs(e["delay_ns"]):
            bad.append(f"{e['cell']} @ {e['corner']}: {e['related']} -> {out} {e['table']}: table {v:.4g} ns, "
                       f"re-simulated {e['delay_ns']:.4g} ns ({100 * (v / e['delay_ns'] - 1):+.1f} %)")
    return bad


def main(argv: list[str]) -> int:
    out, workers = None, 2
    while argv and argv[0] in ("--out", "--workers") and len(argv) > 1:
        if argv[0] == "--out":
            out = Path(argv[1])
        else:
            workers = int(argv[1])
        argv = argv[2:]
    unknown = [c for c in argv if c not in ALL_CELLS]
    if unknown:
        print(f"error: unknown cell(s) {', '.join(unknown)} (known: {', '.join(ALL_CELLS)})", file=sys.stderr)
        return 2
    try:
        run(cells=argv or None, workers=workers, out_dir=out, log=lambda *a, **k: print(*a, flush=True))
    except (CharError, spice.SpiceError) as e:
        print(f"FAILED: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
