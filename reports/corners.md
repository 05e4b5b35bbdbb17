# Liberty corners

Written by `make corners` (stscl/characterize/corners.py) from the committed files in views/lib/: each
file's header holds its corner summary (smallest |X_P - X_N| of any cell in any input state, and 4 n UT
with n from the pair's subthreshold sweep at that corner and temperature).  Delay: the worse of
cell_rise / cell_fall at 300 ns input slew and 10 fF; current: the
largest static current of the cell over its input states (leakage / VPWR).

| file | min swing (mV) | 4 n UT (mV) | scl_buf delay (ns) | scl_and2 delay (ns) | scl_buf_sfb_1 delay (ns) | scl_dff clock-to-Q (ns) | scl_buf current (nA) | verdict |
|---|---|---|---|---|---|---|---|---|
| stscl__tt_025C_1v00.lib | ≥ 200 | - | 307.9 | 309.3 | 190.3 | 392.4 | 10.48 | pass (charlib: every cell >= 200 mV) |
| stscl__ss_025C_1v00.lib | ≥ 200 | - | 305.0 | 306.5 | 189.2 | 391.5 | 10.26 | pass (charlib: every cell >= 200 mV) |
| stscl__tt_025C_0v70.lib | 383.0 (scl_and3) | 136.2 | 381.1 | 384.1 | - | 487.9 | 9.67 | FAIL: scl_and2_sfb_1; scl_and2_sfb_2; scl_and2_sfb_4; scl_and3_sfb_1; scl_and3_sfb_2; scl_and3_sfb_4; scl_buf_sfb_1; scl_buf_sfb_2; scl_buf_sfb_4; scl_maj3_sfb_1; scl_maj3_sfb_2; scl_maj3_sfb_4; scl_mux2_sfb_1; scl_mux2_sfb_2; scl_mux2_sfb_4; scl_xor2_sfb_1; scl_xor2_sfb_2; scl_xor2_sfb_4 |
| stscl__tt_025C_1v80.lib | 306.6 (scl_and3_sfb_4) | 136.2 | 278.8 | 279.5 | 173.1 | 352.1 | 12.58 | pass |
| stscl_1na__tt_025C_0v70.lib | 267.9 (scl_and3) | 136.2 | 2583.0 | 2752.0 | - | 3358.0 | 1.02 | FAIL: scl_and2_sfb_1; scl_and2_sfb_2; scl_and2_sfb_4; scl_and3_sfb_1; scl_and3_sfb_2; scl_and3_sfb_4; scl_buf_sfb_1; scl_buf_sfb_2; scl_buf_sfb_4; scl_buf_vpwr; scl_maj3_sfb_1; scl_maj3_sfb_2; scl_maj3_sfb_4; scl_mux2_sfb_1; scl_mux2_sfb_2; scl_mux2_sfb_4; scl_xor2_sfb_1; scl_xor2_sfb_2; scl_xor2_sfb_4 |
| stscl_1na__tt_025C_1v00.lib | 219.3 (scl_and3_sfb_4) | 136.2 | 2510.0 | 2671.0 | 1458.0 | 3247.0 | 1.10 | FAIL: scl_buf_vpwr |
| stscl_1na__tt_025C_1v80.lib | 249.9 (scl_and3_sfb_4) | 136.2 | 2217.0 | 2347.0 | 1289.0 | 2849.0 | 1.33 | FAIL: scl_buf_vpwr |
| stscl__tt_n40C_1v00.lib | 204.4 (scl_and2_sfb_4) | 107.2 | 275.8 | 276.1 | 181.5 | 350.8 | 10.17 | FAIL: scl_and3_sfb_1; scl_and3_sfb_2; scl_and3_sfb_4; scl_maj3_sfb_1; scl_maj3_sfb_2; scl_maj3_sfb_4 |
| stscl__tt_085C_1v00.lib | 271.8 (scl_and3_sfb_4) | 163.2 | 312.6 | 316.7 | 201.8 | 403.1 | 10.67 | pass |
| stscl__tt_125C_1v00.lib | 228.7 (scl_and3_sfb_4) | 181.7 | 275.6 | 285.6 | 198.0 | 356.7 | 10.79 | pass |
| stscl__ss_025C_0v70.lib | 415.6 (scl_and3) | 134.1 | 418.2 | 422.2 | - | 535.3 | 9.51 | FAIL: scl2cmos; scl_and2_sfb_1; scl_and2_sfb_2; scl_and2_sfb_4; scl_and3_sfb_1; scl_and3_sfb_2; scl_and3_sfb_4; scl_buf_sfb_1; scl_buf_sfb_2; scl_buf_sfb_4; scl_maj3_sfb_1; scl_maj3_sfb_2; scl_maj3_sfb_4; scl_mux2_sfb_1; scl_mux2_sfb_2; scl_mux2_sfb_4; scl_xor2_sfb_1; scl_xor2_sfb_2; scl_xor2_sfb_4 |
| stscl__ss_025C_1v80.lib | 298.9 (scl_and3_sfb_4) | 134.1 | 280.2 | 281.3 | 173.7 | 356.6 | 12.18 | pass |
| stscl__ff_025C_0v70.lib | 356.9 (scl_and3) | 137.7 | 349.2 | 352.1 | - | 447.4 | 9.86 | FAIL: scl_and2_sfb_1; scl_and2_sfb_2; scl_and2_sfb_4; scl_and3_sfb_1; scl_and3_sfb_2; scl_and3_sfb_4; scl_buf_sfb_1; scl_buf_sfb_2; scl_buf_sfb_4; scl_maj3_sfb_1; scl_maj3_sfb_2; scl_maj3_sfb_4; scl_mux2_sfb_1; scl_mux2_sfb_2; scl_mux2_sfb_4; scl_xor2_sfb_1; scl_xor2_sfb_2; scl_xor2_sfb_4 |
| stscl__ff_025C_1v00.lib | 276.0 (scl_and3_sfb_4) | 137.7 | 309.2 | 310.9 | 191.4 | 392.7 | 10.72 | pass |
| stscl__ff_025C_1v80.lib | 313.8 (scl_and3_sfb_4) | 137.7 | 275.7 | 276.6 | 170.9 | 346.9 | 12.98 | pass |
| stscl__ss_n40C_0v70.lib | 665.9 (cmos2scl) | 105.7 | - | - | - | - | - | FAIL: scl2cmos; scl_and2; scl_and2_sfb_1; scl_and2_sfb_2; scl_and2_sfb_4; scl_and3; scl_and3_sfb_1; scl_and3_sfb_2; scl_and3_sfb_4; scl_buf; scl_buf_sfb_1; scl_buf_sfb_2; scl_buf_sfb_4; scl_buf_vpwr; scl_dff; scl_dffr; scl_dlatch; scl_maj3; scl_maj3_sfb_1; scl_maj3_sfb_2; scl_maj3_sfb_4; scl_mux2; scl_mux2_sfb_1; scl_mux2_sfb_2; scl_mux2_sfb_4; scl_tie; scl_xor2; scl_xor2_sfb_1; scl_xor2_sfb_2; scl_xor2_sfb_4 |
| stscl__ff_125C_1v80.lib | 240.0 (scl_and3_sfb_4) | 184.4 | 233.9 | 242.7 | 161.4 | 296.8 | 12.82 | pass |
