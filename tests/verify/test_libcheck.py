"""The independent Liberty bench (stscl/verify/libcheck.py): its fixed list on the committed files,
the damaged copies it must fail, its limits on each side, and inputs it cannot read.

Every deck of the bench runs once in this process (``MEMO``, keyed by the deck's text): a damaged
copy whose decks are those of the committed file (a swap or a scaling changes the compared
values, not what is simulated) costs no second simulation; a constraint moved to another value
does (its decks hold the value)."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from stscl.characterize.arcs import CMOS_SLEWS_NS, LOADS_PF, SLEWS_NS
from stscl.tech import paths
from stscl.verify import libcheck as L

MEMO: dict = {}
FILES = L.NOMINAL + L.CORNER_FILES
TT = paths.LIB_DIR / "stscl__tt_025C_1v00.lib"
FAMILIES = {"plain", "SFB x1", "SFB x2", "SFB x4", "converters", "latch", "flip-flops"}
TYPES_COMB = set(L.TABLE_KINDS) | set(L.CAP_KINDS) | {"leakage"}
TYPES_SEQ = {"c2q_rise", "c2q_fall", "rise_transition", "fall_transition", "setup_rise", "setup_fall",
             "hold_rise", "hold_fall", "mpw_high", "rise_capacitance", "fall_capacitance", "capacitance", "leakage"}


class _Results(dict):
    """The bench's results of each file of the list, run when first asked for."""

    def __missing__(self, name):
        self[name] = L.check_file(paths.LIB_DIR / f"{name}.lib", memo=MEMO)
        return self[name]

    def all(self) -> dict:
        return {n: self[n] for n in FILES}


@pytest.fixture(scope="module")
def results():
    return _Results()


def _unmet_text() -> str:
    return (paths.REPORTS / "unmet.md").read_text()


# ---- the fixed list -----------------------------------------------------------------
def test_fixed_list_covers_every_type_on_every_family():
    fams = {f for f, *_ in L.COMB} | {f for f, *_ in L.SEQ}
    assert fams == FAMILIES
    lf = L.read_lib(TT)
    es = L.expand(lf, L.fixed_list(lf.name))
    for fam, cell, *_ in L.COMB:
        kinds = {e.kind for e in es if e.cell == cell}
        assert kinds == TYPES_COMB, (fam, cell, TYPES_COMB - kinds)
    for fam, cell, *_ in L.SEQ:
        kinds = {e.kind for e in es if e.cell == cell}
        want = TYPES_SEQ | ({"mpw_low"} if cell != "scl_dlatch" else set())
        assert kinds == want, (fam, cell, want - kinds)
    # interior table points (neither the first nor the last slew or load of the index) for every
    # table entry but the flip-flops' and latch's clock-to-Q swap point (the table's corner, where
    # their rise and fall part)
    for e in es:
        if not e.point or (e.cell in {c for _, c, _ in L.SEQ} and e.point == (3000.0, 0.001)):
            continue
        slews = SLEWS_NS if L.cell_view(lf, e.cell).diff_in else CMOS_SLEWS_NS
        assert slews[0] < e.point[0] < slews[-1] and LOADS_PF[0] < e.point[1] < LOADS_PF[-1], e.label()


def test_corner_files_one_entry_of_each_type():
    """At least three corner files (1 nA; 1.80 V; -40 C), each with one entry of every type."""
    assert any("1na" in n for n in L.CORNER_FILES) and any("1v80" in n or "0v70" in n for n in L.CORNER_FILES)
    assert any("n40C" in n or "125C" in n for n in L.CORNER_FILES)
    for n in L.CORNER_FILES:
        lf = L.read_lib(paths.LIB_DIR / f"{n}.lib")
        kinds = {e.kind for e in L.expand(lf, L.fixed_list(n))}
        assert kinds == set(L.KIND_CLASS), (n, set(L.KIND_CLASS) - kinds)


# ---- the committed files ----------------------------------------------------------------
@pytest.mark.slow  # re-simulates: out of `make test-quick`, in `make test`
@pytest.mark.parametrize("name", FILES)
def test_bench_agrees_with_the_committed_file(results, name):
    bad = [r.line() for r in results[name] if not r.ok]
    missed = [b for b in bad if b.split(": table")[0].replace("FAIL ", "") not in _unmet_text()]
    assert not missed, "\n".join(missed)


@pytest.mark.slow  # re-simulates: out of `make test-quick`, in `make test`
def test_report_is_current(results):
    """reports/libcheck.md: the bench's figures of this run, but for its run line."""
    got = L.report(results.all(), "x").split("\n")
    have = L.REPORT.read_text().split("\n")
    assert [ln for ln in have if not ln.startswith("Run: ")] == [ln for ln in got if not ln.startswith("Run: ")]


@pytest.mark.slow  # re-simulates: out of `make test-quick`, in `make test`
def test_every_entry_shows_a_swap_or_is_listed(results):
    """Each entry and its counterpart differ by more than twice the tolerance; those that do not
    (rise and fall equal by the definition or by the circuit's symmetry) are the rows of
    reports/unmet.md this bench writes, as its results give them."""
    rows = L.unmet_rows(results.all())
    text = _unmet_text()
    assert all(r in text for r in rows), "reports/unmet.md: `make libcheck` (its bench rows are not current)"
    # and the rows name every such entry: by type, its cells
    quiet = {(r.entry.kind, r.entry.cell) for rs in results.all().values() for r in rs if r.swap == "-"}
    row = next((r for r in rows if "counterpart" in r), "")
    by = dict(re.findall(r"(\w+): ([\w, ]+?)(?=;|\s\|)", row.split("By type: ", 1)[-1]))
    lost = [(k, c) for k, c in quiet if c not in by.get(k, "").split(", ")]
    assert not lost, lost


# ---- damaged copies -------------------------------------------------------------------
def _swap_groups(text: str, a: str, b: str) -> str:
    return re.sub(rf"\b({a}|{b}) \(", lambda m: f"{b if m.group(1) == a else a} (", text)


def _scaled_power(text: str, k: float) -> str:
    def row(m):
        return m.group(1) + ", ".join(f"{float(x) * k:g}" for x in m.group(2).split(",")) + m.group(3)

    def table(m):
        return re.sub(r'("\s*)([-\d.e, ]+)(")', row, m.group(0))
    return re.sub(r"(rise|fall)_power \([^)]*\) \{.*?\}", lambda m: re.sub(r"values\(.*?\);", table, m.group(0),
                                                                         flags=re.S), text, flags=re.S)


def _copy(tmp_path: Path, text: str) -> Path:
    p = tmp_path / TT.name
    p.write_text(text)
    return p


@pytest.mark.slow  # re-simulates: out of `make test-quick`, in `make test`
def test_swapped_rise_and_fall_fail(results, tmp_path):
    """Every cell_rise/cell_fall and rise/fall_transition group exchanged: each such entry that
    shows a swap differs, and nothing else does."""
    text = _swap_groups(_swap_groups(TT.read_text(), "cell_rise", "cell_fall"), "rise_transition", "fall_transition")
    rs = L.check_file(_copy(tmp_path, text), memo=MEMO)
    failed = {r.entry for r in rs if not r.ok}
    want = {r.entry for r in results[TT.stem] if r.swap == "yes" and r.entry.kind in
            ("cell_rise", "cell_fall", "c2q_rise", "c2q_fall", "rise_transition", "fall_transition")}
    assert want and want <= failed, sorted(e.label() for e in want - failed)
    # nothing but the exchanged kinds (an entry whose counterpart lies between one and two
    # tolerances away may fail too)
    assert all(e.kind in ("cell_rise", "cell_fall", "c2q_rise", "c2q_fall", "rise_transition", "fall_transition")
               for e in failed), sorted(e.label() for e in failed)


@pytest.mark.slow  # re-simulates: out of `make test-quick`, in `make test`
def test_halved_internal_power_fails(results, tmp_path):
    rs = L.check_file(_copy(tmp_path, _scaled_power(TT.read_text(), 0.5)), memo=MEMO)
    power = [r for r in rs if r.entry.kind.endswith("_power")]
    assert power and all(not r.ok for r in power), [r.line() for r in power if r.ok]
    assert all(r.ok for r in rs if not r.entry.kind.endswith("_power")), [r.line() for r in rs if not r.ok
                                                                          and not r.entry.kind.endswith("_power")]


def test_cli_names_file_cell_arc_and_entry(tmp_path):
    """The command: exit 1 and a line naming file, cell, arc and entry for a damaged copy."""
    text = _swap_groups(TT.read_text(), "cell_rise", "cell_fall")
    p = subprocess.run([sys.executable, "-m", "stscl.verify.libcheck", str(_copy(tmp_path, text)), "--only", "scl_and3"],
                       capture_output=True, text=True, cwd=paths.ROOT)
    assert p.returncode == 1, p.stdout + p.stderr
    assert re.search(r"FAIL stscl__tt_025C_1v00 scl_and3 C_P -> X_P cell_rise @ \(300 ns, 0.03 pF\): table", p.stdout), p.stdout


# ---- limits: just inside passes, just outside fails, on each side, relative and floor ----------
@pytest.mark.parametrize("cls", sorted(L.TOL))
@pytest.mark.parametrize("bench_scale", [1.0, 1e-3])  # a value where the relative part rules, one where the floor does
def test_tolerance_limits(cls, bench_scale):
    kind = next(k for k, c in L.KIND_CLASS.items() if c == cls)
    e = L.Entry("x", "c", kind)
    rel, floor = L.TOL[cls]
    b = bench_scale * floor / rel * 10 if bench_scale == 1.0 else floor * 0.1
    tol = L.tolerance(e, b)
    assert tol == pytest.approx(max(rel * b, floor))
    for side in (1, -1):
        assert L.agrees(e, b + side * tol * 0.999, b)
        assert not L.agrees(e, b + side * tol * 1.001, b)


def _set_value(text: str, cell: str, pin: str, related: str, table: str, a: int, b: int, value: float) -> str:
    """The entry [a][b] of one arc's table set to value (a copy's text)."""
    c0 = text.index(f'cell ("{cell}")')
    p0 = text.index(f'pin ("{pin}")', c0)
    t0 = p0
    while True:  # the timing group of the related pin
        t0 = text.index("timing ()", t0 + 1)
        if text[t0:text.index("}", text.index("values(", t0))].find(f'related_pin : "{related}"') >= 0:
            break
    v0 = text.index("values(", text.index(f"{table} (", t0))
    v1 = text.index(");", v0)
    rows = [r.split(",") for r in re.findall(r'"([^"]*)"', text[v0:v1])]
    rows[a][b] = f" {value:g}" if b else f"{value:g}"
    new = "values(" + ", \\\n                        ".join('"' + ",".join(r) + '"' for r in rows)
    return text[:v0] + new + text[v1:]


@pytest.mark.slow  # re-simulates: out of `make test-quick`, in `make test`
def test_one_entry_past_its_limit_fails_alone(results, tmp_path):
    """scl_and3 C_P -> X_P cell_rise at (300 ns, 30 fF) moved to just past the tolerance above,
    then below the bench's value: only that entry fails; just inside, every entry passes."""
    r0 = next(r for r in results[TT.stem] if r.entry.cell == "scl_and3" and r.entry.kind == "cell_rise"
              and r.entry.point == (300.0, 0.03))
    tol = L.tolerance(r0.entry, r0.bench)
    for side in (1, -1):
        for k, ok in ((0.98, True), (1.02, False)):
            v = r0.bench + side * k * tol
            text = _set_value(TT.read_text(), "scl_and3", "X_P", "C_P", "cell_rise", 1, 2, round(v, 1))
            rs = L.check_file(_copy(tmp_path, text), memo=MEMO, only=("scl_and3",))
            bad = [r.entry for r in rs if not r.ok]
            assert bad == ([] if ok else [r0.entry]), (side, k, [r.line() for r in rs if not r.ok])


def _set_scalar(text: str, cell: str, pin: str, ttype: str, which: str, value: float) -> str:
    c0 = text.index(f'cell ("{cell}")')
    p0 = text.index(f'pin ("{pin}")', c0)
    t0 = text.index(f'timing_type : "{ttype}"', p0)
    g0 = text.index(f"{which} (", t0)
    v0 = text.index('values ("', g0) + len('values ("')
    v1 = text.index('")', v0)
    return text[:v0] + f"{value:g}" + text[v1:]


@pytest.mark.slow  # re-simulates: out of `make test-quick`, in `make test`
@pytest.mark.parametrize("delta, ok", [(0.0, True), (-40.0, False), (+40.0, False)])
def test_constraint_moved_either_way_fails(results, tmp_path, delta, ok):
    """scl_dff setup (data rising): the written value passes; 40 ns earlier it fails at the value,
    40 ns later it passes CONSTRAINT_STEP_NS earlier too: both fail the bench."""
    r0 = next(r for r in results[TT.stem] if r.entry.cell == "scl_dff" and r.entry.kind == "setup_rise")
    text = _set_scalar(TT.read_text(), "scl_dff", "D_P", "setup_rising", "rise_constraint", r0.table + delta)
    rs = L.check_file(_copy(tmp_path, text), memo=MEMO, only=("scl_dff",))
    r = next(x for x in rs if x.entry == r0.entry)
    assert r.ok is ok, r.line()


def test_worst_takes_the_largest_either_order():
    assert L.worst([1.0, 2.0]) == 2.0 and L.worst([2.0, 1.0]) == 2.0
    with pytest.raises(L.BenchError):
        L.worst([])


# ---- inputs it cannot read: one clear error, never a pass --------------------------------------
def _cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "stscl.verify.libcheck", *map(str, args)], capture_output=True,
                          text=True, cwd=paths.ROOT, env=env)


def test_missing_file_is_an_error(tmp_path):
    p = _cli(tmp_path / "stscl__tt_025C_1v00.lib")
    assert p.returncode == 2 and "no such Liberty file" in p.stderr, p.stderr


@pytest.mark.parametrize("damage, said", [
    (lambda t: t.replace("nom_voltage : 1.0;", ""), "nom_voltage"),
    (lambda t: t.replace('library ("stscl__tt_025C_1v00")', 'library ("nokit__tt")'), "library name"),
    (lambda t: t.replace("combinational cells 14 us", "combinational cells"), "settling windows"),
    (lambda t: t.replace("IREF = 10 nA", "IREF = ? nA"), "IREF"),
    (lambda t: _set_value(t, "scl_and3", "X_P", "C_P", "cell_rise", 1, 3, float("nan")).replace(", nan", ""),
     "table"),
    (lambda t: t[: len(t) // 2], "Liberty"),
])
def test_garbled_file_is_an_error(tmp_path, damage, said):
    text = damage(TT.read_text())
    assert text != TT.read_text()
    p = _cli(_copy(tmp_path, text), "--only", "scl_and3")
    assert p.returncode == 2, p.stdout[-2000:] + p.stderr
    assert said.lower() in p.stderr.lower() and "error:" in p.stderr, p.stderr


def test_no_ngspice_is_an_error(tmp_path):
    import os
    env = {k: v for k, v in os.environ.items() if k != "PATH"}
    env["PATH"] = str(tmp_path)
    p = subprocess.run([sys.executable, "-m", "stscl.verify.libcheck", str(TT), "--only", "scl_and3"],
                       capture_output=True, text=True, cwd=paths.ROOT, env=env)
    assert p.returncode == 2 and "ngspice" in p.stderr, p.stderr


def test_missing_extracted_netlist_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(L.paths, "BUILD", tmp_path)
    with pytest.raises(L.BenchError, match="extracted netlist"):
        L.check_file(TT, only=("scl_and3",))
