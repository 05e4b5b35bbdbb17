# Cells: size and checks

Written by `python -m stscl.views.library` from the build (build/<cell>/result.json); do not edit.
Area ratio: our cell / the nearest sky130_fd_sc_hd cell (2.72 um row).

| cell | sites x rows | W x H (um) | area (um^2) | nearest hd | ratio | devices | Magic taps | Magic array | KLayout array | LVS |
|---|---|---|---|---|---|---|---|---|---|---|
| scl_buf | 16 x 2 | 7.36 x 5.44 | 40.04 | buf_1 | 10.7 | 6 | 0 | 0 | 0 | match |
| scl_and2 | 17 x 2 | 7.82 x 5.44 | 42.54 | and2_1 | 6.8 | 8 | 0 | 0 | 0 | match |
| scl_mux2 | 19 x 2 | 8.74 x 5.44 | 47.55 | mux2_1 | 4.2 | 10 | 0 | 0 | 0 | match |
| scl_xor2 | 24 x 2 | 11.04 x 5.44 | 60.06 | xor2_1 | 6.9 | 10 | 0 | 0 | 0 | match |
| scl_and3 | 19 x 2 | 8.74 x 5.44 | 47.55 | and3_1 | 7.6 | 10 | 0 | 0 | 0 | match |
| scl_maj3 | 18 x 2 | 8.28 x 5.44 | 45.04 | maj3_1 | 4.5 | 12 | 0 | 0 | 0 | match |
| scl_buf_sfb_1 | 32 x 2 | 14.72 x 5.44 | 80.08 | buf_1 | 21.3 | 14 | 0 | 0 | 0 | match |
| scl_and2_sfb_1 | 34 x 2 | 15.64 x 5.44 | 85.08 | and2_1 | 13.6 | 16 | 0 | 0 | 0 | match |
| scl_mux2_sfb_1 | 34 x 2 | 15.64 x 5.44 | 85.08 | mux2_1 | 7.6 | 18 | 0 | 0 | 0 | match |
| scl_xor2_sfb_1 | 46 x 2 | 21.16 x 5.44 | 115.11 | xor2_1 | 13.1 | 18 | 0 | 0 | 0 | match |
| scl_and3_sfb_1 | 37 x 2 | 17.02 x 5.44 | 92.59 | and3_1 | 14.8 | 18 | 0 | 0 | 0 | match |
| scl_maj3_sfb_1 | 42 x 2 | 19.32 x 5.44 | 105.10 | maj3_1 | 10.5 | 20 | 0 | 0 | 0 | match |
| scl_buf_vpwr | 16 x 2 | 7.36 x 5.44 | 40.04 | buf_1 | 10.7 | 6 | 0 | 0 | 0 | match |
| scl_buf_sfb_2 | 35 x 2 | 16.10 x 5.44 | 87.58 | buf_2 | 17.5 | 16 | 0 | 0 | 0 | match |
| scl_and2_sfb_2 | 36 x 2 | 16.56 x 5.44 | 90.09 | and2_2 | 12.0 | 18 | 0 | 0 | 0 | match |
| scl_mux2_sfb_2 | 36 x 2 | 16.56 x 5.44 | 90.09 | mux2_2 | 8.0 | 20 | 0 | 0 | 0 | match |
| scl_xor2_sfb_2 | 49 x 2 | 22.54 x 5.44 | 122.62 | xor2_2 | 7.5 | 20 | 0 | 0 | 0 | match |
| scl_and3_sfb_2 | 43 x 2 | 19.78 x 5.44 | 107.60 | and3_2 | 14.3 | 20 | 0 | 0 | 0 | match |
| scl_maj3_sfb_2 | 48 x 2 | 22.08 x 5.44 | 120.12 | maj3_2 | 10.7 | 22 | 0 | 0 | 0 | match |
| scl_buf_sfb_4 | 38 x 2 | 17.48 x 5.44 | 95.09 | buf_4 | 12.7 | 18 | 0 | 0 | 0 | match |
| scl_and2_sfb_4 | 38 x 2 | 17.48 x 5.44 | 95.09 | and2_4 | 10.9 | 20 | 0 | 0 | 0 | match |
| scl_mux2_sfb_4 | 38 x 2 | 17.48 x 5.44 | 95.09 | mux2_4 | 6.3 | 22 | 0 | 0 | 0 | match |
| scl_xor2_sfb_4 | 55 x 2 | 25.30 x 5.44 | 137.63 | xor2_4 | 5.0 | 22 | 0 | 0 | 0 | match |
| scl_and3_sfb_4 | 49 x 2 | 22.54 x 5.44 | 122.62 | and3_4 | 10.9 | 22 | 0 | 0 | 0 | match |
| scl_maj3_sfb_4 | 54 x 2 | 24.84 x 5.44 | 135.13 | maj3_4 | 9.8 | 24 | 0 | 0 | 0 | match |
| scl_tie | 16 x 2 | 7.36 x 5.44 | 40.04 | conb_1 | 10.7 | 5 | 0 | 0 | 0 | match |
| scl_replica_bias | 86 x 2 | 39.56 x 5.44 | 215.21 | - | - | 69 | 0 | 0 | 0 | match |
| cmos2scl | 18 x 2 | 8.28 x 5.44 | 45.04 | - | - | 8 | 0 | 0 | 0 | match |
| scl2cmos | 27 x 2 | 12.42 x 5.44 | 67.56 | - | - | 19 | 0 | 0 | 0 | match |

Library abutment array (all 29 cells beside hd cells and each other, mirrored, flipped rows above and below): Magic drc(full) 0, KLayout sky130A_mr.drc 0.
