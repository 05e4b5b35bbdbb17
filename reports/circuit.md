# Circuit design report (schematic level)

Produced by `python -m stscl.characterize.design report` (ngspice, sky130A combined models, 25 °C, VDD = 1.0 V, IREF = ISS = 10 nA).  DUTs are the hand-written CDL in `cdl/`, biased by the `scl_replica_bias` CDL; ideal sources only for supply, IREF and inputs.

## Slope factor (nfet_01v8_lvt, pair size, Vds = 1 V, fit 10 pA..1 nA)

| corner | n | 4·n·UT (mV) | design VSW (mV) | VSW > 4nUT |
|---|---|---|---|---|
| tt | 1.325 | 136.2 | 200 | yes |
| ss | 1.305 | 134.1 | 200 | yes |

## Sizes (stscl/celltable.py)

| role | device |
|---|---|
| pair | nfet_01v8_lvt W=0.42 L=0.35 |
| tail | nfet_01v8_lvt W=0.42 L=2.0 m=2 |
| load_sfb | pfet_01v8 W=0.42 L=0.6 |
| sf | nfet_01v8_lvt W=0.84 L=0.35 m=2 |
| sftail | nfet_01v8_lvt W=0.42 L=2.0 m=2 |
| load (plain) | pfet_01v8 W=0.42 L=0.5 |
| load (scl_buf_vpwr, bulk on VPWR) | pfet_01v8 W=0.42 L=0.32 |

Tail: one device `m=2` in the CDL (the layout folds it into 2 fingers of W = 0.42).

## Replica bias

| corner | VBN (V) | VBP (V) | VDD − REP (mV) | I(bias cell) (nA) | start-up settle (µs) | swing after +50 mV VDD step (mV) | VBP p-p while toggling (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.3659 | 0.3353 | 233.7 | 79.4 | 12.2 | 230.7 | 0.38 |
| ss | 0.3964 | 0.3108 | 236.2 | 74.7 | 18.2 | 233.4 | 0.77 |

Same bias cell at both corners, no tuning.  The swing reference is n·UT·ln(512) from the device ratios (16 × 16 × 2), so VSW/(n·UT) is fixed by geometry.

## Logic cells: min |X_P − X_N| over all input combinations, static current

| cell | function | swing tt (mV) | swing ss (mV) | I tt (nA) | I ss (nA) | truth table |
|---|---|---|---|---|---|---|
| scl_buf | `A_P` | 232.9 | 235.4 | 9.83 | 9.49 | pass |
| scl_and2 | `A_P & B_P` | 229.9 | 232.4 | 9.83 | 9.49 | pass |
| scl_mux2 | `S_P ? B_P : A_P` | 230.2 | 232.8 | 9.77 | 9.43 | pass |
| scl_xor2 | `A_P ^ B_P` | 230.2 | 232.8 | 9.77 | 9.43 | pass |
| scl_and3 | `A_P & B_P & C_P` | 226.4 | 228.6 | 9.83 | 9.49 | pass |
| scl_maj3 | `(A_P & B_P) \| (A_P & C_P) \| (B_P & C_P)` | 228.0 | 230.6 | 9.77 | 9.43 | pass |
| scl_buf_sfb_1 | `A_P` | 241.5 | 238.1 | 27.89 | 26.89 | pass |
| scl_and2_sfb_1 | `A_P & B_P` | 239.5 | 233.9 | 27.89 | 26.89 | pass |
| scl_mux2_sfb_1 | `S_P ? B_P : A_P` | 239.6 | 234.1 | 27.79 | 26.70 | pass |
| scl_xor2_sfb_1 | `A_P ^ B_P` | 239.6 | 234.1 | 27.79 | 26.70 | pass |
| scl_and3_sfb_1 | `A_P & B_P & C_P` | 237.9 | 229.6 | 27.89 | 26.89 | pass |
| scl_maj3_sfb_1 | `(A_P & B_P) \| (A_P & C_P) \| (B_P & C_P)` | 238.3 | 230.1 | 27.79 | 26.70 | pass |
| scl_buf_vpwr | `A_P` | 252.3 | 384.8 | 9.83 | 9.48 | pass |

Plain cells are driven at 1.0/0.8 V; SFB cells by scl_buf_sfb_1 drivers (SFB levels). Each DUT drives one buffer of its own kind.

## scl_buf DC transfer (differential, input CM 0.9 V)

| cell, corner | gain | VIL_d (mV) | VIH_d (mV) | VOL_d (mV) | VOH_d (mV) | NM (mV) | paper NM (mV, comparison only) |
|---|---|---|---|---|---|---|---|
| scl_buf tt | 4.77 | -74 | 74 | -238 | 238 | 164 | 130 |
| scl_buf ss | 4.75 | -74 | 74 | -241 | 241 | 167 | 130 |
| scl_buf_vpwr tt | 2.46 | -156 | -52 | -313 | 313 | 157 | 130 |
| scl_buf_vpwr ss | 4.36 | -170 | -34 | -436 | 436 | 266 | 130 |

Differential definitions: gain = max d(X_P−X_N)/d(A_P−A_N); VIL_d/VIH_d are the unity-gain points; NM = min(VOH_d − VIH_d, VIL_d − VOL_d).  The bulk-on-VPWR load behaves as a current source rather than a resistor: its swing is set by the pair running out of headroom, and its swing and VTC move a lot between tt and ss (comparison only).

## Converters

| cell | corner | DC levels | static I (nA) | t_pd rise / fall (ns) |
|---|---|---|---|---|
| cmos2scl | tt | X_P−X_N = -234 / 234 mV (A = 0 / 1) | 9.84 | 28 / 26 |
| cmos2scl | ss | X_P−X_N = -236 / 236 mV (A = 0 / 1) | 9.49 | 29 / 27 |
| scl2cmos | tt | X = 0 / 1000 mV (A = 0 / 1) | 38.80 | 287 / 171 |
| scl2cmos | ss | X = 0 / 1000 mV (A = 0 / 1) | 37.19 | 337 / 184 |

cmos2scl delay: A at 0.5 V to X_P−X_N = 0 (one scl_buf load).  scl2cmos delay: differential input zero crossing (from a scl_buf) to X at 0.5 V, 5 fF load.

