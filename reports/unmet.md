# Unmet figures

The one list of every figure the project states, or an issue asks for, that is not met yet.
`.ci/run` prints this file at the end of every run; `tests/test_unmet.py` checks its form.
No release (git tag `v*`) is cut while this table holds a row (README, "Releases").
A row leaves the table only in the change that meets its figure, with the measurement.

| figure | target | measured | where measured |
|---|---|---|---|
| SFB ring γ_I = 0.09 (ring8_sfb_g010, scl_mux2_sfb_5) oscillates | oscillation at tt and ss, every bank load 0–400 fF | tt (25 °C): no oscillation at 10, 25, 100, 200, 400 fF; at 0 and 50 fF 234 / 69 kHz, faster than at ss (47 / 32 kHz), not the expected mode; ss: 13.3–47.0 kHz | `make ring`, reports/datasheet.md (extracted macros) |
| swing over the operating grid (issue 12): 5 corners × VDD 0.7/1.0/1.8 V × −40/27/125 °C × IREF 1/10 nA, one replica bias, no trimming | ≥ 200 mV, right sign, every point (or a proven physical limit) | 112 of 360 points (scl_buf, scl_and2, extracted, first-release bias cell) | issue 12 text (measurement of the first release) |
| swing at VDD 1.8 V (issue 12) | ≥ 200 mV at every corner | 0–2 mV at every corner (bias loop out of range; holds up to 1.08–1.35 V) | issue 12 text |
| swing at 125 °C, 10 nA, tt, 1.0 V (issue 12) | ≥ 200 mV | 2–18 mV | issue 12 text |
| swing at IREF 1 nA, 1.0 V (issue 12) | ≥ 200 mV, right logic, tt/ss/ff/sf/fs | dead at tt/ff/sf; scl_and2 wrong logic; needs ≥ 2.1 nA (tt), 5.5 (ff), 4.9 (sf) | issue 12 text |
| SFB swing at 0.7 V (issue 12) | ≥ 200 mV at every corner | 84 mV (ss), 0 mV (fs) | issue 12 text |
| Monte-Carlo yield, tt 1.0 V 10 nA, gates and bias mismatched (issue 12) | ≥ 99 % of 200 samples ≥ 200 mV, 0 wrong logic | 58 of 100 samples ≥ 200 mV (σ 60 mV) | issue 12 text (scl_buf with bias, `*_mm` models) |
| Monte-Carlo yield, tt 1.0 V 1 nA (issue 12) | ≥ 99 % ≥ 200 mV, 0 wrong logic | 1 of 100 ≥ 200 mV, 11 wrong logic | issue 12 text |
| sequential cells scl_dlatch, scl_dff, scl_dffr (issue 13, request's next release) | built, clean, characterised (tt, ss) | not built | — |
| scl_tie and the SFB x2 / x4 drives by the √S rule (issue 13, request's next release) | every logic cell, clean, characterised, in the committed Liberty | built, DRC 0 / LVS match, post-extraction check at tt and ss; Liberty generated but not yet committed (views/lib/*.lib holds none of the 13 cells) | `make cells`, `make pexcheck`; branch `drive` |
| SFB x2 / x4 cells placeable in the block flow (issue 13: the block uses the new cells) | every row cell fits between the hd taps (`tapcell -distance 22.08`, cells ≤ 21.62 µm) and the routed block is Magic LU.2-clean | scl_xor2_sfb_2 22.54, scl_maj3_sfb_2 22.08, scl_and3_sfb_4 22.54, scl_maj3_sfb_4 24.84, scl_xor2_sfb_4 25.30 µm wide: `make block` stops ("tap distance 22.08 um leaves no room for 25.3 um cells"); with taps at 25.76 µm the block routes (0 violations, LVS match, swing ≥ 209.7 mV, logic right) but Magic finds 23 LU.2 | `make block` (branch `drive`), reports/cells.md |
| Liberty transition tables rise with load (tests/views/test_views.py::test_liberty_structure) | every table strictly increasing along the load index | fails already on the committed Liberty (scl_and3_sfb_1 rise_transition, slew 3000 ns, 1 → 10 fF: 776.5 → 776.4 ns); the x2/x4 drives add 24 such tt tables (≤ 0.11 %, 1 → 10 fF) and 10 ss tables (≤ 1.0 %, 10 → 30 fF), all at the 3000 ns slew where the output follows the input ramp | build/lib_full (branch `drive`, `python3 -m stscl.characterize.charlib --out build/lib_full`) |
| RTL synthesis onto the library, `make synth` (issue 14) | structural netlist of library cells from RTL | not built; ABC reads 0 cells of the Liberty (all dont_use) | issue 14 text |
| Liberty views a flow eats (issue 14) | no negative delay or internal power; bias-pin capacitance; LEF/Liberty directions agree | cmos2scl X_P←A cell_fall −21.8 ns at 1 fF / 3000 ns; 72 internal-power tables with negative entries; VBN/VBP/IREF no capacitance; bias VBN/VBP output in Liberty, input in LEF | issue 14 text, views/lib/*.lib |
| Liberty corners 1 nA, 0.7/1.8 V, −40…125 °C, `make corners` (issue 15, request's next release) | files for every listed corner, ≥ 200 mV and > 4·n·U_T at each | only tt and ss at 25 °C, 1.0 V, 10 nA | views/lib/ |
