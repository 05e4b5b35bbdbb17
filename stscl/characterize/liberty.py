"""The Liberty writer: one library per corner from the characterisation results.

Units: 1 ns, 1 pF, 1 V, 1 nW (leakage), 1 pJ (internal power).  The operating
point in the header (VPWR, IREF, temperature, the corner name) is given by the
caller, defaulting to :mod:`stscl.tech.oppoint`.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from stscl.tech import paths
from stscl.cells.logic import ccell, liberty_expr, n_rail_expr, when_of
from stscl.characterize.arcs import CMOS_SLEWS_NS, LOADS_PF, REF_LOAD_PF, REF_SLEW_NS, SLEWS_NS, pin_caps, tables
from stscl.characterize.netlists import ALL_CELLS, BIAS
from stscl.characterize.seqsearch import GUARD_NS, PUSH_OUT, RES_NS, STATE_MARGIN_NS, VERIFY_MARGIN
from stscl.tech.oppoint import IREF, TEMP, VDD, corner_name

LIB_DIR = paths.LIB_DIR
LIBRARY = "stscl"


def library_name(iref: float = IREF) -> str:
    """``stscl`` at the nominal tail current, else with it in the name (kit style): ``stscl_1na``."""
    return LIBRARY if abs(iref - IREF) < 1e-3 * IREF else f"{LIBRARY}_{iref * 1e9:g}na".replace(".", "p")


def lib_path(corner: str, temp: float = TEMP, vdd: float = VDD, iref: float = IREF) -> Path:
    return LIB_DIR / f"{library_name(iref)}__{corner_name(corner, temp, vdd)}.lib"


def fmt(x: float) -> str:
    """Fixed number format of every Liberty value (4 significant digits)."""
    s = f"{x:.4g}"
    if "e" in s and abs(x) >= 1:  # 12345.678 -> "12350", not 1.235e+04 nor all its digits
        s = f"{float(s):.0f}"
    elif "e" in s:
        s = f"{x:.6f}".rstrip("0").rstrip(".") if abs(x) >= 1e-6 else "0"
    return "0" if s in ("-0", "0.0") else s


def _tpl(kind: str, tag: str, slews) -> str:
    """Template names: del_1_4_4 / power_outputs_4_4 (STSCL slews), del_cmos_4_4 / power_cmos_4_4."""
    if kind == "del":
        return f"del_{tag or '1_'}{len(slews)}_{len(LOADS_PF)}"
    return f"power_{tag or 'outputs_'}{len(slews)}_{len(LOADS_PF)}"


def _row(v) -> str:
    return ", ".join(fmt(x) for x in v)


def _table(kind: str, template: str, t: np.ndarray, ind: str, slews=SLEWS_NS) -> list[str]:
    L = [f"{ind}{kind} (\"{template}\") {{",
         f"{ind}    index_1(\"{_row(slews)}\");",
         f"{ind}    index_2(\"{_row(LOADS_PF)}\");",
         f"{ind}    values(" + ", \\\n".join(
             (f"{ind}        " if k else "") + f"\"{_row(r)}\"" for k, r in enumerate(t)) + ");",
         f"{ind}}}"]
    return L


def _ts(iref: float) -> float:
    """How much slower every gate is than at the nominal IREF (Netlists.tscale)."""
    return max(1.0, IREF / iref)


def windows_lines(results: dict, iref: float = IREF) -> list[str]:
    """The header's statement of the settling windows, part of the tables' definition: a cell's
    internal nodes settle over tens of us, so the delay after a window and a closed cycle's energy
    move with it (scl2cmos tt, 300 ns, 10 fF: cell_fall 575.6 ns after 14 us, 586.8 after 20 us;
    scl_and3_sfb_1 internal power 19.3 aJ with 6 us, 21.0 with 20 us)."""
    from stscl.characterize.arcs import T_SETTLE, T_SETTLE_CELL, T_SETTLE_SFB
    from stscl.characterize.seqsearch import VERIFY_SETTLE
    from stscl.characterize.sequential import SETTLE_SHORT
    ts = _ts(iref)
    us = 1e6 * ts
    longer = []
    for n, r in sorted(results.items()):
        if "arcs" in r and isinstance(r["arcs"], dict) and "static" in r:
            c = ccell(n)
            base = T_SETTLE_CELL.get(n, T_SETTLE_SFB if c.sfb else T_SETTLE) * ts
            for i, evs in r["arcs"].items():
                w = max((e.get("settle", base) for e in evs), default=base)
                if w > base * (1 + 1e-9):
                    longer.append(f"{n} {i} {1e6 * w:g} us")
        for s_ns, w in sorted(r.get("c2q_windows", {}).items()):
            if w > SETTLE_SHORT[max(LOADS_PF)] * ts * (1 + 1e-9):
                longer.append(f"{n} clock-to-Q {s_ns:g} ns {1e6 * w:g} us")
    extra = ", ".join(longer) or "none"
    cells = ", ".join(f"{n} {T_SETTLE_CELL[n] * us:g} us" for n in sorted(T_SETTLE_CELL))
    return [f" * Settling windows at this IREF (10 nA / IREF = {ts:g} times those at 10 nA), after each input event:",
            f" * combinational cells {T_SETTLE * us:g} us (SFB cells {T_SETTLE_SFB * us:g} us; {cells});",
            f" * latches and flip-flops: clock-to-Q {SETTLE_SHORT[max(LOADS_PF)] * us:g} us, pin capacitance "
            f"{max(SETTLE_SHORT[REF_LOAD_PF], 2e-6) * us:g} us,",
            f" * constraint verification {VERIFY_SETTLE * us:g} us; longer where a copy had not settled: {extra}.",
            " * The internal energy's cycle is two segments (the deck's slowest input ramp and its window);",
            f" * pin capacitance: the charge from the start of the pair's ramp to 5 delays + {ts:g} us after its",
            f" * end (latches and flip-flops: {2 * ts:g} us after it)."]


def area_of(result: dict) -> float:
    return result["width_um"] * result["height_um"]


def liberty(corner: str, results: dict, areas: dict, bias_kind: str, missing: list[str],
            vdd: float = VDD, iref: float = IREF, temp: float = TEMP, failed: dict | None = None,
            notes=()) -> str:
    cond = corner_name(corner, temp, vdd)
    lib = f"{library_name(iref)}__{cond}"
    v = f"{float(vdd)}"  # "1.0"
    L = [f"/* {lib}: STSCL cells for sky130A, generated by stscl/characterize/charlib.py from ngspice runs on the",
         " * Magic-extracted netlists (R and C) of every cell, at corner " + corner + f", {temp:g} C, VPWR = {v} V,",
         f" * IREF = {iref * 1e9:g} nA into scl_replica_bias ({'its extracted netlist' if bias_kind == 'extracted' else 'its HAND CDL: the extracted bias cell was not available'});",
         " * the timing decks hold VBN/VBP at that bias cell's DC outputs (ideal, as the supplies are).",
         " *",
         " * Delay threshold: a differential pin pair switches when the difference of its rails",
         " * (X_P - X_N, A_P - A_N) crosses zero; a single-ended CMOS pin (cmos2scl A, scl2cmos X)",
         " * at 50 % of VPWR.  input/output_threshold_pct = 50 means exactly that: 50 % of the span",
         " * from -VSW to +VSW of the difference.  Transitions: 20 % .. 80 % of that span.",
         " * Inputs are linear ramps between the levels an extracted scl_buf (plain cells) or",
         " * scl_buf_sfb_1 (SFB cells) puts out at this corner; outputs drive a capacitor on each rail.",
         " *",
         " * Differential pins: both rails are modelled explicitly.  X_P has the function of the cell",
         " * on the inputs' _P rails and timing arcs from every _P input; X_N has the complementary",
         " * function written on the _N rails and arcs from every _N input, with the same tables",
         " * (rise and fall exchanged).  OpenSTA ignores complementary_pin, so none is used.",
         " * VBN / VBP are bias inputs without arcs; their capacitance (and IREF's) is measured (AC at 1 kHz).",
         " * No cell is dont_use: each has a user_function_class of its own level family (plain / SFB),",
         " * so a resizer never swaps a plain cell for an SFB one; the flow keeps buffers off the bias and",
         " * differential nets with set_dont_touch on those nets (platform/stscl).",
         " * A CMOS input (cmos2scl A) has its own slew index (del_cmos_*, power_cmos_*): CMOS edges.",
         " * Leakage = static current drawn from VPWR in each input state x VPWR.",
         " * Internal power = energy drawn from VPWR over a closed input cycle beyond the quasi-static",
         " * current (a CMOS input: the settled states' currents), half to each edge, shared by the output",
         " * rails (stscl/characterize/power.py).",
         ] + windows_lines(results, iref) + [
         " *",
         " * Latches and flip-flops (stscl/characterize/sequential.py): ff/latch groups on CLK_P (a latch is",
         " * transparent while CLK_P is high; a flip-flop takes next_state at its rising edge); Q_P and Q_N",
         " * have arcs from CLK_P (rising_edge) and, in a latch, from D_P / D_N (combinational); setup and",
         " * hold of every data rail are related to CLK_P (CLK_N carries the same edge, as the pair's",
         " * zero crossing: it has no arcs).  Setup/hold/min pulse width: k-section search (stscl/characterize/",
         f" * seqsearch.py) at input slews {REF_SLEW_NS:g} ns and load {REF_LOAD_PF * 1000:g} fF, passing while the clock-to-Q (latch",
         " * setup: D-to-Q) delay stays within 10 % of its value far from the edge and the right state is taken",
         f" * (a latch's hold: Q keeps the held value), to {RES_NS:g} ns.  The written value is the passing end of the",
         f" * last interval plus {GUARD_NS * _ts(iref):g} ns, simulated again in a deck of its own beside a far reference",
         f" * (its delay within {100 * (PUSH_OUT - VERIFY_MARGIN):g} %; a criterion of the state alone {STATE_MARGIN_NS * _ts(iref):g} ns "
         f"before the value; moved out",
         f" * by {RES_NS * _ts(iref):g} ns while it fails there): never on the optimistic side.  Pin capacitance: the",
         " * charge into each rail while its pair moves, both directions (rise / fall; capacitance the larger).",
         " * No internal power on sequential cells; leakage = mean static current.",
         ]
    if missing:
        L.append(" * Not characterised (no extracted layout yet): " + ", ".join(missing) + ".")
    L += [f" * {ln}" for ln in notes]
    for n, why in sorted((failed or {}).items()):
        L.append(f" * FAILS at this corner, left out of this file: {n}: {' '.join(why.split())}")
    L += [" */",
          f"library (\"{lib}\") {{",
          "    technology (\"cmos\");",
          "    delay_model : \"table_lookup\";",
          "    time_unit : \"1ns\";",
          "    voltage_unit : \"1V\";",
          "    current_unit : \"1mA\";",
          "    leakage_power_unit : \"1nW\";",
          "    pulling_resistance_unit : \"1kohm\";",
          "    capacitive_load_unit (1.0, \"pf\");",
          "    revision : 1.0;",
          "    default_cell_leakage_power : 0.0;",
          "    default_fanout_load : 1.0;",
          "    default_inout_pin_cap : 0.0;",
          "    default_input_pin_cap : 0.0;",
          "    default_output_pin_cap : 0.0;",
          f"    default_max_transition : {fmt(max(SLEWS_NS))};",
          f"    default_operating_conditions : \"{cond}\";",
          f"    operating_conditions (\"{cond}\") {{",
          f"        voltage : {v};",
          "        process : 1.0;",
          f"        temperature : {fmt(temp)};",
          "        tree_type : \"balanced_tree\";",
          "    }",
          "    nom_process : 1.0;",
          f"    nom_temperature : {fmt(temp)};",
          f"    nom_voltage : {v};",
          f"    voltage_map (\"VPWR\", {v});",
          "    voltage_map (\"VGND\", 0.0);",
          "    voltage_map (\"VNB\", 0.0);",
          "    input_threshold_pct_fall : 50.0;",
          "    input_threshold_pct_rise : 50.0;",
          "    output_threshold_pct_fall : 50.0;",
          "    output_threshold_pct_rise : 50.0;",
          "    slew_lower_threshold_pct_fall : 20.0;",
          "    slew_lower_threshold_pct_rise : 20.0;",
          "    slew_upper_threshold_pct_fall : 80.0;",
          "    slew_upper_threshold_pct_rise : 80.0;",
          "    slew_derate_from_library : 1.0;"]
    for tag, slews in (("", SLEWS_NS), ("cmos_", CMOS_SLEWS_NS)):
        L += [f"    lu_table_template (\"{_tpl('del', tag, slews)}\") {{",
              "        variable_1 : \"input_net_transition\";",
              "        variable_2 : \"total_output_net_capacitance\";",
              f"        index_1 (\"{_row(slews)}\");",
              f"        index_2 (\"{_row(LOADS_PF)}\");",
              "    }",
              f"    power_lut_template (\"{_tpl('power', tag, slews)}\") {{",
              "        variable_1 : \"input_transition_time\";",
              "        variable_2 : \"total_output_net_capacitance\";",
              f"        index_1 (\"{_row(slews)}\");",
              f"        index_2 (\"{_row(LOADS_PF)}\");",
              "    }"]
    for name in [n for n in ALL_CELLS if n in results]:
        res = results[name]
        if "seq" in res:
            L += [""] + seq_cell_group(name, res, areas[name], _tpl("del", "", SLEWS_NS), _tpl("power", "", SLEWS_NS),
                                       vdd)
        else:
            L += [""] + cell_group(name, res, areas[name], vdd)
    L.append("}")
    return "\n".join(L) + "\n"


def _pg(ind: str) -> list[str]:
    return [f"{ind}pg_pin (\"VGND\") {{", f"{ind}    pg_type : \"primary_ground\";",
            f"{ind}    related_bias_pin : \"VNB\";", f"{ind}    voltage_name : \"VGND\";", f"{ind}}}",
            f"{ind}pg_pin (\"VNB\") {{", f"{ind}    pg_type : \"pwell\";",
            f"{ind}    physical_connection : \"device_layer\";", f"{ind}    voltage_name : \"VNB\";", f"{ind}}}",
            f"{ind}pg_pin (\"VPWR\") {{", f"{ind}    pg_type : \"primary_power\";",
            f"{ind}    voltage_name : \"VPWR\";", f"{ind}}}"]


def _plain_input(pin: str, ind: str, cap=None, max_tr: float | None = None) -> list[str]:
    """An input pin; ``cap`` (rise, fall) for a logic input, a single number for a bias pin."""
    L = [f"{ind}pin (\"{pin}\") {{", f"{ind}    direction : \"input\";"]
    if isinstance(cap, tuple):
        L += [f"{ind}    capacitance : {fmt(max(cap))};", f"{ind}    rise_capacitance : {fmt(cap[0])};",
              f"{ind}    fall_capacitance : {fmt(cap[1])};", f"{ind}    max_transition : {fmt(max_tr)};"]
    elif cap is not None:
        L.append(f"{ind}    capacitance : {fmt(cap)};")
    L += [f"{ind}    related_ground_pin : \"VGND\";", f"{ind}    related_power_pin : \"VPWR\";", f"{ind}}}"]
    return L


def function_class(name: str) -> str:
    """``user_function_class``: cells a resizer may swap share one.  A drive suffix (_1, _2 ...)
    is dropped, the level family is kept: scl_buf_sfb_1 and a later scl_buf_sfb_2 share
    "scl_buf_sfb", never "scl_buf" (plain and SFB outputs drive different levels)."""
    return re.sub(r"_\d+$", "", name)


def cell_group(name: str, res: dict, area: float, vdd: float = VDD) -> list[str]:
    ind = "        "
    L = [f"    cell (\"{name}\") {{", f"{ind}area : {fmt(area)};",
         f"{ind}user_function_class : \"{function_class(name)}\";"]
    if name == BIAS:
        L += [f"{ind}cell_leakage_power : {fmt(res['idd'] * vdd * 1e9)};"] + _pg(ind)
        L += _plain_input("IREF", ind, res["bias_caps"]["IREF"])
        for p in ("VBN", "VBP"):
            L += [f"{ind}pin (\"{p}\") {{", f"{ind}    direction : \"output\";",
                  f"{ind}    related_ground_pin : \"VGND\";", f"{ind}    related_power_pin : \"VPWR\";", f"{ind}}}"]
        L.append("    }")
        return L
    c = ccell(name)
    leak = [(when_of(c, s["state"]), s["idd"] * vdd * 1e9) for s in res["static"]]
    for w, v in leak:  # a tie cell has one state and no condition
        L += [f"{ind}leakage_power () {{", f"{ind}    value : {fmt(v)};"]
        L += [f"{ind}    when : \"{w}\";"] if w else []
        L.append(f"{ind}}}")
    L.append(f"{ind}cell_leakage_power : {fmt(sum(v for _, v in leak) / len(leak))};")
    L += _pg(ind)
    slews = tuple(res["slews"])
    dtpl, ptpl = (_tpl(k, "" if c.in_diff else "cmos_", slews) for k in ("del", "power"))
    for i in c.inputs:
        caps = pin_caps(res, i)
        if c.in_diff:
            L += _plain_input(f"{i}_P", ind, caps["P"], max(slews)) + _plain_input(f"{i}_N", ind, caps["N"], max(slews))
        else:
            L += _plain_input(i, ind, caps["P"], max(slews))
    for p in ("VBN", "VBP"):
        if p in c.pins:
            L += _plain_input(p, ind, res["bias_caps"][p])
    tabs = {i: tables(res, i) for i in c.inputs}
    if c.out_diff:
        outs = [("X_P", liberty_expr(c.expr), False),
                ("X_N", n_rail_expr(c) if c.in_diff else f"!{liberty_expr(c.expr)}", True)]
    else:
        outs = [("X", liberty_expr(c.expr), False)]
    maxtr = max((float(t[k].max()) for t in tabs.values() for k in ("rise_transition", "fall_transition")),
                default=None)  # None: constant outputs (tie cell)
    for pin, func, neg in outs:
        L += [f"{ind}pin (\"{pin}\") {{", f"{ind}    direction : \"output\";", f"{ind}    function : \"{func}\";",
              f"{ind}    max_capacitance : {fmt(max(LOADS_PF))};"]
        L += [f"{ind}    max_transition : {fmt(maxtr)};"] if maxtr is not None else []
        L += [f"{ind}    related_ground_pin : \"VGND\";", f"{ind}    related_power_pin : \"VPWR\";"]
        for i in c.inputs:
            t = tabs[i]
            rel = (f"{i}_N" if neg else f"{i}_P") if c.in_diff else i
            sw = (lambda a, b: (b, a)) if neg else (lambda a, b: (a, b))
            sns = res["sense"][i]
            if neg and not c.in_diff:  # cmos2scl X_N from single A: inverted sense
                sns = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(sns, sns)
            # the event's energy, shared by the output rails that toggle (both, or the one X)
            share = 1.0 / len(outs)
            rp, fp = sw(t["rise_power"], t["fall_power"])
            L += [f"{ind}    internal_power () {{", f"{ind}        related_pin : \"{rel}\";"]
            L += _table("rise_power", ptpl, rp * share, ind + "        ", slews)
            L += _table("fall_power", ptpl, fp * share, ind + "        ", slews)
            L.append(f"{ind}    }}")
            cr, cf = sw(t["cell_rise"], t["cell_fall"])
            rt, ft = sw(t["rise_transition"], t["fall_transition"])
            L += [f"{ind}    timing () {{", f"{ind}        related_pin : \"{rel}\";",
                  f"{ind}        timing_sense : \"{sns}\";", f"{ind}        timing_type : \"combinational\";"]
            L += _table("cell_rise", dtpl, cr, ind + "        ", slews)
            L += _table("cell_fall", dtpl, cf, ind + "        ", slews)
            L += _table("rise_transition", dtpl, rt, ind + "        ", slews)
            L += _table("fall_transition", dtpl, ft, ind + "        ", slews)
            L.append(f"{ind}    }}")
        L.append(f"{ind}}}")
    L.append("    }")
    return L


def _scalar(kind: str, v: float, ind: str) -> list[str]:
    return [f"{ind}{kind} (\"scalar\") {{", f"{ind}    values (\"{fmt(v)}\");", f"{ind}}}"]


def seq_cell_group(name: str, res: dict, area: float, dtpl: str, ptpl: str, vdd: float = VDD) -> list[str]:
    """A latch or flip-flop (results of :func:`sequential.characterise`)."""
    from stscl.cells import celltable
    c = celltable.cell(name)
    ind = "        "
    ck, q = f"{c.clock}_P", c.output
    L = [f"    cell (\"{name}\") {{", f"{ind}area : {fmt(area)};",
         f"{ind}user_function_class : \"{function_class(name)}\";",
         f"{ind}cell_leakage_power : {fmt(res['idd'] * vdd * 1e9)};"] + _pg(ind)
    if res["seq"] == "ff":
        L += [f"{ind}ff (\"IQ\", \"IQN\") {{", f"{ind}    clocked_on : \"{ck}\";",
              f"{ind}    next_state : \"{liberty_expr(c.function)}\";", f"{ind}}}"]
    else:
        L += [f"{ind}latch (\"IQ\", \"IQN\") {{", f"{ind}    enable : \"{ck}\";",
              f"{ind}    data_in : \"{liberty_expr(c.function)}\";", f"{ind}}}"]
    cons, ns = res["constraints"], 1e9
    for i in c.inputs:
        for rail in "PN":
            rise, fall = res["caps"][i][rail]
            pin = f"{i}_{rail}"
            L += [f"{ind}pin (\"{pin}\") {{", f"{ind}    direction : \"input\";",
                  f"{ind}    capacitance : {fmt(max(rise, fall))};", f"{ind}    rise_capacitance : {fmt(rise)};",
                  f"{ind}    fall_capacitance : {fmt(fall)};", f"{ind}    max_transition : {fmt(max(SLEWS_NS))};",
                  f"{ind}    related_ground_pin : \"VGND\";", f"{ind}    related_power_pin : \"VPWR\";"]
            if pin == ck:
                L += [f"{ind}    clock : true;",
                      f"{ind}    min_pulse_width_high : {fmt(cons[('mpw_high', 'D', 1)] * ns)};"]
                if res["seq"] == "ff":
                    L.append(f"{ind}    min_pulse_width_low : {fmt(cons[('mpw_low', 'D', 1)] * ns)};")
            if i != c.clock:
                edge = "rising" if res["seq"] == "ff" else "falling"
                for kind in ("setup", "hold"):
                    # a rising N rail is a falling pair: the rise/fall constraints swap on _N
                    up, down = cons[(kind, i, 1)] * ns, cons[(kind, i, 0)] * ns
                    if rail == "N":
                        up, down = down, up
                    L += [f"{ind}    timing () {{", f"{ind}        related_pin : \"{ck}\";",
                          f"{ind}        timing_type : \"{kind}_{edge}\";"]
                    L += _scalar("rise_constraint", up, ind + "        ") + _scalar("fall_constraint", down, ind + "        ")
                    L.append(f"{ind}    }}")
            L.append(f"{ind}}}")
    L += _plain_input("VBN", ind, res["bias_caps"]["VBN"]) + _plain_input("VBP", ind, res["bias_caps"]["VBP"])
    tabs = res["arcs"]
    maxtr = max(float(t["trans"].max()) for t in tabs.values())
    for pin, func, neg in ((f"{q}_P", "IQ", False), (f"{q}_N", "IQN", True)):
        L += [f"{ind}pin (\"{pin}\") {{", f"{ind}    direction : \"output\";", f"{ind}    function : \"{func}\";",
              f"{ind}    max_capacitance : {fmt(max(LOADS_PF))};", f"{ind}    max_transition : {fmt(maxtr)};",
              f"{ind}    related_ground_pin : \"VGND\";", f"{ind}    related_power_pin : \"VPWR\";"]
        arcs = [("c2q", ck, "rising_edge", "non_unate")]
        if res["seq"] == "latch":
            arcs.append(("d2q", f"D_{'N' if neg else 'P'}", "combinational", "positive_unate"))
        for arc, rel, ttype, sense in arcs:
            r, f = tabs[(arc, "rise")], tabs[(arc, "fall")]
            if neg:
                r, f = f, r
            L += [f"{ind}    timing () {{", f"{ind}        related_pin : \"{rel}\";",
                  f"{ind}        timing_sense : \"{sense}\";", f"{ind}        timing_type : \"{ttype}\";"]
            L += _table("cell_rise", dtpl, r["delay"], ind + "        ")
            L += _table("cell_fall", dtpl, f["delay"], ind + "        ")
            L += _table("rise_transition", dtpl, r["trans"], ind + "        ")
            L += _table("fall_transition", dtpl, f["trans"], ind + "        ")
            L.append(f"{ind}    }}")
        L.append(f"{ind}}}")
    L.append("    }")
    return L
