"""A small ngspice runner for the schematic-level benches.

Every run writes its deck into a fresh temporary directory, runs
``ngspice -b`` there and parses the results.  Nothing is written into the
source tree.

* Models: the ``<corner>`` section of
  ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, cut down to the
  devices the cells use (:data:`DEVICES`) by :func:`model_file`: the
  section's ``.param`` lines and its parameter / global includes, then the
  kit's own ``.subckt`` text of each device, read from the kit at run time
  into a cache folder outside the repository.  ngspice parses the whole
  section in ~8 s per deck; the cut-down file in 0.1 s, and gives the same
  waveforms to the last digit (measured on a 32-copy transient deck and an
  operating point; ``tests/test_tools.py`` checks it).  A deck with another
  device fails in ngspice, naming the missing subcircuit.  ``full_models=True``
  uses the whole ``.lib`` section.
  The plain corner sections (``tt``, ``ss`` ...) of that combined library set
  ``MC_MM_SWITCH=0`` themselves (only the ``*_mm`` sections switch mismatch
  on); the deck repeats ``.param mc_mm_switch=0`` after the models so a run
  is deterministic whatever the library does.
* Mismatch: the ``<corner>_mm`` sections (the corner with ``MC_MM_SWITCH=1``)
  draw a Vt offset per device instance (``AGAUSS`` in the kit's ``delvto``).
  Their cut-down file keeps the section's ``.param`` lines and gives each
  device one more instance parameter, :data:`MM_PARAM` (default 1), that
  multiplies the kit's mismatch term: ``mm_on=0`` on an instance line turns
  its mismatch off (:func:`no_mismatch`), so the bias cell or the gates alone
  can be mismatched.  A mismatch deck needs a ``seed`` (``.option seed=k``:
  the same seed repeats the same samples).
* ``klu=True`` adds ``.option klu``: the KLU sparse solver, not ngspice's
  default Sparse 1.3.  On a 32-copy characterisation deck it is 3.8x faster
  (131 s -> 35 s, measured), the delays move < 3e-4 relative, and two runs
  give identical waveforms.  It is for the big transient decks only: on some
  hand-CDL operating points its gmin stepping fails (source stepping then
  converges), and such a warning stays fatal here, except in a run with
  ``recover=True`` (the post-layout check against the RTL, whose starting state
  the vectors' reset sets): there a failed stepping is fatal only when ngspice
  does not go on to find the operating point.
* ``log_to``: ngspice's output is read while it runs, kept in that file, and a
  fatal line stops the run at once (the deck of a routed block runs for tens
  of minutes); its progress lines feed a ``progress`` callback.
* ``.option gmin=1e-15`` (the default 1e-12 S swamps pA..nA currents) and a
  tight ``abstol``.
* Work counts: every deck ends with ngspice's ``rusage`` of its Newton iterations (all and
  transient), transient time points, accepted and rejected ones, summed over the deck's
  analyses, and its number of circuit equations (:data:`COUNTS`, ``Result.counts``); a deck
  whose output lacks one is a :class:`SpiceError`.  A budget of runs holds these counts, not
  seconds (:mod:`stscl.characterize.charlib`).  ngspice's iteration limits are stated at its
  own defaults (:data:`ITL`): a deck that does not converge stops by count.
* Results: every ``.meas``/``meas`` result and every line ``RES <name> <value>``
  printed with ``echo`` is collected.  A run that stops with an error, does not
  converge or lacks a requested measurement raises :class:`SpiceError` naming
  the cell, the corner and the offending ngspice line -- never a default value.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from stscl.tech.oppoint import CORNERS, PROCESS_CORNERS, TEMP
from stscl.tech.paths import CDL as CDL_DIR, ROOT, models_lib


# num_threads=1: ngspice built with OpenMP runs 2 threads whatever OMP_NUM_THREADS says
# (its spinit default); two workers on 2 cores then oversubscribe them, which made the
# characterisation up to 5x slower (measured: scl_buf_vpwr 25 s alone, 135 s beside a
# second deck).  One thread gives the same waveforms to the last digit.
GMIN = 1e-15  # S, every deck's gmin (module notes)
# ngspice's own default iteration limits, stated: DC operating point (itl1), DC transfer curve (itl2),
# one transient time point (itl4; past it the step is cut)
ITL = {"itl1": 100, "itl2": 50, "itl4": 10}
# A hang guard, not a budget: a deck that has not ended after this is stuck.  The largest guard a
# deck had before (the extracted block's RTL-vector deck), ~50x the longest deck of the Liberty
# regeneration (scl2cmos A arc at tt: 68 s, 86 s beside other work; 18 Dec).  A deck's budget is
# its count of work (stscl.characterize.charlib).
HANG_S = 3600.0
# ngspice's count name -> Result.counts key; printed by ``rusage`` after the deck's last analysis,
# summed over all of them (op, tran, ...), and the size of the deck's matrix
COUNTS = {"Total iterations": "iterations", "Transient iterations": "tran_iterations",
          "Transient timepoints": "timepoints", "Accepted timepoints": "accepted",
          "Rejected timepoints": "rejected", "Circuit Equations": "equations"}
_RUSAGE = "rusage totiter traniter tranpoints accept rejected equations"
_COUNT = re.compile(rf"^\s*({'|'.join(COUNTS)})\s*=\s*(\d+)\s*$")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ngspice output lines that mean the run is not to be trusted
_FATAL = (
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"^\s*error", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"no convergence", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"gmin stepping failed", re.I),
    re.compile(r"source stepping failed", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"unable to find definition", re.I),
    re.compile(r"measure.*failed|failed.*measure", re.I),
    re.compile(r"^\s*\w+\s*=\s*failed", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"fatal", re.I),
    # a PWL source whose time points go back is not the waveform asked for (ngspice warns and
    # jumps: a clock pulse narrower than its ramps became a full-height pulse, measured)
    re.compile(r"non-increasing PWL time points", re.I),
)
_BENIGN = (
    re.compile(r"error on line.*\.option", re.I),
)
# a failed stepping of the operating-point search, and the lines that say ngspice found the
# operating point after it (a later method completed, or the transient op it falls back to)
_STEPPING_FAILED = re.compile(r"stepping failed", re.I)
_RECOVERED = re.compile(r"stepping completed|op finished successfully", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"  # a number as ngspice (and a LEF, a KLayout report) prints it
_REFERENCE = re.compile(rf"^\s*Reference value\s*:\s*({NUMBER})\s*$")


def fatal_line(log: str, recover: bool = False) -> str | None:
    """The first line of an ngspice output that makes the run untrustworthy, or None.  With
    ``recover``, a failed stepping of the operating-point search (gmin or source stepping) is
    fatal only when no later line says a stepping completed or the transient op finished."""
    pending = None
    for ln in log.splitlines():
        if any(b.search(ln) for b in _BENIGN):
            continue
        if recover and _STEPPING_FAILED.search(ln):
            pending = pending or ln
            continue
        if recover and pending and _RECOVERED.search(ln):
            pending = None
            continue
        if any(f.search(ln) for f in _FATAL):
            return ln
    return pending


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(tok: str) -> float:
    """A SPICE number with its scale suffix (``20m``, ``1.5meg``, ``2.4e-3``, ``10ns``)."""
    m = re.fullmatch(rf"({NUMBER})(meg|mil|[tgkmunpf])?[a-z]*", tok.strip().lower())
    if not m:
        raise ValueError(f"{tok!r} is not a SPICE number")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def _tstop(control: str) -> float | None:
    """The end time of the control block's ``tran`` (None without one)."""
    m = re.search(r"^\s*tran\s+\S+\s+(\S+)", control, re.M)
    return spice_number(m.group(1)) if m else None


_clock = time.monotonic  # the hang guard's clock (a test replaces it)


def _stream(d: Path, log_to: Path, cell: str, corner: str, timeout: float, progress, recover: bool,
            control: str) -> tuple[str, int, int]:
    """ngspice on ``d/deck.sp``, its output read as it comes: kept in ``log_to`` (not its progress
    lines), a fatal line ends the run at once, ``progress(fraction)`` from its reference value.
    The hang guard is on silence: ngspice is stopped when it has printed nothing, not even a
    progress line (it prints one every 0.25 s while the transient moves), for ``timeout``
    seconds; a long run that moves is not stopped.  (log, exit status, peak memory in kB)."""
    import select
    tstop = _tstop(control)
    log_to.parent.mkdir(parents=True, exist_ok=True)
    kept: list[str] = []
    ended = False
    with open(log_to, "w") as out:
        p = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=d, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, bufsize=0)
        fd, buf, last = p.stdout.fileno(), b"", _clock()

        def line(raw: bytes) -> None:
            ln = raw.decode(errors="replace")
            m = _REFERENCE.match(ln)
            if m:
                if progress and tstop:
                    progress(min(1.0, float(m.group(1)) / tstop))
                return
            kept.append(ln)
            out.write(ln + "\n")
            out.flush()
            bad = fatal_line(ln)
            if bad is not None and not (recover and _STEPPING_FAILED.search(bad)):  # else: judged at the end
                raise SpiceError(cell, corner, bad, f"ngspice stopped at a fatal line (log {log_to})")

        try:
            while True:
                if _clock() - last > timeout:
                    raise SpiceError(cell, corner, f"nothing printed for {timeout:g} s, not even its progress "
                                     f"(a hang guard, not a budget; log {log_to})", "ngspice hung")
                ready, _, _ = select.select([fd], [], [], min(10.0, timeout))
                if not ready:
                    continue
                chunk = os.read(fd, 1 << 16)
                if not chunk:
                    ended = True  # ngspice closed its output: it is ending (reaped below)
                    if buf:
                        line(buf)
                    break
                last = _clock()
                *lines, buf = re.split(rb"\r\n|\r|\n", buf + chunk)  # its progress lines end in '\r'
                for raw in lines:
                    line(raw)
        finally:  # reaped here (not by Popen) for its peak memory: os.wait4's rusage
            if not ended:
                try:
                    os.kill(p.pid, 9)
                except ProcessLookupError:
                    pass
            _, status, ru = os.wait4(p.pid, 0)
            p.returncode = os.waitstatus_to_exitcode(status)
            p.stdout.close()
    return "\n".join(kept), p.returncode, ru.ru_maxrss


_MEAS = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
_RES = re.compile(rf"^\s*RES\s+([A-Za-z_]\w*)\s+({NUMBER})\s*$")


class SpiceError(RuntimeError):
    """ngspice failed, did not converge, or a measurement is missing."""

    def __init__(self, cell: str, corner: str, line: str, msg: str = ""):
        self.cell, self.corner, self.line = cell, corner, line
        super().__init__(f"[{cell} @ {corner}] {msg or 'ngspice failed'}: {line.strip()}")


@dataclass
class Result:
    values: dict  # name -> float
    data: dict  # wrdata file name -> ndarray
    log: str
    counts: dict  # COUNTS key -> ngspice's count for the whole deck
    maxrss_kb: int | None = None  # ngspice's peak resident memory (a streamed run, ``log_to``)

    def __getitem__(self, k: str) -> float:
        return self.values[k]


DEVICES = ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt")  # ours + the hd cells
MODEL_CACHE = Path(tempfile.gettempdir()) / f"stscl-models-{os.getuid()}"
MM_SUFFIX = "_mm"  # the kit's mismatch sections: tt_mm, ss_mm, ...
MM_PARAM = "mm_on"  # per-instance switch of the kit's mismatch term (mismatch sections only)
SECTIONS = PROCESS_CORNERS + tuple(c + MM_SUFFIX for c in PROCESS_CORNERS)


def is_mismatch(corner: str) -> bool:
    return corner.endswith(MM_SUFFIX)


def _mm_switchable(sub: str, dev: str) -> str:
    """The kit's subcircuit of ``dev`` with the instance parameter MM_PARAM (default 1)
    multiplying its mismatch term; an unexpected form of the kit's text is an error."""
    lines = sub.split("\n")
    head = re.fullmatch(r"(\.subckt\s+\S+\s+d\s+g\s+s\s+b\s+mult=1)\s*", lines[0])
    live = [k for k, ln in enumerate(lines) if not ln.startswith("*") and "MC_MM_SWITCH*AGAUSS" in ln]
    if not head or len(live) != 1:
        raise ValueError(f"sky130_fd_pr__{dev}: kit subcircuit not in the expected form "
                         f"(ports 'd g s b mult=1', one live MC_MM_SWITCH*AGAUSS term; found {len(live)})")
    lines[0] = f"{head.group(1)} {MM_PARAM}=1"
    lines[live[0]] = lines[live[0]].replace("MC_MM_SWITCH*AGAUSS", f"MC_MM_SWITCH*{MM_PARAM}*AGAUSS")
    return "\n".join(lines)


def no_mismatch(netlist: str) -> str:
    """A netlist's text with the mismatch of every kit device instance turned off (``mm_on=0``)."""
    return re.sub(r"^(X\S*\s.*\ssky130_fd_pr__\w+\s.*)$", rf"\1 {MM_PARAM}=0", netlist, flags=re.M | re.I)


def model_file(corner: str) -> Path:
    """The corner's section of the kit's combined library, with only
    :data:`DEVICES` (see the module notes).  Rewritten when the kit's files
    change; written atomically, so a concurrent reader never sees half a file."""
    LIB = models_lib()  # names PDK_ROOT when the kit is missing
    fet = LIB.parent / "continuous" / "models_fet.spice"
    stamp = [(f.stat().st_size, f.stat().st_mtime_ns) for f in (LIB, fet)]
    key = hashlib.sha1(repr((corner, DEVICES, stamp) + ((MM_PARAM,) if is_mismatch(corner) else ())).encode())
    out = MODEL_CACHE / f"sky130_{corner}_{key.hexdigest()[:12]}.spice"
    if out.is_file():
        return out
    lib = LIB.read_text()
    m = re.search(rf"^\.lib\s+{corner}\s*\n(.*?)^\.endl\s+{corner}\b", lib, re.S | re.M)
    if not m:
        raise ValueError(f"{LIB}: no section '.lib {corner}'")
    lines = [f"* {LIB} section {corner}, only {', '.join(DEVICES)} (written by stscl.spice.model_file)"]
    for ln in m.group(1).splitlines():
        if ln.lower().startswith(".param"):
            lines.append(ln)
        inc = re.match(r"\.include\s+(continuous/(?:parameters_\w+|models_global)\.spice)\s*$", ln)
        if inc:
            lines.append(f".include {LIB.parent / inc.group(1)}")
    if not any("parameters_fet" in ln for ln in lines):
        raise ValueError(f"{LIB}: section '.lib {corner}' includes no continuous/parameters_fet_*.spice")
    text = fet.read_text()
    for d in DEVICES:
        sub = re.search(rf"^\.subckt\s+sky130_fd_pr__{d}\s.*?^\.ends\s+sky130_fd_pr__{d}\s*$", text, re.S | re.M)
        if not sub:
            raise ValueError(f"{fet}: no subcircuit sky130_fd_pr__{d}")
        lines.append(_mm_switchable(sub.group(0), d) if is_mismatch(corner) else sub.group(0))
    MODEL_CACHE.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text("\n".join(lines) + "\n")
    os.replace(tmp, out)
    return out


def header(corner: str, temp: float = TEMP, klu: bool = False, full_models: bool = False,
           seed: int | None = None) -> str:
    """Models, options and temperature of a deck.  ``corner``: one of :data:`SECTIONS`;
    a mismatch section needs ``seed``; a plain corner with a ``seed`` means its ``*_mm``
    section (Vt mismatch per device instance, MC_MM_SWITCH=1) drawn with ``.option seed``."""
    if corner not in SECTIONS:
        raise ValueError(f"unsupported corner {corner!r} (known: {', '.join(SECTIONS)})")
    if seed is not None and not is_mismatch(corner):
        corner = f"{corner}_mm"
    mm = is_mismatch(corner)
    if mm and seed is None:
        raise ValueError(f"corner {corner}: a mismatch deck needs a seed (repeatable samples)")
    if mm and full_models:
        raise ValueError(f"corner {corner}: the whole .lib section has no per-instance mismatch switch")
    models = f".lib {models_lib()} {corner}" if full_models else f".include {model_file(corner)}"
    return (
        f"{models}\n"
        + (f".option seed={int(seed)}\n" if mm else ".param mc_mm_switch=0\n")
        + (".option klu\n" if klu else "")
        + f".option gmin={GMIN:g} abstol=1e-15 reltol=1e-4 vntol=1e-7\n"
        + ".option " + " ".join(f"{k}={v}" for k, v in ITL.items()) + "\n"
        f".temp {temp}\n"
    )


def include_cdl(*cells: str) -> str:
    """.include lines for hand-written CDL netlists (deduplicated)."""
    seen = []
    for c in cells:
        if c not in seen:
            seen.append(c)
    out = []
    for c in seen:
        p = CDL_DIR / f"{c}.cdl"
        if not p.exists():
            raise FileNotFoundError(p)
        out.append(f".include {p}")
    return "\n".join(out) + "\n"


def run(
    body: str,
    control: str,
    *,
    cell: str,
    corner: str,
    want: tuple[str, ...] = (),
    files: tuple[str, ...] = (),
    timeout: float = HANG_S,
    temp: float = TEMP,
    keep: Path | None = None,
    klu: bool = False,
    full_models: bool = False,
    seed: int | None = None,
    log_to: Path | None = None,
    progress=None,
    recover: bool = False,
) -> Result:
    """Run one deck.

    body: netlist lines (devices, sources, includes, .meas);
    control: commands placed in a ``.control`` block (analyses, ``meas``,
    ``echo RES name $&vec``, ``wrdata file vec``).  ``want`` lists the
    measurement names that must be present; ``files`` lists wrdata outputs to
    load (columns as written); ``seed`` seeds a mismatch draw (see :func:`header`).
    ``timeout``: a hang guard (seconds), not a budget.  The deck's counts go to
    ``Result.counts`` and to the list of an open :func:`counting` of this thread.
    ``log_to``: ngspice's output is read as it runs and kept in that file (without its progress
    lines); a fatal line stops the run at once, and ``progress(fraction)`` is called with
    ngspice's own progress (its "Reference value" over the transient's end, ``tstop``); the
    hang guard ``timeout`` is then on ngspice's silence, not on the whole run (:func:`_stream`).
    ``recover``: a failed stepping of the operating-point search that ngspice recovers from (a
    later "stepping completed" or "op finished successfully" line) is not fatal; one it does not
    recover from stays fatal (:func:`fatal_line`).  ``Result.maxrss_kb``: ngspice's peak memory (streamed runs).
    """
    if shutil.which("ngspice") is None:
        raise SpiceError(cell, corner, "ngspice not found on PATH")
    deck = (
        f"* stscl bench {cell} {corner}\n"
        + header(corner, temp, klu, full_models, seed)
        + body.rstrip()
        + "\n.control\nset noaskquit\n"
        + control.rstrip()
        + f"\n{_RUSAGE}\nquit\n.endc\n.end\n"
    )
    with tempfile.TemporaryDirectory(prefix="stscl_sp_") as td:
        d = Path(td)
        (d / ".spiceinit").write_text(SPICEINIT)
        (d / "deck.sp").write_text(deck)
        if keep is not None:
            keep.mkdir(parents=True, exist_ok=True)
            (keep / f"{cell}_{corner}.sp").write_text(deck)
        maxrss = None
        if log_to is not None:
            log, rc, maxrss = _stream(d, Path(log_to), cell, corner, timeout, progress, recover, control)
            p = subprocess.CompletedProcess(["ngspice"], rc)
        else:
            try:
                p = subprocess.run(
                    ["ngspice", "-b", "deck.sp"],
                    cwd=d,
                    capture_output=True,
                    text=True,
                    timeout=timeout,
                )
            except subprocess.TimeoutExpired:
                raise SpiceError(cell, corner, f"no end after {timeout:g} s (a hang guard, not a budget: a deck's "
                                 f"budget is its count of work)", "ngspice hung") from None
            log = p.stdout + "\n" + p.stderr
        bad = fatal_line(log, recover)
        if bad is not None:
            raise SpiceError(cell, corner, bad)
        if klu and "Using KLU" not in log and p.returncode == 0:
            # another solver gives other last digits: the committed Liberty would not regenerate
            raise SpiceError(cell, corner, "(no 'Using KLU' line)", "this ngspice was built without KLU")
        if p.returncode != 0:
            tail = [ln for ln in log.splitlines() if ln.strip()][-1:] or ["(no output)"]
            raise SpiceError(cell, corner, tail[0], f"ngspice exit {p.returncode}")
        counts = {}
        for ln in log.splitlines():
            m = _COUNT.match(ln)
            if m:
                counts[COUNTS[m.group(1)]] = int(m.group(2))
        lost = [k for k, v in COUNTS.items() if v not in counts]
        if lost:
            raise SpiceError(cell, corner, f"(no '{lost[0]} = N' line)", "ngspice printed no work counts")
        decks = getattr(_counting, "decks", None)
        if decks is not None:
            decks.append((cell, counts))
        values: dict[str, float] = {}
        for ln in log.splitlines():
            m = _RES.match(ln) or _MEAS.match(ln)
            if m:
                values[m.group(1).lower()] = float(m.group(2))
        for w in want:
            if w.lower() not in values:
                cand = [ln for ln in log.splitlines() if w.lower() in ln.lower()]
                raise SpiceError(
                    cell, corner, cand[-1] if cand else f"(no line mentions {w})",
                    f"measurement '{w}' missing",
                )
        data = {}
        for f in files:
            fp = d / f
            if not fp.exists():
                raise SpiceError(cell, corner, f"wrdata file {f} not written", "missing data")
            arr = np.loadtxt(fp, ndmin=2)
            if arr.size == 0 or not np.all(np.isfinite(arr)):
                raise SpiceError(cell, corner, f"wrdata file {f} empty or not finite", "bad data")
            data[f] = arr
    return Result(values=values, data=data, log=log, counts=counts, maxrss_kb=maxrss)


_counting = threading.local()


@contextmanager
def counting():
    """Within the block, every deck this thread runs appends (its ``cell`` label, its counts)
    to the list yielded, in the order run."""
    prev = getattr(_counting, "decks", None)
    _counting.decks = []
    try:
        yield _counting.decks
    finally:
        _counting.decks = prev


# --------------------------------------------------------------------------
# netlists with their own port order (Magic-extracted or hand CDL)
# --------------------------------------------------------------------------
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I)


def subckts(path: Path) -> dict[str, list[str]]:
    """{subcircuit name (lower case): its port names in order} of every ``.subckt`` of a
    netlist (continuation lines ``+`` followed, ``name=value`` parameters dropped).  A missing
    file is a clear error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"netlist {path} missing")
    lines = path.read_text(errors="replace").splitlines()
    out: dict[str, list[str]] = {}
    for k, ln in enumerate(lines):
        m = _SUBCKT.match(ln)
        if m:
            ports = m.group(2).split()
            for nxt in lines[k + 1:]:
                if not nxt.startswith("+"):
                    break
                ports += nxt[1:].split()
            out.setdefault(m.group(1).lower(), [p for p in ports if "=" not in p])
    return out


def subckt_ports(path: Path, name: str) -> list[str]:
    """Port names of ``.subckt name`` in ``path``, in their order (:func:`subckts`).  A missing
    file or subcircuit is a clear error."""
    ports = subckts(path).get(name.lower())
    if ports is None:
        raise KeyError(f"no .subckt {name} in {path}")
    return ports


def instance(iname: str, name: str, path: Path, conn: dict) -> str:
    """An X line for subcircuit ``name`` of ``path`` with ports connected by
    name (``conn``: port -> net).  Every port must be given, and every given
    port must exist, whatever order the netlist uses."""
    ports = subckt_ports(path, name)
    missing = [p for p in ports if p not in conn]
    extra = [p for p in conn if p not in ports]
    if missing or extra:
        raise KeyError(f"{name} ({path}): ports not connected {missing}, unknown ports {extra}")
    return f"X{iname} " + " ".join(conn[p] for p in ports) + f" {name}\n"


def edges(deck: str, tstop: str, trig: str, targ: str, label: str, corner: str, temp: float = TEMP,
          at: tuple = (), klu: bool = False) -> "Result":
    """A transient to ``tstop`` (20 ns output step): rise and fall delay ``tr``/``tf``
    from the ``trig`` crossing to the ``targ`` crossing (``"v(node) VAL=x"``), and
    the targ node's value at each (name, time) of ``at``; ``klu`` as in :func:`run`."""
    node = targ.split()[0]
    tc = (f"tran 20n {tstop}\nmeas tran tr TRIG {trig} RISE=1 TARG {targ} RISE=1\n"
          f"meas tran tf TRIG {trig} FALL=1 TARG {targ} FALL=1\n")
    tc += "".join(f"meas tran {n} FIND {node} AT={t}\n" for n, t in at)
    return run(deck, tc, cell=label, corner=corner, want=("tr", "tf", *(n for n, _ in at)), temp=temp, klu=klu)


def op_states(states: list[dict], probes: dict) -> str:
    """Control lines for a sweep of operating points: for state k, ``alter`` each
    source to its value, ``op``, then print ``RES <probe><k>`` for every probe
    (name -> expression, e.g. ``{"d": "v(xp)-v(xn)", "i": "i(vdut)"}``)."""
    ctl = ""
    for k, st in enumerate(states):
        ctl += "".join(f"alter {src}={val}\n" for src, val in st.items()) + "op\n"
        for name, expr in probes.items():
            if re.fullmatch(r"[vi]\([\w#]+\)", expr):
                ctl += f"echo RES {name}{k} $&{expr}\n"
            else:
                ctl += f"let p_{name}={expr}\necho RES {name}{k} $&p_{name}\n"
    return ctl
