"""Input vectors for the checks against the RTL (``make synth-check``: :mod:`stscl.synth.equiv`;
``make rtlcheck``: :mod:`stscl.flow.rtlcheck`), and what they exercised.

A vector is one value of every input port; a clocked design takes one rising clock edge per
vector.  The vectors are either drawn at random (seeded) or read from a user's vector file.

**Resets.**  A 1-bit input whose name is a reset or clear (``rst``, ``reset``, ``clr``,
``clear``, also ``arst``/``srst``..., alone or as the last word of the name, with an
``n``/``_n``/``_b`` suffix or ``n_`` prefix meaning active low: ``rst_n``, ``resetn``, ``nreset``,
``arst_n``, ``sys_clr``) is not drawn at
random like the data: it is asserted in the first vector (so every register the reset clears is
known from then on) and afterwards in a vector with probability :data:`RESET_P` (1 in 200: the
mean run between resets is 200 clocks, long enough for a counter to climb through 7 bits and for
ORFS's ``gcd`` to return most results -- half its 16-bit requests take 51 clocks or fewer --
while 2000 vectors still assert it about 10 times).  ``--reset PORT`` / ``--reset PORT:0``
names the reset (active high / low) instead; ``--reset none`` draws every input at random.

**Vector file** (``--vectors FILE``, ``make synth-check VECTORS=FILE``)::

    # a comment; blank lines are skipped
    rst din            <- the first other line names the input ports the file drives
    1   0              <- one vector: a value per named port
    0   1   *16        <- '*N' at the end: this vector N times
    repeat 100         <- the lines up to 'end' 100 times (no nesting)
    0   1
    0   0
    end

A value is ``0``/``1`` for a 1-bit port; for a bus decimal, ``0x`` hex or ``0b`` binary; ``r``
draws it at random.  The clock is not named (the bench clocks each vector); IREF ports are not
named (the reference current is always there).  A port the file does not name is drawn at
random as above (a reset with its weighting).  A line that cannot be read is one error naming
the file and line.

**Toggles.**  :func:`toggles` counts, per RTL output bit, how often its value changed between
consecutive vectors where the RTL knows it (0 or 1).  A check whose compared bits include bits
that never toggled has compared only one value of them: its verdict names them and is not a
pass (:func:`coverage_words`).
"""
from __future__ import annotations

import random
import re
from pathlib import Path

from stscl.tech import paths

RESET_P = 0.005  # probability that a reset is asserted in a vector after the first (module notes)
_RESET = re.compile(r"(?:^|_)(n_?)?[as]?(rst|reset|clr|clear)(_?n|_b)?$", re.I)
MAX_VECTORS = 10_000_000  # a vector file that expands past this is refused (a count, not a time)


class VectorError(ValueError):
    """A vector file, reset or port name that cannot be used: one line naming it."""


Port = tuple[str, str, int]  # (name, "input" | "output", width)


def driven(ports: list[Port], clock: str | None) -> list[Port]:
    """The input ports the vectors give values to (not the clock, not IREF)."""
    return [p for p in ports if p[1] == "input" and p[0] != clock and not p[0].startswith("IREF")]


def find_resets(ports: list[Port], clock: str | None, given: list[str] | None = None) -> dict[str, int]:
    """{port: active level} of the reset inputs: ``given`` (``PORT``, ``PORT:0``, ``PORT:1`` or
    ``none``), else the 1-bit inputs whose names read as a reset (module notes)."""
    ins = {n: w for n, w in ((p[0], p[2]) for p in driven(ports, clock))}
    if given:
        if [g.lower() for g in given] == ["none"]:
            return {}
        out = {}
        for g in given:
            name, _, level = g.partition(":")
            if name not in ins:
                raise VectorError(f"--reset {g}: no input port {name} (inputs: {', '.join(ins) or 'none'})")
            if ins[name] != 1:
                raise VectorError(f"--reset {g}: {name} is {ins[name]} bits wide, a reset is 1 bit")
            if level not in ("", "0", "1"):
                raise VectorError(f"--reset {g}: the active level is 0 or 1, not {level!r}")
            out[name] = 0 if level == "0" else 1
        return out
    out = {}
    for name, w in ins.items():
        m = _RESET.search(name)
        if w == 1 and m:
            out[name] = 0 if (m.group(1) or m.group(3)) else 1
    return out


def _draw(rnd: random.Random, name: str, w: int, k: int, resets: dict[str, int], reset_p: float) -> int:
    if name in resets:
        on = k == 0 or rnd.random() < reset_p
        return resets[name] if on else 1 - resets[name]
    return rnd.getrandbits(w)


def _fixed(ports: list[Port], clock: str | None) -> dict[str, int]:
    """The values no vector chooses: every IREF port 1 (the current present), the clock 0."""
    v = {n: (1 << w) - 1 for n, d, w in ports if d == "input" and n.startswith("IREF")}
    if clock:
        v[clock] = 0
    return v


def random_vectors(ports: list[Port], n: int, seed: int = 1, clock: str | None = None,
                   resets: dict[str, int] | None = None, reset_p: float = RESET_P) -> list[dict]:
    """``n`` seeded vectors: every driven input at random, each reset weighted (module notes)."""
    rnd = random.Random(seed)
    resets = resets or {}
    out = []
    for k in range(n):
        v = _fixed(ports, clock)
        for name, _, w in driven(ports, clock):
            v[name] = _draw(rnd, name, w, k, resets, reset_p)
        out.append(v)
    return out


def _value(tok: str, w: int, where: str) -> int | None:
    """A value token of a vector file; None for 'r' (random)."""
    if tok.lower() == "r":
        return None
    try:
        x = int(tok, 0) if tok.lower().startswith(("0x", "0b")) else int(tok, 10)
    except ValueError:
        raise VectorError(f"{where}: {tok!r} is not a value (0/1, decimal, 0x.., 0b.. or r)") from None
    if not 0 <= x < (1 << w):
        raise VectorError(f"{where}: {tok} does not fit in {w} bit{'s' if w > 1 else ''}")
    return x


def read_file(path: Path, ports: list[Port], clock: str | None = None, seed: int = 1,
              resets: dict[str, int] | None = None, reset_p: float = RESET_P) -> list[dict]:
    """The vectors of a vector file (module notes)."""
    path = Path(path)
    if not path.is_file():
        raise VectorError(f"{path}: no such vector file")
    widths = {n: w for n, _, w in driven(ports, clock)}
    header: list[str] | None = None
    rows: list[list[int | None]] = []
    block: list[list[int | None]] | None = None
    block_n, block_line = 0, 0
    for i, raw in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{i}"
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        if header is None:
            unknown = [t for t in line if t not in widths]
            if unknown:
                why = ("the clock is clocked by the bench" if unknown[0] == clock else
                       "IREF is always driven" if unknown[0].startswith("IREF") else
                       f"inputs: {', '.join(widths) or 'none'}")
                raise VectorError(f"{where}: {unknown[0]} is not a port the vectors drive ({why})")
            if len(set(line)) != len(line):
                raise VectorError(f"{where}: a port named twice in the header")
            header = line
            continue
        if line[0] == "repeat":
            if block is not None:
                raise VectorError(f"{where}: 'repeat' inside the repeat of line {block_line} (no nesting)")
            if len(line) != 2 or not line[1].isdigit() or int(line[1]) < 1:
                raise VectorError(f"{where}: 'repeat N' with N a whole number of at least 1")
            block, block_n, block_line = [], int(line[1]), i
            continue
        if line == ["end"]:
            if block is None:
                raise VectorError(f"{where}: 'end' without a 'repeat'")
            rows += block * block_n
            block = None
            continue
        times = 1
        if line[-1].startswith("*"):
            if not line[-1][1:].isdigit() or int(line[-1][1:]) < 1:
                raise VectorError(f"{where}: {line[-1]!r}: a repeat is '*N' with N a whole number of at least 1")
            times, line = int(line[-1][1:]), line[:-1]
        if len(line) != len(header):
            raise VectorError(f"{where}: {len(line)} values for the {len(header)} ports of the header "
                              f"({' '.join(header)})")
        vals = [_value(t, widths[p], where) for t, p in zip(line, header)]
        (block if block is not None else rows).extend([vals] * times)
        if len(rows) + len(block or []) * max(block_n, 1) > MAX_VECTORS:
            raise VectorError(f"{where}: more than {MAX_VECTORS} vectors")
    if block is not None:
        raise VectorError(f"{path}: the 'repeat' of line {block_line} has no 'end'")
    if header is None or not rows:
        raise VectorError(f"{path}: no vectors (a header line naming ports, then one line per vector)")
    rnd = random.Random(seed)
    resets = {p: lvl for p, lvl in (resets or {}).items() if p not in header}
    out = []
    for k, vals in enumerate(rows):
        v = _fixed(ports, clock)
        given = dict(zip(header, vals))
        for name, _, w in driven(ports, clock):
            x = given.get(name)
            v[name] = _draw(rnd, name, w, k, resets, reset_p) if x is None else x
        out.append(v)
    return out


def bit_names(ports: list[Port]) -> list[str]:
    """Every output bit, in the order the benches print them (each port MSB first)."""
    return [f"{n}[{b}]" if w > 1 else n for n, d, w in ports if d == "output" for b in reversed(range(w))]


def toggles(ports: list[Port], rtl: dict[int, str], n: int) -> dict[str, int]:
    """{output bit: how often the RTL's value changed between consecutive vectors where it is known}
    (``rtl``: vector -> the printed outputs, ports separated by spaces, each MSB first)."""
    names = bit_names(ports)
    count = dict.fromkeys(names, 0)
    last: dict[str, str] = {}
    for k in range(n):
        bits = rtl.get(k, "").replace(" ", "")
        if len(bits) != len(names):
            continue
        for name, b in zip(names, bits):
            if b not in "01":
                continue
            if name in last and last[name] != b:
                count[name] += 1
            last[name] = b
    return count


def group(bits: list[str]) -> str:
    """Bits as a short list: the whole of a bus as ``bus[15:0]``, a run of its bits as ``bus[7:4]``."""
    out, k = [], 0
    while k < len(bits):
        m = re.fullmatch(r"(.+)\[(\d+)\]", bits[k])
        if not m:
            out.append(bits[k])
            k += 1
            continue
        base, hi = m.group(1), int(m.group(2))
        j = k
        while j + 1 < len(bits) and bits[j + 1] == f"{base}[{hi - (j + 1 - k)}]":
            j += 1
        lo = hi - (j - k)
        out.append(f"{base}[{hi}]" if j == k else f"{base}[{hi}:{lo}]")
        k = j + 1
    return ", ".join(out)


def coverage_words(count: dict[str, int]) -> tuple[str, list[str]]:
    """(the toggle part of a verdict line, the bits that never toggled)."""
    never = [b for b, c in count.items() if c == 0]
    if not count:
        return "no output bit", never
    if never:
        return f"{len(never)} of {len(count)} output bits never toggled: {group(never)}", never
    low = min(count, key=count.get)
    return f"every one of the {len(count)} output bits toggled (fewest: {low}, {count[low]} times)", never


def plan_words(source: str, clock: str | None, resets: dict[str, int], reset_p: float) -> str:
    """How the vectors were made, for the verdict and the report."""
    parts = [source]
    if clock:
        parts.append(f"clock {clock}")
    if resets:
        names = ", ".join(f"{p}{'' if lvl else ' (active low)'}" for p, lvl in resets.items())
        parts.append(f"reset {names} asserted in vector 0, then in {100 * reset_p:g} % of vectors")
    else:
        parts.append("no reset input")
    return "; ".join(parts)


def report(path: Path, title: str, lines: list[str], count: dict[str, int]) -> Path:
    """A check's details file: its lines, then every output bit's toggle count."""
    body = [title, ""] + lines + ["", "toggles per RTL output bit (changes between consecutive known values):"]
    body += [f"  {b:<24} {c}" for b, c in count.items()]
    return paths.atomic_write(Path(path), "\n".join(body) + "\n")
