"""The block reports: ``reports/block.md`` (the small block, or why its flow
stopped) and ``reports/block_big.md`` (bias distribution at scale)."""
from __future__ import annotations

from pathlib import Path

from stscl.flow import block as blk
from stscl.tech import paths
from stscl.tech.oppoint import IREF

REPORT = paths.REPORTS / "block.md"
BIG_REPORT = paths.REPORTS / "block_big.md"


def _fmt_rules(rules: dict) -> str:
    return "; ".join(f"{k} ({v[0]})" for k, v in list(rules.items())[:6]) or "-"


def report(res: dict, big: dict | None = None) -> str:
    r = res["route"]
    L = ["# Block place and route", "",
         "Written by `python -m stscl.flow` (make block); do not edit.  Nothing routed is committed: the DEF, ODB,",
         "GDS and extracted netlists stay in `build/block/`.", "",
         f"## {res['block']} (`stscl/flow/block.py`)", "",
         "WAKE0 = MODE ? (A == B) : (A0 ^ B0) ^ (A1 ^ B1); WAKE1 = MODE ? (A1 == B1) : (A1 ^ B1); "
         "WAKE2 = MODE & ((A == B) & A0 | (A0 ^ B0)) through maj3/and3 (SFB, then plain); "
         "WAKE3 = MODE ? maj(A0 == B0, (A1 | B1) ^ (A0 & A1 & B0), A1 | B1) : (A1 | B1) & !(A0 & A1 & B0) "
         "through every SFB x2/x4 drive, A1 | B1 a maj3 with the constant 1 of scl_tie. "
         "WAKEQ: R0 <= WAKE0 (scl_dff), R1 <= R0 & !RST (scl_dffr) at the rising CLK edge, "
         "through a scl_dlatch transparent while CLK is low. "
         "CMOS in through cmos2scl, out through scl2cmos; bit 0 in plain cells, bit 1 in SFB cells "
         "(plain -> SFB at the SFB inputs, SFB -> plain through scl_buf); one scl_replica_bias "
         "whose VBN/VBP are routed signal nets to every gate.", "",
         "| item | value |", "|---|---|",
         f"| instances (logic) | {r['instances']} ({r['gates']} STSCL gates) |",
         "| cells | " + ", ".join(f"{k} x{v}" for k, v in sorted(r["cells"].items())) + " |",
         f"| die / core (um) | {r['die_um'][0]:.2f} x {r['die_um'][1]:.2f} / {r['core_um'][0]:.2f} x {r['core_um'][1]:.2f} |",
         f"| cell area (um^2, with taps/fill-free) | {r.get('cell_area', 0):.0f} |",
         f"| utilisation | {r.get('utilisation', '?')} % |",
         f"| wirelength (um) | {r['wirelength_um']:.0f} |",
         f"| tap columns (aligned, stscl/flow/taps.py) | {r.get('tap_pitch', 0):.2f} um apart; worst n-diff to a tap "
         f"licon (LU.2 < 15 um) {max(r.get('lu2_um', {0: 0}).values()):.2f} um |",
         f"| detailed-route violations | {r['violations']} |",
         f"| pin-access repair | {r.get('pa_log') or '-'} |",
         f"| Liberty | {r['lib_kind']} ({', '.join(Path(p).name for p in r['libs'].values())}) |"]
    for c, s in res.get("sta", {}).items():
        L.append(f"| OpenSTA {c}: worst path | {s['worst_ns']:.1f} ns, {s['from']} -> {s['to']} "
                 f"(unlinked {s['unlinked']}, not annotated {s['not_annotated'] if s['spef'] else 'no SPEF'}) |")
    if "magic" in res:
        L += [f"| Magic drc(full), flattened block | {res['magic']['drc']} ({_fmt_rules(res['magic']['rules'])}) |",
              f"| KLayout sky130A_mr.drc (feol, beol, offgrid) | {res['klayout']['drc']} ({_fmt_rules(res['klayout']['rules'])}) |",
              f"| netgen LVS (extracted vs write_verilog -include_pwr_gnd + CDL + hd spice) | "
              f"{'match' if res['lvs']['match'] else 'MISMATCH'} |"]
        bz = res["bias"]
        L.append(f"| bias reach (extracted) | {bz['biased']} gates/converters on the VBN/VBP of "
                 f"{bz['bias_cells']} bias cell(s); {len(bz['bad'])} wrong; rails separate: {bz['rails_separate']} |")
    if "spice" in res:
        sp = res["spice"]
        L.append(f"| ngspice {sp['corner']}, extracted block with routing C, clocked | min gate swing "
                 f"{sp['min_swing_mv']} mV over {sp['gates']} gates x {sp['steps']} vectors; outputs compared "
                 f"{sp['compared']}, logic errors {len(sp['bad_logic'])} |")
    tm = res["time"]
    L.append("| run time (s) | " + ", ".join(f"{k} {v}" for k, v in tm.items()) + " |")
    if big:
        L += ["", "## Bias distribution at scale (`make block-big`)", ""] + big_lines(big)
    return "\n".join(L) + "\n"


def big_lines(big: dict) -> list[str]:
    L = ["One scl_replica_bias per cluster of gates, pre-placed on a grid; after global placement every gate's",
         "VBN/VBP is reconnected to the nearest bias cell, so each bias net spans one neighbourhood.",
         f"Each bias cell has its own IREF port (one mirrored {IREF * 1e9:g} nA branch per cluster from the chip "
         "reference).", "",
         "| block | gates | bias cells | VBN fanout | route violations | openroad time (s) | threads |",
         "|---|---|---|---|---|---|---|"]
    for row in big.get("runs", []):
        L.append(f"| {row['block']} | {row['gates']} | {row['bias_cells']} | {row['fanout']} | {row['violations']} | "
                 f"{row['time_s']} | {row['threads']} |")
    if big.get("note"):
        L += ["", big["note"]]
    return L


def failure_report(b: blk.Block, err: Exception, secs: float) -> str:
    used = b.cells_used()
    return "\n".join([
        "# Block place and route", "",
        "Written by `python -m stscl.flow` (make block); do not edit.", "",
        f"## {b.name}: FLOW FAILED", "",
        f"{len(b.insts)} instances ({len(b.gates())} STSCL gates): "
        + ", ".join(f"{k} x{v}" for k, v in sorted(used.items())) + ".", "",
        "The flow stopped with:", "", "```", str(err).strip(), "```", "",
        f"Run time before the stop: {secs:.0f} s.  Logs in `build/block/`.", ""])


def big_report(row: dict, res: dict) -> str:
    """reports/block_big.md: one row of the scaling run, and its sign-off when it had one."""
    text = ["# Scaling block: bias distribution", "",
            "Written by `python -m stscl.flow big` (make block-big); do not edit.", ""] + big_lines({"runs": [row]})
    if "magic" in res:
        text += ["", f"Magic drc(full) {res['magic']['drc']}, KLayout {res['klayout']['drc']}, "
                     f"LVS {'match' if res['lvs']['match'] else 'MISMATCH'}, bias reach wrong: {len(res['bias']['bad'])}."]
    return "\n".join(text) + "\n"
