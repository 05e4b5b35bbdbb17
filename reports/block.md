# Block place and route

Written by `python -m stscl.flow` (make block); do not edit.  Nothing routed is committed: the DEF, ODB,
GDS and extracted netlists stay in `build/block/`.

## stscl_wake (`stscl/flow/block.py`)

WAKE0 = MODE ? (A == B) : (A0 ^ B0) ^ (A1 ^ B1); WAKE1 = MODE ? (A1 == B1) : (A1 ^ B1); WAKE2 = MODE & ((A == B) & A0 | (A0 ^ B0)) through maj3/and3 (SFB, then plain). CMOS in through cmos2scl, out through scl2cmos; bit 0 in plain cells, bit 1 in SFB cells (plain -> SFB at the SFB inputs, SFB -> plain through scl_buf); one scl_replica_bias whose VBN/VBP are routed signal nets to every gate.

| item | value |
|---|---|
| instances (logic) | 25 (16 STSCL gates) |
| cells | cmos2scl x5, scl2cmos x3, scl_and2 x1, scl_and2_sfb_1 x1, scl_and3 x1, scl_and3_sfb_1 x1, scl_buf x3, scl_buf_sfb_1 x1, scl_buf_vpwr x1, scl_maj3 x1, scl_maj3_sfb_1 x1, scl_mux2 x1, scl_mux2_sfb_1 x1, scl_replica_bias x1, scl_xor2 x2, scl_xor2_sfb_1 x1 |
| die / core (um) | 68.08 x 76.16 / 57.04 x 65.28 |
| cell area (um^2, with taps/fill-free) | 1699 |
| utilisation | 46 % |
| wirelength (um) | 1649 |
| detailed-route violations | 0 |
| pin-access repair | none needed |
| Liberty | library (stscl__tt_025C_1v00.lib, stscl__ss_025C_1v00.lib) |
| OpenSTA tt: worst path | 1305.4 ns, MODE -> WAKE2 (unlinked 0, not annotated no SPEF) |
| OpenSTA ss: worst path | 1510.1 ns, A0 -> WAKE2 (unlinked 0, not annotated no SPEF) |
| Magic drc(full), flattened block | 0 (-) |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 (-) |
| netgen LVS (extracted vs write_verilog -include_pwr_gnd + CDL + hd spice) | match |
| bias reach (extracted) | 24 gates/converters on the VBN/VBP of 1 bias cell(s); 0 wrong; rails separate: True |
| ngspice tt, extracted block with routing C | min gate swing 211.0 mV over 16 gates x 3 input states; logic errors 0 |
| run time (s) | openroad 110.0, sta 1.3, magic 9.8, klayout 6.7, lvs 1.0, spice 13.6, total 143.2 |
