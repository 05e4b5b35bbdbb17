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
| RTL synthesis onto the library, `make synth` (issue 14) | structural netlist of library cells from RTL | not built; ABC reads 0 cells of the Liberty (all dont_use) | issue 14 text |
| Liberty views a flow eats (issue 14) | no negative delay or internal power; bias-pin capacitance; LEF/Liberty directions agree | cmos2scl X_P←A cell_fall −21.8 ns at 1 fF / 3000 ns; 72 internal-power tables with negative entries; VBN/VBP/IREF no capacitance; bias VBN/VBP output in Liberty, input in LEF | issue 14 text, views/lib/*.lib |
| Liberty corners 1 nA, 0.7/1.8 V, −40…125 °C, `make corners` (issue 15, request's next release) | files for every listed corner, ≥ 200 mV and > 4·n·U_T at each | only tt and ss at 25 °C, 1.0 V, 10 nA | views/lib/ |
| operating grid: scl_buf @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 184 mV; 0.7 V -40 °C 10 nA: 184 mV; 1 V -40 °C 1 nA: 179 mV; 1 V -40 °C 10 nA: 196 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 2 mV; 1 V 27 °C 1 nA: 55 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 16 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 37 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 182 mV; 0.7 V -40 °C 10 nA: 182 mV; 1 V -40 °C 1 nA: 181 mV; 1 V -40 °C 10 nA: 196 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 5 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 119 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 196 mV; 0.7 V -40 °C 10 nA: 196 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 3 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 8 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 10 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 182 mV; 0.7 V -40 °C 10 nA: 182 mV; 1 V -40 °C 1 nA: 179 mV; 1 V -40 °C 10 nA: 190 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 139 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 183 mV; 0.7 V -40 °C 10 nA: 183 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 2 mV; 1 V 27 °C 1 nA: 54 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 15 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 35 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 181 mV; 0.7 V -40 °C 10 nA: 181 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 5 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 116 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 195 mV; 0.7 V -40 °C 10 nA: 195 mV; 1 V -40 °C 1 nA: 176 mV; 1 V -40 °C 10 nA: 194 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 3 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 8 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 180 mV; 0.7 V -40 °C 10 nA: 181 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 188 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 135 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 183 mV; 0.7 V -40 °C 10 nA: 183 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 2 mV; 1 V 27 °C 1 nA: 54 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 15 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 35 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 181 mV; 0.7 V -40 °C 10 nA: 181 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 5 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 115 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 195 mV; 0.7 V -40 °C 10 nA: 195 mV; 1 V -40 °C 1 nA: 176 mV; 1 V -40 °C 10 nA: 194 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 3 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 8 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 180 mV; 0.7 V -40 °C 10 nA: 181 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 188 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 134 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 183 mV; 0.7 V -40 °C 10 nA: 183 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 2 mV; 1 V 27 °C 1 nA: 54 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 15 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 35 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 181 mV; 0.7 V -40 °C 10 nA: 181 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 5 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 115 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 195 mV; 0.7 V -40 °C 10 nA: 195 mV; 1 V -40 °C 1 nA: 176 mV; 1 V -40 °C 10 nA: 194 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 3 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 8 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 180 mV; 0.7 V -40 °C 10 nA: 181 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 188 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 134 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 182 mV; 0.7 V -40 °C 10 nA: 182 mV; 1 V -40 °C 1 nA: 177 mV; 1 V -40 °C 10 nA: 193 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 2 mV; 1 V 27 °C 1 nA: 52 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 14 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 32 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 5 of 18; fails: 0.7 V -40 °C 1 nA: 180 mV; 0.7 V -40 °C 10 nA: 180 mV; 1 V -40 °C 1 nA: 179 mV; 1 V -40 °C 10 nA: 193 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 5 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 110 mV; 1 V 125 °C 1 nA: 2 mV; 1 V 125 °C 10 nA: 195 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 194 mV; 0.7 V -40 °C 10 nA: 194 mV; 1 V -40 °C 1 nA: 175 mV; 1 V -40 °C 10 nA: 192 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 3 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 8 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 8 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 8 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 179 mV; 0.7 V -40 °C 10 nA: 179 mV; 1 V -40 °C 1 nA: 177 mV; 1 V -40 °C 10 nA: 187 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 129 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 182 mV; 0.7 V -40 °C 10 nA: 183 mV; 1 V -40 °C 1 nA: 177 mV; 1 V -40 °C 10 nA: 194 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 2 mV; 1 V 27 °C 1 nA: 53 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 14 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 33 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 180 mV; 0.7 V -40 °C 10 nA: 180 mV; 1 V -40 °C 1 nA: 179 mV; 1 V -40 °C 10 nA: 194 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 5 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 112 mV; 1 V 125 °C 1 nA: 2 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 194 mV; 0.7 V -40 °C 10 nA: 194 mV; 1 V -40 °C 1 nA: 176 mV; 1 V -40 °C 10 nA: 193 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 3 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 8 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 180 mV; 0.7 V -40 °C 10 nA: 180 mV; 1 V -40 °C 1 nA: 177 mV; 1 V -40 °C 10 nA: 187 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 131 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 181 mV; 0.7 V -40 °C 10 nA: 181 mV; 1 V -40 °C 1 nA: 190 mV; 1 V -40 °C 10 nA: 196 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 76 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 25 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 5 of 18; fails: 0.7 V -40 °C 1 nA: 127 mV; 0.7 V -40 °C 10 nA: 125 mV; 1 V -40 °C 1 nA: 184 mV; 1 V -40 °C 10 nA: 136 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 0.7 V 27 °C 10 nA: 157 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 122 mV; 1 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 7 of 18; fails: 1 V -40 °C 1 nA: 197 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 1 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 0 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 1 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 1 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 0 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 1 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 2 mV; 0.7 V -40 °C 10 nA: 2 mV; 1 V -40 °C 1 nA: 195 mV; 1 V -40 °C 10 nA: 33 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 0.7 V 27 °C 1 nA: 136 mV; 0.7 V 27 °C 10 nA: 6 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 139 mV; 1 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: 170 mV; 1 V -40 °C 1 nA: 189 mV; 1 V -40 °C 10 nA: 184 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -1 mV wrong logic; 0.7 V 27 °C 10 nA: 197 mV; 1 V 27 °C 1 nA: 55 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -1 mV wrong logic; 0.7 V 125 °C 1 nA: -8 mV wrong logic; 1 V 125 °C 1 nA: -1 mV wrong logic; 1 V 125 °C 10 nA: -2 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 68 mV; 0.7 V -40 °C 10 nA: 66 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 55 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -4 mV wrong logic; 0.7 V 27 °C 1 nA: 160 mV; 0.7 V 27 °C 10 nA: 86 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -1 mV wrong logic; 0.7 V 125 °C 1 nA: 103 mV; 1 V 125 °C 1 nA: -2 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -1 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 7 of 18; fails: 1 V -40 °C 1 nA: 195 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -1 mV wrong logic; 1 V 27 °C 1 nA: -5 mV wrong logic; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -0 mV wrong logic; 0.7 V 125 °C 1 nA: -2 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: -6 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -1 mV wrong logic; 1 V 27 °C 1 nA: -5 mV wrong logic; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -0 mV wrong logic; 0.7 V 125 °C 1 nA: -3 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: -6 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: 1 mV; 1 V -40 °C 1 nA: 188 mV; 1 V -40 °C 10 nA: 10 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -5 mV wrong logic; 0.7 V 27 °C 1 nA: 64 mV; 0.7 V 27 °C 10 nA: 2 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -1 mV wrong logic; 0.7 V 125 °C 1 nA: 124 mV; 1 V 125 °C 1 nA: -2 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -1 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: 170 mV; 1 V -40 °C 1 nA: 189 mV; 1 V -40 °C 10 nA: 184 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 10 nA: 197 mV; 1 V 27 °C 1 nA: 61 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 1 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 10 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 68 mV; 0.7 V -40 °C 10 nA: 66 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 55 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 1 nA: 160 mV; 0.7 V 27 °C 10 nA: 86 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 107 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 7 of 18; fails: 1 V -40 °C 1 nA: 195 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -0 mV wrong logic; 0.7 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 0 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -0 mV wrong logic; 0.7 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 0 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: 1 mV; 1 V -40 °C 1 nA: 188 mV; 1 V -40 °C 10 nA: 10 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 1 nA: 65 mV; 0.7 V 27 °C 10 nA: 2 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 125 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: 170 mV; 1 V -40 °C 1 nA: 189 mV; 1 V -40 °C 10 nA: 184 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 10 nA: 197 mV; 1 V 27 °C 1 nA: 61 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 1 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 10 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 68 mV; 0.7 V -40 °C 10 nA: 66 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 55 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 1 nA: 160 mV; 0.7 V 27 °C 10 nA: 86 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 107 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 7 of 18; fails: 1 V -40 °C 1 nA: 195 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -0 mV wrong logic; 0.7 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 0 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -0 mV wrong logic; 0.7 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 0 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: 1 mV; 1 V -40 °C 1 nA: 188 mV; 1 V -40 °C 10 nA: 10 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 1 nA: 65 mV; 0.7 V 27 °C 10 nA: 2 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 125 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 159 mV; 0.7 V -40 °C 10 nA: 158 mV; 1 V -40 °C 1 nA: 187 mV; 1 V -40 °C 10 nA: 171 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -2 mV wrong logic; 0.7 V 27 °C 10 nA: 173 mV; 1 V 27 °C 1 nA: 31 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -1 mV wrong logic; 0.7 V 125 °C 1 nA: -15 mV wrong logic; 1 V 125 °C 1 nA: -1 mV wrong logic; 1 V 125 °C 10 nA: -20 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -1 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 37 mV; 0.7 V -40 °C 10 nA: 35 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 26 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -5 mV wrong logic; 0.7 V 27 °C 1 nA: 125 mV; 0.7 V 27 °C 10 nA: 45 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -2 mV wrong logic; 0.7 V 125 °C 1 nA: 77 mV; 1 V 125 °C 1 nA: -3 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -1 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 5 of 18; fails: 0.7 V -40 °C 1 nA: 198 mV; 0.7 V -40 °C 10 nA: 198 mV; 1 V -40 °C 1 nA: 194 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -1 mV wrong logic; 1 V 27 °C 1 nA: -7 mV wrong logic; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -1 mV wrong logic; 0.7 V 125 °C 1 nA: -3 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: -9 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -1 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 7 of 18; fails: 1 V -40 °C 1 nA: 199 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -1 mV wrong logic; 1 V 27 °C 1 nA: -7 mV wrong logic; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -1 mV wrong logic; 0.7 V 125 °C 1 nA: -4 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: -9 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -1 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 6 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -7 mV wrong logic; 0.7 V 27 °C 1 nA: 34 mV; 0.7 V 27 °C 10 nA: 2 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -2 mV wrong logic; 0.7 V 125 °C 1 nA: 102 mV; 0.7 V 125 °C 10 nA: 192 mV; 1 V 125 °C 1 nA: -3 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -1 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 160 mV; 0.7 V -40 °C 10 nA: 158 mV; 1 V -40 °C 1 nA: 188 mV; 1 V -40 °C 10 nA: 172 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 10 nA: 173 mV; 1 V 27 °C 1 nA: 51 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 0 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 7 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 37 mV; 0.7 V -40 °C 10 nA: 35 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 26 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 1 nA: 126 mV; 0.7 V 27 °C 10 nA: 46 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 96 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 5 of 18; fails: 0.7 V -40 °C 1 nA: 198 mV; 0.7 V -40 °C 10 nA: 198 mV; 1 V -40 °C 1 nA: 194 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 0 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 7 of 18; fails: 1 V -40 °C 1 nA: 200 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 0 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 6 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 1 nA: 34 mV; 0.7 V 27 °C 10 nA: 2 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 115 mV; 0.7 V 125 °C 10 nA: 193 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 36 mV; 0.7 V -40 °C 10 nA: 36 mV; 1 V -40 °C 1 nA: 146 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 0.7 V 27 °C 1 nA: 49 mV; 0.7 V 27 °C 10 nA: 78 mV; 1 V 27 °C 1 nA: 12 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 11 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 2 of 18; fails: 0.7 V -40 °C 1 nA: 54 mV; 0.7 V -40 °C 10 nA: 55 mV; 1 V -40 °C 1 nA: 181 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 3 mV; 0.7 V 27 °C 1 nA: 114 mV; 0.7 V 27 °C 10 nA: 186 mV; 1 V 27 °C 1 nA: 57 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 17 mV; 0.7 V 125 °C 10 nA: 5 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 50 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 1 of 18; fails: 0.7 V -40 °C 1 nA: 34 mV; 0.7 V -40 °C 10 nA: 34 mV; 1 V -40 °C 1 nA: 111 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 0.7 V 27 °C 1 nA: 34 mV; 0.7 V 27 °C 10 nA: 55 mV; 1 V 27 °C 1 nA: 3 mV; 1 V 27 °C 10 nA: 121 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 1 mV; 0.7 V 125 °C 10 nA: 45 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 4 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 5 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 4 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 1 mV; 0.7 V 125 °C 10 nA: 120 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 4 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 1 of 18; fails: 0.7 V -40 °C 1 nA: 24 mV; 0.7 V -40 °C 10 nA: 25 mV; 1 V -40 °C 1 nA: 29 mV; 1 V -40 °C 10 nA: 38 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 3 mV; 0.7 V 27 °C 1 nA: 27 mV; 0.7 V 27 °C 10 nA: 39 mV; 1 V 27 °C 1 nA: 24 mV; 1 V 27 °C 10 nA: 45 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 11 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 33 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 184 mV; 0.7 V -40 °C 10 nA: 184 mV; 1 V -40 °C 1 nA: 179 mV; 1 V -40 °C 10 nA: 196 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 2 mV; 1 V 27 °C 1 nA: 55 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 16 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 38 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 182 mV; 0.7 V -40 °C 10 nA: 182 mV; 1 V -40 °C 1 nA: 181 mV; 1 V -40 °C 10 nA: 196 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 5 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 120 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 196 mV; 0.7 V -40 °C 10 nA: 196 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 3 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 10 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 8 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 10 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 182 mV; 0.7 V -40 °C 10 nA: 182 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 190 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 140 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl2cmos @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 17 of 18; fails: 0.7 V 27 °C 10 nA: 0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl2cmos @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 13 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV wrong logic; 0.7 V -40 °C 10 nA: 0 mV wrong logic; 1 V -40 °C 10 nA: 0 mV wrong logic; 0.7 V 27 °C 1 nA: 0 mV wrong logic; 0.7 V 27 °C 10 nA: 0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl2cmos @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 13 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV wrong logic; 0.7 V -40 °C 10 nA: 0 mV wrong logic; 1 V -40 °C 10 nA: 0 mV wrong logic; 0.7 V 27 °C 1 nA: 0 mV wrong logic; 0.7 V 27 °C 10 nA: 0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl2cmos @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 12 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV wrong logic; 0.7 V -40 °C 10 nA: 0 mV wrong logic; 1 V -40 °C 10 nA: 0 mV wrong logic; 0.7 V 27 °C 1 nA: 0 mV wrong logic; 0.7 V 27 °C 10 nA: 0 mV wrong logic; 0.7 V 125 °C 10 nA: 0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_buf with its bias cell, both mismatched, tt 1 V 10 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 118 of 200 ≥ 200 mV, 0 wrong logic (mean 212 mV, σ 57 mV, min 44 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_buf with its bias cell, both mismatched, tt 1 V 1 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 3 of 200 ≥ 200 mV, 0 wrong logic (mean 64 mV, σ 50 mV, min 7 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_buf with its bias cell, bias mismatched, tt 1 V 10 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 157 of 200 ≥ 200 mV, 0 wrong logic (mean 239 mV, σ 48 mV, min 74 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_buf with its bias cell, bias mismatched, tt 1 V 1 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 5 of 200 ≥ 200 mV, 0 wrong logic (mean 78 mV, σ 52 mV, min 7 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_buf with its bias cell, gate mismatched, tt 1 V 10 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 110 of 200 ≥ 200 mV, 0 wrong logic (mean 206 mV, σ 36 mV, min 109 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_buf with its bias cell, gate mismatched, tt 1 V 1 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 0 of 200 ≥ 200 mV, 0 wrong logic (mean 55 mV, σ 22 mV, min 21 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_and2 with its bias cell, both mismatched, tt 1 V 10 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 122 of 200 ≥ 200 mV, 0 wrong logic (mean 217 mV, σ 60 mV, min 69 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_and2 with its bias cell, both mismatched, tt 1 V 1 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 3 of 200 ≥ 200 mV, 0 wrong logic (mean 66 mV, σ 48 mV, min 6 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| powerup of scl_replica_bias + scl_buf (issue 12) | settles to the DC point with ≥ 200 mV | tt 1 V 1 nA: settles, 53 mV after, 0.0 mV from the DC point; tt 1.8 V 10 nA: settles, 1 mV after, 0.0 mV from the DC point; tt 1.8 V 1 nA: settles, 0 mV after, 0.0 mV from the DC point; ss 0.7 V 10 nA: not settled in 1000 µs (output still rings 14 mV p-p), 238 mV after, 0.5 mV from the DC point; ss 1.8 V 10 nA: settles, 2 mV after, 0.0 mV from the DC point; ss 1.8 V 1 nA: settles, 0 mV after, 0.0 mV from the DC point; ff 1 V 1 nA: settles, 7 mV after, 0.0 mV from the DC point; ff 1.8 V 10 nA: settles, 1 mV after, 0.0 mV from the DC point; ff 1.8 V 1 nA: settles, 0 mV after, 0.0 mV from the DC point; sf 1 V 1 nA: settles, 8 mV after, 0.0 mV from the DC point; sf 1.8 V 10 nA: settles, 1 mV after, 0.0 mV from the DC point; sf 1.8 V 1 nA: settles, 0 mV after, 0.0 mV from the DC point; fs 0.7 V 10 nA: not settled in 1000 µs (output still rings 27 mV p-p), 233 mV after, 6.7 mV from the DC point; fs 1.8 V 10 nA: settles, 2 mV after, 0.0 mV from the DC point; fs 1.8 V 1 nA: settles, 0 mV after, 0.0 mV from the DC point | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| step of scl_replica_bias + scl_buf (issue 12) | 100 mV VDD step: settles, never a wrong output | tt 0.7 V 10 nA: min 164 mV, levels 236/241/233 mV, not settled in 1100 µs (output still rings 26 mV p-p); tt 1 V 1 nA: min 5 mV, levels 55/10/55 mV; tt 1.8 V 10 nA: min 1 mV, levels 1/1/1 mV; tt 1.8 V 1 nA: min 0 mV, levels 0/0/0 mV; ss 0.7 V 10 nA: min 156 mV, levels 233/240/232 mV, not settled in 1100 µs (output still rings 58 mV p-p); ss 1 V 1 nA: min 41 mV, levels 209/75/209 mV; ss 1.8 V 10 nA: min 1 mV, levels 2/3/2 mV; ss 1.8 V 1 nA: min 0 mV, levels 0/0/0 mV; ff 0.7 V 1 nA: min 164 mV, levels 233/198/233 mV; ff 1 V 10 nA: min 137 mV, levels 230/166/230 mV; ff 1 V 1 nA: min 1 mV, levels 7/2/7 mV; ff 1.8 V 10 nA: min 1 mV, levels 1/1/1 mV; ff 1.8 V 1 nA: min 0 mV, levels 0/0/0 mV; sf 1 V 10 nA: min 155 mV, levels 236/181/236 mV; sf 1 V 1 nA: min 2 mV, levels 8/2/8 mV; sf 1.8 V 10 nA: min 1 mV, levels 1/1/1 mV; sf 1.8 V 1 nA: min 0 mV, levels 0/0/0 mV; fs 1 V 1 nA: min 57 mV, levels 210/102/210 mV; fs 1.8 V 10 nA: min 2 mV, levels 2/3/2 mV; fs 1.8 V 1 nA: min 0 mV, levels 0/0/0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| ripple of scl_replica_bias + scl_buf (issue 12) | 100 mV p-p ripple: every edge, swing ≥ 200 mV | tt 1 V 1 nA: min swing 6 mV, 23 of 23 edges; ss 1 V 10 nA: min swing 192 mV, 23 of 23 edges; ss 1 V 1 nA: min swing 169 mV, 23 of 23 edges; ff 1 V 1 nA: min swing 0 mV, 23 of 23 edges; sf 1 V 1 nA: min swing 0 mV, 23 of 23 edges; fs 1 V 1 nA: min swing 181 mV, 23 of 23 edges | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
