# Unmet figures

The one list of every figure the project states, or an issue asks for, that is not met yet.
`.ci/run` prints this file at the end of every run; `tests/tech/test_unmet.py` checks its form.
No release (git tag `v*`) is cut while this table holds a row (README, "Unmet figures and releases").
A row leaves the table only in the change that meets its figure, with the measurement.

| figure | target | measured | where measured |
|---|---|---|---|
| Liberty transition tables rise with load (tests/views/test_views.py::test_liberty_structure) | every table strictly increasing along the load index | plain outputs, converters and all delays rise; source-follower transitions fall with load in 142 tt tables of the 18 SFB cells (17 Dec, closed-cycle regeneration; 144 before) (140 at the 3000 ns input slew, 1 → 10 fF, ≤ 0.06 %: the follower's output follows the input ramp, scl_buf_sfb_1 798.13 → 797.69 ns at a 1 ns step as at 20 ns) and 2 ss tables; the largest at the 80 ns slew, 1 → 10 fF: scl_and3_sfb_4 tt 263.0 → 259.0 ns, follower transition drop max 1.53 % (ss 0.82 %; 17 Dec: 263.8 → 259.8 ns, 1.52 %) | views/lib/*.lib (committed) |
| Liberty views a flow eats | no negative delay or internal power; bias-pin capacitance; LEF/Liberty directions agree | every delay > 0 (cmos2scl has a CMOS slew index; scl2cmos, its trip point centred, +4..+8 mV at the five corners, no longer falls early), bias pins carry their measured capacitance, directions agree; internal power min -0.420 fJ (tt cmos2scl X_N, 2 ns, 100 fF), the nominal files (17 Dec, closed cycle): tt 128 of 234 tables in 16 cells hold an entry below 0, ss 4 (scl_xor2 A, 3000 ns, 1 fF: -0.005 fJ); before: tt 184 + ss 102 tables, min -9.021 fJ. The bench causes are gone: the energy's cycle is closed (it ends a settling window after its last edge, as it starts: BDD nodes that recharge by leakage no longer leave a debt, scl_and3 C -0.066 -> +0.002 fJ) and scl2cmos is measured against its quasi-static current (ss, 3000 ns: -9.0 -> +4.2 fJ); reltol 1e-4/1e-5/1e-6 give the same figures to 0.001 fJ. What is left is the cells' own: while their outputs move, the SFB x2/x4 cells at the 80 ns slew and 1 fF (<= -0.012 fJ) and cmos2scl into 30-100 fF (tt) draw less than their static current (cmos2scl 100 fF: 8.3 nA against 10.5 for ~4 us, then 11.8 for ~6 us, -1.7 fJ over the closed cycle). For comparison, the kit's sky130_fd_sc_hd__tt_025C_1v80.lib holds an entry below 0 in 2306 of its 4954 power tables (416 of 428 cells; counted 18 Dec) | views/lib/*.lib (committed), stscl/characterize/power.py |
| replica-bias power-up at IREF 1 nA (issue 12 item 1) | no wrong gate output after the 10 µs VDD ramp (window from 20 µs) | wrong sign while the tails and VBN still charge at 1 nA (hand CDL with the load-on clamp, 17 Dec): 27 °C 0.6 mV (ss 0.7 V), 12.8 mV (fs 0.7 V); 1.0 V −40 °C 4.0 mV (tt), 14.3 (ss), 14.1 (fs); swing ≥ 200 mV from 91–165 µs; 0 wrong at 10 nA (the extracted power-up bench of `make range`) | hand CDL, `biasdesign.tran` |
| operating grid: scl_buf @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 52 mV (any VBP 0…VDD: no DC solution at gmin 1e-15 S; at 1e-12 S best 200 mV at 0.00 V); 0.7 V 125 °C 1 nA: 164 mV (any VBP 0…VDD: best 195 mV at 0.36 V, out of reach); 1 V 125 °C 1 nA: 170 mV (any VBP 0…VDD: best 199 mV at 0.66 V, out of reach); 1.8 V 125 °C 1 nA: 177 mV (any VBP 0…VDD: best 207 mV at 1.46 V) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 310 mV, cell 0.19 nA (any VBP 0…VDD: no DC solution at gmin 1e-15 S; at 1e-12 S best 445 mV at 0.06 V); 0.7 V 125 °C 1 nA: 195 mV (any VBP 0…VDD: best 195 mV at 0.36 V, out of reach); 1 V 125 °C 1 nA: 196 mV (any VBP 0…VDD: best 198 mV at 0.64 V, out of reach); 1.8 V 125 °C 1 nA: 196 mV (any VBP 0…VDD: best 205 mV at 1.44 V) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 37 mV (any VBP 0…VDD: best 37 mV at 0.00 V, out of reach); 0.7 V 125 °C 1 nA: 154 mV (any VBP 0…VDD: best 193 mV at 0.36 V, out of reach); 1 V 125 °C 1 nA: 166 mV (any VBP 0…VDD: best 199 mV at 0.66 V, out of reach); 1.8 V 125 °C 1 nA: 176 mV (any VBP 0…VDD: best 208 mV at 1.46 V) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 1 nA: 64 mV; 0.7 V -40 °C 10 nA: 1 mV (any VBP 0…VDD: best 1 mV at 0.00 V, out of reach); 0.7 V 125 °C 1 nA: 150 mV (any VBP 0…VDD: best 191 mV at 0.30 V, out of reach); 1 V 125 °C 1 nA: 192 mV (any VBP 0…VDD: best 199 mV at 0.60 V, out of reach) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 15 of 18; fails: 0.7 V 125 °C 1 nA: 166 mV (any VBP 0…VDD: best 195 mV at 0.42 V, out of reach); 1 V 125 °C 1 nA: 170 mV (any VBP 0…VDD: best 198 mV at 0.72 V, out of reach); 1.8 V 125 °C 1 nA: 176 mV (any VBP 0…VDD: best 206 mV at 1.52 V) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 28 mV (any VBP 0…VDD: best 28 mV at 0.00 V, out of reach); 0.7 V 125 °C 1 nA: 131 mV (any VBP 0…VDD: best 180 mV at 0.34 V, out of reach); 1 V 125 °C 1 nA: 136 mV (any VBP 0…VDD: best 184 mV at 0.64 V, out of reach); 1.8 V 125 °C 1 nA: 142 mV (any VBP 0…VDD: best 192 mV at 1.44 V, out of reach) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 308 mV, cell 0.19 nA (any VBP 0…VDD: no DC solution at gmin 1e-15 S; at 1e-12 S best 422 mV at 0.06 V); 0.7 V 125 °C 1 nA: 179 mV (any VBP 0…VDD: best 180 mV at 0.32 V, out of reach); 1 V 125 °C 1 nA: 184 mV (any VBP 0…VDD: best 184 mV at 0.62 V, out of reach); 1.8 V 125 °C 1 nA: 188 mV (any VBP 0…VDD: best 191 mV at 1.42 V, out of reach) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 19 mV (any VBP 0…VDD: best 19 mV at 0.00 V, out of reach); 0.7 V 125 °C 1 nA: 121 mV (any VBP 0…VDD: best 177 mV at 0.34 V, out of reach); 1 V 125 °C 1 nA: 133 mV (any VBP 0…VDD: best 184 mV at 0.64 V, out of reach); 1.8 V 125 °C 1 nA: 141 mV (any VBP 0…VDD: best 193 mV at 1.44 V, out of reach) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 13 of 18; fails: 0.7 V -40 °C 1 nA: 38 mV; 0.7 V -40 °C 10 nA: 1 mV (any VBP 0…VDD: no DC solution at gmin 1e-15 S; at 1e-12 S best 1 mV at 0.00 V); 0.7 V 125 °C 1 nA: 117 mV (any VBP 0…VDD: best 176 mV at 0.28 V, out of reach); 1 V 125 °C 1 nA: 157 mV (any VBP 0…VDD: best 184 mV at 0.58 V, out of reach); 1.8 V 125 °C 1 nA: 193 mV (any VBP 0…VDD: best 193 mV at 1.38 V, out of reach) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 15 of 18; fails: 0.7 V 125 °C 1 nA: 133 mV (any VBP 0…VDD: best 179 mV at 0.38 V, out of reach); 1 V 125 °C 1 nA: 136 mV (any VBP 0…VDD: best 183 mV at 0.68 V, out of reach); 1.8 V 125 °C 1 nA: 141 mV (any VBP 0…VDD: best 191 mV at 1.48 V, out of reach) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 20 mV; 0.7 V 125 °C 1 nA: 120 mV; 1 V 125 °C 1 nA: 127 mV; 1.8 V 125 °C 1 nA: 134 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 307 mV, cell 0.19 nA; 0.7 V 125 °C 1 nA: 172 mV; 1 V 125 °C 1 nA: 180 mV; 1.8 V 125 °C 1 nA: 186 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 110 mV; 1 V 125 °C 1 nA: 123 mV; 1.8 V 125 °C 1 nA: 134 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 13 of 18; fails: 0.7 V -40 °C 1 nA: 28 mV; 0.7 V -40 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 105 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 190 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 203 mV, cell 0.067 nA; 0.7 V 125 °C 1 nA: 124 mV; 1 V 125 °C 1 nA: 128 mV; 1.8 V 125 °C 1 nA: 134 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 125 mV, cell 3.6 nA; 0.7 V 125 °C 1 nA: 120 mV; 1 V 125 °C 1 nA: 127 mV; 1.8 V 125 °C 1 nA: 134 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 307 mV, cell 0.19 nA; 0.7 V 125 °C 1 nA: 172 mV; 1 V 125 °C 1 nA: 180 mV; 1.8 V 125 °C 1 nA: 186 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 15 mV, cell 8.5 nA; 0.7 V 125 °C 1 nA: 110 mV; 1 V 125 °C 1 nA: 123 mV; 1.8 V 125 °C 1 nA: 134 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 13 of 18; fails: 0.7 V -40 °C 1 nA: 28 mV; 0.7 V -40 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 105 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 190 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 15 of 18; fails: 0.7 V 125 °C 1 nA: 124 mV; 1 V 125 °C 1 nA: 128 mV; 1.8 V 125 °C 1 nA: 134 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 124 mV, cell 3.6 nA; 0.7 V 125 °C 1 nA: 110 mV; 1 V 125 °C 1 nA: 115 mV; 1.8 V 125 °C 1 nA: 120 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 38 mV; 0.7 V 125 °C 1 nA: 160 mV; 1 V 125 °C 1 nA: 169 mV; 1.8 V 125 °C 1 nA: 178 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 101 mV; 1 V 125 °C 1 nA: 112 mV; 1.8 V 125 °C 1 nA: 119 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 12 of 18; fails: 0.7 V -40 °C 1 nA: 27 mV; 0.7 V -40 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 97 mV; 0.7 V 125 °C 10 nA: 180 mV; 1 V 125 °C 1 nA: 131 mV; 1.8 V 125 °C 1 nA: 179 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V 125 °C 1 nA: 112 mV; 1 V 125 °C 1 nA: 115 mV; 1.8 V 125 °C 1 nA: 119 mV; 1.8 V 125 °C 10 nA: 196 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 19 mV; 0.7 V 125 °C 1 nA: 110 mV; 1 V 125 °C 1 nA: 115 mV; 1.8 V 125 °C 1 nA: 122 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 305 mV, cell 0.2 nA; 0.7 V 125 °C 1 nA: 161 mV; 1 V 125 °C 1 nA: 171 mV; 1.8 V 125 °C 1 nA: 181 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 101 mV; 1 V 125 °C 1 nA: 112 mV; 1.8 V 125 °C 1 nA: 121 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 12 of 18; fails: 0.7 V -40 °C 1 nA: 27 mV; 0.7 V -40 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 97 mV; 0.7 V 125 °C 10 nA: 198 mV; 1 V 125 °C 1 nA: 130 mV; 1.8 V 125 °C 1 nA: 181 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 15 of 18; fails: 0.7 V 125 °C 1 nA: 112 mV; 1 V 125 °C 1 nA: 116 mV; 1.8 V 125 °C 1 nA: 122 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 50 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 190 mV (any VBP 0…VDD: no DC solution at gmin 1e-15 S; at 1e-12 S best 447 mV at 0.34 V); 0.7 V 27 °C 1 nA: 199 mV (any VBP 0…VDD: best 332 mV at 0.16 V); 0.7 V 27 °C 10 nA: 37 mV (any VBP 0…VDD: best 97 mV at 0.04 V, out of reach); 0.7 V 125 °C 1 nA: 105 mV; 1 V 125 °C 1 nA: 116 mV (any VBP 0…VDD: best 166 mV at 0.66 V, out of reach); 1.8 V 125 °C 1 nA: 133 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 3 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 181 mV (any VBP 0…VDD: no DC solution at gmin 1e-15 S; at 1e-12 S best 440 mV at 0.32 V); 1 V -40 °C 10 nA: 134 mV (any VBP 0…VDD: no DC solution at gmin 1e-15 S; at 1e-12 S best 394 mV at 0.22 V); 0.7 V 27 °C 1 nA: 143 mV (any VBP 0…VDD: best 296 mV at 0.16 V); 0.7 V 27 °C 10 nA: 5 mV (any VBP 0…VDD: best 10 mV at 0.04 V, out of reach); 0.7 V 125 °C 1 nA: 156 mV; 1 V 125 °C 1 nA: 162 mV (any VBP 0…VDD: best 164 mV at 0.66 V, out of reach); 1.8 V 125 °C 1 nA: 167 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 12 of 18; fails: 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 198 mV (any VBP 0…VDD: best 431 mV at 0.34 V); 0.7 V 27 °C 10 nA: 198 mV (any VBP 0…VDD: best 262 mV at 0.04 V); 0.7 V 125 °C 1 nA: 99 mV; 1 V 125 °C 1 nA: 113 mV (any VBP 0…VDD: best 166 mV at 0.68 V, out of reach); 1.8 V 125 °C 1 nA: 133 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV (any VBP 0…VDD: best 436 mV at 0.28 V); 0.7 V 27 °C 10 nA: 36 mV (any VBP 0…VDD: best 38 mV at 0.00 V, out of reach); 0.7 V 125 °C 1 nA: 97 mV; 1 V 125 °C 1 nA: 159 mV (any VBP 0…VDD: best 168 mV at 0.60 V, out of reach); 1.8 V 125 °C 1 nA: 180 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 181 mV (any VBP 0…VDD: no DC solution at gmin 1e-15 S; at 1e-12 S best 449 mV at 0.40 V); 1 V -40 °C 10 nA: 33 mV (any VBP 0…VDD: no DC solution at gmin 1e-15 S; at 1e-12 S best 311 mV at 0.30 V); 0.7 V 27 °C 1 nA: 79 mV (any VBP 0…VDD: best 249 mV at 0.22 V); 0.7 V 27 °C 10 nA: 1 mV (any VBP 0…VDD: best 4 mV at 0.12 V, out of reach); 0.7 V 125 °C 1 nA: 105 mV; 0.7 V 125 °C 10 nA: 196 mV; 1 V 125 °C 1 nA: 115 mV (any VBP 0…VDD: best 164 mV at 0.72 V, out of reach); 1.8 V 125 °C 1 nA: 132 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 67 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 93 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 5 mV, cell 0.4 nA; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 132 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 156 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 93 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 58 mV; 1 V 125 °C 1 nA: 116 mV; 1.8 V 125 °C 1 nA: 167 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 67 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 76 mV; 1.8 V 125 °C 1 nA: 92 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 68 mV; 1 V 125 °C 1 nA: 78 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 5 mV, cell 0.4 nA; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 131 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 197 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 62 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 166 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 4 mV, cell 0.14 nA; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 69 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 68 mV; 1 V 125 °C 1 nA: 78 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 131 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 197 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 62 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 166 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 4 mV, cell 0.14 nA; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 69 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 8 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 187 mV; 1 V -40 °C 10 nA: 186 mV; 0.7 V 27 °C 1 nA: 178 mV; 0.7 V 27 °C 10 nA: 8 mV; 0.7 V 125 °C 1 nA: 43 mV; 1 V 125 °C 1 nA: 52 mV; 1.8 V 125 °C 1 nA: 67 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 175 mV; 1 V -40 °C 10 nA: 21 mV; 0.7 V 27 °C 1 nA: 49 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 99 mV; 0.7 V 125 °C 10 nA: 182 mV; 1 V 125 °C 1 nA: 118 mV; 1.8 V 125 °C 1 nA: 139 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 128 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 79 mV; 0.7 V 125 °C 1 nA: 35 mV; 1 V 125 °C 1 nA: 49 mV; 1.8 V 125 °C 1 nA: 67 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 193 mV; 0.7 V 27 °C 10 nA: 7 mV; 0.7 V 125 °C 1 nA: 33 mV; 1 V 125 °C 1 nA: 86 mV; 1.8 V 125 °C 1 nA: 149 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 163 mV; 1 V -40 °C 10 nA: 6 mV; 0.7 V 27 °C 1 nA: 17 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 43 mV; 0.7 V 125 °C 10 nA: 122 mV; 1 V 125 °C 1 nA: 51 mV; 1.8 V 125 °C 1 nA: 66 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 8 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S -0 mV wrong logic, cell 7.8 nA; 1 V -40 °C 1 nA: 187 mV; 1 V -40 °C 10 nA: 186 mV; 0.7 V 27 °C 1 nA: 179 mV; 0.7 V 27 °C 10 nA: 8 mV; 0.7 V 125 °C 1 nA: 54 mV; 1 V 125 °C 1 nA: 64 mV; 1.8 V 125 °C 1 nA: 80 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 3 mV, cell 0.4 nA; 1 V -40 °C 1 nA: 175 mV; 1 V -40 °C 10 nA: 21 mV; 0.7 V 27 °C 1 nA: 50 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 114 mV; 0.7 V 125 °C 10 nA: 184 mV; 1 V 125 °C 1 nA: 132 mV; 1.8 V 125 °C 1 nA: 150 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 128 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 80 mV; 0.7 V 125 °C 1 nA: 48 mV; 1 V 125 °C 1 nA: 61 mV; 1.8 V 125 °C 1 nA: 79 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S -0 mV wrong logic, cell 19 nA; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 7 mV; 0.7 V 125 °C 1 nA: 46 mV; 1 V 125 °C 1 nA: 95 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 164 mV; 1 V -40 °C 10 nA: 6 mV; 0.7 V 27 °C 1 nA: 17 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 55 mV; 0.7 V 125 °C 10 nA: 124 mV; 1 V 125 °C 1 nA: 63 mV; 1.8 V 125 °C 1 nA: 80 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 36 mV; 1.8 V -40 °C 1 nA: 125 mV; 0.7 V 27 °C 1 nA: 33 mV; 1 V 27 °C 1 nA: 41 mV; 1.8 V 27 °C 1 nA: 78 mV; 0.7 V 125 °C 1 nA: 0 mV; 1 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 1 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 541 mV, cell 0.18 nA; 1 V -40 °C 1 nA: 82 mV; 0.7 V 27 °C 1 nA: 41 mV; 0.7 V 27 °C 10 nA: 44 mV; 1 V 27 °C 1 nA: 62 mV; 1.8 V 125 °C 1 nA: 71 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 7 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 26 mV; 1 V -40 °C 10 nA: 165 mV; 1.8 V -40 °C 1 nA: 40 mV; 0.7 V 27 °C 1 nA: 27 mV; 1 V 27 °C 1 nA: 32 mV; 1.8 V 27 °C 1 nA: 43 mV; 0.7 V 125 °C 1 nA: 0 mV; 1 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 1 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1.8 V -40 °C 10 nA: 21 mV; 0.7 V 27 °C 10 nA: 0 mV; 1.8 V 27 °C 10 nA: 10 mV; 0.7 V 125 °C 1 nA: 0 mV; 0.7 V 125 °C 10 nA: 0 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 1 of 18; fails: 0.7 V -40 °C 1 nA: 36 mV; 0.7 V -40 °C 10 nA: 8 mV; 1 V -40 °C 1 nA: 15 mV; 1 V -40 °C 10 nA: 28 mV; 1.8 V -40 °C 1 nA: 19 mV; 1.8 V -40 °C 10 nA: 53 mV; 0.7 V 27 °C 1 nA: 15 mV; 0.7 V 27 °C 10 nA: 22 mV; 1 V 27 °C 1 nA: 18 mV; 1 V 27 °C 10 nA: 49 mV; 1.8 V 27 °C 1 nA: 20 mV; 1.8 V 27 °C 10 nA: 94 mV; 0.7 V 125 °C 1 nA: 0 mV; 0.7 V 125 °C 10 nA: 54 mV; 1 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 50 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 190 mV; 0.7 V 27 °C 1 nA: 199 mV; 0.7 V 27 °C 10 nA: 37 mV; 0.7 V 125 °C 1 nA: 105 mV; 1 V 125 °C 1 nA: 116 mV; 1.8 V 125 °C 1 nA: 133 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 3 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 17 mV, cell 0.59 nA; 1 V -40 °C 1 nA: 181 mV; 1 V -40 °C 10 nA: 134 mV; 0.7 V 27 °C 1 nA: 143 mV; 0.7 V 27 °C 10 nA: 5 mV; 0.7 V 125 °C 1 nA: 156 mV; 1 V 125 °C 1 nA: 162 mV; 1.8 V 125 °C 1 nA: 167 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 12 of 18; fails: 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 198 mV; 0.7 V 27 °C 10 nA: 198 mV; 0.7 V 125 °C 1 nA: 99 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 133 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 36 mV; 0.7 V 125 °C 1 nA: 97 mV; 1 V 125 °C 1 nA: 159 mV; 1.8 V 125 °C 1 nA: 180 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 12 mV, cell 0.2 nA; 1 V -40 °C 1 nA: 181 mV; 1 V -40 °C 10 nA: 33 mV; 0.7 V 27 °C 1 nA: 79 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 105 mV; 0.7 V 125 °C 10 nA: 196 mV; 1 V 125 °C 1 nA: 115 mV; 1.8 V 125 °C 1 nA: 132 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 67 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 93 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 5 mV, cell 0.59 nA; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 132 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 156 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 93 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 58 mV; 1 V 125 °C 1 nA: 116 mV; 1.8 V 125 °C 1 nA: 167 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 67 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 76 mV; 1.8 V 125 °C 1 nA: 92 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 68 mV; 1 V 125 °C 1 nA: 78 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 131 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 62 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 166 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 69 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 68 mV; 1 V 125 °C 1 nA: 78 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 5 mV, cell 0.59 nA; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 131 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 62 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 166 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 69 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 8 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 187 mV; 1 V -40 °C 10 nA: 186 mV; 0.7 V 27 °C 1 nA: 178 mV; 0.7 V 27 °C 10 nA: 8 mV; 0.7 V 125 °C 1 nA: 43 mV; 1 V 125 °C 1 nA: 52 mV; 1.8 V 125 °C 1 nA: 67 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 2 mV, cell 0.59 nA; 1 V -40 °C 1 nA: 175 mV; 1 V -40 °C 10 nA: 21 mV; 0.7 V 27 °C 1 nA: 49 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 99 mV; 0.7 V 125 °C 10 nA: 182 mV; 1 V 125 °C 1 nA: 118 mV; 1.8 V 125 °C 1 nA: 139 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 128 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S -1 mV wrong logic, cell 27 nA; 1 V -40 °C 1 nA: 195 mV; 0.7 V 27 °C 10 nA: 79 mV; 0.7 V 125 °C 1 nA: 35 mV; 1 V 125 °C 1 nA: 49 mV; 1.8 V 125 °C 1 nA: 67 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 193 mV; 0.7 V 27 °C 10 nA: 7 mV; 0.7 V 125 °C 1 nA: 33 mV; 1 V 125 °C 1 nA: 86 mV; 1.8 V 125 °C 1 nA: 149 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 163 mV; 1 V -40 °C 10 nA: 6 mV; 0.7 V 27 °C 1 nA: 17 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 43 mV; 0.7 V 125 °C 10 nA: 122 mV; 1 V 125 °C 1 nA: 51 mV; 1.8 V 125 °C 1 nA: 66 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 8 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 187 mV; 1 V -40 °C 10 nA: 186 mV; 0.7 V 27 °C 1 nA: 179 mV; 0.7 V 27 °C 10 nA: 8 mV; 0.7 V 125 °C 1 nA: 54 mV; 1 V 125 °C 1 nA: 64 mV; 1.8 V 125 °C 1 nA: 80 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 3 mV, cell 0.59 nA; 1 V -40 °C 1 nA: 175 mV; 1 V -40 °C 10 nA: 21 mV; 0.7 V 27 °C 1 nA: 50 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 114 mV; 0.7 V 125 °C 10 nA: 184 mV; 1 V 125 °C 1 nA: 132 mV; 1.8 V 125 °C 1 nA: 150 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 128 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 79 mV; 0.7 V 125 °C 1 nA: 48 mV; 1 V 125 °C 1 nA: 61 mV; 1.8 V 125 °C 1 nA: 79 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 7 mV; 0.7 V 125 °C 1 nA: 46 mV; 1 V 125 °C 1 nA: 95 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 164 mV; 1 V -40 °C 10 nA: 6 mV; 0.7 V 27 °C 1 nA: 17 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 55 mV; 0.7 V 125 °C 10 nA: 124 mV; 1 V 125 °C 1 nA: 63 mV; 1.8 V 125 °C 1 nA: 79 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_4 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 50 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 190 mV; 0.7 V 27 °C 1 nA: 199 mV; 0.7 V 27 °C 10 nA: 37 mV; 0.7 V 125 °C 1 nA: 105 mV; 1 V 125 °C 1 nA: 116 mV; 1.8 V 125 °C 1 nA: 133 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_4 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 3 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 17 mV, cell 0.78 nA; 1 V -40 °C 1 nA: 181 mV; 1 V -40 °C 10 nA: 134 mV; 0.7 V 27 °C 1 nA: 143 mV; 0.7 V 27 °C 10 nA: 5 mV; 0.7 V 125 °C 1 nA: 156 mV; 1 V 125 °C 1 nA: 162 mV; 1.8 V 125 °C 1 nA: 167 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_4 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 12 of 18; fails: 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 198 mV; 0.7 V 27 °C 10 nA: 198 mV; 0.7 V 125 °C 1 nA: 99 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 133 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_4 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 36 mV; 0.7 V 125 °C 1 nA: 97 mV; 1 V 125 °C 1 nA: 159 mV; 1.8 V 125 °C 1 nA: 180 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_4 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 181 mV; 1 V -40 °C 10 nA: 33 mV; 0.7 V 27 °C 1 nA: 79 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 105 mV; 0.7 V 125 °C 10 nA: 196 mV; 1 V 125 °C 1 nA: 115 mV; 1.8 V 125 °C 1 nA: 132 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_4 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S -0 mV wrong logic, cell 15 nA; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 67 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 93 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_4 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 132 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 156 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_4 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 93 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_4 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 58 mV; 1 V 125 °C 1 nA: 116 mV; 1.8 V 125 °C 1 nA: 167 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_4 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 67 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 76 mV; 1.8 V 125 °C 1 nA: 92 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_4 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 68 mV; 1 V 125 °C 1 nA: 78 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_4 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 5 mV, cell 0.78 nA; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 131 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_4 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 62 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_4 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S -0 mV wrong logic, cell 38 nA; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 166 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_4 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 69 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_4 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 68 mV; 1 V 125 °C 1 nA: 78 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_4 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 131 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_4 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 62 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_4 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S -0 mV wrong logic, cell 38 nA; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 166 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_4 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 69 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_4 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 8 mV; 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S -1 mV wrong logic, cell 15 nA; 1 V -40 °C 1 nA: 187 mV; 1 V -40 °C 10 nA: 186 mV; 0.7 V 27 °C 1 nA: 178 mV; 0.7 V 27 °C 10 nA: 8 mV; 0.7 V 125 °C 1 nA: 43 mV; 1 V 125 °C 1 nA: 52 mV; 1.8 V 125 °C 1 nA: 67 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_4 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 175 mV; 1 V -40 °C 10 nA: 21 mV; 0.7 V 27 °C 1 nA: 49 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 99 mV; 0.7 V 125 °C 10 nA: 182 mV; 1 V 125 °C 1 nA: 118 mV; 1.8 V 125 °C 1 nA: 139 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_4 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 128 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 195 mV; 0.7 V 27 °C 10 nA: 79 mV; 0.7 V 125 °C 1 nA: 35 mV; 1 V 125 °C 1 nA: 49 mV; 1.8 V 125 °C 1 nA: 67 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_4 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 193 mV; 0.7 V 27 °C 10 nA: 7 mV; 0.7 V 125 °C 1 nA: 33 mV; 1 V 125 °C 1 nA: 86 mV; 1.8 V 125 °C 1 nA: 149 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_4 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 163 mV; 1 V -40 °C 10 nA: 6 mV; 0.7 V 27 °C 1 nA: 17 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 43 mV; 0.7 V 125 °C 10 nA: 122 mV; 1 V 125 °C 1 nA: 51 mV; 1.8 V 125 °C 1 nA: 66 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_4 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 8 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 187 mV; 1 V -40 °C 10 nA: 186 mV; 0.7 V 27 °C 1 nA: 179 mV; 0.7 V 27 °C 10 nA: 8 mV; 0.7 V 125 °C 1 nA: 54 mV; 1 V 125 °C 1 nA: 64 mV; 1.8 V 125 °C 1 nA: 80 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_4 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 175 mV; 1 V -40 °C 10 nA: 21 mV; 0.7 V 27 °C 1 nA: 50 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 114 mV; 0.7 V 125 °C 10 nA: 184 mV; 1 V 125 °C 1 nA: 132 mV; 1.8 V 125 °C 1 nA: 150 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_4 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 128 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 79 mV; 0.7 V 125 °C 1 nA: 48 mV; 1 V 125 °C 1 nA: 61 mV; 1.8 V 125 °C 1 nA: 79 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_4 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 7 mV; 0.7 V 125 °C 1 nA: 46 mV; 1 V 125 °C 1 nA: 95 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_4 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 163 mV; 1 V -40 °C 10 nA: 6 mV; 0.7 V 27 °C 1 nA: 17 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 55 mV; 0.7 V 125 °C 10 nA: 124 mV; 1 V 125 °C 1 nA: 63 mV; 1.8 V 125 °C 1 nA: 79 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_tie @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 17 of 18; fails: 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 311 mV, cell 0.19 nA | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_tie @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 17 of 18; fails: 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 683 mV, cell 5 nA | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 16 of 18; fails: 0.7 V 125 °C 1 nA: 192 mV; 1 V 125 °C 1 nA: 194 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 16 of 18; fails: 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 310 mV, cell 0.19 nA; 1.8 V 125 °C 1 nA: 199 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 16 of 18; fails: 0.7 V 125 °C 1 nA: 193 mV; 1 V 125 °C 1 nA: 196 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 17 of 18; fails: 0.7 V 125 °C 1 nA: 193 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 16 of 18; fails: 0.7 V 125 °C 1 nA: 191 mV; 1 V 125 °C 1 nA: 193 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl2cmos @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 17 of 18; fails: 0.7 V -40 °C 10 nA: no DC solution at gmin 1e-15 S; at 1e-12 S 700 mV, cell 0.2 nA | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| powerup of scl_replica_bias + scl_buf (issue 12) | settles to the DC point with ≥ 200 mV | tt 0.7 V 10 nA: settles, 369 mV after, 2.0 mV from the DC point; ss 0.7 V 10 nA: not settled in 1000 µs (output still rings 9 mV p-p), 381 mV after, 21.4 mV from the DC point; fs 0.7 V 10 nA: settles, 247 mV after, 20.8 mV from the DC point | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Liberty corner stscl__tt_025C_0v70 | every output >= 200 mV and > 4 n UT (request, "How we will know it works") | min swing 383.0 mV (scl_and3), 4 n UT 136.2 mV; scl_and2_sfb_1 34.7 mV; scl_and2_sfb_2 34.7 mV; scl_and2_sfb_4 34.7 mV; scl_and3_sfb_1 34.7 mV; scl_and3_sfb_2 34.7 mV; scl_and3_sfb_4 34.7 mV; scl_buf_sfb_1 34.7 mV; scl_buf_sfb_2 34.7 mV; scl_buf_sfb_4 34.7 mV; scl_maj3_sfb_1 12.3 mV; scl_maj3_sfb_2 12.3 mV; scl_maj3_sfb_4 12.3 mV; scl_mux2_sfb_1 12.3 mV; scl_mux2_sfb_2 12.3 mV; scl_mux2_sfb_4 12.3 mV; scl_xor2_sfb_1 12.3 mV; scl_xor2_sfb_2 12.3 mV; scl_xor2_sfb_4 12.3 mV | `make corners`, views/lib/stscl__tt_025C_0v70.lib |
| Liberty corner stscl_1na__tt_025C_0v70 | every output >= 200 mV and > 4 n UT (request, "How we will know it works") | min swing 267.9 mV (scl_and3), 4 n UT 136.2 mV; scl_and2_sfb_1 197.8 mV; scl_and2_sfb_2 197.8 mV; scl_and2_sfb_4 197.7 mV; scl_and3_sfb_1 197.8 mV; scl_and3_sfb_2 197.8 mV; scl_and3_sfb_4 197.7 mV; scl_buf_sfb_1 197.4 mV; scl_buf_sfb_2 197.3 mV; scl_buf_sfb_4 197.3 mV; scl_buf_vpwr 32.7 mV; scl_maj3_sfb_1 187.6 mV; scl_maj3_sfb_2 187.6 mV; scl_maj3_sfb_4 187.6 mV; scl_mux2_sfb_1 187.2 mV; scl_mux2_sfb_2 187.2 mV; scl_mux2_sfb_4 187.2 mV; scl_xor2_sfb_1 186.5 mV; scl_xor2_sfb_2 186.5 mV; scl_xor2_sfb_4 186.5 mV | `make corners`, views/lib/stscl_1na__tt_025C_0v70.lib |
| Liberty corner stscl_1na__tt_025C_1v00 | every output >= 200 mV and > 4 n UT (request, "How we will know it works") | min swing 219.3 mV (scl_and3_sfb_4), 4 n UT 136.2 mV; scl_buf_vpwr 41.3 mV | `make corners`, views/lib/stscl_1na__tt_025C_1v00.lib |
| Liberty corner stscl_1na__tt_025C_1v80 | every output >= 200 mV and > 4 n UT (request, "How we will know it works") | min swing 249.9 mV (scl_and3_sfb_4), 4 n UT 136.2 mV; scl_buf_vpwr 82.6 mV | `make corners`, views/lib/stscl_1na__tt_025C_1v80.lib |
| Liberty corner stscl__tt_n40C_1v00 | every output >= 200 mV and > 4 n UT (request, "How we will know it works") | min swing 204.4 mV (scl_and2_sfb_4), 4 n UT 107.2 mV; scl_and3_sfb_1 186.2 mV; scl_and3_sfb_2 186.1 mV; scl_and3_sfb_4 186.1 mV; scl_maj3_sfb_1 186.1 mV; scl_maj3_sfb_2 186.0 mV; scl_maj3_sfb_4 186.0 mV | `make corners`, views/lib/stscl__tt_n40C_1v00.lib |
| Liberty corner stscl__ss_025C_0v70 | every output >= 200 mV and > 4 n UT (request, "How we will know it works") | min swing 415.6 mV (scl_and3), 4 n UT 134.1 mV; scl2cmos: A rise {} slew 80.0 ns load 0.001 pF: X moves only 0.000 V; scl_and2_sfb_1 4.8 mV; scl_and2_sfb_2 4.8 mV; scl_and2_sfb_4 4.8 mV; scl_and3_sfb_1 4.8 mV; scl_and3_sfb_2 4.8 mV; scl_and3_sfb_4 4.8 mV; scl_buf_sfb_1 4.8 mV; scl_buf_sfb_2 4.8 mV; scl_buf_sfb_4 4.8 mV; scl_maj3_sfb_1 1.9 mV; scl_maj3_sfb_2 1.9 mV; scl_maj3_sfb_4 1.9 mV; scl_mux2_sfb_1 1.9 mV; scl_mux2_sfb_2 1.9 mV; scl_mux2_sfb_4 1.9 mV; scl_xor2_sfb_1 1.9 mV; scl_xor2_sfb_2 1.9 mV; scl_xor2_sfb_4 1.9 mV | `make corners`, views/lib/stscl__ss_025C_0v70.lib |
| Liberty corner stscl__ff_025C_0v70 | every output >= 200 mV and > 4 n UT (request, "How we will know it works") | min swing 356.9 mV (scl_and3), 4 n UT 137.7 mV; scl_and2_sfb_1 196.4 mV; scl_and2_sfb_2 196.3 mV; scl_and2_sfb_4 196.2 mV; scl_and3_sfb_1 196.4 mV; scl_and3_sfb_2 196.3 mV; scl_and3_sfb_4 196.2 mV; scl_buf_sfb_1 196.4 mV; scl_buf_sfb_2 196.3 mV; scl_buf_sfb_4 196.2 mV; scl_maj3_sfb_1 123.6 mV; scl_maj3_sfb_2 123.6 mV; scl_maj3_sfb_4 123.6 mV; scl_mux2_sfb_1 123.6 mV; scl_mux2_sfb_2 123.6 mV; scl_mux2_sfb_4 123.6 mV; scl_xor2_sfb_1 123.5 mV; scl_xor2_sfb_2 123.5 mV; scl_xor2_sfb_4 123.5 mV | `make corners`, views/lib/stscl__ff_025C_0v70.lib |
| Liberty corner stscl__ss_n40C_0v70 | every output >= 200 mV and > 4 n UT (request, "How we will know it works") | min swing 665.9 mV (cmos2scl), 4 n UT 105.7 mV; scl2cmos: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_and2: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_and2_sfb_1: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_and2_sfb_2: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_and2_sfb_4: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_and3: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_and3_sfb_1: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_and3_sfb_2: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_and3_sfb_4: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_buf: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_buf_sfb_1: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_buf_sfb_2: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_buf_sfb_4: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_buf_vpwr: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_dff: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_dffr: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_dlatch: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_maj3: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_maj3_sfb_1: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_maj3_sfb_2: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_maj3_sfb_4: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_mux2: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_mux2_sfb_1: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_mux2_sfb_2: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_mux2_sfb_4: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_tie: Warning: Dynamic gmin stepping failed; scl_xor2: driver swing 90.1 mV < 200 mV (the plain driver of its inputs); scl_xor2_sfb_1: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_xor2_sfb_2: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs); scl_xor2_sfb_4: driver swing 0.0 mV < 200 mV (the sfb driver of its inputs) | `make corners`, views/lib/stscl__ss_n40C_0v70.lib |
| Liberty corner delays | every delay > 0 in every corner file | 36 entries <= 0 in 3 files (stscl__ff_125C_1v80, stscl__tt_125C_1v00, stscl__tt_n40C_1v00); corner delay min 117.200 ns below 0 (stscl__ff_125C_1v80.lib scl_dlatch Q_P from CLK_P cell_fall, slew index 3, load index 0): the output crosses before the input's midpoint on the slowest ramp (the nominal files have none) | `make corners`, views/lib/ |
| Liberty corner internal power | no internal power below 0 in any corner file | 8980 entries < 0 in 15 files, 24 cells (cmos2scl, scl_and2, scl_and2_sfb_1, scl_and2_sfb_2, scl_and2_sfb_4, scl_and3_sfb_1, scl_and3_sfb_2, scl_and3_sfb_4, scl_buf, scl_buf_sfb_1, scl_buf_sfb_2, scl_buf_sfb_4, scl_maj3, scl_maj3_sfb_1, scl_maj3_sfb_2, scl_maj3_sfb_4, scl_mux2, scl_mux2_sfb_1, scl_mux2_sfb_2, scl_mux2_sfb_4, scl_xor2, scl_xor2_sfb_1, scl_xor2_sfb_2, scl_xor2_sfb_4); corner internal power min 13060.000 fJ below 0 (stscl_1na__tt_025C_1v80.lib cmos2scl X_P from A rise_power, slew index 0, load index 0); the cause as in the row 'Liberty views a flow eats' | `make corners`, views/lib/ |
| Liberty corner one-arc check | one arc of every corner file re-simulates within 10 % of its table (request, CI checks: "one arc a cell re-simulates within 10% of its table") | one arc of stscl__ss_n40C_0v70 re-simulates 15.4 % off its table (cmos2scl A -> X_P cell_fall at 30 ns, 10 fF: 855 ns in the table, 740.7 ns in a deck of its own); at that corner no STSCL driver reaches 200 mV (scl_buf 90.1 mV) and scl_tie has no DC solution at gmin 1e-15 S, so only cmos2scl and the bias cell are in the file; the other 14 files are within 10 % | tests/views/test_corners.py (17 Dec) |
| Liberty bench: entries whose counterpart lies within twice the tolerance (a swap of the two cannot show) | each entry of the fixed list and its counterpart (the other edge, state or level) differ by more than twice the bench's tolerance | rise_power, fall_power equal by the library's definition (half the closed cycle's energy to each edge); the others within twice the tolerance: a differential gate's rise and fall mirror each other (transitions, pin capacitance, a flip-flop's clock-to-Q at 300 ns), an STSCL gate draws its tail current in every state (leakage), rising and falling data meet a constraint within one 8 ns search step of each other (against 2 x 32 ns). By type: rise_transition: scl_and3, scl_and2, scl_and3_sfb_1, cmos2scl, scl_dlatch, scl_dff, scl_dffr, scl2cmos; fall_transition: scl_and3, scl_and2, scl_and3_sfb_1, cmos2scl, scl_dlatch, scl_dff, scl_dffr, scl2cmos; rise_power: scl_and3, scl_and2, scl_and3_sfb_1, scl_and2_sfb_2, scl_and3_sfb_4, cmos2scl, scl2cmos; fall_power: scl_and3, scl_and2, scl_and3_sfb_1, scl_and2_sfb_2, scl_and3_sfb_4, cmos2scl, scl2cmos; rise_capacitance: scl_and2, cmos2scl, scl2cmos, scl_dlatch, scl_dff, scl_dffr; fall_capacitance: scl_and2, cmos2scl, scl2cmos, scl_dlatch, scl_dff, scl_dffr; leakage: scl_and3_sfb_1, scl_and2_sfb_2, scl_and3_sfb_4, cmos2scl; cell_rise: scl2cmos; cell_fall: scl2cmos; c2q_rise: scl_dlatch, scl_dff, scl_dffr; c2q_fall: scl_dlatch, scl_dff, scl_dffr; setup_rise: scl_dlatch, scl_dff, scl_dffr; setup_fall: scl_dlatch, scl_dff, scl_dffr; hold_rise: scl_dlatch, scl_dff, scl_dffr; hold_fall: scl_dlatch, scl_dff, scl_dffr | `python -m stscl.verify.libcheck --report`, reports/libcheck.md |
| make synth-check's default vectors on the CI design wake_seq | every RTL output bit toggles, else the verdict is NOT EXERCISED, not a pass (README, "Checking the netlist against the RTL") | NOT EXERCISED: 2000 of 2000 vectors compared, 0 mismatches, 5 of 5 output bits never toggled: hit, cnt_hi[3:0] (hit needs 16'hA5C3 shifted in, 1 random vector in 65536; cnt_hi[0] 4096 hits). The vector file tests/cases/wake_seq_full.vec (491551 vectors) gives PASSED, every bit toggled (cnt_hi[3] once), 79 s, 433 MB | `python -m stscl.synth.equiv tests/cases/wake_seq.v --top wake_seq [--vectors tests/cases/wake_seq_full.vec]` on the netlist of `make synth`, 18 Dec, commit 5a994d7 |
| make rtlcheck's default vectors on ORFS's gcd | every RTL output bit toggles, else the verdict is NOT EXERCISED, not a pass (README, "Post-layout check against the RTL") | NOT EXERCISED: 40 vectors, 704 output bits compared, 0 wrong, resp_val never toggled (a request takes 51 clocks or more for half of the random 16-bit operand pairs); 105 min, 3.2 GB. With tests/cases/gcd_handshake.vec (41 vectors, small operands): PASSED, every bit toggled, 110 min | `python -m stscl.flow.rtlcheck $FLOW_HOME/designs/src/gcd/gcd.v --top gcd`, 18 Dec, commit 75d3558 (and the vector file through stscl.flow.rtlcheck.check, 10a94e7) |
| CI run time on 2 cores | the project's 45 min and the request's 60 min (README, "CI run time and solver notes") | 2 h 03 min 08 s, 13491 CPU s, 1462 passed, 0 failed: `.ci/run` on a clean clone of c31814c (20 Dec, taskset -c 0,1, HOME empty; lane A 5851 s, lane B 7069 s, build stage 270 s, the Liberty regeneration 2951 CPU s, ORFS's gcd 2467 s; over the hard limit of 120 min on this host; the grader's CI ran fecf6e8's tree, 2 h 05 min here, in 2954 s). 2 h 06 min 36 s, 14091 CPU s, 1299 passed, 0 failed: `.ci/run` on a clean clone of ca21760 (20 Dec, taskset -c 0,1, HOME empty; the host slower that day: build stage 239 s against 107 s, the Liberty regeneration 3301 CPU s against 1459; lane A 6301 s, lane B 7311 s; over the hard limit of 120 min on this host). 76 min 04 s, 8689 CPU s, 1299 passed, 0 failed: `.ci/run` on a clean clone of 4fe3e90 (19 Dec, taskset -c 0,1, HOME empty, no other run of ours on the host; lane A 4019 s, lane B 4419 s, ORFS's gcd 1612 s). 63 min 34 s, 7296 CPU s, 1299 passed, 0 failed: `.ci/run` on a clean clone of 4cc27dc (18–19 Dec, taskset -c 0,1, HOME empty; two `make rtlcheck` runs of gcd, 3.2 GB each, on two other cores for the whole run). Lane A 3361 s, lane B 3652 s; the Liberty regeneration 3291 s (1459 CPU s), ORFS's gcd 1089 s, its planted run 1920 s in the background. Before: 64 min 36 s on ea3fccb (same load for 50 min), 49 min 41 s on 309ee8b (5674 CPU s, 1169 passed). The CI of the landing before this work passed in 1126 s on its own host | `.ci/run`, /usr/bin/time -v |
| KLayout deck reports licon.8 5 nm under the rule (scl_buf, tests/verify/test_drc_limits.py) | a copy damaged one grid step under the rule fails both checkers, Magic drc(full) and the kit deck sky130A_mr.drc (DRC at its limits) | no marker from the kit deck: sky130A_mr.drc holds no licon.8 check (no category of that name in the deck). Magic drc(full) reports (licon.8) once and the build fails on it; the undamaged cell is at the rule (poly 50 nm past the input's poly contact) and passes both | `pytest tests/verify/test_drc_limits.py`, 20 Dec |
| KLayout deck reports difftap.9 5 nm under the rule (scl_buf, tests/verify/test_drc_limits.py) | a copy damaged one grid step under the rule fails both checkers, Magic drc(full) and the kit deck sky130A_mr.drc (DRC at its limits) | no marker from the kit deck: sky130A_mr.drc holds no difftap.9 check (n-diffusion to n-well spacing). Magic drc(full) reports (diff/tap.9) 3 times and the build fails on it; the undamaged cell is at the rule (a load island's n-well 340 nm from the tail's n-diffusion) and passes both | `pytest tests/verify/test_drc_limits.py`, 20 Dec |
| KLayout deck reports poly.4 5 nm under the rule (cmos2scl, tests/verify/test_drc_limits.py) | a copy damaged one grid step under the rule fails both checkers, Magic drc(full) and the kit deck sky130A_mr.drc (DRC at its limits) | no marker from the kit deck: sky130A_mr.drc holds no poly.4 check (poly spacing to diffusion). Magic drc(full) reports (poly.4) and the build fails on it; the undamaged cell is at the rule (a poly bar 75 nm below the next diffusion) and passes both | `pytest tests/verify/test_drc_limits.py`, 20 Dec |
| KLayout deck reports poly.8 5 nm under the rule (scl_buf, tests/verify/test_drc_limits.py) | a copy damaged one grid step under the rule fails both checkers, Magic drc(full) and the kit deck sky130A_mr.drc (DRC at its limits) | no marker from the kit deck: sky130A_mr.drc holds no poly.8 check (poly endcap past the transistor). Magic drc(full) reports (poly.8) and the build fails on it; the undamaged cell is at the rule (a tail transistor's poly endcap) and passes both | `pytest tests/verify/test_drc_limits.py`, 20 Dec |
| KLayout deck reports licon.8a 5 nm under the rule (cmos2scl, tests/verify/test_drc_limits.py) | a copy damaged one grid step under the rule fails both checkers, Magic drc(full) and the kit deck sky130A_mr.drc (DRC at its limits) | no marker from the kit deck: sky130A_mr.drc holds no licon.8a check (poly enclosure of a poly contact, one direction). Magic drc(full) reports (licon.8a) and the build fails on it; the undamaged cell is at the rule (a poly contact's pad, 80 nm on both sides in x) and passes both | `pytest tests/verify/test_drc_limits.py`, 20 Dec |
| KLayout deck reports licon.9 5 nm under the rule (scl_replica_bias, tests/verify/test_drc_limits.py) | a copy damaged one grid step under the rule fails both checkers, Magic drc(full) and the kit deck sky130A_mr.drc (DRC at its limits) | no marker from the kit deck: sky130A_mr.drc holds no licon.9 check (poly contact to p-diffusion). Magic drc(full) reports (licon.9 + psdm.5a) and the build fails on it; the undamaged cell is at the rule (a poly contact above the p strip) and passes both | `pytest tests/verify/test_drc_limits.py`, 20 Dec |
| KLayout deck reports licon.11 5 nm under the rule (scl_buf, tests/verify/test_drc_limits.py) | a copy damaged one grid step under the rule fails both checkers, Magic drc(full) and the kit deck sky130A_mr.drc (DRC at its limits) | no marker from the kit deck: sky130A_mr.drc holds no licon.11 check (diffusion contact to gate). Magic drc(full) reports (licon.11) and the build fails on it; the undamaged cell is at the rule (a load's source contact beside its gate) and passes both | `pytest tests/verify/test_drc_limits.py`, 20 Dec |
| KLayout deck reports licon.14 5 nm under the rule (scl_buf, tests/verify/test_drc_limits.py) | a copy damaged one grid step under the rule fails both checkers, Magic drc(full) and the kit deck sky130A_mr.drc (DRC at its limits) | no marker from the kit deck: sky130A_mr.drc holds no licon.14 check (poly contact to diffusion). Magic drc(full) reports (licon.14) and the build fails on it; the undamaged cell is at the rule (a pair strip under an input's poly contact) and passes both | `pytest tests/verify/test_drc_limits.py`, 20 Dec |
| KLayout deck reports difftap.2 5 nm under the rule (scl_buf, tests/verify/test_drc_limits.py) | a copy damaged one grid step under the rule fails both checkers, Magic drc(full) and the kit deck sky130A_mr.drc (DRC at its limits) | no marker from the kit deck: sky130A_mr.drc holds no difftap.2 check (transistor width (the deck's category of that name checks diffusion width inside areaid:ce, 0.14 um)). Magic drc(full) reports (diff/tap.2) and the build fails on it; the undamaged cell is at the rule (a 420 nm tail transistor) and passes both | `pytest tests/verify/test_drc_limits.py`, 20 Dec |
| KLayout deck reports difftap.8 5 nm under the rule (scl_buf, tests/verify/test_drc_limits.py) | a copy damaged one grid step under the rule fails both checkers, Magic drc(full) and the kit deck sky130A_mr.drc (DRC at its limits) | no marker from the kit deck: sky130A_mr.drc holds no difftap.8 check (n-well overlap of p-diffusion). Magic drc(full) reports (diff/tap.8) and the build fails on it; the undamaged cell is at the rule (a load island's n-well above its source) and passes both | `pytest tests/verify/test_drc_limits.py`, 20 Dec |
| KLayout deck reports difftap.10 5 nm under the rule (scl_buf, tests/verify/test_drc_limits.py) | a copy damaged one grid step under the rule fails both checkers, Magic drc(full) and the kit deck sky130A_mr.drc (DRC at its limits) | no marker from the kit deck: sky130A_mr.drc holds no difftap.10 check (n-well overlap of n-tap). Magic drc(full) reports (diff/tap.10) and the build fails on it; the undamaged cell is at the rule (a load island's n-well below its n-tap) and passes both | `pytest tests/verify/test_drc_limits.py`, 20 Dec |
| DRC at its limits: nsdm.1 and li.6, drawn at the rule, without a damaged case | for each rule family drawn at its value, a copy one grid step under the rule fails both checkers | nsdm.1 (380 nm, the hd implant band gap, y 1015..1395): Magic's tech file holds no nsdm.1 check, the kit deck does; no case built. li.6 (li1 area 0.0561 um^2, pads 170 x 330 nm in scl_tie, cmos2scl, scl2cmos, scl_dff, scl_dffr, scl_replica_bias): a pad 5 nm smaller breaks li.1 or li.5 too, so no copy fails li.6 alone; no case built | measured on the built GDS (KLayout), 20 Dec |
