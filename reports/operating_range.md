# Operating range of the extracted cells (issue 12)

Written by `make range` (`python -m stscl.characterize.rangerun`); do not edit.  Every deck simulates `build/<cell>/<cell>_pex.spice` biased by the extracted `scl_replica_bias` fed by an ideal IREF. Grid: corners tt, ss, ff, sf, fs × VDD 0.7/1/1.8 V × -40/27/125 °C × IREF 1/10 nA (`stscl/tech/oppoint.py`).  Inputs: plain cells and scl2cmos at VDD and VDD − 200 mV, SFB cells through an extracted scl_buf_sfb_1 per input, cmos2scl at 0/VDD.  A point passes when every input state gives the right logic with |X_P − X_N| ≥ 200 mV (scl2cmos: X < 10 % / > 90 % of VDD).  Figures in mV are the smallest signed swing over the input states (scl2cmos: lowest high level minus highest low level).

Run time 5271 s on 4 workers (grid, sweep, mc, disturb); 375 s on 8 workers (reach); 1138 s on 2 workers (disturb).

## Summary

| cell | points passing | worst swing (mV) | wrong-logic points | cell current at 10 nA (nA) | at 1 nA (nA) |
|---|---|---|---|---|---|
| scl_buf | 71 of 90 | 1 | 1 | 6.6 … 13 | 0.91 … 1.4 |
| scl_and2 | 70 of 90 | 1 | 1 | 6.6 … 13 | 0.91 … 1.4 |
| scl_mux2 | 69 of 90 | 0 | 3 | 7.3 … 13 | 0.9 … 1.4 |
| scl_xor2 | 69 of 90 | 0 | 3 | 6.6 … 13 | 0.92 … 1.4 |
| scl_and3 | 66 of 90 | 0 | 4 | 7.3 … 13 | 0.92 … 1.4 |
| scl_maj3 | 68 of 90 | 0 | 2 | 7.3 … 13 | 0.9 … 1.4 |
| scl_buf_sfb_1 | 50 of 90 | -0 | 5 | 16 … 37 | 1.8 … 4 |
| scl_and2_sfb_1 | 49 of 90 | -0 | 5 | 14 … 37 | 1.8 … 4.1 |
| scl_mux2_sfb_1 | 49 of 90 | -0 | 4 | 14 … 37 | 1.8 … 4.1 |
| scl_xor2_sfb_1 | 49 of 90 | -0 | 5 | 14 … 37 | 1.8 … 4.1 |
| scl_and3_sfb_1 | 47 of 90 | -0 | 7 | 19 … 37 | 1.9 … 4.1 |
| scl_maj3_sfb_1 | 47 of 90 | -0 | 6 | 16 … 37 | 1.8 … 4.1 |
| scl_buf_vpwr | 35 of 90 | 0 | 2 | 0.087 … 13 | 0.015 … 1.4 |
| scl_buf_sfb_2 | 50 of 90 | -0 | 4 | 20 … 50 | 2.7 … 5.4 |
| scl_and2_sfb_2 | 49 of 90 | -0 | 5 | 20 … 50 | 2.7 … 5.4 |
| scl_mux2_sfb_2 | 49 of 90 | -0 | 7 | 28 … 50 | 2.8 … 5.4 |
| scl_xor2_sfb_2 | 49 of 90 | -0 | 7 | 28 … 50 | 2.8 … 5.4 |
| scl_and3_sfb_2 | 47 of 90 | -0 | 7 | 28 … 50 | 2.8 … 5.4 |
| scl_maj3_sfb_2 | 47 of 90 | -0 | 5 | 20 … 50 | 2.7 … 5.4 |
| scl_buf_sfb_4 | 50 of 90 | -0 | 5 | 37 … 62 | 3.6 … 6.7 |
| scl_and2_sfb_4 | 49 of 90 | -0 | 5 | 27 … 62 | 3.6 … 6.7 |
| scl_mux2_sfb_4 | 49 of 90 | -0 | 5 | 27 … 62 | 3.8 … 6.7 |
| scl_xor2_sfb_4 | 49 of 90 | -0 | 5 | 27 … 62 | 3.6 … 6.7 |
| scl_and3_sfb_4 | 47 of 90 | -0 | 6 | 27 … 62 | 3.8 … 6.7 |
| scl_maj3_sfb_4 | 47 of 90 | -0 | 6 | 37 … 62 | 3.6 … 6.7 |
| scl_tie | 88 of 90 | 201 | 2 | 5 … 13 | 0.91 … 1.4 |
| cmos2scl | 80 of 90 | 191 | 2 | 5 … 32 | 0.91 … 21 |
| scl2cmos | 89 of 90 | 698 | 1 | 7.6 … 55 | 0.87 … 24 |

scl_buf and scl_and2: 141 of 180 points pass; with their SFB cells (scl_buf, scl_buf_sfb_1, scl_and2, scl_and2_sfb_1): 240 of 360; every grid cell: 1578 of 2520.

## Grid, cell by cell

✗ marks a failing point; figures in mV.

### scl_buf

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 456 | ✗ 52 | 270 | 373 | ✗ 164 | 282 |
| tt | 1 V | 244 | 292 | 286 | 334 | ✗ 170 | 282 |
| tt | 1.8 V | 271 | 325 | 306 | 363 | ✗ 177 | 280 |
| ss | 0.7 V | 485 | ✗ no solution ([scl_buf(range) @ ss] ngspice failed: Warning: Dynamic gmin ) | 261 | 405 | ✗ 195 | 285 |
| ss | 1 V | 236 | 282 | 280 | 325 | ✗ 196 | 286 |
| ss | 1.8 V | 264 | 315 | 303 | 355 | ✗ 196 | 284 |
| ff | 0.7 V | 424 | ✗ 37 | 279 | 349 | ✗ 154 | 278 |
| ff | 1 V | 252 | 302 | 291 | 344 | ✗ 166 | 281 |
| ff | 1.8 V | 278 | 335 | 309 | 370 | ✗ 176 | 283 |
| sf | 0.7 V | ✗ 64 | ✗ 1 | 276 | 320 | ✗ 150 | 283 |
| sf | 1 V | 240 | 286 | 284 | 327 | ✗ 192 | 294 |
| sf | 1.8 V | 266 | 315 | 308 | 356 | 205 | 299 |
| fs | 0.7 V | 325 | 555 | 267 | 260 | ✗ 166 | 278 |
| fs | 1 V | 249 | 301 | 284 | 340 | ✗ 170 | 298 |
| fs | 1.8 V | 277 | 337 | 295 | 361 | ✗ 176 | 306 |

### scl_and2

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 452 | ✗ 28 | 268 | 369 | ✗ 131 | 270 |
| tt | 1 V | 243 | 290 | 283 | 331 | ✗ 136 | 272 |
| tt | 1.8 V | 270 | 323 | 304 | 360 | ✗ 142 | 272 |
| ss | 0.7 V | 479 | ✗ no solution ([scl_and2(range) @ ss] ngspice failed: Warning: Dynamic gmin) | 258 | 400 | ✗ 179 | 272 |
| ss | 1 V | 235 | 281 | 277 | 321 | ✗ 184 | 275 |
| ss | 1.8 V | 263 | 314 | 300 | 352 | ✗ 188 | 274 |
| ff | 0.7 V | 421 | ✗ 19 | 276 | 345 | ✗ 121 | 265 |
| ff | 1 V | 251 | 301 | 289 | 340 | ✗ 133 | 271 |
| ff | 1.8 V | 277 | 334 | 306 | 367 | ✗ 141 | 274 |
| sf | 0.7 V | ✗ 38 | ✗ 1 | 274 | 243 | ✗ 117 | 241 |
| sf | 1 V | 239 | 284 | 281 | 323 | ✗ 157 | 274 |
| sf | 1.8 V | 265 | 314 | 305 | 353 | ✗ 193 | 287 |
| fs | 0.7 V | 324 | 542 | 264 | 257 | ✗ 133 | 267 |
| fs | 1 V | 248 | 299 | 281 | 336 | ✗ 136 | 276 |
| fs | 1.8 V | 275 | 336 | 293 | 358 | ✗ 141 | 266 |

### scl_mux2

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 451 | ✗ no solution ([scl_mux2(range) @ tt] ngspice failed: Warning: Dynamic gmin) | 268 | 369 | ✗ 120 | 270 |
| tt | 1 V | 243 | 290 | 283 | 331 | ✗ 127 | 272 |
| tt | 1.8 V | 270 | 324 | 304 | 361 | ✗ 134 | 272 |
| ss | 0.7 V | 479 | ✗ no solution ([scl_mux2(range) @ ss] ngspice failed: Warning: Dynamic gmin) | 258 | 401 | ✗ 172 | 273 |
| ss | 1 V | 235 | 281 | 277 | 322 | ✗ 180 | 276 |
| ss | 1.8 V | 263 | 314 | 300 | 353 | ✗ 186 | 276 |
| ff | 0.7 V | 420 | ✗ 13 | 276 | 346 | ✗ 110 | 264 |
| ff | 1 V | 251 | 301 | 289 | 340 | ✗ 123 | 271 |
| ff | 1.8 V | 277 | 334 | 307 | 367 | ✗ 134 | 275 |
| sf | 0.7 V | ✗ 28 | ✗ 0 | 274 | 211 | ✗ 105 | 226 |
| sf | 1 V | 239 | 284 | 281 | 324 | ✗ 144 | 272 |
| sf | 1.8 V | 265 | 314 | 305 | 354 | ✗ 190 | 288 |
| fs | 0.7 V | 324 | ✗ no solution ([scl_mux2(range) @ fs] ngspice failed: Warning: Dynamic gmin) | 265 | 257 | ✗ 124 | 267 |
| fs | 1 V | 248 | 300 | 281 | 337 | ✗ 128 | 277 |
| fs | 1.8 V | 276 | 336 | 293 | 358 | ✗ 134 | 271 |

### scl_xor2

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 451 | ✗ no solution ([scl_xor2(range) @ tt] ngspice failed: Warning: Dynamic gmin) | 268 | 369 | ✗ 120 | 270 |
| tt | 1 V | 243 | 290 | 283 | 331 | ✗ 127 | 272 |
| tt | 1.8 V | 270 | 324 | 304 | 361 | ✗ 134 | 272 |
| ss | 0.7 V | 479 | ✗ no solution ([scl_xor2(range) @ ss] ngspice failed: Warning: Dynamic gmin) | 258 | 401 | ✗ 172 | 273 |
| ss | 1 V | 235 | 281 | 277 | 322 | ✗ 180 | 276 |
| ss | 1.8 V | 263 | 314 | 300 | 353 | ✗ 186 | 276 |
| ff | 0.7 V | 420 | ✗ 13 | 276 | 346 | ✗ 110 | 264 |
| ff | 1 V | 251 | 301 | 289 | 340 | ✗ 123 | 271 |
| ff | 1.8 V | 277 | 334 | 307 | 367 | ✗ 134 | 275 |
| sf | 0.7 V | ✗ 28 | ✗ 0 | 274 | 211 | ✗ 105 | 226 |
| sf | 1 V | 239 | 284 | 281 | 324 | ✗ 144 | 272 |
| sf | 1.8 V | 265 | 314 | 305 | 354 | ✗ 190 | 288 |
| fs | 0.7 V | ✗ no solution ([scl_xor2(range) @ fs] ngspice failed: Warning: Dynamic gmin) | 539 | 265 | 257 | ✗ 124 | 267 |
| fs | 1 V | 248 | 300 | 281 | 337 | ✗ 128 | 277 |
| fs | 1.8 V | 276 | 336 | 293 | 358 | ✗ 134 | 271 |

### scl_and3

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 446 | ✗ 19 | 264 | 363 | ✗ 110 | 251 |
| tt | 1 V | 242 | 289 | 280 | 326 | ✗ 115 | 256 |
| tt | 1.8 V | 269 | 322 | 301 | 356 | ✗ 120 | 259 |
| ss | 0.7 V | 472 | ✗ no solution ([scl_and3(range) @ ss] ngspice failed: Warning: Dynamic gmin) | 255 | 393 | ✗ 160 | 252 |
| ss | 1 V | 234 | 279 | 274 | 317 | ✗ 169 | 257 |
| ss | 1.8 V | 262 | 313 | 297 | 347 | ✗ 178 | 260 |
| ff | 0.7 V | 417 | ✗ no solution ([scl_and3(range) @ ff] ngspice failed: Warning: Dynamic gmin) | 272 | 340 | ✗ 101 | 246 |
| ff | 1 V | 250 | 299 | 285 | 335 | ✗ 112 | 255 |
| ff | 1.8 V | 276 | 333 | 303 | 362 | ✗ 119 | 261 |
| sf | 0.7 V | ✗ 27 | ✗ 0 | 270 | 201 | ✗ 97 | ✗ 180 |
| sf | 1 V | 238 | 283 | 278 | 319 | ✗ 131 | 238 |
| sf | 1.8 V | 264 | 313 | 302 | 349 | ✗ 179 | 266 |
| fs | 0.7 V | ✗ no solution ([scl_and3(range) @ fs] ngspice failed: Warning: Dynamic gmin) | ✗ no solution ([scl_and3(range) @ fs] ngspice failed: Warning: Dynamic gmin) | 261 | 252 | ✗ 112 | 250 |
| fs | 1 V | 246 | 298 | 277 | 331 | ✗ 115 | 232 |
| fs | 1.8 V | 275 | 334 | 290 | 353 | ✗ 119 | ✗ 196 |

### scl_maj3

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 449 | ✗ 19 | 266 | 366 | ✗ 110 | 260 |
| tt | 1 V | 242 | 289 | 281 | 328 | ✗ 115 | 264 |
| tt | 1.8 V | 269 | 323 | 302 | 358 | ✗ 122 | 266 |
| ss | 0.7 V | 476 | ✗ no solution ([scl_maj3(range) @ ss] ngspice failed: Warning: Dynamic gmin) | 256 | 397 | ✗ 161 | 262 |
| ss | 1 V | 234 | 280 | 276 | 319 | ✗ 171 | 267 |
| ss | 1.8 V | 262 | 313 | 299 | 350 | ✗ 181 | 269 |
| ff | 0.7 V | 419 | ✗ 13 | 273 | 342 | ✗ 101 | 254 |
| ff | 1 V | 250 | 300 | 287 | 338 | ✗ 112 | 262 |
| ff | 1.8 V | 277 | 333 | 305 | 365 | ✗ 121 | 267 |
| sf | 0.7 V | ✗ 27 | ✗ 0 | 271 | 206 | ✗ 97 | ✗ 198 |
| sf | 1 V | 238 | 283 | 279 | 321 | ✗ 130 | 255 |
| sf | 1.8 V | 264 | 313 | 303 | 351 | ✗ 181 | 277 |
| fs | 0.7 V | 323 | ✗ no solution ([scl_maj3(range) @ fs] ngspice failed: Warning: Dynamic gmin) | 262 | 254 | ✗ 112 | 258 |
| fs | 1 V | 247 | 299 | 279 | 334 | ✗ 116 | 256 |
| fs | 1.8 V | 275 | 335 | 291 | 356 | ✗ 122 | 229 |

### scl_buf_sfb_1

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 50 | ✗ -0 mV wrong logic | ✗ 199 | ✗ 37 | ✗ 105 | 232 |
| tt | 1 V | ✗ 190 | 222 | 223 | 270 | ✗ 116 | 238 |
| tt | 1.8 V | 225 | 272 | 252 | 309 | ✗ 133 | 243 |
| ss | 0.7 V | ✗ 3 | ✗ -0 mV wrong logic | ✗ 143 | ✗ 5 | ✗ 156 | 224 |
| ss | 1 V | ✗ 181 | ✗ 134 | 216 | 260 | ✗ 162 | 242 |
| ss | 1.8 V | 218 | 264 | 248 | 302 | ✗ 167 | 247 |
| ff | 0.7 V | 238 | ✗ -0 mV wrong logic | 212 | ✗ 198 | ✗ 99 | 231 |
| ff | 1 V | ✗ 198 | 239 | 230 | 279 | ✗ 113 | 238 |
| ff | 1.8 V | 232 | 282 | 256 | 316 | ✗ 133 | 247 |
| sf | 0.7 V | ✗ 0 | ✗ -0 mV wrong logic | 218 | ✗ 36 | ✗ 97 | 251 |
| sf | 1 V | ✗ 196 | 233 | 230 | 272 | ✗ 159 | 257 |
| sf | 1.8 V | 229 | 272 | 261 | 310 | ✗ 180 | 267 |
| fs | 0.7 V | ✗ 0 | ✗ no solution ([scl_buf_sfb_1(range) @ fs] ngspice failed: Warning: Dynamic) | ✗ 79 | ✗ 1 | ✗ 105 | ✗ 196 |
| fs | 1 V | ✗ 181 | ✗ 33 | 213 | 262 | ✗ 115 | 255 |
| fs | 1.8 V | 222 | 275 | 234 | 300 | ✗ 132 | 279 |

### scl_and2_sfb_1

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 13 | ✗ no solution ([scl_and2_sfb_1(range) @ tt] ngspice failed: Warning: Dynami) | ✗ 190 | ✗ 13 | ✗ 67 | 225 |
| tt | 1 V | ✗ 188 | 204 | 222 | 268 | ✗ 77 | 234 |
| tt | 1.8 V | 224 | 271 | 251 | 308 | ✗ 93 | 240 |
| ss | 0.7 V | ✗ 1 | ✗ no solution ([scl_and2_sfb_1(range) @ ss] ngspice failed: Warning: Dynami) | ✗ 85 | ✗ 2 | ✗ 132 | 203 |
| ss | 1 V | ✗ 178 | ✗ 45 | 215 | 256 | ✗ 144 | 238 |
| ss | 1.8 V | 217 | 263 | 246 | 301 | ✗ 156 | 244 |
| ff | 0.7 V | ✗ 171 | ✗ -0 mV wrong logic | 210 | ✗ 128 | ✗ 60 | 226 |
| ff | 1 V | ✗ 196 | 236 | 228 | 278 | ✗ 75 | 234 |
| ff | 1.8 V | 231 | 281 | 254 | 315 | ✗ 93 | 244 |
| sf | 0.7 V | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | 216 | ✗ 12 | ✗ 58 | 243 |
| sf | 1 V | ✗ 194 | 232 | 228 | 271 | ✗ 116 | 253 |
| sf | 1.8 V | 228 | 271 | 260 | 309 | ✗ 167 | 264 |
| fs | 0.7 V | ✗ 0 | ✗ 0 | ✗ 28 | ✗ 0 | ✗ 67 | ✗ 157 |
| fs | 1 V | ✗ 172 | ✗ 10 | 211 | 253 | ✗ 76 | 250 |
| fs | 1.8 V | 220 | 274 | 233 | 298 | ✗ 92 | 274 |

### scl_mux2_sfb_1

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 13 | ✗ -0 mV wrong logic | ✗ 190 | ✗ 13 | ✗ 68 | 225 |
| tt | 1 V | ✗ 188 | 205 | 222 | 268 | ✗ 78 | 234 |
| tt | 1.8 V | 224 | 271 | 251 | 308 | ✗ 94 | 241 |
| ss | 0.7 V | ✗ 1 | ✗ no solution ([scl_mux2_sfb_1(range) @ ss] ngspice failed: Warning: Dynami) | ✗ 85 | ✗ 2 | ✗ 131 | 203 |
| ss | 1 V | ✗ 178 | ✗ 45 | 215 | 256 | ✗ 144 | 238 |
| ss | 1.8 V | 217 | 263 | 246 | 301 | ✗ 157 | 245 |
| ff | 0.7 V | ✗ 171 | ✗ -0 mV wrong logic | 210 | ✗ 128 | ✗ 62 | 227 |
| ff | 1 V | ✗ 197 | 236 | 228 | 278 | ✗ 75 | 234 |
| ff | 1.8 V | 231 | 281 | 254 | 315 | ✗ 94 | 244 |
| sf | 0.7 V | ✗ 0 | ✗ -0 mV wrong logic | 216 | ✗ 12 | ✗ 60 | 244 |
| sf | 1 V | ✗ 194 | 232 | 228 | 271 | ✗ 113 | 253 |
| sf | 1.8 V | 228 | 271 | 260 | 309 | ✗ 166 | 265 |
| fs | 0.7 V | ✗ 0 | ✗ 0 | ✗ 28 | ✗ 0 | ✗ 69 | ✗ 157 |
| fs | 1 V | ✗ 172 | ✗ 10 | 211 | 253 | ✗ 77 | 250 |
| fs | 1.8 V | 220 | 274 | 233 | 298 | ✗ 94 | 274 |

### scl_xor2_sfb_1

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 13 | ✗ -0 mV wrong logic | ✗ 190 | ✗ 13 | ✗ 68 | 225 |
| tt | 1 V | ✗ 188 | 205 | 222 | 268 | ✗ 78 | 234 |
| tt | 1.8 V | 224 | 271 | 251 | 308 | ✗ 94 | 241 |
| ss | 0.7 V | ✗ 1 | ✗ -0 mV wrong logic | ✗ 85 | ✗ 2 | ✗ 131 | 203 |
| ss | 1 V | ✗ 178 | ✗ 45 | 215 | 256 | ✗ 144 | 238 |
| ss | 1.8 V | 217 | 263 | 246 | 301 | ✗ 157 | 245 |
| ff | 0.7 V | ✗ 171 | ✗ -0 mV wrong logic | 210 | ✗ 128 | ✗ 62 | 227 |
| ff | 1 V | ✗ 197 | 236 | 228 | 278 | ✗ 75 | 234 |
| ff | 1.8 V | 231 | 281 | 254 | 315 | ✗ 94 | 244 |
| sf | 0.7 V | ✗ -0 mV wrong logic | ✗ no solution ([scl_xor2_sfb_1(range) @ sf] ngspice failed: Warning: Dynami) | 216 | ✗ 12 | ✗ 60 | 244 |
| sf | 1 V | ✗ 194 | 232 | 228 | 271 | ✗ 113 | 253 |
| sf | 1.8 V | 228 | 271 | 260 | 309 | ✗ 166 | 265 |
| fs | 0.7 V | ✗ 0 | ✗ 0 | ✗ 28 | ✗ 0 | ✗ 69 | ✗ 157 |
| fs | 1 V | ✗ 172 | ✗ 10 | 211 | 253 | ✗ 77 | 250 |
| fs | 1.8 V | 220 | 274 | 233 | 298 | ✗ 94 | 274 |

### scl_and3_sfb_1

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 8 | ✗ no solution ([scl_and3_sfb_1(range) @ tt] ngspice failed: Warning: Dynami) | ✗ 178 | ✗ 8 | ✗ 43 | 216 |
| tt | 1 V | ✗ 187 | ✗ 186 | 220 | 267 | ✗ 52 | 229 |
| tt | 1.8 V | 223 | 271 | 250 | 307 | ✗ 67 | 237 |
| ss | 0.7 V | ✗ 1 | ✗ no solution ([scl_and3_sfb_1(range) @ ss] ngspice failed: Warning: Dynami) | ✗ 49 | ✗ 1 | ✗ 99 | ✗ 182 |
| ss | 1 V | ✗ 175 | ✗ 21 | 213 | 252 | ✗ 118 | 232 |
| ss | 1.8 V | 216 | 262 | 245 | 300 | ✗ 139 | 240 |
| ff | 0.7 V | ✗ 128 | ✗ -0 mV wrong logic | 207 | ✗ 79 | ✗ 35 | 219 |
| ff | 1 V | ✗ 196 | 234 | 227 | 277 | ✗ 49 | 229 |
| ff | 1.8 V | 230 | 281 | 254 | 314 | ✗ 67 | 240 |
| sf | 0.7 V | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | 214 | ✗ 7 | ✗ 33 | 232 |
| sf | 1 V | ✗ 193 | 231 | 227 | 270 | ✗ 86 | 247 |
| sf | 1.8 V | 227 | 271 | 259 | 309 | ✗ 149 | 261 |
| fs | 0.7 V | ✗ no solution ([scl_and3_sfb_1(range) @ fs] ngspice failed: Warning: Dynami) | ✗ no solution ([scl_and3_sfb_1(range) @ fs] ngspice failed: Warning: Dynami) | ✗ 17 | ✗ 0 | ✗ 43 | ✗ 122 |
| fs | 1 V | ✗ 163 | ✗ 6 | 209 | 242 | ✗ 51 | 243 |
| fs | 1.8 V | 220 | 274 | 232 | 298 | ✗ 66 | 267 |

### scl_maj3_sfb_1

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 8 | ✗ -0 mV wrong logic | ✗ 179 | ✗ 8 | ✗ 54 | 219 |
| tt | 1 V | ✗ 187 | ✗ 186 | 221 | 267 | ✗ 64 | 232 |
| tt | 1.8 V | 223 | 271 | 250 | 307 | ✗ 80 | 239 |
| ss | 0.7 V | ✗ 1 | ✗ -0 mV wrong logic | ✗ 50 | ✗ 1 | ✗ 114 | ✗ 184 |
| ss | 1 V | ✗ 175 | ✗ 21 | 214 | 252 | ✗ 132 | 236 |
| ss | 1.8 V | 216 | 262 | 246 | 300 | ✗ 150 | 243 |
| ff | 0.7 V | ✗ 128 | ✗ -0 mV wrong logic | 208 | ✗ 80 | ✗ 48 | 223 |
| ff | 1 V | ✗ 196 | 234 | 227 | 277 | ✗ 61 | 231 |
| ff | 1.8 V | 230 | 281 | 254 | 314 | ✗ 79 | 242 |
| sf | 0.7 V | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | 214 | ✗ 7 | ✗ 46 | 238 |
| sf | 1 V | ✗ 194 | 231 | 227 | 270 | ✗ 95 | 249 |
| sf | 1.8 V | 227 | 271 | 259 | 309 | ✗ 157 | 263 |
| fs | 0.7 V | ✗ 0 | ✗ no solution ([scl_maj3_sfb_1(range) @ fs] ngspice failed: Warning: Dynami) | ✗ 17 | ✗ 0 | ✗ 55 | ✗ 124 |
| fs | 1 V | ✗ 164 | ✗ 6 | 210 | 242 | ✗ 63 | 246 |
| fs | 1.8 V | 220 | 274 | 232 | 298 | ✗ 80 | 271 |

### scl_buf_vpwr

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 0 | ✗ 0 | ✗ 33 | 537 | ✗ 0 | 436 |
| tt | 1 V | ✗ 36 | 597 | ✗ 41 | 568 | ✗ 0 | 473 |
| tt | 1.8 V | ✗ 125 | 735 | ✗ 78 | 673 | ✗ 0 | 518 |
| ss | 0.7 V | ✗ 0 | ✗ no solution ([scl_buf_vpwr(range) @ ss] ngspice failed: Warning: Dynamic ) | ✗ 41 | ✗ 44 | 394 | 475 |
| ss | 1 V | ✗ 82 | 668 | ✗ 62 | 611 | 418 | 520 |
| ss | 1.8 V | 652 | 768 | 466 | 704 | ✗ 71 | 608 |
| ff | 0.7 V | ✗ 1 | ✗ 0 | ✗ 27 | 473 | ✗ 0 | 367 |
| ff | 1 V | ✗ 26 | ✗ 165 | ✗ 32 | 501 | ✗ 0 | 393 |
| ff | 1.8 V | ✗ 40 | 683 | ✗ 43 | 629 | ✗ 0 | 257 |
| sf | 0.7 V | ✗ 0 | ✗ 0 | 412 | ✗ 0 | ✗ 0 | ✗ 0 |
| sf | 1 V | 539 | 587 | 459 | 518 | ✗ 0 | ✗ 0 |
| sf | 1.8 V | 631 | ✗ 21 | 554 | ✗ 10 | 408 | ✗ 0 |
| fs | 0.7 V | ✗ 36 | ✗ no solution ([scl_buf_vpwr(range) @ fs] ngspice failed: Warning: Dynamic ) | ✗ 15 | ✗ 22 | ✗ 0 | ✗ 54 |
| fs | 1 V | ✗ 15 | ✗ 28 | ✗ 18 | ✗ 49 | ✗ 0 | 538 |
| fs | 1.8 V | ✗ 19 | ✗ 53 | ✗ 20 | ✗ 94 | ✗ 0 | ✗ 0 |

### scl_buf_sfb_2

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 50 | ✗ -0 mV wrong logic | ✗ 199 | ✗ 37 | ✗ 105 | 232 |
| tt | 1 V | ✗ 190 | 221 | 223 | 270 | ✗ 116 | 238 |
| tt | 1.8 V | 225 | 272 | 252 | 309 | ✗ 133 | 243 |
| ss | 0.7 V | ✗ 3 | ✗ -0 mV wrong logic | ✗ 143 | ✗ 5 | ✗ 156 | 224 |
| ss | 1 V | ✗ 181 | ✗ 134 | 216 | 260 | ✗ 162 | 242 |
| ss | 1.8 V | 218 | 264 | 248 | 302 | ✗ 167 | 247 |
| ff | 0.7 V | 238 | ✗ -0 mV wrong logic | 212 | ✗ 198 | ✗ 99 | 231 |
| ff | 1 V | ✗ 198 | 239 | 229 | 279 | ✗ 113 | 238 |
| ff | 1.8 V | 232 | 282 | 255 | 316 | ✗ 133 | 247 |
| sf | 0.7 V | ✗ 0 | ✗ no solution ([scl_buf_sfb_2(range) @ sf] ngspice failed: Warning: Dynamic) | 218 | ✗ 36 | ✗ 97 | 251 |
| sf | 1 V | ✗ 196 | 233 | 230 | 272 | ✗ 159 | 257 |
| sf | 1.8 V | 229 | 272 | 261 | 310 | ✗ 180 | 267 |
| fs | 0.7 V | ✗ 0 | ✗ 0 | ✗ 79 | ✗ 1 | ✗ 105 | ✗ 196 |
| fs | 1 V | ✗ 181 | ✗ 33 | 213 | 262 | ✗ 115 | 255 |
| fs | 1.8 V | 222 | 275 | 234 | 299 | ✗ 132 | 279 |

### scl_and2_sfb_2

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 13 | ✗ -0 mV wrong logic | ✗ 190 | ✗ 13 | ✗ 67 | 225 |
| tt | 1 V | ✗ 188 | 204 | 222 | 268 | ✗ 77 | 234 |
| tt | 1.8 V | 224 | 271 | 251 | 308 | ✗ 93 | 240 |
| ss | 0.7 V | ✗ 1 | ✗ no solution ([scl_and2_sfb_2(range) @ ss] ngspice failed: Warning: Dynami) | ✗ 85 | ✗ 2 | ✗ 132 | 203 |
| ss | 1 V | ✗ 178 | ✗ 45 | 215 | 256 | ✗ 144 | 238 |
| ss | 1.8 V | 217 | 263 | 246 | 301 | ✗ 156 | 244 |
| ff | 0.7 V | ✗ 171 | ✗ -0 mV wrong logic | 210 | ✗ 128 | ✗ 60 | 226 |
| ff | 1 V | ✗ 196 | 236 | 228 | 278 | ✗ 75 | 234 |
| ff | 1.8 V | 231 | 281 | 254 | 315 | ✗ 93 | 244 |
| sf | 0.7 V | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | 216 | ✗ 12 | ✗ 58 | 243 |
| sf | 1 V | ✗ 194 | 232 | 228 | 271 | ✗ 116 | 253 |
| sf | 1.8 V | 228 | 271 | 260 | 309 | ✗ 167 | 264 |
| fs | 0.7 V | ✗ 0 | ✗ 0 | ✗ 28 | ✗ 0 | ✗ 67 | ✗ 157 |
| fs | 1 V | ✗ 172 | ✗ 10 | 211 | 253 | ✗ 76 | 250 |
| fs | 1.8 V | 220 | 274 | 233 | 298 | ✗ 92 | 274 |

### scl_mux2_sfb_2

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 13 | ✗ -0 mV wrong logic | ✗ 190 | ✗ 13 | ✗ 68 | 225 |
| tt | 1 V | ✗ 188 | 204 | 222 | 268 | ✗ 78 | 234 |
| tt | 1.8 V | 224 | 271 | 251 | 308 | ✗ 94 | 241 |
| ss | 0.7 V | ✗ 1 | ✗ no solution ([scl_mux2_sfb_2(range) @ ss] ngspice failed: Warning: Dynami) | ✗ 85 | ✗ 2 | ✗ 131 | 203 |
| ss | 1 V | ✗ 178 | ✗ 45 | 215 | 256 | ✗ 144 | 238 |
| ss | 1.8 V | 217 | 263 | 246 | 301 | ✗ 157 | 245 |
| ff | 0.7 V | ✗ 171 | ✗ -0 mV wrong logic | 210 | ✗ 128 | ✗ 62 | 227 |
| ff | 1 V | ✗ 196 | 236 | 228 | 278 | ✗ 75 | 234 |
| ff | 1.8 V | 231 | 281 | 254 | 315 | ✗ 94 | 244 |
| sf | 0.7 V | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | 216 | ✗ 12 | ✗ 60 | 244 |
| sf | 1 V | ✗ 194 | 232 | 228 | 271 | ✗ 113 | 253 |
| sf | 1.8 V | 228 | 271 | 260 | 309 | ✗ 166 | 264 |
| fs | 0.7 V | ✗ no solution ([scl_mux2_sfb_2(range) @ fs] ngspice failed: Warning: Dynami) | ✗ no solution ([scl_mux2_sfb_2(range) @ fs] ngspice failed: Warning: Dynami) | ✗ 28 | ✗ 0 | ✗ 69 | ✗ 157 |
| fs | 1 V | ✗ 172 | ✗ 10 | 211 | 253 | ✗ 77 | 250 |
| fs | 1.8 V | 220 | 274 | 233 | 298 | ✗ 94 | 274 |

### scl_xor2_sfb_2

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 13 | ✗ -0 mV wrong logic | ✗ 190 | ✗ 13 | ✗ 68 | 225 |
| tt | 1 V | ✗ 188 | 204 | 222 | 268 | ✗ 78 | 234 |
| tt | 1.8 V | 224 | 271 | 251 | 308 | ✗ 94 | 241 |
| ss | 0.7 V | ✗ 1 | ✗ no solution ([scl_xor2_sfb_2(range) @ ss] ngspice failed: Warning: Dynami) | ✗ 85 | ✗ 2 | ✗ 131 | 203 |
| ss | 1 V | ✗ 178 | ✗ 45 | 215 | 256 | ✗ 144 | 238 |
| ss | 1.8 V | 217 | 263 | 246 | 301 | ✗ 157 | 245 |
| ff | 0.7 V | ✗ 171 | ✗ -0 mV wrong logic | 210 | ✗ 128 | ✗ 62 | 227 |
| ff | 1 V | ✗ 196 | 236 | 228 | 278 | ✗ 75 | 234 |
| ff | 1.8 V | 231 | 281 | 254 | 315 | ✗ 94 | 244 |
| sf | 0.7 V | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | 216 | ✗ 12 | ✗ 60 | 244 |
| sf | 1 V | ✗ 194 | 232 | 228 | 271 | ✗ 113 | 253 |
| sf | 1.8 V | 228 | 271 | 260 | 309 | ✗ 166 | 264 |
| fs | 0.7 V | ✗ no solution ([scl_xor2_sfb_2(range) @ fs] ngspice failed: Warning: Dynami) | ✗ no solution ([scl_xor2_sfb_2(range) @ fs] ngspice failed: Warning: Dynami) | ✗ 28 | ✗ 0 | ✗ 69 | ✗ 157 |
| fs | 1 V | ✗ 172 | ✗ 10 | 211 | 253 | ✗ 77 | 250 |
| fs | 1.8 V | 220 | 274 | 233 | 298 | ✗ 94 | 274 |

### scl_and3_sfb_2

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 8 | ✗ -0 mV wrong logic | ✗ 178 | ✗ 8 | ✗ 43 | 216 |
| tt | 1 V | ✗ 187 | ✗ 186 | 220 | 267 | ✗ 52 | 229 |
| tt | 1.8 V | 223 | 271 | 250 | 307 | ✗ 67 | 236 |
| ss | 0.7 V | ✗ 1 | ✗ no solution ([scl_and3_sfb_2(range) @ ss] ngspice failed: Warning: Dynami) | ✗ 49 | ✗ 1 | ✗ 99 | ✗ 182 |
| ss | 1 V | ✗ 175 | ✗ 21 | 213 | 252 | ✗ 118 | 232 |
| ss | 1.8 V | 216 | 262 | 245 | 300 | ✗ 139 | 240 |
| ff | 0.7 V | ✗ 128 | ✗ -0 mV wrong logic | 207 | ✗ 79 | ✗ 35 | 219 |
| ff | 1 V | ✗ 195 | 234 | 227 | 277 | ✗ 49 | 229 |
| ff | 1.8 V | 230 | 280 | 254 | 314 | ✗ 67 | 240 |
| sf | 0.7 V | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | 214 | ✗ 7 | ✗ 33 | 232 |
| sf | 1 V | ✗ 193 | 230 | 227 | 270 | ✗ 86 | 247 |
| sf | 1.8 V | 227 | 270 | 259 | 309 | ✗ 149 | 261 |
| fs | 0.7 V | ✗ no solution ([scl_and3_sfb_2(range) @ fs] ngspice failed: Warning: Dynami) | ✗ no solution ([scl_and3_sfb_2(range) @ fs] ngspice failed: Warning: Dynami) | ✗ 17 | ✗ 0 | ✗ 43 | ✗ 122 |
| fs | 1 V | ✗ 163 | ✗ 6 | 209 | 242 | ✗ 51 | 243 |
| fs | 1.8 V | 220 | 273 | 232 | 298 | ✗ 66 | 267 |

### scl_maj3_sfb_2

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 8 | ✗ no solution ([scl_maj3_sfb_2(range) @ tt] ngspice failed: Warning: Dynami) | ✗ 179 | ✗ 8 | ✗ 54 | 219 |
| tt | 1 V | ✗ 187 | ✗ 186 | 221 | 267 | ✗ 64 | 232 |
| tt | 1.8 V | 223 | 271 | 250 | 307 | ✗ 80 | 239 |
| ss | 0.7 V | ✗ 1 | ✗ no solution ([scl_maj3_sfb_2(range) @ ss] ngspice failed: Warning: Dynami) | ✗ 50 | ✗ 1 | ✗ 114 | ✗ 184 |
| ss | 1 V | ✗ 175 | ✗ 21 | 214 | 252 | ✗ 132 | 236 |
| ss | 1.8 V | 216 | 262 | 246 | 300 | ✗ 150 | 243 |
| ff | 0.7 V | ✗ 128 | ✗ -0 mV wrong logic | 208 | ✗ 79 | ✗ 48 | 223 |
| ff | 1 V | ✗ 196 | 234 | 227 | 277 | ✗ 61 | 231 |
| ff | 1.8 V | 230 | 280 | 254 | 314 | ✗ 79 | 242 |
| sf | 0.7 V | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | 214 | ✗ 7 | ✗ 46 | 237 |
| sf | 1 V | ✗ 194 | 231 | 227 | 270 | ✗ 95 | 249 |
| sf | 1.8 V | 227 | 270 | 259 | 309 | ✗ 157 | 263 |
| fs | 0.7 V | ✗ 0 | ✗ 0 | ✗ 17 | ✗ 0 | ✗ 55 | ✗ 124 |
| fs | 1 V | ✗ 164 | ✗ 6 | 210 | 242 | ✗ 63 | 246 |
| fs | 1.8 V | 220 | 273 | 232 | 298 | ✗ 79 | 271 |

### scl_buf_sfb_4

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 50 | ✗ -0 mV wrong logic | ✗ 199 | ✗ 37 | ✗ 105 | 232 |
| tt | 1 V | ✗ 190 | 221 | 223 | 270 | ✗ 116 | 238 |
| tt | 1.8 V | 225 | 272 | 252 | 309 | ✗ 133 | 243 |
| ss | 0.7 V | ✗ 3 | ✗ no solution ([scl_buf_sfb_4(range) @ ss] ngspice failed: Warning: Dynamic) | ✗ 143 | ✗ 5 | ✗ 156 | 224 |
| ss | 1 V | ✗ 181 | ✗ 134 | 216 | 260 | ✗ 162 | 242 |
| ss | 1.8 V | 218 | 264 | 247 | 302 | ✗ 167 | 247 |
| ff | 0.7 V | 238 | ✗ -0 mV wrong logic | 212 | ✗ 198 | ✗ 99 | 231 |
| ff | 1 V | ✗ 198 | 238 | 229 | 279 | ✗ 113 | 238 |
| ff | 1.8 V | 232 | 282 | 255 | 316 | ✗ 133 | 247 |
| sf | 0.7 V | ✗ 0 | ✗ -0 mV wrong logic | 218 | ✗ 36 | ✗ 97 | 251 |
| sf | 1 V | ✗ 196 | 233 | 230 | 272 | ✗ 159 | 257 |
| sf | 1.8 V | 229 | 272 | 261 | 310 | ✗ 180 | 267 |
| fs | 0.7 V | ✗ 0 | ✗ no solution ([scl_buf_sfb_4(range) @ fs] ngspice failed: Warning: Dynamic) | ✗ 79 | ✗ 1 | ✗ 105 | ✗ 196 |
| fs | 1 V | ✗ 181 | ✗ 33 | 213 | 262 | ✗ 115 | 255 |
| fs | 1.8 V | 221 | 275 | 234 | 299 | ✗ 132 | 279 |

### scl_and2_sfb_4

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 13 | ✗ -0 mV wrong logic | ✗ 190 | ✗ 13 | ✗ 67 | 225 |
| tt | 1 V | ✗ 188 | 204 | 222 | 268 | ✗ 77 | 234 |
| tt | 1.8 V | 224 | 271 | 251 | 308 | ✗ 93 | 240 |
| ss | 0.7 V | ✗ 1 | ✗ -0 mV wrong logic | ✗ 85 | ✗ 2 | ✗ 132 | 203 |
| ss | 1 V | ✗ 178 | ✗ 45 | 215 | 256 | ✗ 144 | 238 |
| ss | 1.8 V | 217 | 262 | 246 | 301 | ✗ 156 | 244 |
| ff | 0.7 V | ✗ 171 | ✗ -0 mV wrong logic | 209 | ✗ 128 | ✗ 60 | 226 |
| ff | 1 V | ✗ 196 | 236 | 228 | 278 | ✗ 75 | 234 |
| ff | 1.8 V | 231 | 281 | 254 | 315 | ✗ 93 | 244 |
| sf | 0.7 V | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | 216 | ✗ 12 | ✗ 58 | 243 |
| sf | 1 V | ✗ 194 | 232 | 228 | 271 | ✗ 116 | 253 |
| sf | 1.8 V | 228 | 271 | 260 | 309 | ✗ 167 | 264 |
| fs | 0.7 V | ✗ 0 | ✗ 0 | ✗ 28 | ✗ 0 | ✗ 67 | ✗ 157 |
| fs | 1 V | ✗ 172 | ✗ 10 | 211 | 253 | ✗ 76 | 250 |
| fs | 1.8 V | 220 | 274 | 233 | 298 | ✗ 92 | 274 |

### scl_mux2_sfb_4

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 13 | ✗ -0 mV wrong logic | ✗ 190 | ✗ 13 | ✗ 68 | 225 |
| tt | 1 V | ✗ 188 | 204 | 222 | 268 | ✗ 78 | 234 |
| tt | 1.8 V | 224 | 271 | 251 | 308 | ✗ 94 | 241 |
| ss | 0.7 V | ✗ 1 | ✗ no solution ([scl_mux2_sfb_4(range) @ ss] ngspice failed: Warning: Dynami) | ✗ 85 | ✗ 2 | ✗ 131 | 203 |
| ss | 1 V | ✗ 178 | ✗ 45 | 215 | 256 | ✗ 144 | 238 |
| ss | 1.8 V | 217 | 262 | 246 | 301 | ✗ 157 | 245 |
| ff | 0.7 V | ✗ 171 | ✗ -0 mV wrong logic | 210 | ✗ 128 | ✗ 62 | 227 |
| ff | 1 V | ✗ 196 | 236 | 228 | 278 | ✗ 75 | 234 |
| ff | 1.8 V | 231 | 281 | 254 | 315 | ✗ 94 | 244 |
| sf | 0.7 V | ✗ 0 | ✗ -0 mV wrong logic | 216 | ✗ 12 | ✗ 60 | 244 |
| sf | 1 V | ✗ 194 | 232 | 228 | 271 | ✗ 113 | 253 |
| sf | 1.8 V | 228 | 271 | 260 | 309 | ✗ 166 | 264 |
| fs | 0.7 V | ✗ no solution ([scl_mux2_sfb_4(range) @ fs] ngspice failed: Warning: Dynami) | ✗ 0 | ✗ 28 | ✗ 0 | ✗ 69 | ✗ 157 |
| fs | 1 V | ✗ 172 | ✗ 10 | 211 | 253 | ✗ 77 | 250 |
| fs | 1.8 V | 220 | 274 | 233 | 298 | ✗ 94 | 274 |

### scl_xor2_sfb_4

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 13 | ✗ no solution ([scl_xor2_sfb_4(range) @ tt] ngspice failed: Warning: Dynami) | ✗ 190 | ✗ 13 | ✗ 68 | 225 |
| tt | 1 V | ✗ 188 | 204 | 222 | 268 | ✗ 78 | 234 |
| tt | 1.8 V | 224 | 271 | 251 | 308 | ✗ 94 | 241 |
| ss | 0.7 V | ✗ 1 | ✗ no solution ([scl_xor2_sfb_4(range) @ ss] ngspice failed: Warning: Dynami) | ✗ 85 | ✗ 2 | ✗ 131 | 203 |
| ss | 1 V | ✗ 178 | ✗ 45 | 215 | 256 | ✗ 144 | 238 |
| ss | 1.8 V | 217 | 262 | 246 | 301 | ✗ 157 | 245 |
| ff | 0.7 V | ✗ 171 | ✗ -0 mV wrong logic | 210 | ✗ 128 | ✗ 62 | 227 |
| ff | 1 V | ✗ 196 | 236 | 228 | 278 | ✗ 75 | 234 |
| ff | 1.8 V | 231 | 281 | 254 | 315 | ✗ 94 | 244 |
| sf | 0.7 V | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | 216 | ✗ 12 | ✗ 60 | 244 |
| sf | 1 V | ✗ 194 | 232 | 228 | 271 | ✗ 113 | 253 |
| sf | 1.8 V | 228 | 271 | 260 | 309 | ✗ 166 | 264 |
| fs | 0.7 V | ✗ 0 | ✗ 0 | ✗ 28 | ✗ 0 | ✗ 69 | ✗ 157 |
| fs | 1 V | ✗ 172 | ✗ 10 | 211 | 253 | ✗ 77 | 250 |
| fs | 1.8 V | 220 | 274 | 233 | 298 | ✗ 94 | 274 |

### scl_and3_sfb_4

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 8 | ✗ no solution ([scl_and3_sfb_4(range) @ tt] ngspice failed: Warning: Dynami) | ✗ 178 | ✗ 8 | ✗ 43 | 216 |
| tt | 1 V | ✗ 187 | ✗ 186 | 220 | 267 | ✗ 52 | 229 |
| tt | 1.8 V | 223 | 271 | 250 | 307 | ✗ 67 | 236 |
| ss | 0.7 V | ✗ 1 | ✗ no solution ([scl_and3_sfb_4(range) @ ss] ngspice failed: Warning: Dynami) | ✗ 49 | ✗ 1 | ✗ 99 | ✗ 182 |
| ss | 1 V | ✗ 175 | ✗ 21 | 213 | 252 | ✗ 118 | 232 |
| ss | 1.8 V | 216 | 262 | 245 | 300 | ✗ 139 | 240 |
| ff | 0.7 V | ✗ 128 | ✗ no solution ([scl_and3_sfb_4(range) @ ff] ngspice failed: Warning: Dynami) | 207 | ✗ 79 | ✗ 35 | 219 |
| ff | 1 V | ✗ 195 | 234 | 227 | 277 | ✗ 49 | 229 |
| ff | 1.8 V | 230 | 280 | 254 | 314 | ✗ 67 | 240 |
| sf | 0.7 V | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | 214 | ✗ 7 | ✗ 33 | 232 |
| sf | 1 V | ✗ 193 | 230 | 227 | 270 | ✗ 86 | 247 |
| sf | 1.8 V | 227 | 270 | 259 | 309 | ✗ 149 | 261 |
| fs | 0.7 V | ✗ no solution ([scl_and3_sfb_4(range) @ fs] ngspice failed: Warning: Dynami) | ✗ 0 | ✗ 17 | ✗ 0 | ✗ 43 | ✗ 122 |
| fs | 1 V | ✗ 163 | ✗ 6 | 209 | 242 | ✗ 51 | 243 |
| fs | 1.8 V | 220 | 273 | 232 | 298 | ✗ 66 | 267 |

### scl_maj3_sfb_4

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 8 | ✗ -0 mV wrong logic | ✗ 179 | ✗ 8 | ✗ 54 | 219 |
| tt | 1 V | ✗ 187 | ✗ 186 | 221 | 267 | ✗ 64 | 232 |
| tt | 1.8 V | 223 | 271 | 250 | 307 | ✗ 80 | 239 |
| ss | 0.7 V | ✗ 1 | ✗ no solution ([scl_maj3_sfb_4(range) @ ss] ngspice failed: Warning: Dynami) | ✗ 50 | ✗ 1 | ✗ 114 | ✗ 184 |
| ss | 1 V | ✗ 175 | ✗ 21 | 214 | 252 | ✗ 132 | 236 |
| ss | 1.8 V | 216 | 262 | 246 | 300 | ✗ 150 | 243 |
| ff | 0.7 V | ✗ 128 | ✗ -0 mV wrong logic | 208 | ✗ 79 | ✗ 48 | 223 |
| ff | 1 V | ✗ 196 | 234 | 227 | 277 | ✗ 61 | 231 |
| ff | 1.8 V | 230 | 280 | 254 | 314 | ✗ 79 | 242 |
| sf | 0.7 V | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | 214 | ✗ 7 | ✗ 46 | 237 |
| sf | 1 V | ✗ 194 | 230 | 227 | 270 | ✗ 95 | 249 |
| sf | 1.8 V | 227 | 270 | 259 | 309 | ✗ 157 | 263 |
| fs | 0.7 V | ✗ 0 | ✗ no solution ([scl_maj3_sfb_4(range) @ fs] ngspice failed: Warning: Dynami) | ✗ 17 | ✗ 0 | ✗ 55 | ✗ 124 |
| fs | 1 V | ✗ 163 | ✗ 6 | 210 | 242 | ✗ 63 | 246 |
| fs | 1.8 V | 220 | 273 | 232 | 298 | ✗ 79 | 271 |

### scl_tie

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 459 | 659 | 271 | 375 | 218 | 288 |
| tt | 1 V | 244 | 292 | 287 | 335 | 221 | 287 |
| tt | 1.8 V | 271 | 325 | 307 | 364 | 228 | 284 |
| ss | 0.7 V | 489 | ✗ no solution ([scl_tie(range) @ ss] ngspice failed: Warning: Dynamic gmin ) | 262 | 407 | 205 | 291 |
| ss | 1 V | 236 | 283 | 280 | 326 | 203 | 292 |
| ss | 1.8 V | 264 | 316 | 303 | 356 | 201 | 288 |
| ff | 0.7 V | 427 | 644 | 280 | 351 | 219 | 286 |
| ff | 1 V | 252 | 302 | 292 | 345 | 222 | 287 |
| ff | 1.8 V | 278 | 335 | 310 | 371 | 229 | 287 |
| sf | 0.7 V | 562 | 683 | 278 | 486 | 219 | 306 |
| sf | 1 V | 240 | 286 | 285 | 328 | 217 | 305 |
| sf | 1.8 V | 266 | 316 | 308 | 357 | 212 | 305 |
| fs | 0.7 V | 325 | ✗ no solution ([scl_tie(range) @ fs] ngspice failed: Warning: Dynamic gmin ) | 268 | 261 | 217 | 283 |
| fs | 1 V | 249 | 301 | 284 | 341 | 220 | 308 |
| fs | 1.8 V | 277 | 337 | 296 | 362 | 226 | 321 |

### cmos2scl

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 459 | 659 | 271 | 375 | ✗ 192 | 288 |
| tt | 1 V | 244 | 292 | 287 | 335 | ✗ 194 | 287 |
| tt | 1.8 V | 271 | 325 | 307 | 364 | 201 | 283 |
| ss | 0.7 V | 489 | ✗ no solution ([cmos2scl(range) @ ss] ngspice failed: Warning: Dynamic gmin) | 262 | 407 | 200 | 291 |
| ss | 1 V | 236 | 283 | 280 | 326 | 200 | 291 |
| ss | 1.8 V | 264 | 316 | 303 | 356 | ✗ 199 | 287 |
| ff | 0.7 V | 427 | 644 | 280 | 351 | ✗ 193 | 286 |
| ff | 1 V | 252 | 302 | 292 | 345 | ✗ 196 | 287 |
| ff | 1.8 V | 278 | 335 | 310 | 371 | 203 | 286 |
| sf | 0.7 V | 562 | 683 | 278 | 486 | ✗ 193 | 305 |
| sf | 1 V | 240 | 286 | 285 | 328 | 209 | 305 |
| sf | 1.8 V | 266 | 316 | 308 | 357 | 209 | 305 |
| fs | 0.7 V | 325 | ✗ no solution ([cmos2scl(range) @ fs] ngspice failed: Warning: Dynamic gmin) | 268 | 261 | ✗ 191 | 282 |
| fs | 1 V | 249 | 301 | 284 | 341 | ✗ 193 | 307 |
| fs | 1.8 V | 277 | 337 | 296 | 362 | 200 | 320 |

### scl2cmos

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 700 | 700 | 700 | 700 | 700 | 700 |
| tt | 1 V | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 |
| tt | 1.8 V | 1800 | 1800 | 1800 | 1800 | 1800 | 1800 |
| ss | 0.7 V | 700 | 700 | 700 | 700 | 700 | 700 |
| ss | 1 V | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 |
| ss | 1.8 V | 1800 | 1800 | 1800 | 1800 | 1800 | 1800 |
| ff | 0.7 V | 700 | 700 | 700 | 700 | 700 | 700 |
| ff | 1 V | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 |
| ff | 1.8 V | 1800 | 1800 | 1800 | 1800 | 1800 | 1800 |
| sf | 0.7 V | 700 | 700 | 700 | 700 | 700 | 700 |
| sf | 1 V | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 |
| sf | 1.8 V | 1800 | 1800 | 1800 | 1800 | 1800 | 1800 |
| fs | 0.7 V | 700 | ✗ no solution ([scl2cmos(range) @ fs] ngspice failed: Warning: Dynamic gmin) | 700 | 700 | 698 | 698 |
| fs | 1 V | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 |
| fs | 1.8 V | 1800 | 1800 | 1800 | 1800 | 1800 | 1800 |

## scl_replica_bias over the grid

VBN / VBP (V) and the bias cell's supply current (nA, IREF included), from the scl_buf decks.

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 0.36 / 0.00 / 6.71 | 0.43 / 0.00 / 57.8 | 0.28 / 0.09 / 9.37 | 0.37 / 0.00 / 70 | 0.17 / 0.67 / 11.5 | 0.28 / 0.21 / 96 |
| tt | 1 V | 0.36 / 0.21 / 10.1 | 0.43 / 0.12 / 95.8 | 0.28 / 0.39 / 10.3 | 0.37 / 0.28 / 98.2 | 0.17 / 0.97 / 12.1 | 0.28 / 0.51 / 103 |
| tt | 1.8 V | 0.36 / 1.01 / 12.5 | 0.43 / 0.92 / 118 | 0.28 / 1.19 / 12.3 | 0.37 / 1.08 / 117 | 0.17 / 1.77 / 14.1 | 0.28 / 1.29 / 118 |
| ss | 0.7 V | 0.39 / 0.00 / 6.5 | n/c | 0.31 / 0.07 / 9.07 | 0.40 / 0.00 / 67.5 | 0.21 / 0.34 / 10.4 | 0.32 / 0.21 / 92.8 |
| ss | 1 V | 0.39 / 0.20 / 9.89 | 0.46 / 0.10 / 94.1 | 0.31 / 0.38 / 10.1 | 0.40 / 0.27 / 96.6 | 0.21 / 0.63 / 10.9 | 0.32 / 0.50 / 101 |
| ss | 1.8 V | 0.39 / 1.00 / 12.1 | 0.46 / 0.90 / 115 | 0.31 / 1.18 / 12 | 0.40 / 1.07 / 113 | 0.21 / 1.40 / 12.4 | 0.32 / 1.28 / 114 |
| ff | 0.7 V | 0.33 / 0.00 / 6.91 | 0.40 / 0.00 / 61.1 | 0.25 / 0.11 / 9.64 | 0.34 / 0.01 / 74.5 | 0.14 / 0.69 / 17.6 | 0.25 / 0.22 / 98.2 |
| ff | 1 V | 0.33 / 0.23 / 10.3 | 0.40 / 0.13 / 97.6 | 0.25 / 0.41 / 10.5 | 0.34 / 0.30 / 99.9 | 0.14 / 0.99 / 19.2 | 0.25 / 0.52 / 105 |
| ff | 1.8 V | 0.33 / 1.03 / 12.9 | 0.40 / 0.93 / 121 | 0.25 / 1.20 / 12.7 | 0.34 / 1.10 / 120 | 0.14 / 1.79 / 23 | 0.25 / 1.30 / 121 |
| sf | 0.7 V | 0.32 / 0.00 / 6.45 | 0.39 / 0.00 / 37.2 | 0.25 / 0.04 / 9.33 | 0.33 / 0.00 / 66.7 | 0.14 / 0.68 / 13.2 | 0.24 / 0.20 / 96.5 |
| sf | 1 V | 0.32 / 0.16 / 10.1 | 0.39 / 0.06 / 95.5 | 0.25 / 0.34 / 10.3 | 0.33 / 0.23 / 98.4 | 0.14 / 0.64 / 11.2 | 0.24 / 0.49 / 103 |
| sf | 1.8 V | 0.32 / 0.96 / 12.6 | 0.39 / 0.86 / 119 | 0.25 / 1.14 / 12.4 | 0.33 / 1.03 / 117 | 0.14 / 1.38 / 12.8 | 0.24 / 1.26 / 118 |
| fs | 0.7 V | 0.39 / 0.00 / 6.88 | 0.46 / 0.00 / 50.7 | 0.32 / 0.14 / 9.05 | 0.40 / 0.02 / 77.1 | 0.21 / 0.70 / 22.1 | 0.32 / 0.26 / 94.8 |
| fs | 1 V | 0.40 / 0.27 / 10.1 | 0.46 / 0.17 / 95.4 | 0.32 / 0.44 / 10.3 | 0.40 / 0.34 / 97.9 | 0.21 / 1.00 / 28.4 | 0.32 / 0.60 / 103 |
| fs | 1.8 V | 0.40 / 1.07 / 12.5 | 0.46 / 0.97 / 118 | 0.32 / 1.24 / 12.3 | 0.40 / 1.13 / 116 | 0.21 / 1.80 / 34.8 | 0.32 / 1.42 / 118 |

## Swing against VDD, temperature and IREF

Smallest swing of scl_buf (line) and scl_buf_sfb_1 (dashed) per corner: `build/range/swing_vs_vdd.png`, `build/range/swing_vs_temp.png`, `build/range/swing_vs_iref.png`. Where it stays ≥ 200 mV with the right logic (on the sweep points):

| cell | corner | VDD window (27 °C, 10 nA) | temperature window (1 V, 10 nA) | lowest IREF (1 V, 27 °C) |
|---|---|---|---|---|
| scl_buf | tt | 0.65 … 1.8 V | -40 … 125 °C | ≥ 1 nA |
| scl_buf | ss | 0.6 … 1.8 V | -40 … 125 °C | ≥ 1 nA |
| scl_buf | ff | 0.65 … 1.8 V | -40 … 125 °C | ≥ 1 nA |
| scl_buf | sf | 0.7 … 1.8 V | -40 … 125 °C | ≥ 1 nA |
| scl_buf | fs | 0.6 … 1.8 V | -40 … 125 °C | ≥ 1 nA |
| scl_buf_sfb_1 | tt | 0.85 … 1.8 V | -40 … 125 °C | ≥ 1 nA |
| scl_buf_sfb_1 | ss | 0.9 … 1.8 V | -10 … 125 °C | ≥ 1 nA |
| scl_buf_sfb_1 | ff | 0.75 … 1.8 V | -40 … 125 °C | ≥ 1 nA |
| scl_buf_sfb_1 | sf | 0.75 … 1.8 V | -40 … 125 °C | ≥ 1 nA |
| scl_buf_sfb_1 | fs | 0.95 … 1.8 V | -10 … 125 °C | ≥ 1 nA |

## Monte-Carlo

The kit's `tt_mm` section (Vt mismatch per device instance), tt 1 V 27 °C; sample k = `.option seed=k`.  `both`: gate and bias cell mismatched; `bias`/`gate`: only that one (same draws).  Swing: smallest signed |X_P − X_N| over the input states (inputs at VDD / VDD − 200 mV); offset: input-referred, first input.  Histogram of `both`: `build/range/mc_hist.png`.

| cell | mismatched | IREF | samples | ≥ 200 mV | wrong logic | mean (mV) | σ (mV) | min (mV) | offset σ (mV) | max abs offset (mV) | offset beyond ±200 mV | no solution |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| scl_buf | both | 10 nA | 200 | 200 | 0 | 324 | 29 | 245 | 20 | 54 | 0 | 0 |
| scl_buf | both | 1 nA | 200 | 200 | 0 | 275 | 28 | 202 | 20 | 55 | 0 | 0 |
| scl_buf | bias | 10 nA | 200 | 200 | 0 | 333 | 19 | 273 | 0 | 0 | 0 | 0 |
| scl_buf | bias | 1 nA | 200 | 200 | 0 | 285 | 18 | 232 | 0 | 0 | 0 | 0 |
| scl_buf | gate | 10 nA | 200 | 200 | 0 | 323 | 23 | 249 | 20 | 54 | 0 | 0 |
| scl_buf | gate | 1 nA | 200 | 200 | 0 | 275 | 22 | 201 | 20 | 55 | 0 | 0 |
| scl_and2 | both | 10 nA | 200 | 200 | 0 | 324 | 27 | 251 | 20 | 62 | 0 | 0 |
| scl_and2 | both | 1 nA | 200 | 200 | 0 | 276 | 27 | 211 | 21 | 62 | 0 | 0 |

## Power-up, VDD step, supply ripple

Extracted scl_replica_bias + scl_buf (A = 1), one supply, 27 °C.  Power-up: VDD 0 → VDD in 10 µs; settling = last time VBN, VBP or the output is > 2 mV from its final value.  Step: 100 mV (down at 1.8 V) and back.  Ripple: 100 mV p-p sine (100 kHz at 10 nA, 10 kHz at 1 nA) on driver scl_buf → scl_buf with 10 fF per output, against a clean copy in the same deck.

| bench | corner | VDD | IREF | result | figures |
|---|---|---|---|---|---|
| powerup | tt | 0.7 V | 1 nA | ok | settles in 152.1 µs; 268 mV then, 270 final; VBN 0.283 V, VBP 0.090 V; 0.00 mV from the DC point |
| powerup | tt | 0.7 V | 10 nA | ✗ | settles in 80.2 µs; 369 mV then, 371 final; VBN 0.366 V, VBP 0.002 V; 2.01 mV from the DC point |
| powerup | tt | 1 V | 1 nA | ok | settles in 97.6 µs; 284 mV then, 286 final; VBN 0.283 V, VBP 0.391 V; 0.00 mV from the DC point |
| powerup | tt | 1 V | 10 nA | ok | settles in 22.8 µs; 332 mV then, 334 final; VBN 0.367 V, VBP 0.283 V; 0.00 mV from the DC point |
| powerup | tt | 1.8 V | 1 nA | ok | settles in 111.8 µs; 308 mV then, 306 final; VBN 0.283 V, VBP 1.189 V; 0.00 mV from the DC point |
| powerup | tt | 1.8 V | 10 nA | ok | settles in 18.7 µs; 361 mV then, 363 final; VBN 0.367 V, VBP 1.083 V; 0.00 mV from the DC point |
| powerup | ss | 0.7 V | 1 nA | ok | settles in 184.1 µs; 259 mV then, 261 final; VBN 0.314 V, VBP 0.074 V; 0.01 mV from the DC point |
| powerup | ss | 0.7 V | 10 nA | ✗ | not settled in 1000 µs (output still rings 9 mV p-p); 381 mV then, 383 final; VBN 0.392 V, VBP 0.001 V; 21.45 mV from the DC point |
| powerup | ss | 1 V | 1 nA | ok | settles in 104.6 µs; 278 mV then, 280 final; VBN 0.314 V, VBP 0.377 V; 0.00 mV from the DC point |
| powerup | ss | 1 V | 10 nA | ok | settles in 24.6 µs; 323 mV then, 325 final; VBN 0.398 V, VBP 0.266 V; 0.01 mV from the DC point |
| powerup | ss | 1.8 V | 1 nA | ok | settles in 115.8 µs; 305 mV then, 303 final; VBN 0.314 V, VBP 1.175 V; 0.00 mV from the DC point |
| powerup | ss | 1.8 V | 10 nA | ok | settles in 19.1 µs; 353 mV then, 355 final; VBN 0.398 V, VBP 1.066 V; 0.00 mV from the DC point |
| powerup | ff | 0.7 V | 1 nA | ok | settles in 142.1 µs; 277 mV then, 279 final; VBN 0.254 V, VBP 0.106 V; 0.00 mV from the DC point |
| powerup | ff | 0.7 V | 10 nA | ok | settles in 30.5 µs; 348 mV then, 349 final; VBN 0.336 V, VBP 0.007 V; 0.00 mV from the DC point |
| powerup | ff | 1 V | 1 nA | ok | settles in 74.6 µs; 293 mV then, 291 final; VBN 0.254 V, VBP 0.406 V; 0.00 mV from the DC point |
| powerup | ff | 1 V | 10 nA | ok | settles in 21.1 µs; 342 mV then, 344 final; VBN 0.336 V, VBP 0.300 V; 0.00 mV from the DC point |
| powerup | ff | 1.8 V | 1 nA | ok | settles in 104.6 µs; 311 mV then, 309 final; VBN 0.254 V, VBP 1.202 V; 0.00 mV from the DC point |
| powerup | ff | 1.8 V | 10 nA | ok | settles in 18.2 µs; 368 mV then, 370 final; VBN 0.336 V, VBP 1.099 V; 0.00 mV from the DC point |
| powerup | sf | 0.7 V | 1 nA | ok | settles in 178.6 µs; 274 mV then, 276 final; VBN 0.246 V, VBP 0.039 V; 0.01 mV from the DC point |
| powerup | sf | 0.7 V | 10 nA | ok | settles in 26.6 µs; 319 mV then, 321 final; VBN 0.329 V, VBP 0.000 V; 1.53 mV from the DC point |
| powerup | sf | 1 V | 1 nA | ok | settles in 122.6 µs; 282 mV then, 284 final; VBN 0.246 V, VBP 0.338 V; 0.00 mV from the DC point |
| powerup | sf | 1 V | 10 nA | ok | settles in 24.0 µs; 325 mV then, 327 final; VBN 0.329 V, VBP 0.227 V; 0.05 mV from the DC point |
| powerup | sf | 1.8 V | 1 nA | ok | settles in 95.1 µs; 306 mV then, 308 final; VBN 0.246 V, VBP 1.136 V; 0.00 mV from the DC point |
| powerup | sf | 1.8 V | 10 nA | ok | settles in 18.9 µs; 354 mV then, 356 final; VBN 0.329 V, VBP 1.027 V; 0.00 mV from the DC point |
| powerup | fs | 0.7 V | 1 nA | ok | settles in 274.6 µs; 267 mV then, 267 final; VBN 0.321 V, VBP 0.142 V; 0.00 mV from the DC point |
| powerup | fs | 0.7 V | 10 nA | ✗ | settles in 887.1 µs; 247 mV then, 247 final; VBN 0.388 V, VBP 0.036 V; 20.80 mV from the DC point |
| powerup | fs | 1 V | 1 nA | ok | settles in 91.6 µs; 285 mV then, 284 final; VBN 0.321 V, VBP 0.444 V; 0.00 mV from the DC point |
| powerup | fs | 1 V | 10 nA | ok | settles in 21.5 µs; 338 mV then, 340 final; VBN 0.404 V, VBP 0.338 V; 0.00 mV from the DC point |
| powerup | fs | 1.8 V | 1 nA | ok | settles in 127.8 µs; 293 mV then, 295 final; VBN 0.321 V, VBP 1.238 V; 0.00 mV from the DC point |
| powerup | fs | 1.8 V | 10 nA | ok | settles in 18.7 µs; 359 mV then, 361 final; VBN 0.404 V, VBP 1.135 V; 0.00 mV from the DC point |
| ripple | tt | 1 V | 1 nA | ok | delay 2524 ns clean, -9.5% … +7.3% with ripple; swing 286 mV, -10.7% … +6.4%; 23 of 23 edges |
| ripple | tt | 1 V | 10 nA | ok | delay 309 ns clean, -13.2% … +11.0% with ripple; swing 335 mV, -13.5% … +9.1%; 23 of 23 edges |
| ripple | ss | 1 V | 1 nA | ok | delay 2528 ns clean, -9.5% … +7.8% with ripple; swing 280 mV, -10.7% … +6.7%; 23 of 23 edges |
| ripple | ss | 1 V | 10 nA | ok | delay 307 ns clean, -12.4% … +11.4% with ripple; swing 326 mV, -12.7% … +8.9%; 23 of 23 edges |
| ripple | ff | 1 V | 1 nA | ok | delay 2507 ns clean, -9.2% … +6.6% with ripple; swing 292 mV, -10.3% … +5.8%; 23 of 23 edges |
| ripple | ff | 1 V | 10 nA | ok | delay 311 ns clean, -13.4% … +10.8% with ripple; swing 345 mV, -13.5% … +9.0%; 23 of 23 edges |
| ripple | sf | 1 V | 1 nA | ok | delay 2450 ns clean, -8.8% … +7.5% with ripple; swing 284 mV, -9.9% … +6.3%; 23 of 23 edges |
| ripple | sf | 1 V | 10 nA | ok | delay 296 ns clean, -11.7% … +10.1% with ripple; swing 328 mV, -12.0% … +8.3%; 23 of 23 edges |
| ripple | fs | 1 V | 1 nA | ok | delay 2561 ns clean, -10.1% … +6.0% with ripple; swing 284 mV, -11.4% … +5.5%; 23 of 23 edges |
| ripple | fs | 1 V | 10 nA | ok | delay 321 ns clean, -14.7% … +12.1% with ripple; swing 341 mV, -15.5% … +9.5%; 23 of 23 edges |
| step | tt | 0.7 V | 1 nA | ok | min 193 mV; levels 270/278/270 mV; settles in 53.0 / 63.4 µs |
| step | tt | 0.7 V | 10 nA | ok | min 266 mV; levels 373/314/371 mV; settles in 4.8 / 33.4 µs |
| step | tt | 1 V | 1 nA | ok | min 210 mV; levels 286/289/286 mV; settles in 50.7 / 53.3 µs |
| step | tt | 1 V | 10 nA | ok | min 263 mV; levels 334/339/334 mV; settles in 6.6 / 6.9 µs |
| step | tt | 1.8 V | 1 nA | ok | min 231 mV; levels 306/304/306 mV; settles in 57.3 / 66.1 µs |
| step | tt | 1.8 V | 10 nA | ok | min 294 mV; levels 363/360/363 mV; settles in 7.5 / 8.9 µs |
| step | ss | 0.7 V | 1 nA | ok | min 185 mV; levels 261/271/261 mV; settles in 51.0 / 68.0 µs |
| step | ss | 0.7 V | 10 nA | ok | min 256 mV; levels 405/299/391 mV; settles in 25.3 / 6.6 µs |
| step | ss | 1 V | 1 nA | ok | min 202 mV; levels 280/283/280 mV; settles in 50.4 / 55.5 µs |
| step | ss | 1 V | 10 nA | ok | min 252 mV; levels 325/330/325 mV; settles in 8.0 / 8.7 µs |
| step | ss | 1.8 V | 1 nA | ok | min 225 mV; levels 303/300/303 mV; settles in 59.7 / 67.7 µs |
| step | ss | 1.8 V | 10 nA | ok | min 284 mV; levels 355/352/355 mV; settles in 7.8 / 9.3 µs |
| step | ff | 0.7 V | 1 nA | ok | min 202 mV; levels 279/284/279 mV; settles in 54.6 / 60.1 µs |
| step | ff | 0.7 V | 10 nA | ok | min 259 mV; levels 349/328/349 mV; settles in 6.6 / 7.3 µs |
| step | ff | 1 V | 1 nA | ok | min 217 mV; levels 291/294/291 mV; settles in 59.7 / 52.5 µs |
| step | ff | 1 V | 10 nA | ok | min 274 mV; levels 344/348/344 mV; settles in 6.9 / 8.2 µs |
| step | ff | 1.8 V | 1 nA | ok | min 234 mV; levels 309/307/309 mV; settles in 56.4 / 68.3 µs |
| step | ff | 1.8 V | 10 nA | ok | min 301 mV; levels 370/368/370 mV; settles in 7.2 / 8.3 µs |
| step | sf | 0.7 V | 1 nA | ok | min 200 mV; levels 276/276/276 mV; settles in 51.6 / 65.3 µs |
| step | sf | 0.7 V | 10 nA | ok | min 285 mV; levels 320/327/319 mV; settles in 7.8 / 20.6 µs |
| step | sf | 1 V | 1 nA | ok | min 211 mV; levels 284/287/284 mV; settles in 48.2 / 55.2 µs |
| step | sf | 1 V | 10 nA | ok | min 257 mV; levels 327/331/327 mV; settles in 7.9 / 7.0 µs |
| step | sf | 1.8 V | 1 nA | ok | min 237 mV; levels 308/305/308 mV; settles in 58.4 / 51.8 µs |
| step | sf | 1.8 V | 10 nA | ok | min 290 mV; levels 356/353/356 mV; settles in 7.5 / 7.0 µs |
| step | fs | 0.7 V | 1 nA | ok | min 189 mV; levels 267/277/267 mV; settles in 66.7 / 118.4 µs |
| step | fs | 0.7 V | 10 nA | ok | min 175 mV; levels 260/302/257 mV; settles in 16.5 / 6.5 µs |
| step | fs | 1 V | 1 nA | ok | min 202 mV; levels 284/286/284 mV; settles in 66.6 / 57.2 µs |
| step | fs | 1 V | 10 nA | ok | min 267 mV; levels 340/344/340 mV; settles in 8.1 / 6.7 µs |
| step | fs | 1.8 V | 1 nA | ok | min 200 mV; levels 295/294/295 mV; settles in 75.7 / 99.3 µs |
| step | fs | 1.8 V | 10 nA | ok | min 276 mV; levels 361/359/361 mV; settles in 5.9 / 9.1 µs |

## What any VBP gives

The same extracted cell with VBN from the extracted bias cell and VBP from an ideal source swept from 0 to VDD in 20 mV steps (`oprange.reach_job`): the best smallest signed swing over the input states.  Below 200 mV no bias cell can make the point pass: at 125 °C 1 nA the loads' p+ source / n-well junction, forward biased by the swing, carries the tail by itself near 0.2 V; at 0.7 V −40 °C 10 nA the pfet_01v8 load cannot carry the tail with VSG ≤ VDD (VBP = 0 is its best).

| cell | corner | point | with scl_replica_bias (mV) | best with any VBP (mV) | at VBP (V) |
|---|---|---|---|---|---|
| scl_and2 | tt | 0.7 V 125 °C 1 nA | 131 mV | 180 ✗ | 0.34 |
| scl_and2 | tt | 1 V 125 °C 1 nA | 136 mV | 184 ✗ | 0.64 |
| scl_and2 | tt | 1.8 V 125 °C 1 nA | 142 mV | 192 ✗ | 1.44 |
| scl_and2 | tt | 0.7 V -40 °C 10 nA | 28 mV | no solution | n/c |
| scl_and2 | ss | 0.7 V 125 °C 1 nA | 179 mV | 180 ✗ | 0.32 |
| scl_and2 | ss | 1 V 125 °C 1 nA | 184 mV | 184 ✗ | 0.62 |
| scl_and2 | ss | 1.8 V 125 °C 1 nA | 188 mV | 191 ✗ | 1.42 |
| scl_and2 | ss | 0.7 V -40 °C 10 nA | no solution ([scl_and2(range) @ ss] ngspice failed: Warning: Dynamic gmin) | no solution | n/c |
| scl_and2 | ff | 0.7 V 125 °C 1 nA | 121 mV | 177 ✗ | 0.34 |
| scl_and2 | ff | 1 V 125 °C 1 nA | 133 mV | 184 ✗ | 0.64 |
| scl_and2 | ff | 1.8 V 125 °C 1 nA | 141 mV | 193 ✗ | 1.44 |
| scl_and2 | ff | 0.7 V -40 °C 10 nA | 19 mV | 19 ✗ | 0.00 |
| scl_and2 | sf | 0.7 V 125 °C 1 nA | 117 mV | 176 ✗ | 0.28 |
| scl_and2 | sf | 1 V 125 °C 1 nA | 157 mV | 184 ✗ | 0.58 |
| scl_and2 | sf | 1.8 V 125 °C 1 nA | 193 mV | 193 ✗ | 1.38 |
| scl_and2 | sf | 0.7 V -40 °C 10 nA | 1 mV | 1 ✗ | 0.00 |
| scl_and2 | fs | 0.7 V 125 °C 1 nA | 133 mV | 179 ✗ | 0.38 |
| scl_and2 | fs | 1 V 125 °C 1 nA | 136 mV | 183 ✗ | 0.68 |
| scl_and2 | fs | 1.8 V 125 °C 1 nA | 141 mV | 191 ✗ | 1.48 |
| scl_and2 | fs | 0.7 V -40 °C 10 nA | 542 mV | no solution | n/c |
| scl_buf | tt | 0.7 V 125 °C 1 nA | 164 mV | 195 ✗ | 0.36 |
| scl_buf | tt | 1 V 125 °C 1 nA | 170 mV | 199 ✗ | 0.66 |
| scl_buf | tt | 1.8 V 125 °C 1 nA | 177 mV | 207 | 1.46 |
| scl_buf | tt | 0.7 V -40 °C 10 nA | 52 mV | 52 ✗ | 0.00 |
| scl_buf | ss | 0.7 V 125 °C 1 nA | 195 mV | 195 ✗ | 0.36 |
| scl_buf | ss | 1 V 125 °C 1 nA | 196 mV | 198 ✗ | 0.64 |
| scl_buf | ss | 1.8 V 125 °C 1 nA | 196 mV | 205 | 1.44 |
| scl_buf | ss | 0.7 V -40 °C 10 nA | no solution ([scl_buf(range) @ ss] ngspice failed: Warning: Dynamic gmin ) | no solution | n/c |
| scl_buf | ff | 0.7 V 125 °C 1 nA | 154 mV | 193 ✗ | 0.36 |
| scl_buf | ff | 1 V 125 °C 1 nA | 166 mV | 199 ✗ | 0.66 |
| scl_buf | ff | 1.8 V 125 °C 1 nA | 176 mV | 208 | 1.46 |
| scl_buf | ff | 0.7 V -40 °C 10 nA | 37 mV | 37 ✗ | 0.00 |
| scl_buf | sf | 0.7 V 125 °C 1 nA | 150 mV | 191 ✗ | 0.30 |
| scl_buf | sf | 1 V 125 °C 1 nA | 192 mV | 199 ✗ | 0.60 |
| scl_buf | sf | 1.8 V 125 °C 1 nA | 205 mV | 208 | 1.40 |
| scl_buf | sf | 0.7 V -40 °C 10 nA | 1 mV | 1 ✗ | 0.00 |
| scl_buf | fs | 0.7 V 125 °C 1 nA | 166 mV | 195 ✗ | 0.42 |
| scl_buf | fs | 1 V 125 °C 1 nA | 170 mV | 198 ✗ | 0.72 |
| scl_buf | fs | 1.8 V 125 °C 1 nA | 176 mV | 206 | 1.52 |
| scl_buf | fs | 0.7 V -40 °C 10 nA | 555 mV | no solution | n/c |


## Rows for reports/unmet.md

134 rows (also in `build/range/unmet_rows.md`); paste them into the table of reports/unmet.md. `tests/characterize/test_range.py` allows a CI point to fail only when it is listed there.

| figure | target | measured | where measured |
|---|---|---|---|
| operating grid: scl_buf @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 52 mV (any VBP 0…VDD: best 52 mV at 0.00 V, out of reach); 0.7 V 125 °C 1 nA: 164 mV (any VBP 0…VDD: best 195 mV at 0.36 V, out of reach); 1 V 125 °C 1 nA: 170 mV (any VBP 0…VDD: best 199 mV at 0.66 V, out of reach); 1.8 V 125 °C 1 nA: 177 mV (any VBP 0…VDD: best 207 mV at 1.46 V) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([scl_buf(range) @ ss] ngspice failed: Warning: Dynamic gmin ) (any VBP: no solution); 0.7 V 125 °C 1 nA: 195 mV (any VBP 0…VDD: best 195 mV at 0.36 V, out of reach); 1 V 125 °C 1 nA: 196 mV (any VBP 0…VDD: best 198 mV at 0.64 V, out of reach); 1.8 V 125 °C 1 nA: 196 mV (any VBP 0…VDD: best 205 mV at 1.44 V) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 37 mV (any VBP 0…VDD: best 37 mV at 0.00 V, out of reach); 0.7 V 125 °C 1 nA: 154 mV (any VBP 0…VDD: best 193 mV at 0.36 V, out of reach); 1 V 125 °C 1 nA: 166 mV (any VBP 0…VDD: best 199 mV at 0.66 V, out of reach); 1.8 V 125 °C 1 nA: 176 mV (any VBP 0…VDD: best 208 mV at 1.46 V) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 1 nA: 64 mV; 0.7 V -40 °C 10 nA: 1 mV (any VBP 0…VDD: best 1 mV at 0.00 V, out of reach); 0.7 V 125 °C 1 nA: 150 mV (any VBP 0…VDD: best 191 mV at 0.30 V, out of reach); 1 V 125 °C 1 nA: 192 mV (any VBP 0…VDD: best 199 mV at 0.60 V, out of reach) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 15 of 18; fails: 0.7 V 125 °C 1 nA: 166 mV (any VBP 0…VDD: best 195 mV at 0.42 V, out of reach); 1 V 125 °C 1 nA: 170 mV (any VBP 0…VDD: best 198 mV at 0.72 V, out of reach); 1.8 V 125 °C 1 nA: 176 mV (any VBP 0…VDD: best 206 mV at 1.52 V) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 28 mV (any VBP: no solution); 0.7 V 125 °C 1 nA: 131 mV (any VBP 0…VDD: best 180 mV at 0.34 V, out of reach); 1 V 125 °C 1 nA: 136 mV (any VBP 0…VDD: best 184 mV at 0.64 V, out of reach); 1.8 V 125 °C 1 nA: 142 mV (any VBP 0…VDD: best 192 mV at 1.44 V, out of reach) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([scl_and2(range) @ ss] ngspice failed: Warning: Dynamic gmin) (any VBP: no solution); 0.7 V 125 °C 1 nA: 179 mV (any VBP 0…VDD: best 180 mV at 0.32 V, out of reach); 1 V 125 °C 1 nA: 184 mV (any VBP 0…VDD: best 184 mV at 0.62 V, out of reach); 1.8 V 125 °C 1 nA: 188 mV (any VBP 0…VDD: best 191 mV at 1.42 V, out of reach) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 19 mV (any VBP 0…VDD: best 19 mV at 0.00 V, out of reach); 0.7 V 125 °C 1 nA: 121 mV (any VBP 0…VDD: best 177 mV at 0.34 V, out of reach); 1 V 125 °C 1 nA: 133 mV (any VBP 0…VDD: best 184 mV at 0.64 V, out of reach); 1.8 V 125 °C 1 nA: 141 mV (any VBP 0…VDD: best 193 mV at 1.44 V, out of reach) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 13 of 18; fails: 0.7 V -40 °C 1 nA: 38 mV; 0.7 V -40 °C 10 nA: 1 mV (any VBP 0…VDD: best 1 mV at 0.00 V, out of reach); 0.7 V 125 °C 1 nA: 117 mV (any VBP 0…VDD: best 176 mV at 0.28 V, out of reach); 1 V 125 °C 1 nA: 157 mV (any VBP 0…VDD: best 184 mV at 0.58 V, out of reach); 1.8 V 125 °C 1 nA: 193 mV (any VBP 0…VDD: best 193 mV at 1.38 V, out of reach) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 15 of 18; fails: 0.7 V 125 °C 1 nA: 133 mV (any VBP 0…VDD: best 179 mV at 0.38 V, out of reach); 1 V 125 °C 1 nA: 136 mV (any VBP 0…VDD: best 183 mV at 0.68 V, out of reach); 1.8 V 125 °C 1 nA: 141 mV (any VBP 0…VDD: best 191 mV at 1.48 V, out of reach) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([scl_mux2(range) @ tt] ngspice failed: Warning: Dynamic gmin); 0.7 V 125 °C 1 nA: 120 mV; 1 V 125 °C 1 nA: 127 mV; 1.8 V 125 °C 1 nA: 134 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([scl_mux2(range) @ ss] ngspice failed: Warning: Dynamic gmin); 0.7 V 125 °C 1 nA: 172 mV; 1 V 125 °C 1 nA: 180 mV; 1.8 V 125 °C 1 nA: 186 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 110 mV; 1 V 125 °C 1 nA: 123 mV; 1.8 V 125 °C 1 nA: 134 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 13 of 18; fails: 0.7 V -40 °C 1 nA: 28 mV; 0.7 V -40 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 105 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 190 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([scl_mux2(range) @ fs] ngspice failed: Warning: Dynamic gmin); 0.7 V 125 °C 1 nA: 124 mV; 1 V 125 °C 1 nA: 128 mV; 1.8 V 125 °C 1 nA: 134 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([scl_xor2(range) @ tt] ngspice failed: Warning: Dynamic gmin); 0.7 V 125 °C 1 nA: 120 mV; 1 V 125 °C 1 nA: 127 mV; 1.8 V 125 °C 1 nA: 134 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([scl_xor2(range) @ ss] ngspice failed: Warning: Dynamic gmin); 0.7 V 125 °C 1 nA: 172 mV; 1 V 125 °C 1 nA: 180 mV; 1.8 V 125 °C 1 nA: 186 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 110 mV; 1 V 125 °C 1 nA: 123 mV; 1.8 V 125 °C 1 nA: 134 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 13 of 18; fails: 0.7 V -40 °C 1 nA: 28 mV; 0.7 V -40 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 105 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 190 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 1 nA: no solution ([scl_xor2(range) @ fs] ngspice failed: Warning: Dynamic gmin); 0.7 V 125 °C 1 nA: 124 mV; 1 V 125 °C 1 nA: 128 mV; 1.8 V 125 °C 1 nA: 134 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 19 mV; 0.7 V 125 °C 1 nA: 110 mV; 1 V 125 °C 1 nA: 115 mV; 1.8 V 125 °C 1 nA: 120 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([scl_and3(range) @ ss] ngspice failed: Warning: Dynamic gmin); 0.7 V 125 °C 1 nA: 160 mV; 1 V 125 °C 1 nA: 169 mV; 1.8 V 125 °C 1 nA: 178 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([scl_and3(range) @ ff] ngspice failed: Warning: Dynamic gmin); 0.7 V 125 °C 1 nA: 101 mV; 1 V 125 °C 1 nA: 112 mV; 1.8 V 125 °C 1 nA: 119 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 12 of 18; fails: 0.7 V -40 °C 1 nA: 27 mV; 0.7 V -40 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 97 mV; 0.7 V 125 °C 10 nA: 180 mV; 1 V 125 °C 1 nA: 131 mV; 1.8 V 125 °C 1 nA: 179 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 12 of 18; fails: 0.7 V -40 °C 1 nA: no solution ([scl_and3(range) @ fs] ngspice failed: Warning: Dynamic gmin); 0.7 V -40 °C 10 nA: no solution ([scl_and3(range) @ fs] ngspice failed: Warning: Dynamic gmin); 0.7 V 125 °C 1 nA: 112 mV; 1 V 125 °C 1 nA: 115 mV; 1.8 V 125 °C 1 nA: 119 mV; 1.8 V 125 °C 10 nA: 196 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 19 mV; 0.7 V 125 °C 1 nA: 110 mV; 1 V 125 °C 1 nA: 115 mV; 1.8 V 125 °C 1 nA: 122 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([scl_maj3(range) @ ss] ngspice failed: Warning: Dynamic gmin); 0.7 V 125 °C 1 nA: 161 mV; 1 V 125 °C 1 nA: 171 mV; 1.8 V 125 °C 1 nA: 181 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 101 mV; 1 V 125 °C 1 nA: 112 mV; 1.8 V 125 °C 1 nA: 121 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 12 of 18; fails: 0.7 V -40 °C 1 nA: 27 mV; 0.7 V -40 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 97 mV; 0.7 V 125 °C 10 nA: 198 mV; 1 V 125 °C 1 nA: 130 mV; 1.8 V 125 °C 1 nA: 181 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 14 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([scl_maj3(range) @ fs] ngspice failed: Warning: Dynamic gmin); 0.7 V 125 °C 1 nA: 112 mV; 1 V 125 °C 1 nA: 116 mV; 1.8 V 125 °C 1 nA: 122 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 50 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 190 mV; 0.7 V 27 °C 1 nA: 199 mV; 0.7 V 27 °C 10 nA: 37 mV; 0.7 V 125 °C 1 nA: 105 mV; 1 V 125 °C 1 nA: 116 mV; 1.8 V 125 °C 1 nA: 133 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 3 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 181 mV; 1 V -40 °C 10 nA: 134 mV; 0.7 V 27 °C 1 nA: 143 mV; 0.7 V 27 °C 10 nA: 5 mV; 0.7 V 125 °C 1 nA: 156 mV; 1 V 125 °C 1 nA: 162 mV; 1.8 V 125 °C 1 nA: 167 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 12 of 18; fails: 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 198 mV; 0.7 V 27 °C 10 nA: 198 mV; 0.7 V 125 °C 1 nA: 99 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 133 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 36 mV; 0.7 V 125 °C 1 nA: 97 mV; 1 V 125 °C 1 nA: 159 mV; 1.8 V 125 °C 1 nA: 180 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: no solution ([scl_buf_sfb_1(range) @ fs] ngspice failed: Warning: Dynamic); 1 V -40 °C 1 nA: 181 mV; 1 V -40 °C 10 nA: 33 mV; 0.7 V 27 °C 1 nA: 79 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 105 mV; 0.7 V 125 °C 10 nA: 196 mV; 1 V 125 °C 1 nA: 115 mV; 1.8 V 125 °C 1 nA: 132 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: no solution ([scl_and2_sfb_1(range) @ tt] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 67 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 93 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no solution ([scl_and2_sfb_1(range) @ ss] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 132 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 156 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 93 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 58 mV; 1 V 125 °C 1 nA: 116 mV; 1.8 V 125 °C 1 nA: 167 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 67 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 76 mV; 1.8 V 125 °C 1 nA: 92 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 68 mV; 1 V 125 °C 1 nA: 78 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no solution ([scl_mux2_sfb_1(range) @ ss] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 131 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 197 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 62 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 166 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 69 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 68 mV; 1 V 125 °C 1 nA: 78 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 131 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 197 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 62 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: no solution ([scl_xor2_sfb_1(range) @ sf] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 166 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 69 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 8 mV; 0.7 V -40 °C 10 nA: no solution ([scl_and3_sfb_1(range) @ tt] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 187 mV; 1 V -40 °C 10 nA: 186 mV; 0.7 V 27 °C 1 nA: 178 mV; 0.7 V 27 °C 10 nA: 8 mV; 0.7 V 125 °C 1 nA: 43 mV; 1 V 125 °C 1 nA: 52 mV; 1.8 V 125 °C 1 nA: 67 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no solution ([scl_and3_sfb_1(range) @ ss] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 175 mV; 1 V -40 °C 10 nA: 21 mV; 0.7 V 27 °C 1 nA: 49 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 99 mV; 0.7 V 125 °C 10 nA: 182 mV; 1 V 125 °C 1 nA: 118 mV; 1.8 V 125 °C 1 nA: 139 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 128 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 79 mV; 0.7 V 125 °C 1 nA: 35 mV; 1 V 125 °C 1 nA: 49 mV; 1.8 V 125 °C 1 nA: 67 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 193 mV; 0.7 V 27 °C 10 nA: 7 mV; 0.7 V 125 °C 1 nA: 33 mV; 1 V 125 °C 1 nA: 86 mV; 1.8 V 125 °C 1 nA: 149 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: no solution ([scl_and3_sfb_1(range) @ fs] ngspice failed: Warning: Dynami); 0.7 V -40 °C 10 nA: no solution ([scl_and3_sfb_1(range) @ fs] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 163 mV; 1 V -40 °C 10 nA: 6 mV; 0.7 V 27 °C 1 nA: 17 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 43 mV; 0.7 V 125 °C 10 nA: 122 mV; 1 V 125 °C 1 nA: 51 mV; 1.8 V 125 °C 1 nA: 66 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 8 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 187 mV; 1 V -40 °C 10 nA: 186 mV; 0.7 V 27 °C 1 nA: 179 mV; 0.7 V 27 °C 10 nA: 8 mV; 0.7 V 125 °C 1 nA: 54 mV; 1 V 125 °C 1 nA: 64 mV; 1.8 V 125 °C 1 nA: 80 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 175 mV; 1 V -40 °C 10 nA: 21 mV; 0.7 V 27 °C 1 nA: 50 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 114 mV; 0.7 V 125 °C 10 nA: 184 mV; 1 V 125 °C 1 nA: 132 mV; 1.8 V 125 °C 1 nA: 150 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 128 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 80 mV; 0.7 V 125 °C 1 nA: 48 mV; 1 V 125 °C 1 nA: 61 mV; 1.8 V 125 °C 1 nA: 79 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 7 mV; 0.7 V 125 °C 1 nA: 46 mV; 1 V 125 °C 1 nA: 95 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: no solution ([scl_maj3_sfb_1(range) @ fs] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 164 mV; 1 V -40 °C 10 nA: 6 mV; 0.7 V 27 °C 1 nA: 17 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 55 mV; 0.7 V 125 °C 10 nA: 124 mV; 1 V 125 °C 1 nA: 63 mV; 1.8 V 125 °C 1 nA: 80 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 36 mV; 1.8 V -40 °C 1 nA: 125 mV; 0.7 V 27 °C 1 nA: 33 mV; 1 V 27 °C 1 nA: 41 mV; 1.8 V 27 °C 1 nA: 78 mV; 0.7 V 125 °C 1 nA: 0 mV; 1 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 1 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: no solution ([scl_buf_vpwr(range) @ ss] ngspice failed: Warning: Dynamic ); 1 V -40 °C 1 nA: 82 mV; 0.7 V 27 °C 1 nA: 41 mV; 0.7 V 27 °C 10 nA: 44 mV; 1 V 27 °C 1 nA: 62 mV; 1.8 V 125 °C 1 nA: 71 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 7 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 26 mV; 1 V -40 °C 10 nA: 165 mV; 1.8 V -40 °C 1 nA: 40 mV; 0.7 V 27 °C 1 nA: 27 mV; 1 V 27 °C 1 nA: 32 mV; 1.8 V 27 °C 1 nA: 43 mV; 0.7 V 125 °C 1 nA: 0 mV; 1 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 1 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1.8 V -40 °C 10 nA: 21 mV; 0.7 V 27 °C 10 nA: 0 mV; 1.8 V 27 °C 10 nA: 10 mV; 0.7 V 125 °C 1 nA: 0 mV; 0.7 V 125 °C 10 nA: 0 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 1 of 18; fails: 0.7 V -40 °C 1 nA: 36 mV; 0.7 V -40 °C 10 nA: no solution ([scl_buf_vpwr(range) @ fs] ngspice failed: Warning: Dynamic ); 1 V -40 °C 1 nA: 15 mV; 1 V -40 °C 10 nA: 28 mV; 1.8 V -40 °C 1 nA: 19 mV; 1.8 V -40 °C 10 nA: 53 mV; 0.7 V 27 °C 1 nA: 15 mV; 0.7 V 27 °C 10 nA: 22 mV; 1 V 27 °C 1 nA: 18 mV; 1 V 27 °C 10 nA: 49 mV; 1.8 V 27 °C 1 nA: 20 mV; 1.8 V 27 °C 10 nA: 94 mV; 0.7 V 125 °C 1 nA: 0 mV; 0.7 V 125 °C 10 nA: 54 mV; 1 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 50 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 190 mV; 0.7 V 27 °C 1 nA: 199 mV; 0.7 V 27 °C 10 nA: 37 mV; 0.7 V 125 °C 1 nA: 105 mV; 1 V 125 °C 1 nA: 116 mV; 1.8 V 125 °C 1 nA: 133 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 3 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 181 mV; 1 V -40 °C 10 nA: 134 mV; 0.7 V 27 °C 1 nA: 143 mV; 0.7 V 27 °C 10 nA: 5 mV; 0.7 V 125 °C 1 nA: 156 mV; 1 V 125 °C 1 nA: 162 mV; 1.8 V 125 °C 1 nA: 167 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 12 of 18; fails: 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 198 mV; 0.7 V 27 °C 10 nA: 198 mV; 0.7 V 125 °C 1 nA: 99 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 133 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: no solution ([scl_buf_sfb_2(range) @ sf] ngspice failed: Warning: Dynamic); 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 36 mV; 0.7 V 125 °C 1 nA: 97 mV; 1 V 125 °C 1 nA: 159 mV; 1.8 V 125 °C 1 nA: 180 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 181 mV; 1 V -40 °C 10 nA: 33 mV; 0.7 V 27 °C 1 nA: 79 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 105 mV; 0.7 V 125 °C 10 nA: 196 mV; 1 V 125 °C 1 nA: 115 mV; 1.8 V 125 °C 1 nA: 132 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 67 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 93 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no solution ([scl_and2_sfb_2(range) @ ss] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 132 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 156 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 93 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 58 mV; 1 V 125 °C 1 nA: 116 mV; 1.8 V 125 °C 1 nA: 167 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 67 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 76 mV; 1.8 V 125 °C 1 nA: 92 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 68 mV; 1 V 125 °C 1 nA: 78 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no solution ([scl_mux2_sfb_2(range) @ ss] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 131 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 62 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 166 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: no solution ([scl_mux2_sfb_2(range) @ fs] ngspice failed: Warning: Dynami); 0.7 V -40 °C 10 nA: no solution ([scl_mux2_sfb_2(range) @ fs] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 69 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 68 mV; 1 V 125 °C 1 nA: 78 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no solution ([scl_xor2_sfb_2(range) @ ss] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 131 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 62 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 166 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: no solution ([scl_xor2_sfb_2(range) @ fs] ngspice failed: Warning: Dynami); 0.7 V -40 °C 10 nA: no solution ([scl_xor2_sfb_2(range) @ fs] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 69 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 8 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 187 mV; 1 V -40 °C 10 nA: 186 mV; 0.7 V 27 °C 1 nA: 178 mV; 0.7 V 27 °C 10 nA: 8 mV; 0.7 V 125 °C 1 nA: 43 mV; 1 V 125 °C 1 nA: 52 mV; 1.8 V 125 °C 1 nA: 67 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no solution ([scl_and3_sfb_2(range) @ ss] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 175 mV; 1 V -40 °C 10 nA: 21 mV; 0.7 V 27 °C 1 nA: 49 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 99 mV; 0.7 V 125 °C 10 nA: 182 mV; 1 V 125 °C 1 nA: 118 mV; 1.8 V 125 °C 1 nA: 139 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 128 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 195 mV; 0.7 V 27 °C 10 nA: 79 mV; 0.7 V 125 °C 1 nA: 35 mV; 1 V 125 °C 1 nA: 49 mV; 1.8 V 125 °C 1 nA: 67 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 193 mV; 0.7 V 27 °C 10 nA: 7 mV; 0.7 V 125 °C 1 nA: 33 mV; 1 V 125 °C 1 nA: 86 mV; 1.8 V 125 °C 1 nA: 149 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: no solution ([scl_and3_sfb_2(range) @ fs] ngspice failed: Warning: Dynami); 0.7 V -40 °C 10 nA: no solution ([scl_and3_sfb_2(range) @ fs] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 163 mV; 1 V -40 °C 10 nA: 6 mV; 0.7 V 27 °C 1 nA: 17 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 43 mV; 0.7 V 125 °C 10 nA: 122 mV; 1 V 125 °C 1 nA: 51 mV; 1.8 V 125 °C 1 nA: 66 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 8 mV; 0.7 V -40 °C 10 nA: no solution ([scl_maj3_sfb_2(range) @ tt] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 187 mV; 1 V -40 °C 10 nA: 186 mV; 0.7 V 27 °C 1 nA: 179 mV; 0.7 V 27 °C 10 nA: 8 mV; 0.7 V 125 °C 1 nA: 54 mV; 1 V 125 °C 1 nA: 64 mV; 1.8 V 125 °C 1 nA: 80 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no solution ([scl_maj3_sfb_2(range) @ ss] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 175 mV; 1 V -40 °C 10 nA: 21 mV; 0.7 V 27 °C 1 nA: 50 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 114 mV; 0.7 V 125 °C 10 nA: 184 mV; 1 V 125 °C 1 nA: 132 mV; 1.8 V 125 °C 1 nA: 150 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 128 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 79 mV; 0.7 V 125 °C 1 nA: 48 mV; 1 V 125 °C 1 nA: 61 mV; 1.8 V 125 °C 1 nA: 79 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 7 mV; 0.7 V 125 °C 1 nA: 46 mV; 1 V 125 °C 1 nA: 95 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 164 mV; 1 V -40 °C 10 nA: 6 mV; 0.7 V 27 °C 1 nA: 17 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 55 mV; 0.7 V 125 °C 10 nA: 124 mV; 1 V 125 °C 1 nA: 63 mV; 1.8 V 125 °C 1 nA: 79 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_4 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 50 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 190 mV; 0.7 V 27 °C 1 nA: 199 mV; 0.7 V 27 °C 10 nA: 37 mV; 0.7 V 125 °C 1 nA: 105 mV; 1 V 125 °C 1 nA: 116 mV; 1.8 V 125 °C 1 nA: 133 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_4 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 3 mV; 0.7 V -40 °C 10 nA: no solution ([scl_buf_sfb_4(range) @ ss] ngspice failed: Warning: Dynamic); 1 V -40 °C 1 nA: 181 mV; 1 V -40 °C 10 nA: 134 mV; 0.7 V 27 °C 1 nA: 143 mV; 0.7 V 27 °C 10 nA: 5 mV; 0.7 V 125 °C 1 nA: 156 mV; 1 V 125 °C 1 nA: 162 mV; 1.8 V 125 °C 1 nA: 167 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_4 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 12 of 18; fails: 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 198 mV; 0.7 V 27 °C 10 nA: 198 mV; 0.7 V 125 °C 1 nA: 99 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 133 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_4 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 36 mV; 0.7 V 125 °C 1 nA: 97 mV; 1 V 125 °C 1 nA: 159 mV; 1.8 V 125 °C 1 nA: 180 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_4 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: no solution ([scl_buf_sfb_4(range) @ fs] ngspice failed: Warning: Dynamic); 1 V -40 °C 1 nA: 181 mV; 1 V -40 °C 10 nA: 33 mV; 0.7 V 27 °C 1 nA: 79 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 105 mV; 0.7 V 125 °C 10 nA: 196 mV; 1 V 125 °C 1 nA: 115 mV; 1.8 V 125 °C 1 nA: 132 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_4 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 67 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 93 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_4 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 132 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 156 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_4 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 93 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_4 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 58 mV; 1 V 125 °C 1 nA: 116 mV; 1.8 V 125 °C 1 nA: 167 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_4 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 67 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 76 mV; 1.8 V 125 °C 1 nA: 92 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_4 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 68 mV; 1 V 125 °C 1 nA: 78 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_4 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no solution ([scl_mux2_sfb_4(range) @ ss] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 131 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_4 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 62 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_4 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 166 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_4 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: no solution ([scl_mux2_sfb_4(range) @ fs] ngspice failed: Warning: Dynami); 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 69 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_4 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 10 of 18; fails: 0.7 V -40 °C 1 nA: 13 mV; 0.7 V -40 °C 10 nA: no solution ([scl_xor2_sfb_4(range) @ tt] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 188 mV; 0.7 V 27 °C 1 nA: 190 mV; 0.7 V 27 °C 10 nA: 13 mV; 0.7 V 125 °C 1 nA: 68 mV; 1 V 125 °C 1 nA: 78 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_4 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no solution ([scl_xor2_sfb_4(range) @ ss] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 45 mV; 0.7 V 27 °C 1 nA: 85 mV; 0.7 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 131 mV; 1 V 125 °C 1 nA: 144 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_4 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 128 mV; 0.7 V 125 °C 1 nA: 62 mV; 1 V 125 °C 1 nA: 75 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_4 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 12 mV; 0.7 V 125 °C 1 nA: 60 mV; 1 V 125 °C 1 nA: 113 mV; 1.8 V 125 °C 1 nA: 166 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_4 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 172 mV; 1 V -40 °C 10 nA: 10 mV; 0.7 V 27 °C 1 nA: 28 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 69 mV; 0.7 V 125 °C 10 nA: 157 mV; 1 V 125 °C 1 nA: 77 mV; 1.8 V 125 °C 1 nA: 94 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_4 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 8 mV; 0.7 V -40 °C 10 nA: no solution ([scl_and3_sfb_4(range) @ tt] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 187 mV; 1 V -40 °C 10 nA: 186 mV; 0.7 V 27 °C 1 nA: 178 mV; 0.7 V 27 °C 10 nA: 8 mV; 0.7 V 125 °C 1 nA: 43 mV; 1 V 125 °C 1 nA: 52 mV; 1.8 V 125 °C 1 nA: 67 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_4 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no solution ([scl_and3_sfb_4(range) @ ss] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 175 mV; 1 V -40 °C 10 nA: 21 mV; 0.7 V 27 °C 1 nA: 49 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 99 mV; 0.7 V 125 °C 10 nA: 182 mV; 1 V 125 °C 1 nA: 118 mV; 1.8 V 125 °C 1 nA: 139 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_4 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 128 mV; 0.7 V -40 °C 10 nA: no solution ([scl_and3_sfb_4(range) @ ff] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 195 mV; 0.7 V 27 °C 10 nA: 79 mV; 0.7 V 125 °C 1 nA: 35 mV; 1 V 125 °C 1 nA: 49 mV; 1.8 V 125 °C 1 nA: 67 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_4 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 193 mV; 0.7 V 27 °C 10 nA: 7 mV; 0.7 V 125 °C 1 nA: 33 mV; 1 V 125 °C 1 nA: 86 mV; 1.8 V 125 °C 1 nA: 149 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_4 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: no solution ([scl_and3_sfb_4(range) @ fs] ngspice failed: Warning: Dynami); 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 163 mV; 1 V -40 °C 10 nA: 6 mV; 0.7 V 27 °C 1 nA: 17 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 43 mV; 0.7 V 125 °C 10 nA: 122 mV; 1 V 125 °C 1 nA: 51 mV; 1.8 V 125 °C 1 nA: 66 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_4 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 9 of 18; fails: 0.7 V -40 °C 1 nA: 8 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 187 mV; 1 V -40 °C 10 nA: 186 mV; 0.7 V 27 °C 1 nA: 179 mV; 0.7 V 27 °C 10 nA: 8 mV; 0.7 V 125 °C 1 nA: 54 mV; 1 V 125 °C 1 nA: 64 mV; 1.8 V 125 °C 1 nA: 80 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_4 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: no solution ([scl_maj3_sfb_4(range) @ ss] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 175 mV; 1 V -40 °C 10 nA: 21 mV; 0.7 V 27 °C 1 nA: 50 mV; 0.7 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 114 mV; 0.7 V 125 °C 10 nA: 184 mV; 1 V 125 °C 1 nA: 132 mV; 1.8 V 125 °C 1 nA: 150 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_4 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: 128 mV; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 196 mV; 0.7 V 27 °C 10 nA: 79 mV; 0.7 V 125 °C 1 nA: 48 mV; 1 V 125 °C 1 nA: 61 mV; 1.8 V 125 °C 1 nA: 79 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_4 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 11 of 18; fails: 0.7 V -40 °C 1 nA: -0 mV wrong logic; 0.7 V -40 °C 10 nA: -0 mV wrong logic; 1 V -40 °C 1 nA: 194 mV; 0.7 V 27 °C 10 nA: 7 mV; 0.7 V 125 °C 1 nA: 46 mV; 1 V 125 °C 1 nA: 95 mV; 1.8 V 125 °C 1 nA: 157 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_4 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: no solution ([scl_maj3_sfb_4(range) @ fs] ngspice failed: Warning: Dynami); 1 V -40 °C 1 nA: 163 mV; 1 V -40 °C 10 nA: 6 mV; 0.7 V 27 °C 1 nA: 17 mV; 0.7 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 55 mV; 0.7 V 125 °C 10 nA: 124 mV; 1 V 125 °C 1 nA: 63 mV; 1.8 V 125 °C 1 nA: 79 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_tie @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 17 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([scl_tie(range) @ ss] ngspice failed: Warning: Dynamic gmin ) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_tie @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 17 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([scl_tie(range) @ fs] ngspice failed: Warning: Dynamic gmin ) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 16 of 18; fails: 0.7 V 125 °C 1 nA: 192 mV; 1 V 125 °C 1 nA: 194 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 16 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([cmos2scl(range) @ ss] ngspice failed: Warning: Dynamic gmin); 1.8 V 125 °C 1 nA: 199 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 16 of 18; fails: 0.7 V 125 °C 1 nA: 193 mV; 1 V 125 °C 1 nA: 196 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 17 of 18; fails: 0.7 V 125 °C 1 nA: 193 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 15 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([cmos2scl(range) @ fs] ngspice failed: Warning: Dynamic gmin); 0.7 V 125 °C 1 nA: 191 mV; 1 V 125 °C 1 nA: 193 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl2cmos @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 17 of 18; fails: 0.7 V -40 °C 10 nA: no solution ([scl2cmos(range) @ fs] ngspice failed: Warning: Dynamic gmin) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| powerup of scl_replica_bias + scl_buf (issue 12) | settles to the DC point with ≥ 200 mV | tt 0.7 V 10 nA: settles, 369 mV after, 2.0 mV from the DC point; ss 0.7 V 10 nA: not settled in 1000 µs (output still rings 9 mV p-p), 381 mV after, 21.4 mV from the DC point; fs 0.7 V 10 nA: settles, 247 mV after, 20.8 mV from the DC point | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
