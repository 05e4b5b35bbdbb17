# Unmet figures

The one list of every figure the project states, or an issue asks for, that is not met yet.
`.ci/run` prints this file at the end of every run; `tests/test_unmet.py` checks its form.
No release (git tag `v*`) is cut while this table holds a row (README, "Releases").
A row leaves the table only in the change that meets its figure, with the measurement.

| figure | target | measured | where measured |
|---|---|---|---|
| SFB ring γ_I = 0.09 (ring8_sfb_g010) at the other rings' 10 nA per stage (unit tail u = 10 nA/11 = 0.91 nA) | oscillation at tt and ss, every bank load 0–400 fF, at 10 nA per stage | runs at 27.5 nA per stage instead (u = IREF_BIAS_MIN = 2.5 nA): oscillates at tt and ss at every load (tt 34.2–121.6 kHz, ss 33.2–115.5 kHz). At u = 0.91 nA (tt) the first-release replica bias stops at VBP 0.409 V (its OTA output O1 sits on its tail node CS, 0.262 V; 0.46 V is needed), replica swing 51 mV, core swing 73 mV, stage gain at the balanced point 0.93 < sec(π/8) = 1.082: the ring rings down after the kick (the old '234 / 69 kHz' were zero crossings of that decaying residue, p-p < 1 µV); with VBP forced to 0.46 V the extracted macro oscillates at tt. ss holds at 0.91 nA (gain 3.86). Met when the bias cell holds its swing at 0.91 nA at tt and ss (then lower IREF_BIAS_MIN) | `ringsim.stage_gain` (schematic, hand CDL), `tests/macros/test_ringgain.py`; `make ring`, reports/datasheet.md (extracted macros) |
| swing over the operating grid (issue 12): 5 corners × VDD 0.7/1.0/1.8 V × −40/27/125 °C × IREF 1/10 nA, one replica bias, no trimming | ≥ 200 mV, right sign, every point (or a proven physical limit) | 112 of 360 points (scl_buf, scl_and2, extracted, first-release bias cell) | issue 12 text (measurement of the first release) |
| swing at VDD 1.8 V (issue 12) | ≥ 200 mV at every corner | 0–2 mV at every corner (bias loop out of range; holds up to 1.08–1.35 V) | issue 12 text |
| swing at 125 °C, 10 nA, tt, 1.0 V (issue 12) | ≥ 200 mV | 2–18 mV | issue 12 text |
| swing at IREF 1 nA, 1.0 V (issue 12) | ≥ 200 mV, right logic, tt/ss/ff/sf/fs | dead at tt/ff/sf; scl_and2 wrong logic; needs ≥ 2.1 nA (tt), 5.5 (ff), 4.9 (sf) | issue 12 text |
| SFB swing at 0.7 V (issue 12) | ≥ 200 mV at every corner | 84 mV (ss), 0 mV (fs) | issue 12 text |
| Monte-Carlo yield, tt 1.0 V 10 nA, gates and bias mismatched (issue 12) | ≥ 99 % of 200 samples ≥ 200 mV, 0 wrong logic | 58 of 100 samples ≥ 200 mV (σ 60 mV) | issue 12 text (scl_buf with bias, `*_mm` models) |
| Monte-Carlo yield, tt 1.0 V 1 nA (issue 12) | ≥ 99 % ≥ 200 mV, 0 wrong logic | 1 of 100 ≥ 200 mV, 11 wrong logic | issue 12 text |
| scl_tie (issue 13, request's next release) | built, clean, characterised (tt, ss) | not built | — |
| block flow uses scl_dlatch, scl_dff, scl_dffr (issue 13) | stscl_wake and the array block instantiate every row cell, post-route checked | placed (stscl_wake: register stage on CMOS CLK/RST; array block: a latch or flip-flop per lane); the clocked schematic check (hand CDL, 96 vectors) has 0 errors of 382 compared outputs at tt and ss; the routed block is not checked yet: the flow stops on the committed Liberty (no scl_dlatch/scl_dff/scl_dffr group until it is regenerated); with a regenerated Liberty (build/, not committed) OpenROAD on the 36-instance block (tap columns 52 sites for scl_dffr) ran 35 min past placement without finishing and was stopped (the 16-gate block routed in 110 s) | `pytest tests/flow`, `make block` |
| datasheet rows scl_dlatch / scl_dff / scl_dffr vs hd dlxtp_1 / dfxtp_1 / dfrtp_1 (issue 13) | rows in reports/datasheet.md (area, static current, clock-to-Q) | bench and rows written (cellbench.seq_bench, datasheet.seq_rows); reports/datasheet.md not regenerated (needs `make ring`); measured at tt: scl_dff clock-to-Q 430 ns, 20.8 nA, setup 152 ns, hold −123 ns; dfxtp_1 2.2 ns, 1.96 nA leakage, setup 0.29 ns, hold −0.22 ns | `python -m stscl.macros.datasheet seq`, reports/datasheet.md |
| LVS with device properties (every cell) | netgen: no property errors | scl_replica_bias: CN w 0.42 µm (layout) vs 0.84 µm (hand CDL); `verify.tools.netgen_lvs` takes netgen's "match uniquely with property errors" for a match, so the build reports "LVS match" (it let stale load sizes W0.42 L0.5 in the sequential cells' CDL pass until they were fixed) | build/scl_replica_bias/scl_replica_bias.lvs.out |
| SFB x2 / x4 drives by the √S rule (issue 13, request's next release) | every logic cell, clean, characterised | not built | — |
| RTL synthesis onto the library, `make synth` (issue 14) | structural netlist of library cells from RTL | not built; ABC reads 0 cells of the Liberty (all dont_use) | issue 14 text |
| Liberty views a flow eats (issue 14) | no negative delay or internal power; bias-pin capacitance; LEF/Liberty directions agree | cmos2scl X_P←A cell_fall −21.8 ns at 1 fF / 3000 ns; 72 internal-power tables with negative entries; VBN/VBP/IREF no capacitance; bias VBN/VBP output in Liberty, input in LEF | issue 14 text, views/lib/*.lib |
| Liberty corners 1 nA, 0.7/1.8 V, −40…125 °C, `make corners` (issue 15, request's next release) | files for every listed corner, ≥ 200 mV and > 4·n·U_T at each | only tt and ss at 25 °C, 1.0 V, 10 nA | views/lib/ |
| replica-bias power-up at IREF 1 nA (issue 12 item 1) | no wrong gate output after the 10 µs VDD ramp (window from 20 µs) | wrong sign while the tails and VBN still charge at 1 nA, over by 23–26 µs: 27 °C 2.5 mV (ss 0.7 V), 13.7 mV (fs 0.7 V); 1.0 V −40 °C 7.4 mV (tt), 13.8 (ss), 14.1 (fs); swing ≥ 200 mV from 51–163 µs; 0 wrong at 10 nA (5 corners × 0.7/1.0/1.8 V, −40/125 °C at 1.0 V) and at every other 1 nA point; previous bias: 21–45 mV wrong and not settled in 1 ms at −40 °C / sf 125 °C | hand CDL, `biasdesign.tran` |
