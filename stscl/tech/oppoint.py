"""The one operating point: supply, reference current, swing, temperature, corners.

Every bench, the Liberty header, the post-extraction check, the ring
measurements and the datasheet read these values from here.  The Liberty
corner name (``tt_025C_1v00``) is built from them, so the name says what was
simulated.

Sources: the request (``../shared/references/user-request.md``: 10 nA tail,
1.0 V, tt and ss, 200 mV swing); the paper's DC noise margin (130 mV) is a
comparison figure, not a pass mark.
"""
from __future__ import annotations

VDD = 1.0  # V, VPWR of the STSCL cells
IREF = 10e-9  # A, reference current = one tail unit (ISS of a plain gate)
ISS = IREF  # A, tail current of a plain gate (the bias cell mirrors IREF 1:1)
# A, the lowest IREF at which scl_replica_bias holds its replica swing >= VSW at every
# corner in CORNERS (schematic, 1.0 V, 25 C; tests/macros/test_ringgain.py checks it).  The
# first-release bias stopped at VBP 0.409 V at 0.91 nA (tt, swing 51 mV) and needed 2.5 nA; the
# current one holds at 0.9 nA, so every ring (also gamma_I 0.09: u = 10 nA/11) runs at 10 nA per
# stage.  The ring macros never bias a tail unit below it (stscl.macros.ring.iref).
IREF_BIAS_MIN = 0.9e-9
VSW = 0.200  # V, the swing every output must reach (target and pass mark)
TEMP = 25.0  # degC, every simulation
CORNERS = ("tt", "ss")  # the characterised process corners
NM_PAPER = 0.130  # V, DC noise margin the paper reports (comparison only)

# The operating range the library promises (issue 12): one replica bias, no trimming, every
# cell >= VSW with the right logic at every point of this grid.  The benches on the extracted
# cells (stscl.characterize.oprange, `make range`) read it here.
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")  # every corner section of the kit's combined library
GRID_VDDS = (0.7, 1.0, 1.8)  # V
GRID_TEMPS = (-40.0, 27.0, 125.0)  # degC
GRID_IREFS = (1e-9, 10e-9)  # A
GRID_TEMP_NOM = 27.0  # degC, the grid's room temperature (the kit's nominal)
# Monte-Carlo (the kit's <corner>_mm sections: Vt mismatch per device instance)
MC_CORNER = "tt"
MC_VDD = 1.0  # V
MC_IREFS = (10e-9, 1e-9)  # A, every sample is solved at each
MC_SAMPLES = 200  # the report's sample count
MC_SAMPLES_CI = 50  # the CI subset's
MC_YIELD = 0.99  # fraction of samples that must keep >= VSW (and none the wrong logic)
# supply disturbances (power-up, step, ripple) on the extracted bias cell and scl_buf
VDD_STEP = 0.100  # V, supply step
VDD_RIPPLE_PP = 0.100  # V peak to peak, supply ripple


def corner_name(corner: str, temp: float = TEMP, vdd: float = VDD) -> str:
    """Kit-style corner name: ('tt', 25, 1.0) -> 'tt_025C_1v00', ('ss', -40, 0.7) -> 'ss_n40C_0v70'."""
    t = f"n{abs(round(temp)):02d}" if temp < 0 else f"{round(temp):03d}"
    return f"{corner}_{t}C_{vdd:.2f}".replace(".", "v")
