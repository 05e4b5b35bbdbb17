# Block place and route

Written by `python -m stscl.flow` (make block); do not edit.  Nothing routed is committed: the DEF, ODB,
GDS and extracted netlists stay in `build/block/`.

## stscl_wake (`stscl/flow/block.py`)

WAKE0 = MODE ? (A == B) : (A0 ^ B0) ^ (A1 ^ B1); WAKE1 = MODE ? (A1 == B1) : (A1 ^ B1); WAKE2 = MODE & ((A == B) & A0 | (A0 ^ B0)) through maj3/and3 (SFB, then plain); WAKE3 = MODE ? maj(A0 == B0, (A1 | B1) ^ (A0 & A1 & B0), A1 | B1) : (A1 | B1) & !(A0 & A1 & B0) through every SFB x2/x4 drive, A1 | B1 a maj3 with the constant 1 of scl_tie. WAKEQ: R0 <= WAKE0 (scl_dff), R1 <= R0 & !RST (scl_dffr) at the rising CLK edge, through a scl_dlatch transparent while CLK is low. CMOS in through cmos2scl, out through scl2cmos; bit 0 in plain cells, bit 1 in SFB cells (plain -> SFB at the SFB inputs, SFB -> plain through scl_buf); one scl_replica_bias whose VBN/VBP are routed signal nets to every gate.

| item | value |
|---|---|
| instances (logic) | 46 (33 STSCL gates) |
| cells | cmos2scl x7, scl2cmos x5, scl_and2 x1, scl_and2_sfb_1 x1, scl_and2_sfb_2 x1, scl_and2_sfb_4 x1, scl_and3 x1, scl_and3_sfb_1 x1, scl_and3_sfb_2 x1, scl_and3_sfb_4 x1, scl_buf x4, scl_buf_sfb_1 x1, scl_buf_sfb_2 x1, scl_buf_sfb_4 x1, scl_buf_vpwr x1, scl_dff x1, scl_dffr x1, scl_dlatch x1, scl_maj3 x1, scl_maj3_sfb_1 x1, scl_maj3_sfb_2 x1, scl_maj3_sfb_4 x1, scl_mux2 x1, scl_mux2_sfb_1 x1, scl_mux2_sfb_2 x1, scl_mux2_sfb_4 x1, scl_replica_bias x1, scl_tie x1, scl_xor2 x2, scl_xor2_sfb_1 x1, scl_xor2_sfb_2 x1, scl_xor2_sfb_4 x1 |
| die / core (um) | 100.74 x 108.80 / 89.70 x 97.92 |
| cell area (um^2, with taps/fill-free) | 4156 |
| utilisation | 47 % |
| wirelength (um) | 3664 |
| tap columns (aligned, stscl/flow/taps.py) | 25.76 um apart; worst n-diff to a tap licon (LU.2 < 15 um) 12.88 um |
| detailed-route violations | 0 |
| pin-access repair | none needed |
| Liberty | library (stscl__tt_025C_1v00.lib, stscl__ss_025C_1v00.lib) |
| OpenSTA tt: worst path | 2077.7 ns, B0 -> WAKE3 (unlinked 0, not annotated no SPEF) |
| OpenSTA ss: worst path | 2292.9 ns, B0 -> WAKE3 (unlinked 0, not annotated no SPEF) |
| Magic drc(full), flattened block | 0 (-) |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 (-) |
| netgen LVS (extracted vs write_verilog -include_pwr_gnd + CDL + hd spice) | match |
| bias reach (extracted) | 45 gates/converters on the VBN/VBP of 1 bias cell(s); 0 wrong; rails separate: True |
| ngspice tt, extracted block with routing C, clocked | min gate swing 264.7 mV over 33 gates x 96 vectors; outputs compared 478, logic errors 0 |
| run time (s) | openroad 384.9, sta 2.5, magic 34.5, klayout 16.3, lvs 4.8, spice 732.0, total 1177.4 |
