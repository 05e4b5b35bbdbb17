"""Eight-stage ring-oscillator macros, plain STSCL and STSCL-SFB (issue 6).

After Tajalli/Alioto/Leblebici, TCAS-II 2009, Sec. IV (../shared/references/
README.md): eight MUX2 gates configured as buffers (S_N on VPWR, S_P on VGND:
the A input is selected; B_P/B_N on VGND), the loop closed with one P/N
crossing (stage 7 X_P -> stage 0 A_N), each macro with its own
``scl_replica_bias`` and, on both rails of every stage output, a metal load
capacitor :mod:`stscl.capcell` whose finger length the generator parameter
``cl`` selects (``cl = 0``: the gates' own load and the wiring only).

Equal total current: a plain stage draws the tail current I_SS = IREF; an SFB
stage draws I_SS,C + 2 I_B = u (1 + 2k), u the unit tail current (= IREF of
its bias cell, which mirrors IREF 1:1 into VBN) and k = I_B / u the follower
tail multiplier.  For 10 nA per stage the SFB ring's IREF is 10 nA / (1 + 2k);
gamma_I = I_SS,C / (2 I_B) = 1 / (2k).  The unit never goes below
``IREF_BIAS_MIN`` (the lowest IREF the replica bias holds its swing at, every
corner): the core of a stage is a replica of the bias cell's at u, and below
that floor the bias cell's VBP stops short, the core swing collapses and the
stage gain at the ring's balanced point falls under sec(pi/8) = 1.082 (no
oscillation; ringsim.stage_gain).  Such a ring runs at u (1 + 2k) per stage
instead of 10 nA; its plain reference ring in the datasheet is biased at the
same stage current (equal total current still holds).

Variants (gamma_I nominal): plain; SFB k = 1 (scl_mux2_sfb_1, 0.5); k = 1.5
(scl_mux2_sfb_1p5: three follower-tail fingers of half a unit, 1/3, the
nearest to 0.3 with the unit tail fingers); k = 5 (scl_mux2_sfb_5, 0.1).
The two extra SFB drives are ring-only cells (not library rows: every
library row would enter the Liberty, the block and the library array); their
LVS references are the hand-written ``cdl/scl_mux2_sfb_5.cdl`` and
``cdl/scl_mux2_sfb_1p5.cdl``.

Floorplan: one double-height row [tap | bias | tap | (mux | tap) x 8], a
routing channel above (VBN, VBP, IREF on met3) and one below (the 16 ring
nets on met3), the load capacitors below the lower channel, their VGND bus
tied to the row's VGND rail.  Pins are reached by :mod:`stscl.ringpins`.

    python -m stscl.macros.ring build [VARIANT ...]   # every variant x every load
    python -m stscl.macros.ring one VARIANT CL
"""
from __future__ import annotations

import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

from stscl import build
from stscl.tech import paths
from stscl.macros import capcell
from stscl.cells import celltable
from stscl.layout import scl as layout_scl
from stscl.verify import tools
from stscl.layout.geom import Cell, Rect
from stscl.layout.mag import write_mag
from stscl.macros.ringpins import M1, M2, V1, Landing, PinReq, plan
from stscl.tech.rules import GRID, r, snap
from stscl.tech.oppoint import IREF_BIAS_MIN, ISS  # ISS: total current per stage

BUILD = paths.BUILD / "ring"
CDL = paths.CDL
STAGES = 8
BIAS = "scl_replica_bias"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
M3, V2 = "metal3", "via2"

# variant -> (mux cell, follower tail multiplier k = I_B / unit; 0 = plain)
VARIANTS = {
    "plain": ("scl_mux2", 0.0),
    "sfb_g050": ("scl_mux2_sfb_1", 1.0),
    "sfb_g033": ("scl_mux2_sfb_1p5", 1.5),
    "sfb_g010": ("scl_mux2_sfb_5", 5.0),
}
LOADS_FF = (0, 10, 25, 50, 100, 200, 400)  # target C_L per node (fF), 0 = own load
CAP_W = 4000  # cap cell width (nm), the same in every macro


def gamma_i(variant: str) -> float | None:
    k = VARIANTS[variant][1]
    return 1.0 / (2.0 * k) if k else None


def iref(variant: str) -> float:
    """IREF of the ring's bias cell = the unit tail current u: ISS / (1 + 2k) for
    ISS per stage, but never below IREF_BIAS_MIN (see the module notes)."""
    k = VARIANTS[variant][1]
    return max(ISS / (1.0 + 2.0 * k), IREF_BIAS_MIN)


def stage_current(variant: str) -> float:
    """Nominal total current of one stage, u (1 + 2k)."""
    return iref(variant) * (1.0 + 2.0 * VARIANTS[variant][1])


def macro_name(variant: str, cl: int) -> str:
    return f"ring8_{variant}_c{cl:03d}"


# ---------------------------------------------------------------------------
# cells


def ring_cell(name: str) -> celltable.Cell:
    if name in celltable.CELLS:
        return celltable.CELLS[name]
    if name in celltable.RING_CELLS:
        return celltable.RING_CELLS[name]
    raise KeyError(f"unknown ring cell {name}")


@lru_cache(maxsize=None)
def layout(name: str) -> Cell:
    if name == BIAS:
        from stscl.layout import circuits as layout_circuits
        return layout_circuits.GENERATORS[BIAS](BIAS)
    return layout_scl.scl_core(ring_cell(name))


H = 2 * r("row.h")


@lru_cache(maxsize=None)
def landings(name: str) -> dict[str, Landing]:
    rh = r("row.h")
    if name == BIAS:
        reqs = [PinReq("VBN", "VBN", "up", H), PinReq("VBP", "VBP", "up", H), PinReq("IREF", "IREF", "up", H)]
    else:
        reqs = [PinReq("A_P", "A_P", "down", 0), PinReq("A_N", "A_N", "down", 0),
                PinReq("X_P", "X_P", "down", 0), PinReq("X_N", "X_N", "down", 0),
                PinReq("VBN", "VBN", "up", H), PinReq("VBP", "VBP", "up", H),
                PinReq("S_N", "VPWR", "rail", rh), PinReq("S_P", "VGND", "rail", 0),
                PinReq("B_P", "VGND", "rail", 0), PinReq("B_N", "VGND", "rail", 0)]
    return plan(layout(name), reqs)


# ---------------------------------------------------------------------------
# cap calibration (Magic extraction of the drawn cell)


def _magic_caps(d: Path, lengths: list[int]) -> dict[int, float]:
    d.mkdir(parents=True, exist_ok=True)
    lines = []
    for L in lengths:
        c = capcell.cap_cell(CAP_W, L)
        write_mag(c, d / f"{c.name}.mag")
        lines += [f"load {c.name}", "select top cell", "extract all", "ext2spice cthresh 0",
                  f"ext2spice -o {c.name}.spice"]
    tools.magic("\n".join(lines) + "\nputs MAGIC_DONE", d, "capcal", "cap calibration")
    out = {}
    for L in lengths:
        out[L] = node_cap(d / f"ring_cap_{L}.spice", "C")
    return out


def node_cap(spice: Path, node: str) -> float:
    """Total extracted capacitance (F) on ``node`` in a Magic netlist (every C
    element with that node on one side)."""
    tot = 0.0
    for ln in spice.read_text().splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0][:1].upper() == "C" and node in (f[1], f[2]):
            tot += spice_num(f[3])
    return tot


def spice_num(s: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    if not m:
        raise ValueError(s)
    v = float(m.group(1))
    sc = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
    return v * sc[m.group(2).lower()[:1]]


def calibrate_caps(force: bool = False) -> dict:
    """C(L) = a + b L of the cap cell, from Magic at two lengths."""
    f = BUILD / "capcal.json"
    if f.is_file() and not force:
        return json.loads(f.read_text())
    c = _magic_caps(BUILD / "capcal", [5000, 40000])
    b = (c[40000] - c[5000]) / 35000
    a = c[5000] - b * 5000
    res = {"a_F": a, "b_F_per_nm": b, "points": {str(k): v for k, v in c.items()}}
    BUILD.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps(res, indent=1))
    return res


def cap_length(cl_ff: int, cal: dict) -> int:
    L = (cl_ff * 1e-15 - cal["a_F"]) / cal["b_F_per_nm"]
    L = max(1000, int(round(L / (2 * GRID))) * 2 * GRID)
    return L


# ---------------------------------------------------------------------------
# assembly


def via2(top: Cell, x: int, y: int) -> None:
    """via2 centred on (x, y) with its met2 pad (vertical one-direction overlap) and met3 pad."""
    v, d, e = r("via2.m") // 2, r("via2.dir"), r("met3.4")
    top.paint(M2, Rect(x - v, y - v - d, x + v, y + v + d))
    top.paint(V2, Rect(x - v, y - v, x + v, y + v))
    top.paint(M3, Rect(x - v - e, y - v - e, x + v + e, y + v + e))


def via1(top: Cell, x: int, y: int) -> None:
    v, d = r("via1.m") // 2, r("via1.dir")
    top.paint(M1, Rect(x - v, y - v - d, x + v, y + v + d))
    top.paint(V1, Rect(x - v, y - v, x + v, y + v))
    top.paint(M2, Rect(x - v, y - v - d, x + v, y + v + d))


TRACK_W = 340  # met3 track width: via2 (0.28) + 2 x met3.4
TRACK_PITCH = TRACK_W + r("met3.2")
CH_GAP = 800  # row edge to the first track centre
WIRE_PITCH = 350  # wire to a via2 pad beside it: 0.07 + met2.2 + 0.14


def assign_tracks(spans: dict[str, tuple[int, int]]) -> dict[str, int]:
    """Greedy interval colouring: net -> track index (0 nearest the row)."""
    ends: list[int] = []
    out = {}
    for net, (a, b) in sorted(spans.items(), key=lambda kv: kv[1][0]):
        for k, e in enumerate(ends):
            if e + r("met3.2") + 2 * TRACK_W < a:
                ends[k] = b
                out[net] = k
                break
        else:
            ends.append(b)
            out[net] = len(ends) - 1
    return out


def assemble(variant: str, cl_ff: int, cal: dict | None = None) -> tuple[Cell, dict[str, Cell], dict]:
    """The macro: top shapes and instances, the child cells to write, and info."""
    mux, _k = VARIANTS[variant]
    name = macro_name(variant, cl_ff)
    top = Cell(name, 0, 0)
    site = r("site.w")
    rh = r("row.h")
    children = {mux: layout(mux), BIAS: layout(BIAS)}
    x = 0
    ntap = 0

    def tap():
        nonlocal x, ntap
        top.use(TAP, f"tap{ntap}b", x, 0, site, rh)
        top.use(TAP, f"tap{ntap}t", x, rh, site, rh, flip_y=True)
        ntap += 1
        x += site

    placed: list[tuple[str, str, int]] = []  # (instance, cell, x)
    tap()
    top.use(BIAS, "xbias", x, 0, children[BIAS].width, H)
    placed.append(("xbias", BIAS, x))
    x += children[BIAS].width
    tap()
    for i in range(STAGES):
        top.use(mux, f"x{i}", x, 0, children[mux].width, H)
        placed.append((f"x{i}", mux, x))
        x += children[mux].width
        tap()
    W = x

    # nets: stage i drives ring net i (P/N) into stage i+1; stage 7 crosses into stage 0
    def ring_net(inst: str, pin: str) -> str:
        i = int(inst[1:])
        if pin in ("X_P", "X_N"):
            return f"n{i}{pin[-1].lower()}"
        j = (i - 1) % STAGES
        pol = pin[-1].lower()
        if i == 0:
            pol = {"p": "n", "n": "p"}[pol]
        return f"n{j}{pol}"

    down: dict[str, list[int]] = {}
    up: dict[str, list[int]] = {}
    for inst, cname, cx in placed:
        for pin, lg in landings(cname).items():
            for l, rc in lg.all_shapes():
                top.paint(l, Rect(rc.x1 + cx, rc.y1, rc.x2 + cx, rc.y2))
            if lg.direction == "down":
                down.setdefault(ring_net(inst, pin), []).append(lg.x + cx)
            elif lg.direction == "up":
                up.setdefault(lg.net, []).append(lg.x + cx)

    # caps: one per ring net, under the driving stage's column
    caps: dict[str, tuple[int, Cell]] = {}
    if cl_ff > 0:
        cal = cal or calibrate_caps()
        cc = capcell.cap_cell(CAP_W, cap_length(cl_ff, cal))
        children[cc.name] = cc
        all_wx = [v for vs in down.values() for v in vs]
        for inst, cname, cx in placed[1:]:
            i = int(inst[1:])
            for j, pol in enumerate("pn"):
                caps[f"n{i}{pol}"] = (cx + j * (CAP_W + 600), cc)
        links = {}
        for net, (capx, cc_) in caps.items():
            cand = [xx for xx in range(capx + 300, capx + CAP_W - 300, 2 * GRID)
                    if all(abs(xx - w) >= 2 * WIRE_PITCH for w in all_wx)
                    and all(abs(xx - l) >= 2 * WIRE_PITCH for l in links.values())]
            if not cand:
                raise ValueError(f"{name}: no free x for the cap link of {net}")
            links[net] = snap(cand[len(cand) // 2], 2 * GRID)
    else:
        links = {}

    # bottom channel
    spans = {}
    for net, xs in down.items():
        xs2 = xs + ([links[net]] if net in links else [])
        spans[net] = (min(xs2) - 400, max(xs2) + 400)
    trk = assign_tracks(spans)
    ntr = max(trk.values()) + 1
    ty = {net: -(CH_GAP + k * TRACK_PITCH) for net, k in trk.items()}
    w2 = r("met2.1") // 2
    for net, xs in down.items():
        y = ty[net]
        a, b = spans[net]
        top.paint(M3, Rect(a + 250, y - TRACK_W // 2, b - 250, y + TRACK_W // 2))
        top.label(M3, Rect(a + 250, y - TRACK_W // 2, a + 600, y + TRACK_W // 2), net)
        for wx in xs:
            top.paint(M2, Rect(wx - w2, y, wx + w2, 0))
            via2(top, wx, y)
    bottom = -(CH_GAP + (ntr - 1) * TRACK_PITCH) - TRACK_W // 2
    info = {"macro": name, "variant": variant, "cell": mux, "cl_target_ff": cl_ff, "tracks_bottom": ntr}
    if caps:
        cap_top = bottom - 700
        cc_ = next(iter(caps.values()))[1]
        ycap = cap_top - cc_.height
        for k, (net, (capx, cc2)) in enumerate(sorted(caps.items())):
            top.use(cc2.name, f"c_{net}", capx, ycap, cc2.width, cc2.height)
            lx, y = links[net], ty[net]
            top.paint(M2, Rect(lx - w2, cap_top - 10, lx + w2, y))
            via2(top, lx, y)
        # VGND: a met3 strip over the caps' bottom buses, a riser to the row's VGND rail
        bh = capcell.bus_h()
        top.paint(M3, Rect(0, ycap, max(c[0] for c in caps.values()) + CAP_W, ycap + bh))
        rx = site // 2
        top.paint(M2, Rect(rx - w2, ycap + bh // 2, rx + w2, 0))
        via2(top, rx, ycap + bh // 2)
        via1(top, rx, 0)
        bottom = ycap
        info.update({"cap_cell": cc_.name, "cap_length_nm": cc_.height - 2 * bh})

    # top channel: VBN, VBP, IREF
    spans_t = {}
    for net, xs in up.items():
        lo = 0 if net == "IREF" else min(xs) - 400
        spans_t[net] = (lo, max(xs) + 400)
    trk_t = assign_tracks(spans_t)
    for net, xs in up.items():
        y = H + CH_GAP + trk_t[net] * TRACK_PITCH
        a, b = spans_t[net]
        x1 = 0 if net == "IREF" else a + 250
        top.paint(M3, Rect(x1, y - TRACK_W // 2, b - 250, y + TRACK_W // 2))
        if net != "IREF":
            top.label(M3, Rect(a + 250, y - TRACK_W // 2, a + 600, y + TRACK_W // 2), net)
        for wx in xs:
            top.paint(M2, Rect(wx - w2, H, wx + w2, y))
            via2(top, wx, y)
    ytop = H + CH_GAP + (max(trk_t.values())) * TRACK_PITCH + TRACK_W // 2
    iy = H + CH_GAP + trk_t["IREF"] * TRACK_PITCH
    top.port("IREF", M3, Rect(0, iy - TRACK_W // 2, 600, iy + TRACK_W // 2), "input", "signal")
    # supply ports on the rails (painted again at top level so the label has paint)
    hr = r("rail.w") // 2
    for y, n in ((0, "VGND"), (rh, "VPWR"), (H, "VGND")):
        rc = Rect(0, y - hr, W, y + hr)
        top.paint(M1, rc)
        top.port(n, M1, rc, "inout", "power" if n == "VPWR" else "ground")
    top.width, top.height, top.y0 = W, ytop - bottom, bottom
    bbox = top.bbox
    info.update({"width_um": W / 1000, "height_um": (ytop - bottom) / 1000,
                 "area_um2": W * (ytop - bottom) / 1e6, "bbox_nm": [bbox.x1, bbox.y1, bbox.x2, bbox.y2],
                 "iref_A": iref(variant), "gamma_i_nominal": gamma_i(variant)})
    return top, children, info


# ---------------------------------------------------------------------------
# build: Magic (DRC full on a flat copy, extraction, GDS, LEF), KLayout, netgen


def write_views(variant: str, cl_ff: int, d: Path, cal: dict | None = None) -> dict:
    """Only the .mag files of a macro (children, then the macro) into d; its info."""
    top, children, info = assemble(variant, cl_ff, cal)
    for c in [*children.values(), top]:
        write_mag(c, d / f"{c.name}.mag")
    return info


def build_macro(variant: str, cl_ff: int, cal: dict | None = None) -> dict:
    """The macro through the build pipeline (stscl.build): Magic views and DRC on
    the flattened macro, KLayout DRC, LVS against cdl/ring8_<variant>.cdl."""
    top, children, info = assemble(variant, cl_ff, cal)
    steps = build.macro_steps(top.name, CDL / f"ring8_{variant}.cdl", f"ring8_{variant}")
    return build.pipeline(top.name, BUILD / top.name, [*children.values(), top], steps, info)


def result(variant: str, cl_ff: int) -> dict:
    f = BUILD / macro_name(variant, cl_ff) / "result.json"
    if not f.is_file():
        raise FileNotFoundError(f"{f}: macro not built (make ring)")
    return json.loads(f.read_text())


def build_all(variants=None, loads=LOADS_FF, workers: int = 4) -> list[dict]:
    cal = calibrate_caps()
    for v in variants or VARIANTS:  # warm the per-cell landing plans before threading
        landings(VARIANTS[v][0])
    landings(BIAS)
    jobs = [(v, c) for v in (variants or VARIANTS) for c in loads]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        res = list(ex.map(lambda vc: build_macro(vc[0], vc[1], cal), jobs))
    for x in res:
        print(f"{x['macro']}: {x['width_um']:.1f} x {x['height_um']:.1f} um; Magic DRC {x['magic_drc']['count']}, "
              f"KLayout {x['klayout_drc']['count']}, LVS {'match' if x['lvs']['match'] else 'MISMATCH'} "
              f"({x['build_s']} s)", flush=True)
    return res


def main(argv: list[str]) -> int:
    if argv[:1] == ["build"]:
        unknown = [v for v in argv[1:] if v not in VARIANTS]
        if unknown:
            raise build.UnknownCell(f"unknown ring variant '{unknown[0]}' (known: {', '.join(VARIANTS)})")
        build.need_tools()
        fails = [f for x in build_all(argv[1:] or None) for f in build.failures(x)]
    elif argv[:1] == ["one"] and len(argv) == 3:
        if argv[1] not in VARIANTS:
            raise build.UnknownCell(f"unknown ring variant '{argv[1]}' (known: {', '.join(VARIANTS)})")
        build.need_tools()
        x = build_macro(argv[1], int(argv[2]))
        print(json.dumps(x, indent=1))
        fails = build.failures(x)
    else:
        print(__doc__, file=sys.stderr)
        return 2
    for f in fails:
        print(f"FAIL {f}", flush=True)
    return 1 if fails else 0


if __name__ == "__main__":
    raise SystemExit(build.cli(main, sys.argv[1:]))
