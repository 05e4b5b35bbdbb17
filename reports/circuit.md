# Circuit design report (schematic level)

Produced by `python -m stscl.design report` (ngspice, sky130A combined models, 27 °C, VDD = 1.0 V, IREF = ISS = 10 nA).  DUTs are the hand-written CDL in `cdl/`, biased by the `scl_replica_bias` CDL; ideal sources only for supply, IREF and inputs.

## Slope factor (nfet_01v8_lvt, pair size, Vds = 1 V, fit 10 pA..1 nA)

| corner | n | 4·n·UT (mV) | design VSW (mV) | VSW > 4nUT |
|---|---|---|---|---|
| tt | 1.324 | 137.0 | 200 | yes |
| ss | 1.305 | 135.0 | 200 | yes |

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
| tt | 0.3642 | 0.3404 | 234.8 | 80.3 | 12.0 | 231.7 | 0.38 |
| ss | 0.3948 | 0.3159 | 237.3 | 75.1 | 17.4 | 234.5 | 0.74 |

Same bias cell at both corners, no tuning.  The swing reference is n·UT·ln(512) from the device ratios (16 × 16 × 2), so VSW/(n·UT) is fixed by geometry.

## Logic cells: min |X_P − X_N| over all input combinations, static current

| cell | function | swing tt (mV) | swing ss (mV) | I tt (nA) | I ss (nA) | truth table |
|---|---|---|---|---|---|---|
| scl_buf | `A_P` | 234.0 | 236.5 | 9.87 | 9.52 | pass |
| scl_and2 | `A_P & B_P` | 230.9 | 233.3 | 9.87 | 9.52 | pass |
| scl_mux2 | `S_P ? B_P : A_P` | 231.2 | 233.8 | 9.80 | 9.46 | pass |
| scl_xor2 | `A_P ^ B_P` | 231.2 | 233.8 | 9.80 | 9.46 | pass |
| scl_buf_sfb_1 | `A_P` | 242.7 | 239.5 | 27.99 | 27.00 | pass |
| scl_and2_sfb_1 | `A_P & B_P` | 240.7 | 235.5 | 27.99 | 27.00 | pass |
| scl_mux2_sfb_1 | `S_P ? B_P : A_P` | 240.8 | 235.7 | 27.90 | 26.82 | pass |
| scl_xor2_sfb_1 | `A_P ^ B_P` | 240.8 | 235.7 | 27.90 | 26.82 | pass |
| scl_buf_vpwr | `A_P` | 246.0 | 383.6 | 9.87 | 9.51 | pass |

Plain cells are driven at 1.0/0.8 V; SFB cells by scl_buf_sfb_1 drivers (SFB levels). Each DUT drives one buffer of its own kind.

## scl_buf DC transfer (differential, input CM 0.9 V)

| cell, corner | gain | VIL_d (mV) | VIH_d (mV) | VOL_d (mV) | VOH_d (mV) | NM (mV) | paper NM (mV, comparison only) |
|---|---|---|---|---|---|---|---|
| scl_buf tt | 4.76 | -74 | 74 | -239 | 239 | 165 | 130 |
| scl_buf ss | 4.74 | -76 | 76 | -242 | 242 | 166 | 130 |
| scl_buf_vpwr tt | 2.36 | -156 | -54 | -307 | 307 | 151 | 130 |
| scl_buf_vpwr ss | 4.32 | 34 | 170 | -435 | 435 | 265 | 130 |

Differential definitions: gain = max d(X_P−X_N)/d(A_P−A_N); VIL_d/VIH_d are the unity-gain points; NM = min(VOH_d − VIH_d, VIL_d − VOL_d).  The bulk-on-VPWR load behaves as a current source rather than a resistor: its swing is set by the pair running out of headroom, and its swing and VTC move a lot between tt and ss (comparison only).

## Converters

| cell | corner | DC levels | static I (nA) | t_pd rise / fall (ns) |
|---|---|---|---|---|
| cmos2scl | tt | X_P−X_N = -235 / 235 mV (A = 0 / 1) | 9.87 | 28 / 26 |
| cmos2scl | ss | X_P−X_N = -237 / 237 mV (A = 0 / 1) | 9.52 | 29 / 27 |
| scl2cmos | tt | X = 0 / 1000 mV (A = 0 / 1) | 38.93 | 285 / 170 |
| scl2cmos | ss | X = 0 / 1000 mV (A = 0 / 1) | 37.35 | 333 / 183 |

cmos2scl delay: A at 0.5 V to X_P−X_N = 0 (one scl_buf load).  scl2cmos delay: differential input zero crossing (from a scl_buf) to X at 0.5 V, 5 fF load.

