"""Verilog models of every cell: views/verilog/<cell>.v and the library file
views/verilog/stscl.v (all cells, in celltable order).

    python -m stscl.views.verilog

* Differential pins ``<pin>_P`` / ``<pin>_N``.  Each output rail is computed
  from its own input rails, as the circuit does: X_P from the P rails with the
  function of stscl/cells/celltable.py (``A_P & B_P``), X_N from the N rails
  with the complementary function (``!((!A_N) & (!B_N))``,
  :func:`stscl.cells.logic.n_rail_expr`), never as ``~X_P``.
* Both outputs are ``x`` while the cell is not working: an input pair whose
  rails are not complementary (``A_P == A_N``, or x/z), a bias input that is
  not driven (``VBN``/``VBP`` z or x: the bias cell drives them 1) and, under
  ``USE_POWER_PINS``, ``VPWR`` not 1 or ``VGND``/``VNB`` not 0.  A rail left
  open or wired twice is therefore seen in simulation.
* ``scl_replica_bias`` drives VBN/VBP to 1 while ``IREF`` is 1 (a test bench
  drives IREF = 1 to stand for the reference current) and its supplies are
  right, else x.
* ``VBN`` / ``VBP`` are ordinary input ports (the router connects them as
  signal pins, so a netlist written without power pins still has them);
  ``VPWR``, ``VGND``, ``VNB`` are ports only under ``USE_POWER_PINS`` as in
  sky130_fd_sc_hd.
* ``specify`` delays come from the Liberty tables (views/lib/): the entry at
  input slew 300 ns (a CMOS input: 30 ns) and load 10 fF (a grid point), as (min:typ:max) =
  (tt:tt:ss) in ns.  Paths: every ``<in>_P => X_P`` and ``<in>_N => X_N``
  (the arcs of the Liberty files).  A cell missing from the Liberty files
  gets no specify block and says so.
"""
from __future__ import annotations

import sys
from pathlib import Path

from stscl.tech import paths
from stscl.cells import celltable
from stscl.cells.logic import ccell, n_rail_expr
from stscl.characterize.arcs import REF_LOAD_PF, REF_SLEW_NS, ref_slew_of
from stscl.characterize.liberty import fmt, lib_path
from stscl.characterize.netlists import BIAS
from stscl.tech.oppoint import CORNERS
from stscl.characterize import libparse

from stscl.tech.paths import ROOT
VDIR = paths.VERILOG_DIR
LIBFILE = VDIR / "stscl.v"
CELL_ORDER = tuple(celltable.CELLS) + tuple(celltable.CIRCUITS)
POWER = celltable.POWER_PINS  # VGND, VNB, VPWR: the order of the hand CDL's .subckt line


def _libs() -> dict:
    out = {}
    for corner in CORNERS:
        p = lib_path(corner)
        if p.is_file():
            out[corner] = libparse.read(p)
    return out


def ports(name: str) -> tuple[list[str], list[str], list[str], str]:
    """(inputs, outputs, bias inputs, description) of a cell."""
    if name in celltable.CELLS:
        c = celltable.CELLS[name]
        ins = [f"{i}_{r}" for i in c.inputs for r in "PN"]
        if c.seq:
            how = "while CLK_P is high" if c.seq == "latch" else "at the rising edge of CLK_P"
            return ins, ["Q_P", "Q_N"], ["VBN", "VBP"], f"STSCL {'D latch' if c.seq == 'latch' else 'flip-flop'}, " \
                f"Q = {c.function} {how}"
        kind = f"STSCL{' with source-follower buffers (x' + str(c.drive) + ')' if c.sfb else ''}"
        if not c.inputs:
            kind = "STSCL tie cell (X_P at the high level, X_N at the low level)"
        if c.load == "vpwr":
            kind += ", pfet load bulk on VPWR (comparison variant)"
        return ins, ["X_P", "X_N"], ["VBN", "VBP"], f"{kind}, X = {c.function}"
    c = celltable.CIRCUITS[name]
    if name == BIAS:
        return ["IREF"], ["VBN", "VBP"], [], "replica bias: IREF (10 nA) -> VBN, VBP"
    ins = [p for p in c.pins if p in ("A", "A_P", "A_N")]
    outs = [p for p in c.pins if p in ("X", "X_P", "X_N")]
    bias = [p for p in c.pins if p in ("VBN", "VBP")]
    return ins, outs, bias, f"converter, X = {c.function}"


def _seq_specify(c: celltable.Cell, libs: dict) -> list[str]:
    """Edge paths CLK_P -> Q_P/Q_N (a latch also D -> Q) from the Liberty tables at the
    reference point, and $setup/$hold/$width from its constraints (tt:tt:ss)."""
    def v3(get):
        d = {corner: get(lib) for corner, lib in libs.items()}
        tt, ss = d.get("tt", d.get("ss")), d.get("ss", d.get("tt"))
        return f"{fmt(tt)}:{fmt(tt)}:{fmt(ss)}"

    def delay(o, rel, ttype, key):
        return lambda lib: libparse.lookup(libparse.arc(lib, c.name, o, rel, ttype).one(key), REF_SLEW_NS, REF_LOAD_PF)

    def cons(pin, ttype, key):
        return lambda lib: float(libparse.arc(lib, c.name, pin, "CLK_P", ttype).one(key).attrs["values"][0])

    def attr(key):
        return lambda lib: float(lib.one("cell", c.name).one("pin", "CLK_P").attrs[key])

    edge = "posedge" if c.seq == "ff" else "negedge"
    L = ["    // timing paths are for event simulators; the linter would only report ignoring them",
         "    /* verilator lint_off SPECIFYIGN */", "    specify",
         f"        // ns at input slew {fmt(REF_SLEW_NS)} ns, load {fmt(REF_LOAD_PF * 1000)} fF from views/lib: (tt:tt:ss)"]
    for o, pol in (("Q_P", "+"), ("Q_N", "-")):
        rf = ", ".join(v3(delay(o, "CLK_P", "rising_edge", k)) for k in ("cell_rise", "cell_fall"))
        L.append(f"        (posedge CLK_P => ({o} {pol}: {c.function})) = ({rf});")
    if c.seq == "latch":
        for i, o in (("D_P", "Q_P"), ("D_N", "Q_N")):
            rf = ", ".join(v3(delay(o, i, "combinational", k)) for k in ("cell_rise", "cell_fall"))
            L.append(f"        ({i} => {o}) = ({rf});")
    L += ["        // Icarus Verilog parses timing checks but does not support them (a warning each)", "`ifndef __ICARUS__"]
    side = "rising" if c.seq == "ff" else "falling"
    L.append("        // a $hold limit is not negative: a negative hold (views/lib) is written as 0")
    for i in (x for x in c.inputs if x != c.clock):  # the larger of rising and falling data
        def worst(kind, i=i):
            return lambda lib: max(cons(f"{i}_P", f"{kind}_{side}", k)(lib) for k in ("rise_constraint",
                                                                                      "fall_constraint"))
        L.append(f"        $setup({i}_P, {edge} CLK_P, {v3(worst('setup'))});")
        L.append(f"        $hold({edge} CLK_P, {i}_P, {v3(lambda lib, h=worst('hold'): max(0.0, h(lib)))});")
    L.append(f"        $width(posedge CLK_P, {v3(attr('min_pulse_width_high'))});")
    if c.seq == "ff":
        L.append(f"        $width(negedge CLK_P, {v3(attr('min_pulse_width_low'))});")
    L += ["`endif", "    endspecify", "    /* verilator lint_on SPECIFYIGN */"]
    return L


def _specify(name: str, libs: dict) -> list[str]:
    if name == BIAS:
        return ["    // bias cell: no timing arcs"]
    if name in celltable.CELLS and celltable.CELLS[name].seq:
        if not libs or any(not lib.find("cell", name) for lib in libs.values()):
            return [f"    // no specify block: {name} is not in the Liberty files yet (no extracted layout)"]
        return _seq_specify(celltable.CELLS[name], libs)
    ins, outs, _, _ = ports(name)
    if not ins:
        return ["    // constant outputs: no timing arcs"]
    if not libs or any(not l.find("cell", name) for l in libs.values()):
        return [f"    // no specify block: {name} is not in the Liberty files yet (no extracted layout)"]
    paths = []
    for o in outs:
        for i in ins:
            if o == "X_N" and i.endswith("_P") or o == "X_P" and i.endswith("_N"):
                continue
            if o == "X" and i.endswith("_N"):
                continue
            paths.append((i, o))
    L = ["    // timing paths are for event simulators; the linter would only report ignoring them",
         "    /* verilator lint_off SPECIFYIGN */",
         "    specify", f"        // ns at input slew {fmt(ref_slew_of(ccell(name)))} ns, load "
         f"{fmt(REF_LOAD_PF * 1000)} fF from views/lib: (tt:tt:ss)"]
    for i, o in paths:
        d = {}
        for corner, lib in libs.items():
            a = libparse.arc(lib, name, o, i)
            d[corner] = [libparse.lookup(a.one(k), ref_slew_of(ccell(name)), REF_LOAD_PF)
                         for k in ("cell_rise", "cell_fall")]
        tt, ss = d.get("tt", d.get("ss")), d.get("ss", d.get("tt"))
        rf = ", ".join(f"{fmt(tt[k])}:{fmt(tt[k])}:{fmt(ss[k])}" for k in (0, 1))
        L.append(f"        ({i} => {o}) = ({rf});")
    L += ["    endspecify", "    /* verilator lint_on SPECIFYIGN */"]
    return L


def _bad(pairs: list[tuple[str, str]], wire: str = "bad") -> list[str]:
    """``wire bad``: 1 when a differential pair is known bad (both rails equal, or a rail
    floating). An unknown (x) input is not a fault: it goes through the function, so a
    controlling value on another input still gives a known output (a register cleared by
    logic leaves x). Verilator is 2-state (no x, no z): there a bad pair has equal rails."""
    if not pairs:
        return []
    full = [f"(({p} ~^ {n}) === 1'b1) | ({p} === 1'bz) | ({n} === 1'bz)" for p, n in pairs]
    return ["`ifdef VERILATOR",
            f"    wire {wire} = " + " | ".join(f"({p} ~^ {n})" for p, n in pairs) + ";",
            "`else",
            f"    wire {wire} = " + "\n             | ".join(full) + ";",
            "`endif"]


def _ok(pairs: list[tuple[str, str]], conds: list[str]) -> list[str]:
    """``wire ok``: no pair in ``pairs`` is bad and every bias/supply condition is 1
    (power pins under USE_POWER_PINS)."""
    return (["    // 1 while the cell works"] + _bad(pairs) +
            ["    wire ok = " + ("!bad & " if pairs else "") + "((" + " & ".join(conds),
             "`ifdef USE_POWER_PINS",
             "        & VPWR & ~VGND & ~VNB",
             "`endif",
             "        ) === 1'b1);"])


def _seq_state(c: celltable.Cell, ins: list[str]) -> list[str]:
    """The state of a latch or flip-flop. The outputs depend on the state, bias and supplies
    only; a data pair that is bad when the state is taken makes the state x. The clock is the
    pair (CLK_P, CLK_N): it is high while (1, 0), low while (0, 1); anything else (the
    delta-cycle 11/00/x of a rail pair swapping in a zero-delay simulation, or a broken
    rail) is no clock level, so it neither opens the latch nor makes an edge. A flip-flop
    takes its data when the pair becomes high after it was last seen low."""
    data = [(p, f"{p[:-2]}_N") for p in ins if p.endswith("_P") and p != "CLK_P"]
    take = f"dbad ? 1'bx : {c.function}"
    L = ["    // a data pair that is bad when the state is taken"] + _bad(data, "dbad") + ["    reg q;"]
    if c.seq == "ff":
        return L + ["`ifdef VERILATOR", f"    always @(posedge CLK_P) q <= (CLK_P ~^ CLK_N) ? 1'bx : {take};",
                    "`else",
                    "    reg clk_low;  // 1 when the clock pair was last seen low, 0 high",
                    "    always @(CLK_P or CLK_N) begin",
                    f"        if (CLK_P === 1'b1 && CLK_N === 1'b0 && clk_low === 1'b1) q <= {take};",
                    "        if (CLK_P !== CLK_N && (CLK_P === 1'b0 || CLK_P === 1'b1) && (CLK_N === 1'b0 || CLK_N === 1'b1))",
                    "            clk_low = CLK_N;",
                    "    end", "`endif"]
    sens = " or ".join(["CLK_P", "CLK_N"] + [x for pr in data for x in pr])
    return L + ["    // one latch: Verilator lints it as always_latch, other tools read Verilog-2005",
                "`ifdef VERILATOR", f"    always_latch if (CLK_P & ~CLK_N) q = {take};", "`else",
                f"    always @({sens}) if (CLK_P === 1'b1 && CLK_N === 1'b0) q = {take};", "`endif"]


def model(name: str, libs: dict) -> str:
    ins, outs, bias, desc = ports(name)
    pairs = [(p, f"{p[:-2]}_N") for p in ins if p.endswith("_P")]
    c = celltable.CELLS.get(name)
    if c and c.seq:
        body = _ok([], bias) + _seq_state(c, ins) + ["    assign Q_P = ok ? q : 1'bx;", "    assign Q_N = ok ? ~q : 1'bx;"]
    elif name in celltable.CELLS:
        c = ccell(name)
        body = _ok(pairs, bias) + [f"    assign X_P = ok ? ({celltable.CELLS[name].function}) : 1'bx;",
                                    f"    assign X_N = ok ? {n_rail_expr(c)} : 1'bx;"]
    elif name == BIAS:
        body = _ok([], ["IREF"]) + ["    // bias voltages carry no logic: 1 while IREF (1 = reference current present) and",
                                "    // the supplies are there",
                                "    assign VBN = ok ? 1'b1 : 1'bx;", "    assign VBP = ok ? 1'b1 : 1'bx;"]
    elif name == "cmos2scl":
        body = _ok([], ["(A | ~A)"] + bias) + ["    assign X_P = ok ? A : 1'bx;", "    assign X_N = ok ? ~A : 1'bx;"]
    else:  # scl2cmos
        body = _ok(pairs, bias) + [f"    assign X = ok ? ({celltable.CIRCUITS[name].function}) : 1'bx;"]
    signal = [p for p in celltable.port_order(name) if p not in POWER]  # the hand CDL's order
    if set(signal) != set(ins + outs + bias):
        raise ValueError(f"{name}: port order {signal} differs from the model's pins {ins + outs + bias}")
    L = [f"// {name}: {desc}.",
         "// Generated by stscl/views/verilog.py from stscl/cells/celltable.py and views/lib/*.lib; do not edit.",
         "// _P/_N: the two rails of a differential pair (_N is the complement, not active low).",
         ("// Outputs are x unless IREF is 1" if name == BIAS else
          "// Outputs are x when an input pair has both rails equal or one floating, or unless the bias is 1")
         + " and (USE_POWER_PINS)", "// VPWR = 1, VGND = VNB = 0; an x input goes through the function.",
         "`timescale 1ns / 1ps", "", "`celldefine",
         f"module {name} (", "    " + ", ".join(signal), "`ifdef USE_POWER_PINS",
         "    , " + ", ".join(POWER), "`endif", ");"]
    L += [f"    {'output' if p in outs else 'input '} {p};" for p in signal]
    L += ["`ifdef USE_POWER_PINS"] + [f"    input  {p};" for p in POWER] + ["`endif"]
    L += [""] + body + [""] + _specify(name, libs) + ["endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def write(out_dir: Path | None = None) -> list[Path]:
    out_dir = out_dir or VDIR
    out_dir.mkdir(parents=True, exist_ok=True)
    libs = _libs()
    files, texts = [], []
    for name in CELL_ORDER:
        t = model(name, libs)
        p = out_dir / f"{name}.v"
        p.write_text(t)
        files.append(p)
        texts.append(t)
    lib = ["// stscl: Verilog models of every STSCL cell (one file).  Generated by stscl/views/verilog.py.", ""]
    (out_dir / LIBFILE.name).write_text("\n".join(lib) + "\n".join(texts))
    files.append(out_dir / LIBFILE.name)
    return files


def main(argv: list[str]) -> int:
    paths.pdk_root()  # the project's tools run with the kit (stscl/tech/paths.py): KitError, one line, exit 2
    for p in write(Path(argv[0]) if argv else None):
        print(p)
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
