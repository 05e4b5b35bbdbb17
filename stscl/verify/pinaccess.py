"""Pin access: can OpenROAD's detailed router reach every signal pin of a cell?

Each cell is placed alone (in both row orientations, N and FS) in a small
floorplan on the hd tracks and `pin_access` is run; every "No access point"
names a pin the router could not reach.

    python -m stscl.verify.pinaccess [CELL ...]
"""
from __future__ import annotations

import re
import sys
import tempfile
from pathlib import Path

from stscl import build
from stscl.verify import lefcheck
from stscl.verify.tools import pdk_root, run, tool

TCL = """
read_lef {tlef}
read_lef {hdlef}
read_lef {lef}
read_verilog top.v
link_design top
initialize_floorplan -site unithd -additional_sites unithddbl -die_area {{0 0 {dw} 22.0}} -core_area {{2.3 5.44 {cw} 16.32}}
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
set block [ord::get_db_block]
foreach i [$block getInsts] {{
  $i setOrient {orient}
  $i setLocation 2300 {y}
  $i setPlacementStatus PLACED
}}
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 1 -min_distance 0.5
set_routing_layers -signal met1-met4
catch {{pin_access}} e
puts PA_DONE
exit
"""

POWER = {"VPWR", "VGND", "VNB", "VPB"}


def signal_pins(lef_text: str, cell: str) -> list[str]:
    pins = lefcheck.parse_lef(lef_text).get(cell)
    if pins is None:
        raise KeyError(f"{cell}: not in the LEF")
    return [p for p in pins if p not in POWER]


def check(cell: str, lef: Path) -> dict[str, list[str]]:
    """{orientation: [pins without an access point]} for one cell."""
    text = Path(lef).read_text()
    pins = signal_pins(text, cell)
    size = re.search(rf"MACRO {cell}\b.*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)
    w = float(size.group(1))
    out = {}
    hd = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd"
    with tempfile.TemporaryDirectory() as d:
        d = Path(d)
        ports = ", ".join(pins)
        conns = ", ".join(f".{p}({p})" for p in pins)
        decl = "\n".join(f"  inout {p};" for p in pins)
        (d / "top.v").write_text(f"module top({ports});\n{decl}\n  {cell} u0 ({conns});\nendmodule\n")
        for orient, y in (("R0", 5440), ("MX", 5440 + 5440)):
            (d / "pa.tcl").write_text(TCL.format(tlef=hd / "techlef/sky130_fd_sc_hd__nom.tlef",
                                                 hdlef=hd / "lef/sky130_fd_sc_hd.lef", lef=lef,
                                                 dw=f"{w + 4.6:.2f}", cw=f"{2.3 + w + 0.46:.2f}",
                                                 orient=orient, y=y))
            log = run([tool("openroad"), "-exit", "-no_init", "pa.tcl"], d, d / "pa.log",
                      f"{cell}: OpenROAD pin access")
            if "PA_DONE" not in log:
                raise RuntimeError(f"{cell}: OpenROAD pin access did not finish:\n{log[-1500:]}")
            out[orient] = sorted(set(re.findall(r"No access point for \S+/(\S+)", log)))
    return out


def main(argv: list[str]) -> int:
    names = argv or build.LAYOUT_CELLS
    bad = 0
    for k, n in enumerate(names, 1):
        res = check(n, build.BUILD / n / f"{n}.lef")
        fails = {o: p for o, p in res.items() if p}
        bad += bool(fails)
        print(f"[{k}/{len(names)}] {n}: " + ("all pins reachable" if not fails else f"no access point: {fails}"),
              flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
