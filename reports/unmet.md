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
| sequential cells scl_dlatch, scl_dff, scl_dffr and scl_tie (issue 13, request's next release) | built, clean, characterised (tt, ss) | not built | — |
| SFB x2 / x4 drives by the √S rule (issue 13, request's next release) | every logic cell, clean, characterised | not built | — |
| sequential RTL through `make synth` (issue 14; needs issue 13's flip-flops) | a clocked RTL (tests/cases/wake_detect.v, synth_dff.v) maps through `dfflibmap` and simulates equal to its RTL | not yet possible: no cell with an `ff` group in views/lib; `make synth` stops with one line naming the flip-flop | tests/synth/test_synth.py |
| the wake block as RTL through the whole flow (issue 14, item 4) | tests/cases/wake_detect.v → `make synth` → ORFS → Magic/KLayout DRC 0, LVS match, ngspice equal to the RTL at tt | not done (needs the flip-flops); the combinational tests/cases/synth_alu.v goes through ORFS clean (route 0, KLayout 0, Magic 0, LVS match) | `python -m stscl.flow.orfs synth_alu --signoff` |
| Liberty views a flow eats (issue 14) | no negative delay or internal power; bias-pin capacitance; LEF/Liberty directions agree | regenerated into build/ (not committed): every delay > 0 (cmos2scl has a CMOS slew index), bias pins measured, directions agree; internal power still negative in 48 of 122 tables at tt (76 at ss), down to −0.039 fJ (tt) / −0.049 fJ (ss), was −1.99 fJ: BDD nodes recharging by leakage after the 6–14 µs window (scl_and3 C: +0.002 fJ with a 60 µs window, about twice the run time) | `python -m stscl.characterize.charlib --out build/lib_new`, stscl/characterize/power.py |
| characterisation time (tests/views `test_committed_liberty_equals_regenerated`) | < 20 min on 2 workers | 28.2 min (issue 14 bench: quasi-static and AC decks, CMOS input slews; measured beside other jobs, before cmos2scl's step went from 0.5 to 2.5 ns) | `python -m stscl.characterize.charlib --out build/lib_new` |
| Liberty corners 1 nA, 0.7/1.8 V, −40…125 °C, `make corners` (issue 15, request's next release) | files for every listed corner, ≥ 200 mV and > 4·n·U_T at each | only tt and ss at 25 °C, 1.0 V, 10 nA | views/lib/ |
