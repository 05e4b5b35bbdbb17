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

## Operating range and mismatch (replica bias)

Written by `python -m stscl.characterize.biasdesign report` (hand CDL: `scl_replica_bias` biasing two `scl_buf` drivers, the DUTs `scl_buf` and `scl_and2`, each loaded by a `scl_buf`; every input state).  Cell: min |X_P − X_N| over both DUTs and all states (mV); `W` = wrong logic; `*` = below 200 mV.

Grid: **90 of 90 points pass** (5 corners × VDD 0.7/1.0/1.8 V × −40/27/125 °C × IREF 1/10 nA).

| corner | T (°C) | 0.7 V 1 nA | 0.7 V 10 nA | 1.0 V 1 nA | 1.0 V 10 nA | 1.8 V 1 nA | 1.8 V 10 nA |
|---|---|---|---|---|---|---|---|
| tt | -40 | 305 | 374 | 256 | 281 | 280 | 316 |
| tt | 27 | 249 | 364 | 282 | 324 | 300 | 344 |
| tt | 125 | 338 | 364 | 348 | 378 | 365 | 395 |
| ss | -40 | 306 | 362 | 258 | 275 | 281 | 316 |
| ss | 27 | 240 | 394 | 282 | 325 | 300 | 344 |
| ss | 125 | 338 | 361 | 347 | 377 | 362 | 394 |
| ff | -40 | 303 | 375 | 255 | 286 | 279 | 315 |
| ff | 27 | 258 | 330 | 282 | 323 | 301 | 343 |
| ff | 125 | 332 | 365 | 348 | 378 | 369 | 396 |
| sf | -40 | 313 | 376 | 256 | 252 | 280 | 317 |
| sf | 27 | 228 | 445 | 283 | 325 | 301 | 345 |
| sf | 125 | 326 | 347 | 345 | 377 | 367 | 396 |
| fs | -40 | 272 | 346 | 256 | 290 | 279 | 315 |
| fs | 27 | 268 | 259 | 281 | 322 | 299 | 342 |
| fs | 125 | 341 | 366 | 348 | 377 | 364 | 394 |

Bias cell at the grid: VBP (V) / replica swing VDD − REP (mV) / supply current of the whole bench (bias + 6 gates, nA), tt:

| T (°C) | 0.7 V 1 nA | 0.7 V 10 nA | 1.0 V 1 nA | 1.0 V 10 nA | 1.8 V 1 nA | 1.8 V 10 nA |
|---|---|---|---|---|---|---|
| -40 | 0.000 / 307 / 11 | 0.000 / 375 / 102 | 0.223 / 264 / 14 | 0.115 / 294 / 130 | 1.026 / 286 / 17 | 0.917 / 325 / 165 |
| 27 | 0.084 / 257 / 13 | 0.000 / 368 / 109 | 0.391 / 288 / 14 | 0.280 / 332 / 136 | 1.189 / 307 / 17 | 1.076 / 353 / 163 |
| 125 | 0.327 / 344 / 14 | 0.200 / 368 / 130 | 0.626 / 351 / 15 | 0.501 / 381 / 139 | 1.424 / 368 / 17 | 1.298 / 400 / 160 |

Monte-Carlo (tt_mm, 1.0 V, 27 °C, 200 samples, `.option seed=1..200`, every finger its own Vt draw, gates and bias cell mismatched):

| IREF | mean min swing (mV) | σ (mV) | min (mV) | samples ≥ 200 mV | wrong logic |
|---|---|---|---|---|---|
| 1 nA | 261.8 | 23.9 | 179.3 | 199 of 200 (99.5 %) | 0 |
| 10 nA | 302.5 | 24.9 | 214.0 | 200 of 200 (100.0 %) | 0 |
