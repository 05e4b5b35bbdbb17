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
| scl_replica_bias | 111 x 2 | 51.06 x 5.44 | 277.77 | - | - | 75 | 0 | 0 | 0 | match |
| cmos2scl | 18 x 2 | 8.28 x 5.44 | 45.04 | - | - | 8 | 0 | 0 | 0 | match |
| scl2cmos | 27 x 2 | 12.42 x 5.44 | 67.56 | - | - | 19 | 0 | 0 | 0 | match |

Library abutment array (all 16 cells beside hd cells and each other, mirrored, flipped rows above and below): Magic drc(full) 0, KLayout sky130A_mr.drc 0.
