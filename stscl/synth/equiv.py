"""Equivalence by simulation: the synthesised netlist (with the library's Verilog models,
views/verilog/stscl.v) against its RTL on the same vectors (iverilog): what ``make synth-check``
runs.

    python -m stscl.synth.equiv RTL.v --top TOP [--netlist build/synth/TOP/TOP.v] [-n 2000]
        [--clock CLK] [--reset PORT[:0|1] | --reset none] [--reset-p 0.005] [--vectors FILE] [--seed 1]

The vectors (:mod:`stscl.synth.vectors`): seeded random values of every input, a reset or clear
asserted in the first vector and then rarely (``--reset-p``), or a user's vector file.  With a
clock (``--clock``, else the port whose converters drive the flip-flops' CLK pairs, found in the
netlist) the clock rises once per vector after the inputs settle and the outputs are compared
just before the next rise.  Any output bit that differs, or is x/z in the netlist, is a mismatch
naming the vector; an output bit the RTL itself leaves x (a register before its first clear) is
not compared, and a vector with no known RTL output bit is not counted as compared.

The verdict is one line: PASSED only with 0 mismatches and every RTL output bit toggled at
least once (a bit that never changed was compared at one value only: the line names it and the
check is NOT EXERCISED, exit 1, not a pass).  The details -- the vectors' plan, the first
mismatches, every output bit's toggle count -- go to ``<netlist folder>/synth_check.txt``; the
benches and iverilog's logs to ``<netlist folder>/synth_check/`` (a run that cannot end leaves
them in ``synth_check.tmp/`` and the last run's as they were).  Exit status: 0 passed, 1
mismatches or bits never toggled, 2 an input that cannot be used (one ``error:`` line).
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

from stscl.synth import vectors as vec
from stscl.synth.run import OUT
from stscl.views.verilog import LIBFILE

HANG_S = 3600  # vvp: a hang guard, not a budget


class CheckError(RuntimeError):
    """The check cannot run (a port, file or simulator problem): one line."""


def _ports(netlist: Path, top: str) -> list[tuple[str, str, int]]:
    """(name, direction, width) of the netlist's ports, from its declarations."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"{netlist}: no such netlist (run `make synth` first)")
    text = netlist.read_text()
    m = re.search(rf"module\s+{top}\s*\(", text)
    if not m:
        raise CheckError(f"{netlist}: no module {top}")
    out = []
    for d, rng, name in re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\]\s+)?(\w+);", text, re.M):
        w = 1
        if rng:
            a, b = (int(x) for x in re.findall(r"\d+", rng))
            w = abs(a - b) + 1
        out.append((name, d, w))
    return out


def check_clock(ports, clock: str | None, where: str) -> None:
    """A named clock must be a 1-bit input port."""
    if clock is None:
        return
    ins = {n: w for n, d, w in ports if d == "input"}
    if clock not in ins:
        names = [n for n in ins if not n.startswith("IREF")]
        raise CheckError(f"{where}: no input port {clock} to clock (inputs: {', '.join(names) or 'none'})")
    if ins[clock] != 1:
        raise CheckError(f"{where}: the clock {clock} is {ins[clock]} bits wide")


def testbench(top: str, ports, vectors: list[dict], clock: str | None, td: Path, tag: str) -> Path:
    """The bench ``td/tb_<tag>.v`` and its vectors ``td/<tag>.mem`` (one line of input bits a vector,
    read with $readmemb): each vector sets the inputs, then (with a clock) the clock rises and
    falls, and the outputs are printed as ``V<k> <port bits> ...`` just before the clock falls."""
    ins = [(n, w) for n, d, w in ports if d == "input" and n != clock]
    outs = [(n, w) for n, d, w in ports if d == "output"]
    width = sum(w for _, w in ins)
    td.mkdir(parents=True, exist_ok=True)
    mem = td / f"{tag}.mem"
    if width:
        mem.write_text("".join("".join(f"{v[n]:0{w}b}" for n, w in ins) + "\n" for v in vectors))
    L = ["`timescale 1ns / 1ps", "module tb;"]
    L += [f"  reg {'[%d:0] ' % (w - 1) if w > 1 else ''}{n};" for n, w in ins]
    L += [f"  reg {clock};"] if clock else []
    L += [f"  wire {'[%d:0] ' % (w - 1) if w > 1 else ''}{n};" for n, w in outs]
    L += [f"  reg [{width - 1}:0] mem [0:{len(vectors) - 1}];"] if width else []
    L += ["  integer k;"]
    L.append(f"  {top} dut (" + ", ".join(f".{n}({n})" for n, _, _ in ports) + ");")
    L += ["  initial begin"]
    L += [f'    $readmemb("{mem.name}", mem);'] if width else []  # vvp runs in td
    L += [f"    {clock} = 0;"] if clock else []  # the clock starts low
    L += [f"    for (k = 0; k < {len(vectors)}; k = k + 1) begin"]
    L += [f"      {{{', '.join(n for n, _ in ins)}}} = mem[k];"] if width else []
    if clock:
        L += ["      #50000;", f"      {clock} = 1;", "      #50000;"]
    else:
        L.append("      #100000;")
    fmt = " ".join("%b" for _ in outs)
    L.append(f'      $display("V%0d {fmt}", k' + "".join(f", {n}" for n, _ in outs) + ");")
    L += [f"      {clock} = 0;"] if clock else []
    L += ["    end", "    $finish;", "  end", "endmodule"]
    tb = td / f"tb_{tag}.v"
    tb.write_text("\n".join(L) + "\n")
    return tb


def _simulate(files: list[Path], tb: Path, td: Path, tag: str) -> dict[int, str]:
    """iverilog + vvp of the bench ``tb`` with ``files`` in ``td`` (kept: <tag>.log); vector ->
    the printed outputs."""
    p = subprocess.run(["iverilog", "-g2012", "-o", str(td / f"{tag}.vvp"), str(tb), *map(str, files)],
                       capture_output=True, text=True)
    (td / f"{tag}.log").write_text(p.stdout + p.stderr)
    if p.returncode:
        first = [ln for ln in (p.stdout + p.stderr).splitlines() if ln.strip()][:1] or ["(no message)"]
        raise CheckError(f"iverilog ({tag}) failed: {first[0]} (all: {td / (tag + '.log')})")
    try:
        r = subprocess.run(["vvp", "-n", f"{tag}.vvp"], cwd=td, capture_output=True, text=True, timeout=HANG_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"vvp ({tag}): no end after {HANG_S} s: stopped by the hang guard (not a budget)") from None
    (td / f"{tag}.log").write_text(p.stdout + p.stderr + r.stderr + "".join(
        ln + "\n" for ln in r.stdout.splitlines() if not ln.startswith("V")))
    if r.returncode:
        raise CheckError(f"vvp ({tag}) exit {r.returncode} (all: {td / (tag + '.log')})")
    return {int(m.group(1)): m.group(2) for m in re.finditer(r"^V(\d+) (.*)$", r.stdout, re.M)}


def make_vectors(ports, n: int, seed: int, clock: str | None, reset: list[str] | None, reset_p: float,
                 vector_file: Path | None) -> tuple[list[dict], dict[str, int], str]:
    """(vectors, resets, the words of how they were made)."""
    if not 0 <= reset_p <= 1:
        raise vec.VectorError(f"--reset-p {reset_p}: a probability is between 0 and 1")
    resets = vec.find_resets(ports, clock, reset)
    if vector_file:
        vs = vec.read_file(vector_file, ports, clock, seed, resets, reset_p)
        return vs, resets, f"{len(vs)} vectors of {vector_file} (ports it does not name: random, seed {seed})"
    if n < 1:
        raise vec.VectorError(f"-n {n}: at least 1 vector")
    return vec.random_vectors(ports, n, seed, clock, resets, reset_p), resets, f"{n} random vectors (seed {seed})"


def check(rtl: list[Path], top: str, netlist: Path | None = None, n: int = 2000, seed: int = 1,
          clock: str | None = None, reset: list[str] | None = None, reset_p: float = vec.RESET_P,
          vector_file: Path | None = None, work: Path | None = None) -> dict:
    """The comparison (module notes): mismatches, toggles, the plan; raises CheckError or
    VectorError when it cannot run."""
    netlist = Path(netlist) if netlist else OUT / top / f"{top}.v"
    ports = _ports(netlist, top)
    check_clock(ports, clock, str(netlist))
    for f in rtl:
        if not Path(f).is_file():
            raise CheckError(f"{f}: no such RTL file")
    vectors, resets, source = make_vectors(ports, n, seed, clock, reset, reset_p, vector_file)
    n = len(vectors)
    rtl_ports = [p for p in ports if not p[0].startswith("IREF")]
    work = Path(work) if work else netlist.parent / "synth_check"
    tmp = work.with_name(work.name + ".tmp")  # the last run's folder stays until this one has run
    shutil.rmtree(tmp, ignore_errors=True)
    want = _simulate(list(rtl), testbench(top, rtl_ports, vectors, clock, tmp, "rtl"), tmp, "rtl")
    got = _simulate([netlist, LIBFILE], testbench(top, ports, vectors, clock, tmp, "net"), tmp, "net")
    if len(want) != n:
        raise CheckError(f"the RTL bench printed {len(want)} of {n} vectors ({tmp / 'rtl.log'})")
    shutil.rmtree(work, ignore_errors=True)
    tmp.rename(work)
    bad, checked, bits = [], 0, 0
    for k in range(n):
        exp, out = want[k].replace(" ", ""), (got.get(k) or "").replace(" ", "")
        known = [j for j, e in enumerate(exp) if e in "01"]  # an x of the RTL (a register before its clear)
        if not known:
            continue
        checked += 1
        bits += len(known)
        if len(out) != len(exp) or any(out[j] != exp[j] for j in known):
            bad.append(f"vector {k} ({ {p: vectors[k][p] for p, d, _ in rtl_ports if d == 'input'} }): "
                       f"RTL {want[k]}, netlist {got.get(k)}")
    count = vec.toggles(rtl_ports, want, n)
    return {"vectors": n, "checked": checked, "bits": bits, "mismatches": len(bad), "first": bad[:20],
            "outputs": [p[0] for p in ports if p[1] == "output"], "toggles": count,
            "never": [b for b, c in count.items() if c == 0], "plan": vec.plan_words(source, clock, resets, reset_p),
            "work": str(work)}


def verdict(top: str, r: dict) -> tuple[str, int]:
    """(the one verdict line, exit status) of a :func:`check` result."""
    cov, never = vec.coverage_words(r["toggles"])
    head = f"{r['checked']} of {r['vectors']} vectors compared, {r['mismatches']} mismatches, {cov}"
    if not r["checked"]:
        return f"{top}: synth-check NOT EXERCISED: no vector had a known RTL output ({r['plan']})", 1
    if r["mismatches"]:
        return f"{top}: synth-check FAILED: {head}", 1
    if never:
        return f"{top}: synth-check NOT EXERCISED (not a pass): {head}", 1
    return f"{top}: synth-check PASSED: {head}", 0


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m stscl.synth.equiv")
    ap.add_argument("rtl", nargs="+", type=Path)
    ap.add_argument("--top", required=True)
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("-n", type=int, default=2000, help="random vectors (default 2000)")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--clock")
    ap.add_argument("--reset", action="append", metavar="PORT[:0|1]",
                    help="the reset input (active high, :0 active low; 'none': no reset); default: found by name")
    ap.add_argument("--reset-p", type=float, default=vec.RESET_P,
                    help=f"probability a reset is asserted in a vector after the first (default {vec.RESET_P})")
    ap.add_argument("--vectors", type=Path, metavar="FILE", help="a vector file (stscl/synth/vectors.py)")
    a = ap.parse_args(argv)
    from stscl.tech import paths
    paths.pdk_root()  # the project's tools run with the kit (stscl/tech/paths.py): KitError, one line, exit 2
    from stscl.flow.blocktiming import clock_port
    from stscl.flow.views import FlowError
    net = a.netlist or OUT / a.top / f"{a.top}.v"
    clock = a.clock
    try:
        if clock is None and Path(net).is_file():  # a sequential netlist: the port whose converters clock it
            clock = clock_port(net)
            if clock:
                print(f"{a.top}: clock {clock} (the port whose converters clock the flip-flops; --clock names another)")
        r = check(a.rtl, a.top, net, a.n, a.seed, clock, a.reset, a.reset_p, a.vectors)
    except (CheckError, vec.VectorError, FlowError) as e:
        print(f"error: {a.top}: {e}", file=sys.stderr)
        return 2
    line, rc = verdict(a.top, r)
    details = Path(net).parent / "synth_check.txt"
    vec.report(details, line, [f"vectors: {r['plan']}", f"netlist: {net}", f"benches and logs: {r['work']}"]
               + [f"mismatch: {m}" for m in r["first"]], r["toggles"])
    print(f"{line} (details: {details})")
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
