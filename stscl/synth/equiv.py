"""Equivalence by simulation: the synthesised netlist (with the library's Verilog
models, views/verilog/stscl.v) against its RTL on the same random vectors (iverilog).

    python -m stscl.synth.equiv RTL.v --top TOP [--netlist build/synth/TOP/TOP.v] [-n 2000] [--clock CLK]

Every input port bit gets a random value per vector (IREF ports: 1, the reference
current present); with a clock (``--clock``, else the port whose converters drive the
flip-flops' CLK pairs, found in the netlist) the clock rises once per vector after the inputs
settle and the outputs are compared just before the next rise.  Any output bit that
differs, or is x/z in the netlist, is a mismatch naming the vector; a vector whose RTL output
is itself x (a register before its first clear) is not compared.
"""
from __future__ import annotations

import random
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from stscl.synth.run import OUT
from stscl.views.verilog import LIBFILE


def _ports(netlist: Path, top: str) -> list[tuple[str, str, int]]:
    """(name, direction, width) of the netlist's ports, from its declarations."""
    text = netlist.read_text()
    m = re.search(rf"module\s+{top}\s*\(", text)
    if not m:
        raise ValueError(f"{netlist}: no module {top}")
    out = []
    for d, rng, name in re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\]\s+)?(\w+);", text, re.M):
        w = 1
        if rng:
            a, b = (int(x) for x in re.findall(r"\d+", rng))
            w = abs(a - b) + 1
        out.append((name, d, w))
    return out


def testbench(top: str, ports, vectors: list[dict], clock: str | None) -> str:
    ins = [(n, w) for n, d, w in ports if d == "input"]
    outs = [(n, w) for n, d, w in ports if d == "output"]
    L = ["`timescale 1ns / 1ps", "module tb;"]
    L += [f"  reg {'[%d:0] ' % (w - 1) if w > 1 else ''}{n};" for n, w in ins]
    L += [f"  wire {'[%d:0] ' % (w - 1) if w > 1 else ''}{n};" for n, w in outs]
    L.append(f"  {top} dut (" + ", ".join(f".{n}({n})" for n, _, _ in ports) + ");")
    L += ["  initial begin"] + ([f"    {clock} = 0;"] if clock else [])  # the clock starts low
    fmt = " ".join("%b" for _ in outs)
    args = ", ".join(n for n, _ in outs)
    for k, v in enumerate(vectors):
        L += [f"    {n} = {w}'b{v[n]:0{w}b};" for n, w in ins if n != clock]
        if clock:
            L += ["    #50000;", f"    {clock} = 1;", "    #50000;", f"    {clock} = 0;"]
        else:
            L.append("    #100000;")
        L.append(f'    $display("V{k} {fmt}", {args});')
    L += ["    $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


def _simulate(files: list[Path], tb: str, td: Path, tag: str) -> dict[int, str]:
    (td / f"tb_{tag}.v").write_text(tb)
    p = subprocess.run(["iverilog", "-g2012", "-o", str(td / f"{tag}.vvp"), str(td / f"tb_{tag}.v"),
                        *map(str, files)], capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"iverilog ({tag}): {p.stdout}{p.stderr}")
    try:  # a hang guard, not a budget
        r = subprocess.run(["vvp", "-n", str(td / f"{tag}.vvp")], capture_output=True, text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"vvp ({tag}): no end after 3600 s: stopped by the hang guard (not a budget)") from None
    return {int(m.group(1)): m.group(2) for m in re.finditer(r"^V(\d+) (.*)$", r.stdout, re.M)}


def random_vectors(ports, n: int, seed: int = 1, clock: str | None = None) -> list[dict]:
    """``n`` seeded random values of every input port (IREF ports 1, the clock 0: the bench
    clocks each vector itself)."""
    rnd = random.Random(seed)
    vectors = []
    for _ in range(n):
        v = {}
        for name, d, w in ports:
            if d == "input":
                v[name] = (1 << w) - 1 if name.startswith("IREF") else rnd.getrandbits(w)
        if clock:
            v[clock] = 0
        vectors.append(v)
    return vectors


def check(rtl: list[Path], top: str, netlist: Path | None = None, n: int = 2000, seed: int = 1,
          clock: str | None = None) -> dict:
    netlist = Path(netlist) if netlist else OUT / top / f"{top}.v"
    ports = _ports(netlist, top)
    vectors = random_vectors(ports, n, seed, clock)
    rtl_ports = [p for p in ports if not p[0].startswith("IREF")]
    with tempfile.TemporaryDirectory(prefix="stscl_equiv_") as td:
        d = Path(td)
        if clock:  # the clock starts low in both
            for v in vectors:
                v[clock] = 0
        want = _simulate(list(rtl), testbench(top, rtl_ports, vectors, clock), d, "rtl")
        got = _simulate([netlist, LIBFILE], testbench(top, ports, vectors, clock), d, "net")
    bad, unchecked = [], 0
    for k in range(n):
        if want.get(k) is not None and re.search(r"[xz]", want[k]):
            unchecked += 1  # the RTL's own state is still unknown (a register before its first clear)
            continue
        if got.get(k) != want.get(k) or re.search(r"[xz]", got.get(k, "x")):
            bad.append(f"vector {k} ({ {p: vectors[k][p] for p, d, _ in rtl_ports if d == 'input'} }): "
                       f"RTL {want.get(k)}, netlist {got.get(k)}")
    return {"vectors": n, "checked": n - unchecked, "mismatches": len(bad), "first": bad[:5],
            "outputs": [p[0] for p in ports if p[1] == "output"]}


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m stscl.synth.equiv")
    ap.add_argument("rtl", nargs="+", type=Path)
    ap.add_argument("--top", required=True)
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("-n", type=int, default=2000)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--clock")
    a = ap.parse_args(argv)
    clock = a.clock
    if clock is None:  # a sequential netlist: the port whose converters clock its flip-flops
        from stscl.flow.blocktiming import clock_port
        from stscl.flow.views import FlowError
        net = a.netlist or OUT / a.top / f"{a.top}.v"
        try:
            clock = clock_port(net) if Path(net).is_file() else None
        except FlowError as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        if clock:
            print(f"{a.top}: clock {clock} (the port whose converters clock the flip-flops; --clock names another)")
    r = check(a.rtl, a.top, a.netlist, a.n, a.seed, clock)
    if not r["checked"]:
        print(f"{a.top}: no vector had a known RTL output")
        return 1
    print(f"{a.top}: {r['vectors']} random vectors ({r['checked']} with a known RTL output), "
          f"{r['mismatches']} mismatches")
    for ln in r["first"]:
        print("  " + ln)
    return 0 if r["mismatches"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
