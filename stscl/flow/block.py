"""Structural Verilog blocks built from the library (input to the OpenROAD flow).

Two generated blocks:

* ``stscl_wake`` (the small block, run in CI): a mode-selectable 2-bit
  match detector for an always-on wake-up path.  CMOS inputs ``A[1:0]``,
  ``B[1:0]``, ``MODE`` enter through ``cmos2scl``; CMOS outputs leave through
  ``scl2cmos``::

      WAKE0 = MODE ? (A == B)     : (A0 ^ B0) ^ (A1 ^ B1)
      WAKE1 = MODE ? (A1 == B1)   : (A1 ^ B1)
      WAKE2 = MODE & ((A == B) & A0  |  (A0 ^ B0))
              (through maj3/and3 in SFB and plain form: see wake_block)
      WAKE3 = MODE ? maj(A0 == B0, (A1 | B1) ^ (A0 & A1 & B0), A1 | B1)
                   : (A1 | B1) & !(A0 & A1 & B0)
              (the SFB x2 / x4 drives, and A1 | B1 as a majority with a constant
              1 from the cluster's scl_tie)
      WAKEQ   a register stage on CMOS clock CLK: R0 <= WAKE0 (scl_dff) and
              R1 <= R0 & !RST (scl_dffr, synchronous reset) at the rising edge,
              WAKEQ = R1 through a scl_dlatch transparent while CLK is low

  The model (:meth:`Block.step`) applies one input vector at a time: a flip-flop
  takes its function at a rising edge of its clock (a vector moves the clock or
  the data, never both), a latch follows while its clock is high; state is
  unknown (None) until it is taken.

  It instantiates every row cell of the library at least once (plain and
  SFB), one ``scl_replica_bias`` (IREF from the block port ``IREF``) whose
  VBN/VBP nets reach every gate as ordinary signal nets.

* ``stscl_array<N>`` (the scaling block, ``make block-big``): N >= 200 STSCL
  gates in parallel lanes of random logic, one bias cell per cluster of gates
  (``cluster`` gates share one ``scl_replica_bias``; each bias cell has its own
  IREF port ``IREF[k]``, i.e. the chip's reference supplies one mirrored
  10 nA branch per cluster).  The flow reassigns each gate to the nearest bias
  cell after global placement (:mod:`stscl.flow`).

Signal levels (reports/circuit.md and the level bench in
``tests/test_block.py``): a plain output (1.0 V / 0.77 V) drives plain and SFB
inputs; an SFB output (levels ~0.3 / 0.55 V) drives SFB inputs and plain
``scl_buf``/``scl_and2``/... inputs (measured 213 mV swing after one plain
stage), but never ``scl2cmos`` (its input followers need plain levels) nor
``scl_buf_vpwr``.  Every gate sees all its inputs at one level.  The
generators enforce these rules (:func:`Block.gate` raises).

Inversion is free: a differential signal is a pair of rails; ``~s`` swaps
them.
"""
from __future__ import annotations

import itertools
import random
import sys
from dataclasses import dataclass, field
from pathlib import Path

from stscl.tech import paths
from stscl.cells import celltable
from stscl.cells.logic import PLAIN, SFB, level_rule, out_level

BUILD = paths.BUILD

BIAS = "scl_replica_bias"
C2S = "cmos2scl"
S2C = "scl2cmos"
ROW_CELLS = tuple(celltable.CELLS)  # every STSCL row cell
COMB_CELLS = tuple(n for n, c in celltable.CELLS.items() if not c.seq)
TIE = "scl_tie"
SEQ_CELLS = tuple(n for n, c in celltable.CELLS.items() if c.seq)


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Sig:
    """A differential signal: two rails, a level family, and a polarity."""

    p: str
    n: str
    level: str

    def __invert__(self) -> "Sig":
        return Sig(self.n, self.p, self.level)


@dataclass
class Inst:
    name: str
    cell: str
    conn: dict  # pin -> net
    cluster: int = 0


@dataclass
class Block:
    name: str
    inputs: list = field(default_factory=list)  # CMOS input ports
    outputs: list = field(default_factory=list)  # CMOS output ports
    irefs: list = field(default_factory=list)  # IREF ports (one per bias cell)
    insts: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    n_clusters: int = 1
    cur_cluster: int = 0
    # logical model for checking: net name -> python callable of input dict (None: unknown)
    model: dict = field(default_factory=dict)
    state: dict = field(default_factory=dict)  # latch / flip-flop instance -> its Q (None: unknown)
    last: dict | None = None  # the input vector of the previous step

    # -- nets -------------------------------------------------------------
    def wire(self, name: str) -> str:
        if name in self.wires:
            raise BlockError(f"{self.name}: net {name} declared twice")
        self.wires.append(name)
        return name

    def bias_nets(self, k: int) -> tuple[str, str]:
        return (f"vbn_{k}", f"vbp_{k}")

    def add_bias(self, k: int) -> None:
        port = "IREF" if self.n_clusters == 1 else f"IREF_{k}"
        self.irefs.append(port)
        vbn, vbp = self.wire(self.bias_nets(k)[0]), self.wire(self.bias_nets(k)[1])
        self.insts.append(Inst(f"bias_{k}", BIAS, {"IREF": port, "VBN": vbn, "VBP": vbp}, k))

    def tie(self) -> "Sig":
        """The constant 1 of the current cluster (one scl_tie per cluster; ~ gives 0)."""
        name = f"tie_{self.cur_cluster}"
        if f"{name}_p" not in self.model:
            return self.gate(TIE, name)
        return Sig(f"{name}_p", f"{name}_n", PLAIN)

    def _bias_conn(self, cell: str) -> dict:
        vbn, vbp = self.bias_nets(self.cur_cluster)
        if cell == S2C:
            return {"VBN": vbn}
        return {"VBN": vbn, "VBP": vbp}

    # -- cells ------------------------------------------------------------
    def cmos_in(self, port: str) -> Sig:
        self.inputs.append(port)
        p, n = self.wire(f"{port.lower()}_p"), self.wire(f"{port.lower()}_n")
        self.insts.append(Inst(f"in_{port.lower()}", C2S, {"A": port, "X_P": p, "X_N": n,
                                                          **self._bias_conn(C2S)}, self.cur_cluster))
        self.model[p] = lambda v, port=port: v[port]
        return Sig(p, n, PLAIN)

    def cmos_out(self, port: str, s: Sig) -> None:
        why = level_rule(S2C, {s.level})
        if why:
            raise BlockError(f"{self.name}: {why} ({port} from {s.p})")
        self.outputs.append(port)
        self.insts.append(Inst(f"out_{port.lower()}", S2C, {"A_P": s.p, "A_N": s.n, "X": port,
                                                           **self._bias_conn(S2C)}, self.cur_cluster))

    def value(self, s: Sig, v: dict) -> bool | None:
        x = self.model[s.p](v) if s.p in self.model else self.model[s.n](v)
        return None if x is None else bool(x) == (s.p in self.model)

    def gate(self, cell: str, name: str, **ins: Sig) -> Sig:
        c = celltable.cell(cell)
        if set(ins) != set(c.inputs):
            raise BlockError(f"{self.name}/{name}: {cell} takes {c.inputs}, got {sorted(ins)}")
        why = level_rule(cell, {s.level for s in ins.values()})
        if why:
            raise BlockError(f"{self.name}/{name}: {why}")
        conn = {}
        for i, s in ins.items():
            conn[f"{i}_P"], conn[f"{i}_N"] = s.p, s.n
        xp, xn = self.wire(f"{name}_p"), self.wire(f"{name}_n")
        conn.update({f"{c.output}_P": xp, f"{c.output}_N": xn, **self._bias_conn(cell)})
        self.insts.append(Inst(name, cell, conn, self.cur_cluster))
        if c.seq:
            self.state[name] = None
            self.model[xp] = lambda v, name=name: self.state[name]
        else:
            self.model[xp] = lambda v, fn=c.function, ins_c=dict(ins): self._eval(fn, ins_c, v)
        return Sig(xp, xn, out_level(cell))

    def _eval(self, fn: str, ins: dict, v: dict) -> bool | None:
        """A cell function on the values of its input signals; None when unknown inputs
        decide it (an unknown that does not matter, as RESET = 1 on x, gives the value)."""
        from stscl.cells.logic import eval_function
        env = {k: self.value(s, v) for k, s in ins.items()}
        unk = [k for k, x in env.items() if x is None]
        got = {eval_function(fn, {**env, **dict(zip(unk, bits))})
               for bits in itertools.product((False, True), repeat=len(unk))}
        return got.pop() if len(got) == 1 else None

    def _seq(self) -> list:
        return [(i, celltable.CELLS[i.cell]) for i in self.insts if i.cell in SEQ_CELLS]

    def _pin(self, i: Inst, pin: str) -> Sig:
        return Sig(i.conn[f"{pin}_P"], i.conn[f"{pin}_N"], PLAIN)

    def step(self, v: dict) -> dict:
        """Apply input vector ``v``: flip-flops whose clock rose take their function of the
        previous vector (all at once), then latches whose clock is high follow until nothing
        moves.  Returns the CMOS outputs (None: unknown)."""
        if self.last is not None:
            nxt = {}
            for i, c in self._seq():
                if c.seq == "ff":
                    ck = self._pin(i, c.clock)
                    if self.value(ck, self.last) is False and self.value(ck, v) is True:
                        ins = {p: self._pin(i, p) for p in c.inputs if p != c.clock}
                        nxt[i.name] = self._eval(c.function, ins, self.last)
            self.state.update(nxt)
        for _ in range(len(self.insts) + 1):
            moved = False
            for i, c in self._seq():
                if c.seq == "latch" and self.value(self._pin(i, c.clock), v):
                    ins = {p: self._pin(i, p) for p in c.inputs if p != c.clock}
                    q = self._eval(c.function, ins, v)
                    moved |= q != self.state[i.name]
                    self.state[i.name] = q
            if not moved:
                break
        else:
            raise BlockError(f"{self.name}: latches do not settle (a transparent loop)")
        self.last = dict(v)
        return self.expected(v)

    def reset_state(self) -> None:
        self.state = {k: None for k in self.state}
        self.last = None

    # -- views ------------------------------------------------------------
    def gates(self) -> list[Inst]:
        return [i for i in self.insts if i.cell in celltable.CELLS]

    def cells_used(self) -> dict[str, int]:
        out: dict[str, int] = {}
        for i in self.insts:
            out[i.cell] = out.get(i.cell, 0) + 1
        return out

    def verilog(self) -> str:
        ports = self.inputs + self.irefs + self.outputs
        L = [f"// {self.name}: generated by stscl.block; do not edit", f"module {self.name} ("]
        L.append(",\n".join(f"    {p}" for p in ports))
        L.append(");")
        L += [f"  input {p};" for p in self.inputs + self.irefs]
        L += [f"  output {p};" for p in self.outputs]
        L += [f"  wire {w};" for w in self.wires]
        for i in self.insts:
            pins = ", ".join(f".{p}({n})" for p, n in i.conn.items())
            L.append(f"  {i.cell} {i.name} ({pins});")
        L.append("endmodule")
        return "\n".join(L) + "\n"

    def expected(self, v: dict) -> dict:
        """Expected CMOS outputs for input values ``v`` (port -> bool; None: unknown) with
        the present state (:meth:`step` moves it)."""
        out = {}
        for i in self.insts:
            if i.cell == S2C:
                out[i.conn["X"]] = self.value(Sig(i.conn["A_P"], i.conn["A_N"], PLAIN), v)
        return out


# ---------------------------------------------------------------------------
# the small block


def wake_block() -> Block:
    b = Block("stscl_wake")
    b.add_bias(0)
    a0, a1, b0, b1, mode = (b.cmos_in(p) for p in ("A0", "A1", "B0", "B1", "MODE"))
    # bit 0 in plain cells
    x0 = b.gate("scl_xor2", "x0", A=a0, B=b0)  # A0 ^ B0
    # bit 1 in SFB cells (plain-level inputs into SFB cores)
    x1s = b.gate("scl_xor2_sfb_1", "x1s", A=a1, B=b1)  # A1 ^ B1, SFB levels
    ms = b.gate("scl_buf_sfb_1", "ms", A=mode)  # MODE, SFB levels
    g1 = b.gate("scl_and2_sfb_1", "g1", A=~x1s, B=ms)  # MODE & (A1 == B1)
    h1 = b.gate("scl_mux2_sfb_1", "h1", S=ms, A=x1s, B=g1)  # MODE ? A1 == B1 : A1 ^ B1
    # SFB -> plain bridges (scl_buf)
    x1 = b.gate("scl_buf", "x1", A=x1s)
    w1 = b.gate("scl_buf", "w1", A=h1)
    eq = b.gate("scl_and2", "eq", A=~x0, B=~x1)  # A == B
    par = b.gate("scl_xor2", "par", A=x0, B=x1)  # parity of the mismatch
    w0 = b.gate("scl_mux2", "w0", S=mode, A=par, B=eq)
    w0b = b.gate("scl_buf_vpwr", "w0b", A=w0)
    # WAKE2: the three-input cells.  t = maj(A0, B0, A1); u = t & MODE & (A1 == B1)
    # (SFB); v = u & (A0 == B0) & MODE (plain); WAKE2 = maj(v, MODE, A0 ^ B0).
    t = b.gate("scl_maj3_sfb_1", "t2", A=a0, B=b0, C=a1)
    u = b.gate("scl_and3_sfb_1", "u2", A=t, B=ms, C=~x1s)
    ub = b.gate("scl_buf", "u2b", A=u)
    v = b.gate("scl_and3", "v2", A=ub, B=~x0, C=mode)
    w2 = b.gate("scl_maj3", "w2", A=v, B=mode, C=x0)
    # WAKE3: every SFB x2 / x4 drive, in SFB cells from plain-level inputs; the high-fan-out
    # MODE copies and the shared terms drive x4 / x2, and A1 | B1 is a majority gate with
    # the tie cell's constant 1.
    one = b.tie()
    o1 = b.gate("scl_maj3_sfb_2", "o3", A=a1, B=b1, C=one)  # A1 | B1
    e0 = b.gate("scl_xor2_sfb_2", "e3", A=a0, B=b0)  # A0 ^ B0
    m4 = b.gate("scl_buf_sfb_4", "m3a", A=mode)
    m2 = b.gate("scl_buf_sfb_2", "m3b", A=mode)
    k = b.gate("scl_and3_sfb_2", "k3", A=a0, B=a1, C=b0)  # A0 & A1 & B0
    e1 = b.gate("scl_xor2_sfb_4", "f3", A=o1, B=k)
    h = b.gate("scl_and2_sfb_4", "h3", A=~e0, B=m4)  # MODE & (A0 == B0)
    g = b.gate("scl_and2_sfb_2", "g3", A=e1, B=m2)  # MODE & e1
    j = b.gate("scl_maj3_sfb_4", "j3", A=h, B=g, C=o1)
    n = b.gate("scl_mux2_sfb_2", "n3", S=m2, A=e1, B=j)  # MODE ? j : e1
    q = b.gate("scl_and3_sfb_4", "q3", A=n, B=o1, C=~k)
    z = b.gate("scl_mux2_sfb_4", "z3", S=m4, A=q, B=n)  # MODE ? n : q
    zb = b.gate("scl_buf", "z3b", A=z)
    # the register stage: R0 <= WAKE0, R1 <= R0 & !RST, WAKEQ = R1 latched while CLK is high
    clk, rst = b.cmos_in("CLK"), b.cmos_in("RST")
    r0 = b.gate("scl_dff", "r0", D=w0, CLK=clk)
    r1 = b.gate("scl_dffr", "r1", D=r0, CLK=clk, RESET=rst)
    wq = b.gate("scl_dlatch", "lq", D=r1, CLK=~clk)
    b.cmos_out("WAKE0", w0b)
    b.cmos_out("WAKE1", w1)
    b.cmos_out("WAKE2", w2)
    b.cmos_out("WAKEQ", wq)
    b.cmos_out("WAKE3", zb)
    missing = set(ROW_CELLS) - set(b.cells_used())
    if missing:
        raise BlockError(f"stscl_wake misses row cells {sorted(missing)}")
    return b


WAKE_COMB = ("A0", "A1", "B0", "B1", "MODE")  # the inputs of WAKE0..2


def wake_vectors(n: int | None = None, seed: int = 13) -> list[dict]:
    """A clocked input sequence for stscl_wake: every combination of WAKE_COMB once (seeded
    order), each followed by a rising and a falling clock edge; RST high for the first
    cycle and at random after.  A vector moves the clock or the data, never both.  ``n``:
    only the first n vectors."""
    rnd = random.Random(seed)
    combos = list(itertools.product((0, 1), repeat=len(WAKE_COMB)))
    rnd.shuffle(combos)
    out, cur = [], {"CLK": 0, "RST": 1, **{p: 0 for p in WAKE_COMB}}
    for k, bits in enumerate(combos):
        cur = {**cur, **dict(zip(WAKE_COMB, bits)), "RST": int(k == 0 or rnd.random() < 0.2)}
        out += [dict(cur), {**cur, "CLK": 1}, {**cur, "CLK": 0}]
    return out[:n] if n else out


def wake_reference_seq(vectors: list[dict]) -> list[dict]:
    """The block's specification over a clocked sequence, independent of the netlist model:
    WAKE0..2 of each vector, and WAKEQ: R0 <= WAKE0, R1 <= R0 & !RST at a rising CLK, WAKEQ
    follows R1 while CLK is low (None until known)."""
    r0 = r1 = q = None
    prev, out = None, []
    for v in vectors:
        if prev is not None and not prev["CLK"] and v["CLK"]:
            r0, r1 = wake_reference(prev)["WAKE0"], (None if r0 is None else bool(r0 and not prev["RST"]))
            if prev["RST"]:
                r1 = False
        if not v["CLK"]:
            q = r1
        out.append({**wake_reference(v), "WAKEQ": q})
        prev = v
    return out


def wake_reference(v: dict) -> dict:
    """The block's combinational specification (WAKE0..2), independent of the netlist model."""
    A = v["A0"] + 2 * v["A1"]
    B = v["B0"] + 2 * v["B1"]
    d0, d1 = v["A0"] ^ v["B0"], v["A1"] ^ v["B1"]
    or1, k3 = bool(v["A1"] or v["B1"]), bool(v["A0"] and v["A1"] and v["B0"])
    return {"WAKE0": (A == B) if v["MODE"] else bool(d0 ^ d1),
            "WAKE1": (not d1) if v["MODE"] else bool(d1),
            "WAKE2": bool(v["MODE"]) and ((A == B and bool(v["A0"])) or bool(d0)),
            "WAKE3": (sum((not d0, or1 != k3, or1)) >= 2) if v["MODE"] else (or1 and not k3)}


# ---------------------------------------------------------------------------
# the scaling block

# the cell table decides which cells the random lanes draw from
_SFB = tuple(n for n in COMB_CELLS if celltable.CELLS[n].sfb)
_PLAIN = tuple(n for n in COMB_CELLS if not celltable.CELLS[n].sfb and celltable.CELLS[n].inputs)


def array_block(n_gates: int = 200, cluster: int = 20, lanes: int = 8, seed: int = 7) -> Block:
    """``lanes`` parallel lanes of random STSCL logic, ``n_gates`` gates in all,
    one bias cell per ``cluster`` gates (clusters follow lanes: gate k of the
    netlist belongs to cluster k // cluster, re-assigned after placement)."""
    if n_gates < 20:
        raise BlockError("array block needs at least 20 gates")
    rnd = random.Random(seed)
    n_cl = max(1, round(n_gates / cluster))
    b = Block(f"stscl_array{n_gates}", n_clusters=n_cl)
    for k in range(n_cl):
        b.add_bias(k)
    clk = b.cmos_in("CLK")
    per_lane = n_gates // lanes
    count = 0
    for ln in range(lanes):
        b.cur_cluster = min(n_cl - 1, count // cluster)
        ins = [b.cmos_in(f"I{ln}_{j}") for j in range(3)]
        pool = list(ins)  # plain-level signals
        spool: list[Sig] = []  # SFB-level signals
        todo = per_lane + (n_gates - per_lane * lanes if ln == lanes - 1 else 0)
        for g in range(todo):
            b.cur_cluster = min(n_cl - 1, count // cluster)
            if f"tie_{b.cur_cluster}_p" not in b.model:  # one constant per cluster, a plain-level signal
                pool.append(b.tie())
            name = f"g{ln}_{g}"
            pick = lambda pl: [~s if rnd.random() < 0.5 else s for s in rnd.sample(pl[-6:], 1)][0]  # noqa: E731
            kind = rnd.random()
            if len(spool) >= 2 and kind < 0.25:  # SFB -> SFB
                cell = rnd.choice(_SFB)
                c = celltable.cell(cell)
                s = b.gate(cell, name, **{i: pick(spool) for i in c.inputs})
                spool.append(s)
            elif kind < 0.4:  # plain -> SFB
                cell = rnd.choice(_SFB)
                c = celltable.cell(cell)
                s = b.gate(cell, name, **{i: pick(pool) for i in c.inputs})
                spool.append(s)
            elif spool and kind < 0.5:  # SFB -> plain bridge
                s = b.gate("scl_buf", name, A=pick(spool))
                pool.append(s)
            else:
                cell = rnd.choice(_PLAIN)
                c = celltable.cell(cell)
                s = b.gate(cell, name, **{i: pick(pool) for i in c.inputs})
                pool.append(s)
            count += 1
        # the lane's register: a latch or flip-flop of the table in turn, on the block's clock
        c = celltable.cell(SEQ_CELLS[ln % len(SEQ_CELLS)])
        q = b.gate(c.name, f"q{ln}", **{i: pool[-1] if i == "D" else clk if i == c.clock else ins[0]
                                        for i in c.inputs})
        b.cmos_out(f"O{ln}", q)
    return b


# ---------------------------------------------------------------------------


def write(b: Block, out_dir: Path) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    p = out_dir / f"{b.name}.v"
    p.write_text(b.verilog())
    return p


def main(argv: list[str]) -> int:
    paths.pdk_root()  # the kit first, before any work or write (KitError: one line, exit 2)
    which = argv[0] if argv else "wake"
    if which == "wake":
        b = wake_block()
        p = write(b, BUILD / "block")
    else:
        n = int(argv[1]) if len(argv) > 1 else 200
        cl = int(argv[2]) if len(argv) > 2 else 20
        b = array_block(n, cl)
        p = write(b, BUILD / "block_big")
    print(f"{p}: {len(b.insts)} instances, {len(b.gates())} STSCL gates, cells {b.cells_used()}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))


def schematic_check(b: Block, corner: str, vectors: list[dict] | None = None) -> dict:
    """The block's hand-CDL netlist (replica bias fed IREF) clocked through ``vectors``
    (default :func:`wake_vectors`, :mod:`stscl.flow.clocked`): CMOS outputs against the
    netlist model at the end of every step, and the smallest |X_P - X_N| of every gate."""
    from stscl.characterize import spice
    from stscl.flow import clocked
    from stscl.tech.oppoint import IREF, VDD
    cells = sorted({i.cell for i in b.insts})
    body = spice.include_cdl(*cells) + f"Vdd vpwr 0 {VDD}\n"
    for p in b.irefs:
        body += f"I{p} vpwr {p.lower()} {IREF:g}\n"
    for i in b.insts:
        conn = {k: v.lower() for k, v in i.conn.items()}
        conn.update(VPWR="vpwr", VGND="0", VNB="0")
        body += spice.instance(i.name, i.cell, spice.CDL_DIR / f"{i.cell}.cdl", conn)
    gates = {}
    for g in b.gates():
        q = celltable.cell(g.cell).output
        gates[g.name] = f"v({g.conn[q + '_P'].lower()})-v({g.conn[q + '_N'].lower()})"
    return clocked.run(body, b, gates, corner, vectors or wake_vectors(), f"{b.name} (hand CDL)")
