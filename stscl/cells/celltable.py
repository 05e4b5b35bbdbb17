"""The cell-description table: topology and sizes of every cell, stated once.

Layout generators, the reference benches, Verilog models and characterisation
read this table.  The CDL used for LVS (``cdl/<cell>.cdl``) is written by hand
and is *not* generated from it.

Topology of an STSCL core (Tajalli/Alioto/Leblebici, TCAS-II 2009, Fig. 1(a)
and Fig. 2; see ../shared/references/README.md):

* a tail nfet (``tail``) from node ``TAIL`` to VGND, gate on VBN;
* a BDD of differential pairs: each :class:`Pair` steers the current arriving
  at ``source`` to ``drain_p`` when ``<gate>_P`` is high and to ``drain_n``
  when ``<gate>_N`` is high;
* two pfet loads (``load``), source on VPWR, gate on VBP, drain = bulk on
  X_P and X_N (each in its own n-well island), or bulk on VPWR for the
  ``load="vpwr"`` comparison variant.

Current pulled into an output lowers it: a pair whose ``_P`` gate is high
sinks current from the *X_N* side to make X high.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

from stscl.cells import drive

NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"


@dataclass(frozen=True)
class Device:
    model: str
    w: float  # um, per finger
    l: float  # um
    m: int = 1  # parallel fingers


@dataclass(frozen=True)
class Pair:
    gate: str  # input base name, e.g. "A" -> pins A_P / A_N
    source: str  # node the pair's common source sits on ("TAIL" or inner node)
    drain_p: str  # drain of the transistor gated by <gate>_P
    drain_n: str  # drain of the transistor gated by <gate>_N


@dataclass(frozen=True)
class Fixed:
    """One always-on pair device (a tie cell): gate on a net of the cell, not an input."""
    gate: str  # the net on the gate, e.g. "X_P"
    source: str
    drain: str


@dataclass(frozen=True)
class Cell:
    name: str
    function: str  # Verilog expression of X on the P rails, e.g. "A_P & B_P"
    inputs: tuple[str, ...]
    pairs: tuple[Pair | Fixed, ...]
    load: str = "island"  # "island" (drain-bulk tie) or "vpwr" (bulk on VPWR)
    sfb: int = 0  # 0: plain; n: source-follower buffers, each follower tail n columns of ``sftail``
    sizes: dict = field(default_factory=dict)  # role -> Device
    hd: str | None = None  # nearest sky130_fd_sc_hd cell (datasheet, area ratio), e.g. "and2_1"
    # sequential cells (pin roles as CharLib's): seq "latch" (transparent while <clock>_P is high)
    # or "ff" (rising edge of <clock>_P); function is then the state taken (next_state / data_in)
    seq: str = ""
    clock: str = ""
    output: str = "X"  # output pins <output>_P / <output>_N
    drive: int = 1  # drive strength S (SFB cells: the follower current follows sqrt(S), stscl/cells/drive.py)


# Sizes (ISS = 10 nA, VDD = 1.0 V, VSW = 200 mV; see reports/circuit.md).
# W is per finger; m fingers in parallel.  Every W <= 0.84 um, pair L in
# 0.15..0.5, tail L <= 2, load L <= 1.2; all inside the sky130 model bins.
#
# * pair: L = 0.35 gives n ~ 1.32 (L = 0.15 has n ~ 1.57 from DIBL).
# * tail: one unit = 2 fingers of W = 0.42, L = 2; the replica-bias VBN diode
#   is the same unit, so a tail carries IREF = 10 nA.
# * load: pfet W = 0.84, L = 1.2, drain = bulk (the largest gate the load island
#   holds): its Vt mismatch (5.856 mV um / sqrt(WL) = 5.9 mV) reaches the swing
#   amplified ~1/(n-1) (drain-bulk tie), so the load is the mismatch budget's
#   main term (reports/circuit.md, "Operating range and mismatch").
# * SFB cells: the core load is narrower (``load`` = W 0.7, L 1.2: W/L 1.2x
#   smaller) so that, at the same VBP, the core swing is larger and the
#   follower output (gain ~ 0.85 with bulk on VNB) still exceeds 200 mV.  Follower ``sf`` is fixed
#   (W 0.84, L 0.35, m 2); the follower tail is ``sfb`` units of ``sftail``.
PAIR = Device(NFET_LVT, w=0.42, l=0.35)
TAIL = Device(NFET_LVT, w=0.42, l=2.0, m=2)
LOAD = Device(PFET, w=0.84, l=1.2)
LOAD_SFB = Device(PFET, w=0.7, l=1.2)
# bulk-on-VPWR comparison load: a current source rather than a resistor; at
# the shared VBP of the new bias cell it needs L = 0.5 (L 0.32..0.4: no gain; swing set by
# headroom, ~640 mV: report).
LOAD_VPWR = Device(PFET, w=0.42, l=0.5)
SF = Device(NFET_LVT, w=0.84, l=0.35, m=2)
SFTAIL = Device(NFET_LVT, w=0.42, l=2.0, m=2)  # one unit (10 nA)

CORE = {"pair": PAIR, "tail": TAIL, "load": LOAD}
# In SFB cells "load" is the core load (longer, raised swing) and
# "load_sfb" names the same device explicitly.
CORE_SFB = {"pair": PAIR, "tail": TAIL, "load": LOAD_SFB, "load_sfb": LOAD_SFB,
            "sf": SF, "sftail": SFTAIL}

# BDD pair networks.  Inner nodes: N0, N1, N2.  Current into X_P makes X low.
BUF_PAIRS = (Pair("A", "TAIL", drain_p="X_N", drain_n="X_P"),)
# X = A & B: B at the bottom; B low -> X_P pulled (X low); B high -> A pair.
AND2_PAIRS = (
    Pair("B", "TAIL", drain_p="N1", drain_n="X_P"),
    Pair("A", "N1", drain_p="X_N", drain_n="X_P"),
)
# X = S ? B : A  (S high selects B, S low selects A); S at the bottom.
MUX2_PAIRS = (
    Pair("S", "TAIL", drain_p="N1", drain_n="N0"),
    Pair("B", "N1", drain_p="X_N", drain_n="X_P"),
    Pair("A", "N0", drain_p="X_N", drain_n="X_P"),
)
# X = A ^ B: B at the bottom; on N1 (B high) the A pair is crossed (X = !A),
# on N0 (B low) straight (X = A).
XOR2_PAIRS = (
    Pair("B", "TAIL", drain_p="N1", drain_n="N0"),
    Pair("A", "N1", drain_p="X_P", drain_n="X_N"),
    Pair("A", "N0", drain_p="X_N", drain_n="X_P"),
)

# X = A & B & C: C at the bottom, then B, then A (a three-high stack); any
# low input pulls X_P (X low).
AND3_PAIRS = (
    Pair("C", "TAIL", drain_p="N2", drain_n="X_P"),
    Pair("B", "N2", drain_p="N1", drain_n="X_P"),
    Pair("A", "N1", drain_p="X_N", drain_n="X_P"),
)
# X = maj(A, B, C), reduced BDD: A at the bottom; on N1 (A high) B high gives
# X high, on N0 (A low) B low gives X low; A != B meets on N2 and C decides.
MAJ3_PAIRS = (
    Pair("A", "TAIL", drain_p="N1", drain_n="N0"),
    Pair("B", "N1", drain_p="X_N", drain_n="N2"),
    Pair("B", "N0", drain_p="N2", drain_n="X_P"),
    Pair("C", "N2", drain_p="X_N", drain_n="X_P"),
)


def latch_pairs(d: str, q: str, tail: str, inner: str, clk_high: bool = True, reset: bool = False):
    """A latch core, output q: the CLK pair on ``tail``; CLK high (low: ``clk_high=False``, the
    rails swapped) -> the d pair (track), else the pair gated by the core's own output q, oriented
    to hold.  reset: a RESET pair in the track branch steers the current into q_P (q low) while
    RESET is high, else on to the d pair (a synchronous reset: one pair level, master only)."""
    track, hold, mid = (f"{inner}{k}" for k in (1, 0, 2))
    clk = Pair("CLK", tail, track, hold) if clk_high else Pair("CLK", tail, hold, track)
    pre = (Pair("RESET", track, drain_p=f"{q}_P", drain_n=mid),) if reset else ()
    return (clk,) + pre + (Pair(d, mid if reset else track, f"{q}_N", f"{q}_P"), Pair(q, hold, f"{q}_N", f"{q}_P"))


# One row per logic function: (name, function on the P rails, inputs, BDD, nearest hd cell).
# Each row gives a plain cell scl_<name> and an SFB x1 cell scl_<name>_sfb_1.
_LOGIC = (
    ("buf", "A_P", ("A",), BUF_PAIRS, "buf_1"),
    ("and2", "A_P & B_P", ("A", "B"), AND2_PAIRS, "and2_1"),
    ("mux2", "S_P ? B_P : A_P", ("A", "B", "S"), MUX2_PAIRS, "mux2_1"),
    ("xor2", "A_P ^ B_P", ("A", "B"), XOR2_PAIRS, "xor2_1"),
    ("and3", "A_P & B_P & C_P", ("A", "B", "C"), AND3_PAIRS, "and3_1"),
    ("maj3", "(A_P & B_P) | (A_P & C_P) | (B_P & C_P)", ("A", "B", "C"), MAJ3_PAIRS, "maj3_1"),
)

# The tie cell: X_P / X_N at the two STSCL levels, logic 1 on X_P -- a tail, one pair
# device held on by X_P (which its load keeps at VPWR: no current flows there) pulling
# X_N down by the tail current, and the two loads: the replica half circuit of the bias
# cell with both loads.  One per bias cluster gives a synthesised netlist its constants.
TIE = Cell("scl_tie", "1'b1", (), (Fixed("X_P", "TAIL", "X_N"),), sizes=CORE, hd="conb_1")


def follower_fingers(c: Cell) -> int:
    """Fingers of one follower tail (the drive unit of stscl/cells/drive.py)."""
    return c.sfb * c.sizes["sftail"].m if c.sfb else 0


def _drive_row(x1: Cell, fn: str, s: int) -> Cell:
    """Drive xS of an SFB x1 row: core and follower unchanged, the follower tail is the
    square-root rule's finger count (one finger of SFTAIL per column)."""
    d = drive.drive_of(fn, s, follower_fingers(x1), x1.sizes["tail"].m)
    hd = f"{x1.hd.rsplit('_', 1)[0]}_{s}" if x1.hd else None
    return replace(x1, name=f"scl_{fn}_sfb_{s}", sfb=d.fingers, drive=s, hd=hd,
                   sizes={**x1.sizes, "sftail": replace(SFTAIL, m=1)})


_SFB1 = {n: Cell(f"scl_{n}_sfb_1", f, i, p, sfb=1, sizes=CORE_SFB, hd=h) for n, f, i, p, h in _LOGIC}

CELLS: dict[str, Cell] = {
    c.name: c
    for c in (
        *(Cell(f"scl_{n}", f, i, p, sizes=CORE, hd=h) for n, f, i, p, h in _LOGIC),
        *_SFB1.values(),
        Cell("scl_buf_vpwr", "A_P", ("A",), BUF_PAIRS, load="vpwr",
             sizes={"pair": PAIR, "tail": TAIL, "load": LOAD_VPWR}, hd="buf_1"),
        # sequential: function = the state taken (Q); master-slave: master M (tail TAIL_M,
        # transparent while CLK low) and slave Q (tail TAIL) are two cores in one cell;
        # scl_dffr: synchronous reset (RESET_P high: Q = 0 after the rising edge)
        Cell("scl_dlatch", "D_P", ("D", "CLK"), latch_pairs("D", "Q", "TAIL", "N"), sizes=CORE,
             hd="dlxtp_1", seq="latch", clock="CLK", output="Q"),
        Cell("scl_dff", "D_P", ("D", "CLK"), latch_pairs("D", "M", "TAIL_M", "K", False)
             + latch_pairs("M", "Q", "TAIL", "N"), sizes=CORE, hd="dfxtp_1", seq="ff", clock="CLK", output="Q"),
        Cell("scl_dffr", "D_P & ~RESET_P", ("D", "CLK", "RESET"), latch_pairs("D", "M", "TAIL_M", "K", False, True)
             + latch_pairs("M", "Q", "TAIL", "N"), sizes=CORE, hd="dfrtp_1", seq="ff", clock="CLK", output="Q"),
        *(_drive_row(_SFB1[n], n, s) for s in drive.DRIVES for n, *_ in _LOGIC),
        TIE,
    )
}


# Ring-only variants (the ring-oscillator macros of stscl.macros.ring; not row cells of the
# library, no Liberty): scl_mux2_sfb_1 with another follower tail, sfb columns x sftail
# fingers per column: x5 = 5 x 2 fingers (gamma_I 0.10), x1.5 = 3 x 1 finger (gamma_I 0.33).
RING_CELLS: dict[str, Cell] = {
    c.name: c
    for c in (
        replace(CELLS["scl_mux2_sfb_1"], name="scl_mux2_sfb_5", sfb=5,
                sizes={**CORE_SFB, "sftail": replace(SFTAIL, m=2)}),
        replace(CELLS["scl_mux2_sfb_1"], name="scl_mux2_sfb_1p5", sfb=3,
                sizes={**CORE_SFB, "sftail": replace(SFTAIL, m=1)}),
    )
}

@dataclass(frozen=True)
class Circuit:
    """A non-STSCL cell: pins and devices (name, d, g, s, b, Device)."""

    name: str
    pins: tuple[str, ...]
    devices: tuple[tuple[str, str, str, str, str, Device], ...]
    function: str = ""


NFET = "sky130_fd_pr__nfet_01v8"
_INV_N = Device(NFET, w=0.42, l=0.15)
_INV_P = Device(PFET, w=0.42, l=0.15)
_MIR_P = Device(PFET, w=0.42, l=1.0)
_REF_P = Device(PFET, w=0.84, l=1.0)  # bias cell: the sensor current mirror PDF/PUF
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
_SENSE_P = Device(PFET_LVT, w=0.84, l=1.0)  # bias cell: swing sensor PA/PF (headroom at 0.7 V, -40 C)
_MIR_N = Device(NFET_LVT, w=0.42, l=8.0)  # bias cell: sensor current mirror (pA..nA, VGS > 0.1 V hot)

CIRCUITS: dict[str, Circuit] = {
    c.name: c
    for c in (
        # Replica bias (cdl/scl_replica_bias.cdl): IREF diode MR1 -> VBN through the
        # pass device MPS; replica ML1 (4 loads) on 4 tail units NSR; swing sensor
        # (pfet_01v8_lvt) PA0..PA7 (weak diode, 8 fingers in series) / PF (strong
        # follower from REP, 24x); I_F mirrored NDF/NMF, PDF/PUF onto VBP against NSK
        # (one half unit: VBP slews back from VDD after power-up within ~10 us);
        # MOS caps CP (VBP-VPWR: nfet, gate VPWR, channel VBP) and CN (VBN-VGND).
        Circuit("scl_replica_bias", ("IREF", "VBN", "VBP", "VGND", "VNB", "VPWR"), (
            ("MR1", "IREF", "IREF", "VGND", "VNB", TAIL),
            ("MPS", "IREF", "VPWR", "VBN", "VNB", Device(NFET_LVT, 0.42, 0.15)),
            ("ML1", "REP", "VBP", "VPWR", "REP", replace(LOAD, m=4)),
            ("NSR", "REP", "VBN", "VGND", "VNB", replace(TAIL, m=8)),
            *((f"PA{k}", "X" if k == 0 else f"A{k - 1}", "X", "VPWR" if k == 7 else f"A{k}", "VPWR", _SENSE_P)
              for k in range(8)),
            ("NSA", "X", "VBN", "VGND", "VNB", replace(TAIL, m=4)),
            ("PF", "D", "X", "REP", "REP", replace(_SENSE_P, m=24)),
            ("NDF", "D", "D", "VGND", "VNB", _MIR_N),
            ("NMF", "PG", "D", "VGND", "VNB", _MIR_N),
            ("PDF", "PG", "PG", "VPWR", "VPWR", replace(_REF_P, m=4)),
            ("PUF", "VBP", "PG", "VPWR", "VPWR", replace(_REF_P, m=4)),
            ("NSK", "VBP", "VBN", "VGND", "VNB", replace(TAIL, m=1)),
            ("CP", "VBP", "VPWR", "VBP", "VNB", Device(NFET_LVT, 0.84, 1.5, m=11)),
            ("CN", "VGND", "VBN", "VGND", "VNB", Device(NFET_LVT, 0.42, 2.0, m=2)),
            # load-on clamp (issue 12, 125 C): when VBP rises above REP - delta (delta = the
            # nfet_01v8 / nfet_01v8_lvt Vt step + nUT ln 8, ~0.15 V), the pair QC1 (lvt, 8x, gate
            # VBP) takes the unit tail QT from QC2 (nfet_01v8, gate REP, drain VPWR) and QD/QM
            # (1:4) inject it into X: the sensor's target drops instead of VBP running to VDD
            # where the loads' p+/n-well source junction alone cannot hold the swing.
            ("QT", "CT", "VBN", "VGND", "VNB", TAIL),
            ("QC1", "CD", "VBP", "CT", "VNB", Device(NFET_LVT, 0.42, 0.5, m=8)),
            ("QC2", "VPWR", "REP", "CT", "VNB", Device(NFET, 0.42, 0.5)),
            ("QD", "CD", "CD", "VPWR", "VPWR", _REF_P),
            ("QM", "X", "CD", "VPWR", "VPWR", replace(_REF_P, m=4)),
            # MOS capacitors on X (gate X, channel VGND, ~0.4 pF): the pole of the clamp's path
            # (VBP -> QC1 -> QD/QM -> X -> PF -> mirror -> VBP) well below the main loop's; X is
            # a DC reference of the main loop, so this leaves that loop alone (without it the
            # clamped loop rang 124 mV p-p at tt 125 C and 89 mV at fs 1.8 V 1 nA 27 C)
            ("QCX", "VGND", "X", "VGND", "VNB", Device(NFET_LVT, 0.84, 2.0, m=16)),  # bottom row
            ("QCY", "VGND", "X", "VGND", "VNB", Device(NFET_LVT, 0.84, 1.5, m=16)),  # top row (as CP)
        )),
        Circuit("cmos2scl", ("A", "X_P", "X_N", "VBN", "VBP", "VGND", "VNB", "VPWR"), (
            ("IP", "AB", "A", "VPWR", "VPWR", _INV_P),
            ("IN", "AB", "A", "VGND", "VNB", _INV_N),
            ("MT", "TAIL", "VBN", "VGND", "VNB", TAIL),
            ("MAP", "X_N", "A", "TAIL", "VNB", PAIR),
            ("MAN", "X_P", "AB", "TAIL", "VNB", PAIR),
            ("LP", "X_P", "VBP", "VPWR", "X_P", LOAD),
            ("LN", "X_N", "VBP", "VPWR", "X_N", LOAD),
        ), function="A"),
        Circuit("scl2cmos", ("A_P", "A_N", "X", "VBN", "VGND", "VNB", "VPWR"), (
            ("SP", "VPWR", "A_P", "AP2", "VNB", PAIR),
            ("SN", "VPWR", "A_N", "AN2", "VNB", PAIR),
            ("STP", "AP2", "VBN", "VGND", "VNB", replace(TAIL, m=1)),
            ("STN", "AN2", "VBN", "VGND", "VNB", replace(TAIL, m=1)),
            ("MT", "TAIL", "VBN", "VGND", "VNB", TAIL),
            ("MAP", "D", "AP2", "TAIL", "VNB", PAIR),
            ("MAN", "E", "AN2", "TAIL", "VNB", PAIR),
            ("PD", "D", "D", "VPWR", "VPWR", _MIR_P),
            ("PO", "O", "D", "VPWR", "VPWR", _MIR_P),
            ("PE", "E", "E", "VPWR", "VPWR", _MIR_P),
            ("PF", "F", "E", "VPWR", "VPWR", _MIR_P),
            ("NF", "F", "F", "VGND", "VNB", replace(TAIL, m=1)),
            ("NO", "O", "F", "VGND", "VNB", replace(TAIL, m=1)),
            ("I1P", "OB", "O", "VPWR", "VPWR", _INV_P),
            ("I1N", "OB", "O", "VGND", "VNB", _INV_N),
            ("I2P", "X", "OB", "VPWR", "VPWR", _INV_P),
            ("I2N", "X", "OB", "VGND", "VNB", _INV_N),
        ), function="A_P"),
    )
}

# every cell the library lays out and builds: the STSCL cells in table order, then the circuits
LAYOUT_CELLS: tuple[str, ...] = (*CELLS, *CIRCUITS)


def cell(name: str) -> Cell:
    """Look a cell up by name; unknown names are a clear error."""
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell '{name}' (known: {', '.join(sorted(CELLS))})") from None


POWER_PINS = ("VGND", "VNB", "VPWR")


def port_order(name: str) -> tuple[str, ...]:
    """The cell's ports in the one order every positional view uses: the hand CDL's
    ``.subckt`` line, the extracted netlist (Magic's port indices follow it), the LEF
    and the Verilog module.  An STSCL cell: each input pair (_P, _N), the inputs in
    alphabetical order (CLK before D), the output pair, VBN, VBP, then VGND, VNB, VPWR; a circuit cell: its
    table ``pins`` (the same pattern: inputs, outputs, bias pins, rails).  The CDL is
    written by hand and compared with this order by LVS (stscl.verify.tools), so a
    port swapped in its ``.subckt`` line is an LVS failure."""
    if name in CELLS:
        c = CELLS[name]
        return (tuple(f"{i}_{r}" for i in sorted(c.inputs) for r in "PN") + (f"{c.output}_P", f"{c.output}_N")
                + ("VBN", "VBP") + POWER_PINS)
    if name in CIRCUITS:
        return CIRCUITS[name].pins
    raise KeyError(f"unknown cell '{name}' (known: {', '.join(sorted(CELLS) + sorted(CIRCUITS))})")
