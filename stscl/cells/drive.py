"""Drive strengths of the SFB cells by the paper's square-root rule.

Tajalli/Alioto/Leblebici, TCAS-II 2009, Sec. III-C, eq. (8) (see
../shared/references/README.md), in the form the project derived from eq. (6)
(reports/datasheet.md, "Eq. (7) from eq. (6)": the printed (7) has alpha/gamma_I
where the derivation gives alpha*gamma_I; n is kept):

    gamma_I,opt = sqrt(gamma_C / alpha),   gamma_C = C_M / C_L,
    alpha = 3.2 n U_T / (ln2 V_SW),        gamma_I = I_SS,C / (2 I_B).

So the follower current that is optimum for a load C_L is
I_B = (I_SS,C / 2) sqrt(alpha C_L / C_M).  The x1 cell (its follower tail from
the cell table) is optimum for C_L1 = C_M / (alpha gamma_I1^2); drive xS is the
cell that is optimum for S * C_L1.  Its follower current in tail fingers is
recomputed here from the measured C_M, n and swing; C_M, n and V_SW move C_L1
but cancel in the ratio I_B(S) / I_B(1) = sqrt(S) -- the paper's rule, which the
test checks rather than assumes.

A tail unit here is one finger of the follower tail device (``celltable.SFTAIL``
with m = 1: nfet_01v8_lvt W 0.42 L 2 under the shared VBN plate, ~5 nA): the x1
cell has 2 fingers per follower, the core tail 2 fingers (10 nA).

The measured inputs (:data:`INPUTS`) are small and committed because the cell
table is read at import time, before any extraction exists; they were measured by
:func:`stscl.characterize.drivemeas.measure` and
``tests/characterize/test_drive_inputs.py`` re-measures them on the extracted
cells of build/ and checks them (and the finger counts) against this table.
"""
from __future__ import annotations

import json
import math
from pathlib import Path
from typing import NamedTuple

K_B, Q_E = 1.380649e-23, 1.602176634e-19
DRIVES = (2, 4)  # the drive strengths built beside x1

# Measured at tt, 25 C, 1.0 V, IREF 10 nA on the Magic-extracted scl_<f>_sfb_1 cells by
# stscl/characterize/drivemeas.py (4 significant digits): c_m = small-signal capacitance
# of the core output Y_P at the balanced DC point, F; vsw = |X_P - X_N| of the follower
# outputs, V (the smaller logic state); n_sf = slope factor of the follower device
# (celltable.SF) in weak inversion.
INPUTS = Path(__file__).with_name("drive_inputs.json")


def measured() -> dict:
    try:
        return json.loads(INPUTS.read_text())
    except FileNotFoundError:
        raise FileNotFoundError(f"{INPUTS} missing: run `python3 -m stscl.characterize.drivemeas --write`") from None


def ut(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q_E


def alpha(n: float, vsw: float, temp_c: float) -> float:
    """alpha = 3.2 n U_T / (ln2 V_SW) (eqs. 7-10, n kept)."""
    return 3.2 * n * ut(temp_c) / (math.log(2) * vsw)


def optimum_follower(c_l: float, c_m: float, n: float, vsw: float, core: float, temp_c: float) -> float:
    """Eq. (8): the follower current (in the unit of ``core``, I_SS,C) that is optimum for load c_l."""
    gamma_i = math.sqrt((c_m / c_l) / alpha(n, vsw, temp_c))
    return core / (2.0 * gamma_i)


def optimum_load(i_b: float, c_m: float, n: float, vsw: float, core: float, temp_c: float) -> float:
    """Eq. (8) inverted: the load for which a follower current i_b is optimum."""
    gamma_i = core / (2.0 * i_b)
    return c_m / (alpha(n, vsw, temp_c) * gamma_i ** 2)


class Drive(NamedTuple):
    drive: int  # S
    c_l_opt: float  # F, the load this drive is optimum for
    exact: float  # follower tail fingers by eq. (8)
    fingers: int  # rounded to whole fingers
    error: float  # fingers / exact - 1


def follower_fingers(s: int, x1_fingers: int, core_fingers: int, c_m: float, n: float, vsw: float,
                     temp_c: float) -> Drive:
    """Follower tail fingers of drive xS from the x1 cell's design point and eq. (8)."""
    c_l1 = optimum_load(x1_fingers, c_m, n, vsw, core_fingers, temp_c)
    exact = optimum_follower(s * c_l1, c_m, n, vsw, core_fingers, temp_c)
    fingers = max(1, round(exact))
    return Drive(s, s * c_l1, exact, fingers, fingers / exact - 1.0)


def drive_of(name: str, s: int, x1_fingers: int, core_fingers: int, inputs: dict | None = None) -> Drive:
    """Drive xS of logic function ``name`` (e.g. "mux2") from the measured inputs."""
    m = inputs or measured()
    try:
        cm, vsw = m["cells"][name]["c_m"], m["cells"][name]["vsw"]
    except KeyError:
        raise KeyError(f"stscl/cells/drive.py: no measured C_M / swing for scl_{name}_sfb_1 "
                       "(run `python3 -m stscl.characterize.drivemeas`)") from None
    return follower_fingers(s, x1_fingers, core_fingers, cm, m["n_sf"], vsw, m["temp_c"])
