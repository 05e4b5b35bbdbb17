"""The whole check (`make test`, what CI runs), in stages, with one summary line per stage.

    python -m stscl.testrun [PYTEST_ARGS ...]

Stages: the cells rebuilt from source (``python -m stscl.build``), the library LEF and abutment
array (``python -m stscl.views.library``), then the tests in two pytest sessions side by side
(CI has 2 cores): lane A holds the tests that read the background jobs of tests/conftest.py
(the Liberty regeneration, the stscl_wake block flow, the wake detector through ORFS:
``LANE_A``), lane B the rest.  Lane A prints as it runs; lane B writes build/test/lane_b.log,
printed when both have ended.  Then one line per stage (its seconds and its counts, the
background jobs' from their own results) and the closing line ``N passed, M failed``.

A stage that cannot run, a lane that ends without pytest's closing line, or a background job
without its result is a failure, never a pass; the exit status is 0 only when every stage passed.
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

from stscl.tech import paths

LANE_A = ("tests/views", "tests/flow")
LANE_B = ("tests/cells", "tests/characterize", "tests/layout", "tests/macros", "tests/synth", "tests/tech",
          "tests/verify")
OUT = paths.BUILD / "test"
_CLOSE = re.compile(r"^=*\s*(.*?\bin [\d.]+s\b.*?)\s*=*$")
_COUNT = re.compile(r"(\d+) (passed|failed|errors?|skipped|xfailed|xpassed|deselected)")


def closing(text: str) -> dict[str, int] | None:
    """{passed, failed, error, ...} from pytest's closing line ("12 passed, 1 failed in 3.2s"),
    None when the output has none."""
    for line in reversed(text.splitlines()):
        m = _CLOSE.match(line.strip())
        if m and _COUNT.search(m.group(1)):
            out: dict[str, int] = {}
            for n, k in _COUNT.findall(m.group(1)):
                k = "error" if k.startswith("error") else k
                out[k] = out.get(k, 0) + int(n)
            return out
    return None


def lanes_of(argv: list[str]) -> list[tuple[str, list[str]]]:
    """(lane name, pytest arguments) of each lane: the test folders of the lane, or, when the
    arguments name tests, those of them that lie in the lane."""
    named = [a for a in argv if not a.startswith("-") and a.startswith("tests")]
    opts = [a for a in argv if a not in named]
    out = []
    for name, folders in (("A", LANE_A), ("B", LANE_B)):
        mine = [a for a in named if any(a == f or a.startswith(f + "/") for f in folders)] if named else list(folders)
        if mine:
            out.append((name, ["-q", "-ra", "--durations=25", *opts, *mine]))
    stray = [a for a in named if not any(a == f or a.startswith(f + "/") for f in LANE_A + LANE_B)]
    if stray:
        raise SystemExit(f"error: {', '.join(stray)}: not under a lane's folders ({', '.join(LANE_A + LANE_B)})")
    return out


def _stage(name: str, cmd: list[str]) -> tuple[int, float, str]:
    """Run a stage with its output on ours; (exit status, seconds, its last output line)."""
    print(f"=== stage {name}: {' '.join(cmd[2:] if cmd[1] == '-m' else cmd)}", flush=True)
    t = time.time()
    p = subprocess.Popen(cmd, cwd=paths.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    last = ""
    for line in p.stdout:
        print(line, end="", flush=True)
        last = line.strip() or last
    return p.wait(), time.time() - t, last


def background_lines(since: float = 0.0) -> list[str]:
    """One line for each background job of tests/conftest.py that ran (its log written since
    ``since``: not one of an earlier run): its seconds and counts."""
    def ran(f: Path) -> bool:
        return f.is_file() and f.stat().st_mtime >= since
    out = []
    log = paths.BUILD / "lib_regen" / "charlib.log"
    if ran(log):
        m = re.search(r"characterised (\d+) cells x (\d+) corners in ([\d.]+) s, cpu (\d+) s, work (\d+)",
                      log.read_text())
        out.append(f"stage liberty regeneration (background): {m.group(3)} s, {m.group(1)} cells x {m.group(2)} "
                   f"corners, ngspice work {int(m.group(5)):,} (cpu {m.group(4)} s)" if m else
                   f"stage liberty regeneration (background): no result line in {log}")
    res = paths.BUILD / "block" / "result.json"
    if ran(paths.BUILD / "block.bg.log"):
        if res.is_file():
            r = json.loads(res.read_text())
            t = r.get("time", {})
            out.append(f"stage stscl_wake block flow (background): {t.get('total', '?')} s (openroad "
                       f"{t.get('openroad', '?')}, ngspice {t.get('spice', '?')}), route violations "
                       f"{r['route']['violations']}, Magic {r['magic']['drc']}, KLayout {r['klayout']['drc']}, "
                       f"LVS {'match' if r['lvs']['match'] else 'MISMATCH'}, {r['spice']['compared']} outputs compared")
        else:
            out.append(f"stage stscl_wake block flow (background): no {res}")
    for top, bg, what in (("wake_detect", "orfs_wake.bg.log", "wake_detect RTL through ORFS"),
                          ("wake_seq", "orfs_seq.bg.log", "wake_seq clocked design through ORFS"),
                          ("gcd", "orfs_gcd.bg.log", "ORFS's gcd through ORFS"),
                          ("gcd_no_tree_rebuild", "orfs_gcd_plant.bg.log",
                           "gcd with the planted no_tree_rebuild.patch (must fail on slew)")):
        chk = paths.BUILD / "orfs" / f"{top}.check.json"
        if not ran(paths.BUILD / bg):
            continue
        if not chk.is_file():
            out.append(f"stage {what} (background): no {chk}")
            continue
        r = json.loads(chk.read_text())
        o, s, t = r["orfs"], r["signoff"], r["signoff"].get("timing", {})
        line = (f"stage {what} (background): ORFS {o.get('seconds', '?')} s, {sum(o['cells'].values())} cells, "
                f"route violations {o['route_violations']}, KLayout {o['klayout_drc']}")
        if "magic" in s:
            line += (f", Magic {s['magic']['drc']}, LVS {'match' if s['lvs']['match'] else 'MISMATCH'}, antenna "
                     f"violations {len(s['antenna']['failures'])}, diodes {o['antenna_diodes']['count']}")
        if "rtlcheck" in r:
            c = r["rtlcheck"]
            line += (f", rtlcheck {c['compared']} bits compared, {len(c['bad'])} wrong, "
                     f"{len(c['never'])} of {len(c['toggles'])} output bits never toggled ({c['seconds']:.0f} s, "
                     f"ngspice {c['ngspice_maxrss_mb']} MB)")
        slack = ", ".join(f"{c} setup {t[c]['setup_ff']:.0f} / hold {t[c]['hold_ff']:.0f} ns" for c in ("tt", "ss")
                          if c in t and t[c].get("setup_ff") is not None and t[c].get("hold_ff") is not None)
        sl = ", ".join(f"{c} worst STSCL input slew {t[c]['stscl_slew']:.0f} ns" for c in ("tt", "ss")
                       if c in t and t[c].get("stscl_slew") is not None)
        out.append(line + (f", {slack}" if slack else "") + (f", {sl}" if sl else "")
                   + f", {len(t.get('failures', []))} timing failures")
    return out


def main(argv: list[str]) -> int:
    py = sys.executable
    lanes = lanes_of(argv)
    paths.pdk_root()  # the kit before any stage (KitError: one line on stderr, exit 2)
    summary, ok = [], True
    for name, cmd in (("build", [py, "-m", "stscl.build"]), ("library", [py, "-m", "stscl.views.library"])):
        rc, dt, last = _stage(name, cmd)
        summary.append(f"stage {name}: {dt:.0f} s, exit {rc}: {last}")
        if rc:
            print("\n".join(summary))
            return rc
    OUT.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    first = lanes[0][0]
    procs = {}
    for name, args in lanes:  # the first lane through a pipe (printed as it comes), the others into their logs
        log = OUT / f"lane_{name.lower()}.log"
        out = subprocess.PIPE if name == first else open(log, "w")
        procs[name] = (subprocess.Popen([py, "-m", "pytest", *args], cwd=paths.ROOT, stdout=out,
                                        stderr=subprocess.STDOUT, text=True), log)
        if out is not subprocess.PIPE:
            out.close()  # the lane writes through its own copy
        print(f"=== stage tests, lane {name}: pytest {' '.join(args)} (output: {'here' if name == first else log})",
              flush=True)
    texts, ends = {}, {}

    def ended(name, proc):  # when each other lane ends, while the first one prints
        proc.wait()
        ends[name] = time.time() - t0
    waits = [threading.Thread(target=ended, args=(n, pl[0])) for n, pl in procs.items() if n != first]
    for w in waits:
        w.start()
    p, log = procs[first]
    with open(log, "w") as f:
        lines = []
        for line in p.stdout:
            f.write(line)
            lines.append(line)
            print(line, end="", flush=True)
    p.wait()
    texts[first], ends[first] = "".join(lines), time.time() - t0
    for w in waits:
        w.join()
    for name, (p, log) in procs.items():
        if name != first:
            texts[name] = log.read_text()
    total: dict[str, int] = {}
    for name, (p, log) in procs.items():
        if name != first:
            print(f"=== lane {name} ({log}):\n{texts[name]}", end="", flush=True)
        c = closing(texts[name])
        if c is None:
            ok = False
            summary.append(f"stage tests, lane {name}: {ends[name]:.0f} s, exit {p.returncode}: no pytest closing "
                           f"line ({log})")
            continue
        ok = ok and p.returncode == 0 and not c.get("failed") and not c.get("error")
        for k, v in c.items():
            total[k] = total.get(k, 0) + v
        summary.append(f"stage tests, lane {name}: {ends[name]:.0f} s, exit {p.returncode}, "
                       + ", ".join(f"{v} {k}" for k, v in c.items()))
    summary += background_lines(since=t0)
    print("\n=== stages")
    print("\n".join(summary))
    print(f"{total.get('passed', 0)} passed, {total.get('failed', 0) + total.get('error', 0)} failed", flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
