# Cells: size and checks

Written by `python -m stscl.views.library` from the build (build/<cell>/result.json); do not edit.
Area ratio: our cell / the nearest sky130_fd_sc_hd cell (2.72 um row).

| cell | sites x rows | W x H (um) | area (um^2) | nearest hd | ratio | devices | Magic taps | Magic array | KLayout array | LVS |
|---|---|---|---|---|---|---|---|---|---|---|
| scl_buf | 18 x 2 | 8.28 x 5.44 | 45.04 | buf_1 | 12.0 | 6 | 0 | 0 | 0 | match |
| scl_and2 | 19 x 2 | 8.74 x 5.44 | 47.55 | and2_1 | 7.6 | 8 | 0 | 0 | 0 | match |
| scl_mux2 | 19 x 2 | 8.74 x 5.44 | 47.55 | mux2_1 | 4.2 | 10 | 0 | 0 | 0 | match |
| scl_xor2 | 25 x 2 | 11.50 x 5.44 | 62.56 | xor2_1 | 7.1 | 10 | 0 | 0 | 0 | match |
| scl_and3 | 22 x 2 | 10.12 x 5.44 | 55.05 | and3_1 | 8.8 | 10 | 0 | 0 | 0 | match |
| scl_maj3 | 19 x 2 | 8.74 x 5.44 | 47.55 | maj3_1 | 4.8 | 12 | 0 | 0 | 0 | match |
| scl_buf_sfb_1 | 33 x 2 | 15.18 x 5.44 | 82.58 | buf_1 | 22.0 | 14 | 0 | 0 | 0 | match |
| scl_and2_sfb_1 | 35 x 2 | 16.10 x 5.44 | 87.58 | and2_1 | 14.0 | 16 | 0 | 0 | 0 | match |
| scl_mux2_sfb_1 | 35 x 2 | 16.10 x 5.44 | 87.58 | mux2_1 | 7.8 | 18 | 0 | 0 | 0 | match |
| scl_xor2_sfb_1 | 45 x 2 | 20.70 x 5.44 | 112.61 | xor2_1 | 12.9 | 18 | 0 | 0 | 0 | match |
| scl_and3_sfb_1 | 38 x 2 | 17.48 x 5.44 | 95.09 | and3_1 | 15.2 | 18 | 0 | 0 | 0 | match |
| scl_maj3_sfb_1 | 42 x 2 | 19.32 x 5.44 | 105.10 | maj3_1 | 10.5 | 20 | 0 | 0 | 0 | match |
| scl_buf_vpwr | 16 x 2 | 7.36 x 5.44 | 40.04 | buf_1 | 10.7 | 6 | 0 | 0 | 0 | match |
| scl_dlatch | 20 x 2 | 9.20 x 5.44 | 50.05 | dlxtp_1 | 3.3 | 10 | 0 | 0 | 0 | match |
| scl_dff | 50 x 2 | 23.00 x 5.44 | 125.12 | dfxtp_1 | 6.2 | 20 | 0 | 0 | 0 | match |
| scl_dffr | 51 x 2 | 23.46 x 5.44 | 127.62 | dfrtp_1 | 5.1 | 22 | 0 | 0 | 0 | match |
| scl_buf_sfb_2 | 36 x 2 | 16.56 x 5.44 | 90.09 | buf_2 | 18.0 | 16 | 0 | 0 | 0 | match |
| scl_and2_sfb_2 | 37 x 2 | 17.02 x 5.44 | 92.59 | and2_2 | 12.3 | 18 | 0 | 0 | 0 | match |
| scl_mux2_sfb_2 | 37 x 2 | 17.02 x 5.44 | 92.59 | mux2_2 | 8.2 | 20 | 0 | 0 | 0 | match |
| scl_xor2_sfb_2 | 49 x 2 | 22.54 x 5.44 | 122.62 | xor2_2 | 7.5 | 20 | 0 | 0 | 0 | match |
| scl_and3_sfb_2 | 44 x 2 | 20.24 x 5.44 | 110.11 | and3_2 | 14.7 | 20 | 0 | 0 | 0 | match |
| scl_maj3_sfb_2 | 48 x 2 | 22.08 x 5.44 | 120.12 | maj3_2 | 10.7 | 22 | 0 | 0 | 0 | match |
| scl_buf_sfb_4 | 39 x 2 | 17.94 x 5.44 | 97.59 | buf_4 | 13.0 | 18 | 0 | 0 | 0 | match |
| scl_and2_sfb_4 | 39 x 2 | 17.94 x 5.44 | 97.59 | and2_4 | 11.1 | 20 | 0 | 0 | 0 | match |
| scl_mux2_sfb_4 | 39 x 2 | 17.94 x 5.44 | 97.59 | mux2_4 | 6.5 | 22 | 0 | 0 | 0 | match |
| scl_xor2_sfb_4 | 55 x 2 | 25.30 x 5.44 | 137.63 | xor2_4 | 5.0 | 22 | 0 | 0 | 0 | match |
| scl_and3_sfb_4 | 50 x 2 | 23.00 x 5.44 | 125.12 | and3_4 | 11.1 | 22 | 0 | 0 | 0 | match |
| scl_maj3_sfb_4 | 54 x 2 | 24.84 x 5.44 | 135.13 | maj3_4 | 9.8 | 24 | 0 | 0 | 0 | match |
| scl_tie | 18 x 2 | 8.28 x 5.44 | 45.04 | conb_1 | 12.0 | 5 | 0 | 0 | 0 | match |
| scl_replica_bias | 180 x 2 | 82.80 x 5.44 | 450.43 | - | - | 123 | 0 | 0 | 0 | match |
| cmos2scl | 18 x 2 | 8.28 x 5.44 | 45.04 | - | - | 8 | 0 | 0 | 0 | match |
| scl2cmos | 31 x 2 | 14.26 x 5.44 | 77.57 | - | - | 18 | 0 | 0 | 0 | match |

Library abutment array (all 32 cells beside hd cells and each other, mirrored, flipped rows above and below): Magic drc(full) 0, KLayout sky130A_mr.drc 0.
