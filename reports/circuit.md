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
| load_sfb | pfet_01v8 W=0.7 L=1.2 |
| sf | nfet_01v8_lvt W=0.84 L=0.35 m=2 |
| sftail | nfet_01v8_lvt W=0.42 L=2.0 m=2 |
| load (plain) | pfet_01v8 W=0.84 L=1.2 |
| load (scl_buf_vpwr, bulk on VPWR) | pfet_01v8 W=0.42 L=0.5 |

Tail: one device `m=2` in the CDL (the layout folds it into 2 fingers of W = 0.42).

## Replica bias

| corner | VBN (V) | VBP (V) | VDD − REP (mV) | I(bias cell) (nA) | start-up settle (µs) | swing after +50 mV VDD step (mV) | VBP p-p while toggling (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.3683 | 0.2795 | 357.7 | 88.9 | 21.1 | 360.1 | 1.95 |
| ss | 0.3995 | 0.2619 | 350.0 | 87.5 | 22.7 | 352.5 | 1.75 |

Same bias cell at both corners, no tuning.  The swing reference is n·UT·ln(4·K_F/K_A) = n·UT·ln(768) from the sensor's device ratios (PF 24 fingers against PA 8 in series, 2 tail units in PA against 1/2 unit in NSK), so VSW/(n·UT) is fixed by geometry.

## Logic cells: min |X_P − X_N| over all input combinations, static current

| cell | function | swing tt (mV) | swing ss (mV) | I tt (nA) | I ss (nA) | truth table |
|---|---|---|---|---|---|---|
| scl_buf | `A_P` | 334.9 | 325.0 | 10.48 | 10.26 | pass |
| scl_and2 | `A_P & B_P` | 331.6 | 321.7 | 10.48 | 10.26 | pass |
| scl_mux2 | `S_P ? B_P : A_P` | 332.0 | 322.3 | 10.41 | 10.20 | pass |
| scl_xor2 | `A_P ^ B_P` | 332.0 | 322.3 | 10.41 | 10.20 | pass |
| scl_and3 | `A_P & B_P & C_P` | 327.3 | 317.3 | 10.48 | 10.26 | pass |
| scl_maj3 | `(A_P & B_P) \| (A_P & C_P) \| (B_P & C_P)` | 329.5 | 319.9 | 10.41 | 10.20 | pass |
| scl_buf_sfb_1 | `A_P` | 271.3 | 260.7 | 29.64 | 29.00 | pass |
| scl_and2_sfb_1 | `A_P & B_P` | 269.5 | 256.5 | 29.64 | 29.00 | pass |
| scl_mux2_sfb_1 | `S_P ? B_P : A_P` | 269.6 | 256.6 | 29.54 | 28.77 | pass |
| scl_xor2_sfb_1 | `A_P ^ B_P` | 269.6 | 256.6 | 29.54 | 28.77 | pass |
| scl_and3_sfb_1 | `A_P & B_P & C_P` | 268.2 | 252.0 | 29.64 | 29.00 | pass |
| scl_maj3_sfb_1 | `(A_P & B_P) \| (A_P & C_P) \| (B_P & C_P)` | 268.4 | 252.3 | 29.54 | 28.77 | pass |
| scl_buf_vpwr | `A_P` | 572.6 | 613.5 | 10.16 | 9.93 | pass |

Plain cells are driven at 1.0/0.8 V; SFB cells by scl_buf_sfb_1 drivers (SFB levels). Each DUT drives one buffer of its own kind.

## scl_buf DC transfer (differential, input CM 0.9 V)

| cell, corner | gain | VIL_d (mV) | VIH_d (mV) | VOL_d (mV) | VOH_d (mV) | NM (mV) | paper NM (mV, comparison only) |
|---|---|---|---|---|---|---|---|
| scl_buf tt | 4.62 | -88 | 88 | -340 | 340 | 252 | 130 |
| scl_buf ss | 4.57 | -86 | 86 | -330 | 330 | 244 | 130 |
| scl_buf_vpwr tt | 17.00 | -94 | 94 | -653 | 653 | 559 | 130 |
| scl_buf_vpwr ss | 18.61 | -80 | 80 | -697 | 697 | 617 | 130 |

Differential definitions: gain = max d(X_P−X_N)/d(A_P−A_N); VIL_d/VIH_d are the unity-gain points; NM = min(VOH_d − VIH_d, VIL_d − VOL_d).  The bulk-on-VPWR load behaves as a current source rather than a resistor: its swing is set by the pair running out of headroom, and its swing and VTC move a lot between tt and ss (comparison only).

## Converters

| cell | corner | DC levels | static I (nA) | t_pd rise / fall (ns) |
|---|---|---|---|---|
| cmos2scl | tt | X_P−X_N = -336 / 336 mV (A = 0 / 1) | 10.48 | 67 / 65 |
| cmos2scl | ss | X_P−X_N = -326 / 326 mV (A = 0 / 1) | 10.26 | 66 / 65 |
| scl2cmos | tt | X = 0 / 1000 mV (A = 0 / 1) | 41.09 | 299 / 152 |
| scl2cmos | ss | X = 0 / 1000 mV (A = 0 / 1) | 39.94 | 371 / 153 |

cmos2scl delay: A at 0.5 V to X_P−X_N = 0 (one scl_buf load).  scl2cmos delay: differential input zero crossing (from a scl_buf) to X at 0.5 V, 5 fF load.


## Operating range and mismatch (replica bias)

Written by `python -m stscl.characterize.biasdesign report` (hand CDL: `scl_replica_bias` biasing two `scl_buf` drivers, the DUTs `scl_buf` and `scl_and2`, each loaded by a `scl_buf`; every input state).  Cell: min |X_P − X_N| over both DUTs and all states (mV); `W` = wrong logic; `*` = below 200 mV.

Grid: **90 of 90 points pass** (5 corners × VDD 0.7/1.0/1.8 V × −40/27/125 °C × IREF 1/10 nA).

| corner | T (°C) | 0.7 V 1 nA | 0.7 V 10 nA | 1.0 V 1 nA | 1.0 V 10 nA | 1.8 V 1 nA | 1.8 V 10 nA |
|---|---|---|---|---|---|---|---|
| tt | -40 | 306 | 373 | 252 | 297 | 283 | 335 |
| tt | 27 | 272 | 369 | 289 | 336 | 316 | 369 |
| tt | 125 | 344 | 321 | 364 | 406 | 390 | 437 |
| ss | -40 | 302 | 342 | 244 | 287 | 275 | 324 |
| ss | 27 | 262 | 395 | 282 | 326 | 309 | 359 |
| ss | 125 | 336 | 290 | 357 | 397 | 383 | 428 |
| ff | -40 | 304 | 375 | 261 | 309 | 290 | 346 |
| ff | 27 | 282 | 348 | 297 | 347 | 323 | 380 |
| ff | 125 | 355 | 347 | 383 | 416 | 411 | 448 |
| sf | -40 | 313 | 376 | 246 | 289 | 275 | 322 |
| sf | 27 | 277 | 446 | 286 | 328 | 311 | 358 |
| sf | 125 | 327 | 343 | 353 | 396 | 384 | 427 |
| fs | -40 | 259 | 300 | 260 | 309 | 291 | 351 |
| fs | 27 | 270 | 259 | 295 | 347 | 322 | 383 |
| fs | 125 | 382 | 290 | 421 | 424 | 443 | 456 |

Bias cell at the grid: VBP (V) / replica swing VDD − REP (mV) / supply current of the whole bench (bias + 6 gates, nA), tt:

| T (°C) | 0.7 V 1 nA | 0.7 V 10 nA | 1.0 V 1 nA | 1.0 V 10 nA | 1.8 V 1 nA | 1.8 V 10 nA |
|---|---|---|---|---|---|---|
| -40 | 0.002 / 308 / 13 | 0.000 / 375 / 117 | 0.221 / 269 / 16 | 0.121 / 318 / 148 | 1.028 / 294 / 19 | 0.929 / 348 / 183 |
| 27 | 0.092 / 291 / 15 | 0.002 / 374 / 128 | 0.394 / 307 / 16 | 0.284 / 359 / 152 | 1.195 / 331 / 19 | 1.086 / 389 / 181 |
| 125 | 0.330 / 365 / 15 | 0.184 / 345 / 147 | 0.633 / 381 / 16 | 0.512 / 426 / 155 | 1.434 / 404 / 19 | 1.314 / 456 / 178 |

Monte-Carlo (tt_mm, 1.0 V, 27 °C, 200 samples, `.option seed=1..200`, every finger its own Vt draw, gates and bias cell mismatched):

| IREF | mean min swing (mV) | σ (mV) | min (mV) | samples ≥ 200 mV | wrong logic |
|---|---|---|---|---|---|
| 1 nA | 271.8 | 26.5 | 186.2 | 199 of 200 (99.5 %) | 0 |
| 10 nA | 316.7 | 27.4 | 233.2 | 200 of 200 (100.0 %) | 0 |
