"""The one rule table: every sky130 value a generator uses, under its rule name.

Values are in nanometres (integers, all on the 5 nm manufacturing grid).
Sources:
  [M] $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, drc section (rule names
      quoted in its messages, e.g. "N-well spacing < %d (nwell.2a)");
  [K] $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc;
  [L] $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
      and the hd cells' LEF/.mag (row, site, rail and implant-band geometry).
Nothing outside this module may hold a geometry number.
"""
from __future__ import annotations

from stscl import InputError

GRID = 5  # MANUFACTURINGGRID 0.005 [L]
MAG_UNIT = 5  # nm per Magic internal unit with "magscale 1 2"

# name: (value_nm, source)
TABLE: dict[str, tuple[int, str]] = {
    # --- diffusion / tap ----------------------------------------------------
    "difftap.1": (150, "M diff/tap width"),
    "difftap.2": (420, "M transistor width (non-sc device types)"),
    "difftap.3": (270, "M diff/tap spacing"),
    "difftap.4": (290, "M butting tap length"),
    "difftap.8": (180, "M nwell overlap of p-diffusion"),
    "difftap.9": (340, "M n-diffusion spacing to nwell"),
    "difftap.10": (180, "M nwell overlap of n-tap"),
    "difftap.11": (130, "M p-tap spacing to nwell"),
    "nsd.10b": (70110, "M n-tap minimum area, nm^2 (0.07011 um^2)"),
    # --- poly -----------------------------------------------------------------
    "poly.1a": (150, "M/K poly width"),
    "poly.2": (210, "M/K poly spacing"),
    "poly.4": (75, "M poly spacing to diffusion"),
    "poly.7": (250, "M diffusion overhang of transistor"),
    "poly.8": (130, "M poly endcap past transistor"),
    # --- licon ---------------------------------------------------------------
    "licon.1": (170, "M contact size"),
    "licon.2": (170, "M contact spacing"),
    "licon.5a": (40, "M diffusion enclosure of contact"),
    "licon.5b": (60, "M tap contact to butting diffusion"),
    "licon.5c": (60, "M diffusion enclosure of contact, one direction"),
    "licon.7": (120, "M tap enclosure of contact, one direction"),
    "licon.8": (50, "M poly enclosure of poly contact"),
    "licon.8a": (80, "M poly enclosure of poly contact, one direction"),
    "licon.9": (235, "M poly contact to p-diffusion (with psdm.5a)"),
    "licon.11": (55, "M diffusion contact to gate"),
    "licon.14": (190, "M poly contact to diffusion"),
    # --- li1 -----------------------------------------------------------------
    "li.1": (170, "M/K li1 width"),
    "li.3": (170, "M/K li1 spacing"),
    "li.5": (80, "M li1 enclosure of licon, one direction"),
    "li.6": (56100, "M/K li1 minimum area, nm^2 (0.0561 um^2)"),
    # --- mcon / met1 ---------------------------------------------------------
    "ct.1": (170, "M/K mcon size"),
    "ct.2": (190, "M/K mcon spacing"),
    "met1.1": (140, "M/K met1 width"),
    "met1.2": (140, "M/K met1 spacing"),
    "met1.4": (30, "M met1 enclosure of mcon"),
    "met1.5": (60, "M met1 enclosure of mcon, one direction"),
    "met1.6": (83000, "M/K met1 minimum area, nm^2 (0.083 um^2)"),
    # --- via1 / met2 / via2 / met3 (ring macros, cap bank: stscl/ring.py, stscl/capcell.py) ---
    "via1.m": (260, "M via1 as drawn in Magic = via.1a 0.15 + 2 * via.4a 0.055 (width v1/m1 260)"),
    "via1.s": (60, "M via1 spacing as drawn (via.2 0.17 - 2 * via.4a)"),
    "via1.dir": (30, "M met1 and met2 overlap of via1 in one direction (via.5a - via.4a, met2.5 - met2.4)"),
    "met2.1": (140, "M/K met2 width"),
    "met2.2": (140, "M/K met2 spacing"),
    "met2.6": (67600, "M/K met2 minimum area, nm^2 (0.0676 um^2)"),
    "via2.m": (280, "M via2 as drawn in Magic = via2.1a 0.2 + 2 * via2.4 0.04 (width v2/m2 280)"),
    "via2.s": (120, "M via2 spacing as drawn (via2.2 0.2 - 2 * via2.4)"),
    "via2.dir": (45, "M met2 overlap of via2 in one direction (via2.4a - via2.4)"),
    "met3.4": (25, "M met3 overlap of via2 (met3.4)"),
    "met3.1": (300, "M/K met3 width"),
    "met3.2": (300, "M/K met3 spacing"),
    "met3.6": (240000, "M/K met3 minimum area, nm^2 (0.24 um^2)"),
    # --- wells and implants --------------------------------------------------
    "nwell.1": (840, "M/K nwell width"),
    "nwell.2a": (1270, "M/K nwell spacing (touching wells merge)"),
    "lvtn.fet": (360, "M LVT FET to non-LVT FET (lvtn.3a)"),
    "lvtn.hvtp": (740, "M LVT FET to HVTP FET (lvtn.9)"),
    "lvtn.4b": (180, "M lvtn enclosure of gate, drawn by Magic"),
    "lvtn.2": (380, "K lvtn spacing"),
    "nsd.5a": (125, "M nsdm/psdm enclosure of diffusion (edge4way, as Magic grows implants)"),
    "nsdm.1": (380, "K nsdm spacing"),
    "psdm.1": (380, "K psdm spacing"),
    # --- hd row geometry [L] ---------------------------------------------------
    "site.w": (460, "L SITE unithd width"),
    "row.h": (2720, "L SITE unithd height"),
    "rail.w": (480, "L met1 VPWR/VGND rail width (0.48, centred on row edge)"),
    "rail.li": (170, "L li1 rail height (y -0.085..0.085)"),
    "rail.mcon.pitch": (460, "L rail mcon pitch"),
    "rail.mcon.offset": (145, "L rail mcon x offset"),
    "track.li.x": (230, "L li1 track offset x (pitch = site.w)"),
    "track.m1.pitch": (340, "L met1 pitch y"),
    "track.m1.offset": (170, "L met1 offset y"),
    "hd.nwell.y": (1305, "L hd nwell bottom within a row"),
    "hd.nwell.ovh": (190, "L hd nwell overhang past cell left/right/top edge"),
    "hd.nsdm.top": (1015, "L hd nsdm band top (= psdm/nsdm band gap 0.38 below 1.395)"),
    "hd.tap.nsdm.y": (1395, "L tapvpwrvgnd_1 nsdm bottom over the n-tap"),
    "hd.impl.ovh": (190, "L hd implant overhang past the row edge"),
    "hd.hvtp.y": (1250, "L hd hvtp band bottom"),
    "hd.tap.psdm.y": (975, "L tapvpwrvgnd_1 psdm top over the p-tap (psdm y 0.19..0.975)"),
    "psd.10b": (70110, "M p-tap minimum area, nm^2 (0.07011 um^2)"),
}


class RuleError(InputError, ValueError):
    pass


def _check(table: dict) -> None:
    for name, entry in table.items():
        if not (isinstance(entry, tuple) and len(entry) == 2):
            raise RuleError(f"rule table: entry '{name}' is not (value, source)")
        v, _src = entry
        if not isinstance(v, int) or v <= 0:
            raise RuleError(f"rule table: rule '{name}' has a bad value {v!r} (positive int nm expected)")
        if not name.endswith((".6", ".10b")) and v % GRID:
            raise RuleError(f"rule table: rule '{name}' = {v} nm is off the {GRID} nm grid")


_check(TABLE)


def r(name: str) -> int:
    """Value of rule *name* in nm; unknown names are a clear error."""
    try:
        return TABLE[name][0]
    except KeyError:
        raise RuleError(f"rule table: no rule named '{name}'") from None


def um(v_nm: int) -> float:
    return v_nm / 1000.0


def nm(v_um: float) -> int:
    """Round a micron value to the manufacturing grid, in nm."""
    return int(round(v_um * 1000.0 / GRID)) * GRID


def snap(v: int, step: int = GRID) -> int:
    """v rounded down to a multiple of step (the manufacturing grid unless told)."""
    return v - v % step


def ceil_to(v: int, step: int = GRID) -> int:
    """v rounded up to a multiple of step (the manufacturing grid unless told)."""
    return -(-v // step) * step
