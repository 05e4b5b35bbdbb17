# Operating range of the extracted cells (issue 12)

Written by `make range` (`python -m stscl.characterize.rangerun`); do not edit.  Every deck simulates `build/<cell>/<cell>_pex.spice` biased by the extracted `scl_replica_bias` fed by an ideal IREF. Grid: corners tt, ss, ff, sf, fs × VDD 0.7/1/1.8 V × -40/27/125 °C × IREF 1/10 nA (`stscl/tech/oppoint.py`).  Inputs: plain cells and scl2cmos at VDD and VDD − 200 mV, SFB cells through an extracted scl_buf_sfb_1 per input, cmos2scl at 0/VDD.  A point passes when every input state gives the right logic with |X_P − X_N| ≥ 200 mV (scl2cmos: X < 10 % / > 90 % of VDD).  Figures in mV are the smallest signed swing over the input states (scl2cmos: lowest high level minus highest low level).

Run time 1374 s on 2 workers (grid, sweep, mc, disturb).

## Summary

| cell | points passing | worst swing (mV) | wrong-logic points | cell current at 10 nA (nA) | at 1 nA (nA) |
|---|---|---|---|---|---|
| scl_buf | 28 of 90 | 0 | 0 | 0.014 … 16 | 0.014 … 1.9 |
| scl_and2 | 28 of 90 | 0 | 0 | 0.014 … 16 | 0.014 … 2 |
| scl_mux2 | 28 of 90 | 0 | 0 | 0.014 … 16 | 0.014 … 2 |
| scl_xor2 | 28 of 90 | 0 | 0 | 0.014 … 16 | 0.014 … 2 |
| scl_and3 | 27 of 90 | 0 | 0 | 0.014 … 16 | 0.014 … 2 |
| scl_maj3 | 28 of 90 | 0 | 0 | 0.014 … 16 | 0.014 … 2 |
| scl_buf_sfb_1 | 28 of 90 | -0 | 1 | 0.04 … 49 | 0.039 … 5.8 |
| scl_and2_sfb_1 | 26 of 90 | -8 | 43 | 0.04 … 49 | 0.039 … 5.8 |
| scl_mux2_sfb_1 | 26 of 90 | -0 | 29 | 0.039 … 48 | 0.039 … 5.8 |
| scl_xor2_sfb_1 | 26 of 90 | -0 | 29 | 0.039 … 48 | 0.039 … 5.8 |
| scl_and3_sfb_1 | 22 of 90 | -20 | 43 | 0.04 … 49 | 0.039 … 5.8 |
| scl_maj3_sfb_1 | 22 of 90 | -0 | 17 | 0.039 … 48 | 0.039 … 5.8 |
| scl_buf_vpwr | 12 of 90 | 0 | 0 | 0.01 … 16 | 0.01 … 1.9 |
| cmos2scl | 28 of 90 | 0 | 0 | 0.014 … 35 | 0.014 … 22 |
| scl2cmos | 73 of 90 | 0 | 17 | 0.045 … 91 | 0.045 … 35 |

scl_buf and scl_and2: 56 of 180 points pass; with their SFB cells (scl_buf, scl_buf_sfb_1, scl_and2, scl_and2_sfb_1): 110 of 360; every grid cell: 430 of 1350.

## Grid, cell by cell

✗ marks a failing point; figures in mV.

### scl_buf

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 184 | ✗ 184 | 233 | 236 | ✗ 16 | 296 |
| tt | 1 V | ✗ 179 | ✗ 196 | ✗ 55 | 234 | ✗ 1 | ✗ 37 |
| tt | 1.8 V | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| ss | 0.7 V | ✗ 182 | ✗ 182 | 231 | 233 | ✗ 119 | 300 |
| ss | 1 V | ✗ 181 | ✗ 196 | 209 | 236 | ✗ 3 | 214 |
| ss | 1.8 V | ✗ 0 | ✗ 5 | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 |
| ff | 0.7 V | ✗ 196 | ✗ 196 | 233 | 239 | ✗ 3 | 252 |
| ff | 1 V | ✗ 178 | ✗ 195 | ✗ 7 | 230 | ✗ 0 | ✗ 9 |
| ff | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| sf | 0.7 V | 338 | 338 | 297 | 305 | ✗ 4 | 235 |
| sf | 1 V | 203 | 214 | ✗ 8 | 236 | ✗ 0 | ✗ 10 |
| sf | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| fs | 0.7 V | ✗ 182 | ✗ 182 | 231 | 235 | ✗ 139 | 300 |
| fs | 1 V | ✗ 179 | ✗ 190 | 210 | 234 | ✗ 3 | 232 |
| fs | 1.8 V | ✗ 0 | ✗ 7 | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 |

### scl_and2

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 183 | ✗ 183 | 230 | 233 | ✗ 15 | 281 |
| tt | 1 V | ✗ 178 | ✗ 195 | ✗ 54 | 231 | ✗ 1 | ✗ 35 |
| tt | 1.8 V | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| ss | 0.7 V | ✗ 181 | ✗ 181 | 229 | 231 | ✗ 116 | 285 |
| ss | 1 V | ✗ 180 | ✗ 195 | 206 | 233 | ✗ 3 | 206 |
| ss | 1.8 V | ✗ 0 | ✗ 5 | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 |
| ff | 0.7 V | ✗ 195 | ✗ 195 | 230 | 236 | ✗ 3 | 243 |
| ff | 1 V | ✗ 176 | ✗ 194 | ✗ 7 | 227 | ✗ 0 | ✗ 9 |
| ff | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| sf | 0.7 V | 330 | 330 | 293 | 301 | ✗ 4 | 227 |
| sf | 1 V | 202 | 213 | ✗ 8 | 233 | ✗ 0 | ✗ 9 |
| sf | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| fs | 0.7 V | ✗ 180 | ✗ 181 | 228 | 232 | ✗ 135 | 285 |
| fs | 1 V | ✗ 178 | ✗ 188 | 208 | 231 | ✗ 3 | 224 |
| fs | 1.8 V | ✗ 0 | ✗ 7 | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 |

### scl_mux2

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 183 | ✗ 183 | 230 | 234 | ✗ 15 | 281 |
| tt | 1 V | ✗ 178 | ✗ 195 | ✗ 54 | 231 | ✗ 1 | ✗ 35 |
| tt | 1.8 V | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| ss | 0.7 V | ✗ 181 | ✗ 181 | 229 | 231 | ✗ 115 | 285 |
| ss | 1 V | ✗ 180 | ✗ 195 | 207 | 234 | ✗ 3 | 207 |
| ss | 1.8 V | ✗ 0 | ✗ 5 | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 |
| ff | 0.7 V | ✗ 195 | ✗ 195 | 230 | 237 | ✗ 3 | 243 |
| ff | 1 V | ✗ 176 | ✗ 194 | ✗ 7 | 227 | ✗ 0 | ✗ 9 |
| ff | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| sf | 0.7 V | 324 | 324 | 292 | 300 | ✗ 4 | 227 |
| sf | 1 V | 202 | 213 | ✗ 8 | 234 | ✗ 0 | ✗ 9 |
| sf | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| fs | 0.7 V | ✗ 180 | ✗ 181 | 228 | 233 | ✗ 134 | 286 |
| fs | 1 V | ✗ 178 | ✗ 188 | 208 | 232 | ✗ 3 | 225 |
| fs | 1.8 V | ✗ 0 | ✗ 7 | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 |

### scl_xor2

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 183 | ✗ 183 | 230 | 234 | ✗ 15 | 281 |
| tt | 1 V | ✗ 178 | ✗ 195 | ✗ 54 | 231 | ✗ 1 | ✗ 35 |
| tt | 1.8 V | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| ss | 0.7 V | ✗ 181 | ✗ 181 | 229 | 231 | ✗ 115 | 285 |
| ss | 1 V | ✗ 180 | ✗ 195 | 207 | 234 | ✗ 3 | 207 |
| ss | 1.8 V | ✗ 0 | ✗ 5 | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 |
| ff | 0.7 V | ✗ 195 | ✗ 195 | 230 | 237 | ✗ 3 | 243 |
| ff | 1 V | ✗ 176 | ✗ 194 | ✗ 7 | 227 | ✗ 0 | ✗ 9 |
| ff | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| sf | 0.7 V | 324 | 324 | 292 | 300 | ✗ 4 | 227 |
| sf | 1 V | 202 | 213 | ✗ 8 | 234 | ✗ 0 | ✗ 9 |
| sf | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| fs | 0.7 V | ✗ 180 | ✗ 181 | 228 | 233 | ✗ 134 | 286 |
| fs | 1 V | ✗ 178 | ✗ 188 | 208 | 232 | ✗ 3 | 225 |
| fs | 1.8 V | ✗ 0 | ✗ 7 | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 |

### scl_and3

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 182 | ✗ 182 | 227 | 230 | ✗ 14 | 258 |
| tt | 1 V | ✗ 177 | ✗ 193 | ✗ 52 | 227 | ✗ 1 | ✗ 32 |
| tt | 1.8 V | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| ss | 0.7 V | ✗ 180 | ✗ 180 | 226 | 227 | ✗ 110 | 259 |
| ss | 1 V | ✗ 179 | ✗ 193 | 204 | 229 | ✗ 2 | ✗ 195 |
| ss | 1.8 V | ✗ 0 | ✗ 5 | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 |
| ff | 0.7 V | ✗ 194 | ✗ 194 | 227 | 233 | ✗ 3 | 231 |
| ff | 1 V | ✗ 175 | ✗ 192 | ✗ 7 | 223 | ✗ 0 | ✗ 8 |
| ff | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| sf | 0.7 V | 320 | 321 | 289 | 296 | ✗ 4 | 216 |
| sf | 1 V | 201 | 212 | ✗ 8 | 230 | ✗ 0 | ✗ 8 |
| sf | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| fs | 0.7 V | ✗ 179 | ✗ 179 | 225 | 229 | ✗ 129 | 260 |
| fs | 1 V | ✗ 177 | ✗ 187 | 205 | 227 | ✗ 3 | 213 |
| fs | 1.8 V | ✗ 0 | ✗ 7 | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 |

### scl_maj3

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 182 | ✗ 183 | 228 | 232 | ✗ 14 | 269 |
| tt | 1 V | ✗ 177 | ✗ 194 | ✗ 53 | 229 | ✗ 1 | ✗ 33 |
| tt | 1.8 V | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| ss | 0.7 V | ✗ 180 | ✗ 180 | 227 | 229 | ✗ 112 | 272 |
| ss | 1 V | ✗ 179 | ✗ 194 | 205 | 232 | ✗ 2 | 201 |
| ss | 1.8 V | ✗ 0 | ✗ 5 | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 |
| ff | 0.7 V | ✗ 194 | ✗ 194 | 228 | 234 | ✗ 3 | 236 |
| ff | 1 V | ✗ 176 | ✗ 193 | ✗ 7 | 225 | ✗ 0 | ✗ 9 |
| ff | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| sf | 0.7 V | 323 | 323 | 290 | 298 | ✗ 4 | 221 |
| sf | 1 V | 201 | 212 | ✗ 8 | 231 | ✗ 0 | ✗ 9 |
| sf | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| fs | 0.7 V | ✗ 180 | ✗ 180 | 226 | 230 | ✗ 131 | 273 |
| fs | 1 V | ✗ 177 | ✗ 187 | 206 | 229 | ✗ 3 | 218 |
| fs | 1.8 V | ✗ 0 | ✗ 7 | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 |

### scl_buf_sfb_1

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 181 | ✗ 181 | 230 | 222 | ✗ 4 | 253 |
| tt | 1 V | ✗ 190 | ✗ 196 | ✗ 76 | 243 | ✗ 0 | ✗ 25 |
| tt | 1.8 V | ✗ 0 | ✗ 0 | ✗ 0 | ✗ 0 | ✗ 0 | ✗ 0 |
| ss | 0.7 V | ✗ 127 | ✗ 125 | 201 | ✗ 157 | ✗ 122 | 247 |
| ss | 1 V | ✗ 184 | ✗ 136 | 218 | 240 | ✗ 0 | 215 |
| ss | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 0 | ✗ 0 | ✗ 0 |
| ff | 0.7 V | 202 | 202 | 237 | 242 | ✗ 0 | 232 |
| ff | 1 V | ✗ 197 | 208 | ✗ 1 | 245 | ✗ 0 | ✗ 1 |
| ff | 1.8 V | ✗ -0 mV wrong logic | ✗ 0 | ✗ 0 | ✗ 0 | ✗ 0 | ✗ 0 |
| sf | 0.7 V | 306 | 306 | 277 | 283 | ✗ 0 | 217 |
| sf | 1 V | 202 | 208 | ✗ 1 | 237 | ✗ 0 | ✗ 1 |
| sf | 1.8 V | ✗ 0 | ✗ 0 | ✗ 0 | ✗ 0 | ✗ 0 | ✗ 0 |
| fs | 0.7 V | ✗ 2 | ✗ 2 | ✗ 136 | ✗ 6 | ✗ 139 | 236 |
| fs | 1 V | ✗ 195 | ✗ 33 | 231 | 248 | ✗ 0 | 230 |
| fs | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 0 | ✗ 0 | ✗ 0 |

### scl_and2_sfb_1

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 171 | ✗ 170 | 224 | ✗ 197 | ✗ -8 mV wrong logic | 246 |
| tt | 1 V | ✗ 189 | ✗ 184 | ✗ 55 | 241 | ✗ -1 mV wrong logic | ✗ -2 mV wrong logic |
| tt | 1.8 V | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |
| ss | 0.7 V | ✗ 68 | ✗ 66 | ✗ 160 | ✗ 86 | ✗ 103 | 231 |
| ss | 1 V | ✗ 180 | ✗ 55 | 216 | 236 | ✗ -2 mV wrong logic | 210 |
| ss | 1.8 V | ✗ -0 mV wrong logic | ✗ -4 mV wrong logic | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic |
| ff | 0.7 V | 200 | 200 | 235 | 236 | ✗ -2 mV wrong logic | 227 |
| ff | 1 V | ✗ 195 | 205 | ✗ -5 mV wrong logic | 244 | ✗ -0 mV wrong logic | ✗ -6 mV wrong logic |
| ff | 1.8 V | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |
| sf | 0.7 V | 305 | 305 | 275 | 282 | ✗ -3 mV wrong logic | 212 |
| sf | 1 V | 200 | 206 | ✗ -5 mV wrong logic | 235 | ✗ -0 mV wrong logic | ✗ -6 mV wrong logic |
| sf | 1.8 V | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |
| fs | 0.7 V | ✗ 1 | ✗ 1 | ✗ 64 | ✗ 2 | ✗ 124 | 212 |
| fs | 1 V | ✗ 188 | ✗ 10 | 229 | 239 | ✗ -2 mV wrong logic | 226 |
| fs | 1.8 V | ✗ -0 mV wrong logic | ✗ -5 mV wrong logic | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic |

### scl_mux2_sfb_1

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 171 | ✗ 170 | 224 | ✗ 197 | ✗ 1 | 246 |
| tt | 1 V | ✗ 189 | ✗ 184 | ✗ 61 | 241 | ✗ -0 mV wrong logic | ✗ 10 |
| tt | 1.8 V | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |
| ss | 0.7 V | ✗ 68 | ✗ 66 | ✗ 160 | ✗ 86 | ✗ 107 | 231 |
| ss | 1 V | ✗ 180 | ✗ 55 | 216 | 236 | ✗ -0 mV wrong logic | 211 |
| ss | 1.8 V | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |
| ff | 0.7 V | 200 | 200 | 235 | 237 | ✗ -0 mV wrong logic | 227 |
| ff | 1 V | ✗ 195 | 205 | ✗ 0 | 244 | ✗ -0 mV wrong logic | ✗ 0 |
| ff | 1.8 V | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |
| sf | 0.7 V | 305 | 305 | 275 | 282 | ✗ -0 mV wrong logic | 212 |
| sf | 1 V | 200 | 206 | ✗ 0 | 235 | ✗ -0 mV wrong logic | ✗ 0 |
| sf | 1.8 V | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |
| fs | 0.7 V | ✗ 1 | ✗ 1 | ✗ 65 | ✗ 2 | ✗ 125 | 211 |
| fs | 1 V | ✗ 188 | ✗ 10 | 229 | 239 | ✗ -0 mV wrong logic | 226 |
| fs | 1.8 V | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |

### scl_xor2_sfb_1

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 171 | ✗ 170 | 224 | ✗ 197 | ✗ 1 | 246 |
| tt | 1 V | ✗ 189 | ✗ 184 | ✗ 61 | 241 | ✗ -0 mV wrong logic | ✗ 10 |
| tt | 1.8 V | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |
| ss | 0.7 V | ✗ 68 | ✗ 66 | ✗ 160 | ✗ 86 | ✗ 107 | 231 |
| ss | 1 V | ✗ 180 | ✗ 55 | 216 | 236 | ✗ -0 mV wrong logic | 211 |
| ss | 1.8 V | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |
| ff | 0.7 V | 200 | 200 | 235 | 237 | ✗ -0 mV wrong logic | 227 |
| ff | 1 V | ✗ 195 | 205 | ✗ 0 | 244 | ✗ -0 mV wrong logic | ✗ 0 |
| ff | 1.8 V | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |
| sf | 0.7 V | 305 | 305 | 275 | 282 | ✗ -0 mV wrong logic | 212 |
| sf | 1 V | 200 | 206 | ✗ 0 | 235 | ✗ -0 mV wrong logic | ✗ 0 |
| sf | 1.8 V | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |
| fs | 0.7 V | ✗ 1 | ✗ 1 | ✗ 65 | ✗ 2 | ✗ 125 | 211 |
| fs | 1 V | ✗ 188 | ✗ 10 | 229 | 239 | ✗ -0 mV wrong logic | 226 |
| fs | 1.8 V | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |

### scl_and3_sfb_1

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 159 | ✗ 158 | 217 | ✗ 173 | ✗ -15 mV wrong logic | 237 |
| tt | 1 V | ✗ 187 | ✗ 171 | ✗ 31 | 239 | ✗ -1 mV wrong logic | ✗ -20 mV wrong logic |
| tt | 1.8 V | ✗ -0 mV wrong logic | ✗ -2 mV wrong logic | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic |
| ss | 0.7 V | ✗ 37 | ✗ 35 | ✗ 125 | ✗ 45 | ✗ 77 | 216 |
| ss | 1 V | ✗ 178 | ✗ 26 | 214 | 232 | ✗ -3 mV wrong logic | 203 |
| ss | 1.8 V | ✗ -0 mV wrong logic | ✗ -5 mV wrong logic | ✗ -0 mV wrong logic | ✗ -2 mV wrong logic | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic |
| ff | 0.7 V | ✗ 198 | ✗ 198 | 233 | 231 | ✗ -3 mV wrong logic | 221 |
| ff | 1 V | ✗ 194 | 203 | ✗ -7 mV wrong logic | 242 | ✗ -0 mV wrong logic | ✗ -9 mV wrong logic |
| ff | 1.8 V | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic |
| sf | 0.7 V | 305 | 305 | 274 | 281 | ✗ -4 mV wrong logic | 205 |
| sf | 1 V | ✗ 199 | 205 | ✗ -7 mV wrong logic | 234 | ✗ -0 mV wrong logic | ✗ -9 mV wrong logic |
| sf | 1.8 V | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic |
| fs | 0.7 V | ✗ 1 | ✗ 0 | ✗ 34 | ✗ 2 | ✗ 102 | ✗ 192 |
| fs | 1 V | ✗ 180 | ✗ 6 | 228 | 228 | ✗ -3 mV wrong logic | 220 |
| fs | 1.8 V | ✗ -0 mV wrong logic | ✗ -7 mV wrong logic | ✗ -0 mV wrong logic | ✗ -2 mV wrong logic | ✗ -0 mV wrong logic | ✗ -1 mV wrong logic |

### scl_maj3_sfb_1

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 160 | ✗ 158 | 217 | ✗ 173 | ✗ 0 | 240 |
| tt | 1 V | ✗ 188 | ✗ 172 | ✗ 51 | 240 | ✗ -0 mV wrong logic | ✗ 7 |
| tt | 1.8 V | ✗ 0 | ✗ 0 | ✗ 0 | ✗ 0 | ✗ -0 mV wrong logic | ✗ 0 |
| ss | 0.7 V | ✗ 37 | ✗ 35 | ✗ 126 | ✗ 46 | ✗ 96 | 218 |
| ss | 1 V | ✗ 178 | ✗ 26 | 215 | 232 | ✗ -0 mV wrong logic | 208 |
| ss | 1.8 V | ✗ 0 | ✗ 0 | ✗ 0 | ✗ 0 | ✗ -0 mV wrong logic | ✗ 0 |
| ff | 0.7 V | ✗ 198 | ✗ 198 | 234 | 231 | ✗ -0 mV wrong logic | 224 |
| ff | 1 V | ✗ 194 | 203 | ✗ 0 | 243 | ✗ -0 mV wrong logic | ✗ 0 |
| ff | 1.8 V | ✗ 0 | ✗ 0 | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |
| sf | 0.7 V | 305 | 305 | 275 | 281 | ✗ -0 mV wrong logic | 208 |
| sf | 1 V | ✗ 200 | 205 | ✗ 0 | 234 | ✗ -0 mV wrong logic | ✗ 0 |
| sf | 1.8 V | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ 0 | ✗ -0 mV wrong logic | ✗ -0 mV wrong logic |
| fs | 0.7 V | ✗ 1 | ✗ 0 | ✗ 34 | ✗ 2 | ✗ 115 | ✗ 193 |
| fs | 1 V | ✗ 180 | ✗ 6 | 228 | 228 | ✗ -0 mV wrong logic | 223 |
| fs | 1.8 V | ✗ 0 | ✗ 0 | ✗ 0 | ✗ 0 | ✗ -0 mV wrong logic | ✗ 0 |

### scl_buf_vpwr

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 36 | ✗ 36 | ✗ 49 | ✗ 78 | ✗ 4 | 435 |
| tt | 1 V | ✗ 146 | 421 | ✗ 12 | 245 | ✗ 0 | ✗ 11 |
| tt | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| ss | 0.7 V | ✗ 54 | ✗ 55 | ✗ 114 | ✗ 186 | ✗ 17 | ✗ 5 |
| ss | 1 V | ✗ 181 | 358 | ✗ 57 | 382 | ✗ 1 | ✗ 50 |
| ss | 1.8 V | ✗ 0 | ✗ 3 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| ff | 0.7 V | ✗ 34 | ✗ 34 | ✗ 34 | ✗ 55 | ✗ 1 | ✗ 45 |
| ff | 1 V | ✗ 111 | 445 | ✗ 3 | ✗ 121 | ✗ 0 | ✗ 4 |
| ff | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 0 |
| sf | 0.7 V | ✗ 0 | ✗ 0 | 398 | 404 | ✗ 1 | ✗ 120 |
| sf | 1 V | 537 | 576 | ✗ 4 | 512 | ✗ 0 | ✗ 4 |
| sf | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 0 |
| fs | 0.7 V | ✗ 24 | ✗ 25 | ✗ 27 | ✗ 39 | ✗ 11 | 487 |
| fs | 1 V | ✗ 29 | ✗ 38 | ✗ 24 | ✗ 45 | ✗ 1 | ✗ 33 |
| fs | 1.8 V | ✗ 0 | ✗ 3 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |

### cmos2scl

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | ✗ 184 | ✗ 184 | 233 | 237 | ✗ 16 | 304 |
| tt | 1 V | ✗ 179 | ✗ 196 | ✗ 55 | 235 | ✗ 1 | ✗ 38 |
| tt | 1.8 V | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| ss | 0.7 V | ✗ 182 | ✗ 182 | 232 | 234 | ✗ 120 | 307 |
| ss | 1 V | ✗ 181 | ✗ 196 | 209 | 237 | ✗ 3 | 217 |
| ss | 1.8 V | ✗ 0 | ✗ 5 | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 |
| ff | 0.7 V | ✗ 196 | ✗ 196 | 233 | 240 | ✗ 3 | 256 |
| ff | 1 V | ✗ 178 | ✗ 195 | ✗ 7 | 231 | ✗ 0 | ✗ 10 |
| ff | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| sf | 0.7 V | 346 | 346 | 300 | 308 | ✗ 4 | 239 |
| sf | 1 V | 203 | 214 | ✗ 8 | 237 | ✗ 0 | ✗ 10 |
| sf | 1.8 V | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 | ✗ 0 | ✗ 1 |
| fs | 0.7 V | ✗ 182 | ✗ 182 | 231 | 236 | ✗ 140 | 307 |
| fs | 1 V | ✗ 180 | ✗ 190 | 211 | 235 | ✗ 3 | 235 |
| fs | 1.8 V | ✗ 0 | ✗ 7 | ✗ 0 | ✗ 2 | ✗ 0 | ✗ 1 |

### scl2cmos

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 700 | 700 | 700 | ✗ 0 mV wrong logic | 700 | 700 |
| tt | 1 V | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 |
| tt | 1.8 V | 1800 | 1800 | 1800 | 1800 | 1800 | 1800 |
| ss | 0.7 V | ✗ 0 mV wrong logic | ✗ 0 mV wrong logic | ✗ 0 mV wrong logic | ✗ 0 mV wrong logic | 700 | 700 |
| ss | 1 V | 1000 | ✗ 0 mV wrong logic | 1000 | 1000 | 1000 | 1000 |
| ss | 1.8 V | 1800 | 1800 | 1800 | 1800 | 1800 | 1800 |
| ff | 0.7 V | 700 | 700 | 700 | 700 | 700 | 700 |
| ff | 1 V | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 |
| ff | 1.8 V | 1800 | 1800 | 1800 | 1800 | 1800 | 1800 |
| sf | 0.7 V | ✗ 0 mV wrong logic | ✗ 0 mV wrong logic | ✗ 0 mV wrong logic | ✗ 0 mV wrong logic | 700 | 700 |
| sf | 1 V | 1000 | ✗ 0 mV wrong logic | 1000 | 1000 | 1000 | 1000 |
| sf | 1.8 V | 1800 | 1800 | 1800 | 1800 | 1800 | 1800 |
| fs | 0.7 V | ✗ 0 mV wrong logic | ✗ 0 mV wrong logic | ✗ 0 mV wrong logic | ✗ 0 mV wrong logic | 698 | ✗ 0 mV wrong logic |
| fs | 1 V | 1000 | ✗ 0 mV wrong logic | 1000 | 1000 | 1000 | 1000 |
| fs | 1.8 V | 1800 | 1800 | 1800 | 1800 | 1800 | 1800 |

## scl_replica_bias over the grid

VBN / VBP (V) and the bias cell's supply current (nA, IREF included), from the scl_buf decks.

| corner | VDD | -40 °C 1 nA | -40 °C 10 nA | 27 °C 1 nA | 27 °C 10 nA | 125 °C 1 nA | 125 °C 10 nA |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 0.28 / 0.12 / 1.38 | 0.28 / 0.12 / 10.4 | 0.28 / 0.19 / 6.64 | 0.30 / 0.15 / 20.6 | 0.18 / 0.28 / 18.8 | 0.28 / 0.34 / 111 |
| tt | 1 V | 0.36 / 0.28 / 7.53 | 0.42 / 0.17 / 64.9 | 0.28 / 0.41 / 33.4 | 0.36 / 0.34 / 80.3 | 0.18 / 0.35 / 52.9 | 0.28 / 0.47 / 476 |
| tt | 1.8 V | 0.36 / 0.60 / 670 | 0.43 / 0.69 / 3.22e+03 | 0.29 / 0.55 / 643 | 0.37 / 0.66 / 3.23e+03 | 0.19 / 0.50 / 677 | 0.29 / 0.64 / 3.65e+03 |
| ss | 0.7 V | 0.30 / 0.11 / 1.26 | 0.30 / 0.11 / 10.3 | 0.30 / 0.17 / 5.66 | 0.32 / 0.15 / 17.2 | 0.21 / 0.36 / 29.2 | 0.31 / 0.34 / 82.9 |
| ss | 1 V | 0.38 / 0.25 / 7.28 | 0.45 / 0.15 / 57.7 | 0.31 / 0.44 / 29.6 | 0.39 / 0.32 / 75.1 | 0.21 / 0.43 / 93.2 | 0.32 / 0.54 / 670 |
| ss | 1.8 V | 0.39 / 0.67 / 1.26e+03 | 0.46 / 0.77 / 4.62e+03 | 0.32 / 0.63 / 1.12e+03 | 0.40 / 0.74 / 4.47e+03 | 0.22 / 0.58 / 1.1e+03 | 0.33 / 0.72 / 4.83e+03 |
| ff | 0.7 V | 0.26 / 0.13 / 1.53 | 0.26 / 0.12 / 10.6 | 0.25 / 0.20 / 7.4 | 0.28 / 0.16 / 25 | 0.15 / 0.20 / 13.6 | 0.25 / 0.31 / 123 |
| ff | 1 V | 0.33 / 0.30 / 8.03 | 0.39 / 0.20 / 68.6 | 0.26 / 0.34 / 20.5 | 0.33 / 0.36 / 100 | 0.15 / 0.27 / 30.8 | 0.25 / 0.39 / 304 |
| ff | 1.8 V | 0.34 / 0.52 / 292 | 0.40 / 0.61 / 1.91e+03 | 0.26 / 0.48 / 323 | 0.34 / 0.58 / 2.06e+03 | 0.16 / 0.42 / 376 | 0.26 / 0.55 / 2.51e+03 |
| sf | 0.7 V | 0.21 / 0.15 / 1.09 | 0.21 / 0.15 / 10.1 | 0.22 / 0.16 / 4.31 | 0.23 / 0.15 / 14.1 | 0.14 / 0.11 / 9.81 | 0.23 / 0.21 / 77.1 |
| sf | 1 V | 0.32 / 0.21 / 7.54 | 0.37 / 0.12 / 44.6 | 0.25 / 0.24 / 9.93 | 0.33 / 0.26 / 79.2 | 0.14 / 0.16 / 12.9 | 0.25 / 0.29 / 128 |
| sf | 1.8 V | 0.33 / 0.41 / 35 | 0.39 / 0.49 / 309 | 0.26 / 0.37 / 54.1 | 0.34 / 0.46 / 455 | 0.15 / 0.31 / 81 | 0.26 / 0.44 / 741 |
| fs | 0.7 V | 0.35 / 0.14 / 2.14 | 0.35 / 0.14 / 11.2 | 0.32 / 0.26 / 6.57 | 0.37 / 0.18 / 33 | 0.21 / 0.46 / 120 | 0.32 / 0.43 / 130 |
| fs | 1 V | 0.39 / 0.36 / 7.42 | 0.46 / 0.25 / 61.2 | 0.32 / 0.54 / 154 | 0.40 / 0.42 / 81.5 | 0.22 / 0.53 / 423 | 0.32 / 0.65 / 2.14e+03 |
| fs | 1.8 V | 0.40 / 0.80 / 5.7e+03 | 0.47 / 0.89 / 1.22e+04 | 0.33 / 0.75 / 4.5e+03 | 0.41 / 0.87 / 1.1e+04 | 0.23 / 0.70 / 3.7e+03 | 0.33 / 0.85 / 1.06e+04 |

## Swing against VDD, temperature and IREF

Smallest swing of scl_buf (line) and scl_buf_sfb_1 (dashed) per corner: `build/range/swing_vs_vdd.png`, `build/range/swing_vs_temp.png`, `build/range/swing_vs_iref.png`. Where it stays ≥ 200 mV with the right logic (on the sweep points):

| cell | corner | VDD window (27 °C, 10 nA) | temperature window (1 V, 10 nA) | lowest IREF (1 V, 27 °C) |
|---|---|---|---|---|
| scl_buf | tt | 0.6 … 1.2 V | -25 … 80 °C | ≥ 3 nA |
| scl_buf | ss | 0.6 … 1.3 V | -25 … 125 °C | ≥ 1 nA |
| scl_buf | ff | 0.6 … 1.05 V | -25 … 50 °C | ≥ 7 nA |
| scl_buf | sf | 0.6 … 1.05 V | -40 … 50 °C | ≥ 5 nA |
| scl_buf | fs | 0.6 … 1.3 V | -25 … 125 °C | ≥ 1 nA |
| scl_buf_sfb_1 | tt | 0.6 … 1.2 V | -25 … 80 °C | ≥ 2 nA |
| scl_buf_sfb_1 | ss | 0.9 … 1.3 V | -10 … 125 °C | ≥ 1 nA |
| scl_buf_sfb_1 | ff | 0.6 … 1.05 V | -40 … 50 °C | ≥ 5 nA |
| scl_buf_sfb_1 | sf | 0.6 … 1.05 V | -40 … 50 °C | ≥ 5 nA |
| scl_buf_sfb_1 | fs | 0.95 … 1.35 V | 5 … 125 °C | ≥ 1 nA |

## Monte-Carlo

The kit's `tt_mm` section (Vt mismatch per device instance), tt 1 V 27 °C; sample k = `.option seed=k`.  `both`: gate and bias cell mismatched; `bias`/`gate`: only that one (same draws).  Swing: smallest signed |X_P − X_N| over the input states (inputs at VDD / VDD − 200 mV); offset: input-referred, first input.  Histogram of `both`: `build/range/mc_hist.png`.

| cell | mismatched | IREF | samples | ≥ 200 mV | wrong logic | mean (mV) | σ (mV) | min (mV) | offset σ (mV) | max abs offset (mV) | offset beyond ±200 mV | no solution |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| scl_buf | both | 10 nA | 200 | 118 | 0 | 212 | 57 | 44 | 22 | 64 | 0 | 0 |
| scl_buf | both | 1 nA | 200 | 3 | 0 | 64 | 50 | 7 | 23 | 65 | 0 | 0 |
| scl_buf | bias | 10 nA | 200 | 157 | 0 | 239 | 48 | 74 | 0 | 0 | 0 | 0 |
| scl_buf | bias | 1 nA | 200 | 5 | 0 | 78 | 52 | 7 | 0 | 0 | 0 | 0 |
| scl_buf | gate | 10 nA | 200 | 110 | 0 | 206 | 36 | 109 | 22 | 64 | 0 | 0 |
| scl_buf | gate | 1 nA | 200 | 0 | 0 | 55 | 22 | 21 | 23 | 65 | 0 | 0 |
| scl_and2 | both | 10 nA | 200 | 122 | 0 | 217 | 60 | 69 | 23 | 70 | 0 | 0 |
| scl_and2 | both | 1 nA | 200 | 3 | 0 | 66 | 48 | 6 | 23 | 69 | 0 | 0 |

## Power-up, VDD step, supply ripple

Extracted scl_replica_bias + scl_buf (A = 1), one supply, 27 °C.  Power-up: VDD 0 → VDD in 10 µs; settling = last time VBN, VBP or the output is > 2 mV from its final value.  Step: 100 mV (down at 1.8 V) and back.  Ripple: 100 mV p-p sine (100 kHz at 10 nA, 10 kHz at 1 nA) on driver scl_buf → scl_buf with 10 fF per output, against a clean copy in the same deck.

| bench | corner | VDD | IREF | result | figures |
|---|---|---|---|---|---|
| powerup | tt | 0.7 V | 1 nA | ok | settles in 348.1 µs; 235 mV then, 233 final; VBN 0.276 V, VBP 0.188 V; 0.00 mV from the DC point |
| powerup | tt | 0.7 V | 10 nA | ok | settles in 746.8 µs; 234 mV then, 236 final; VBN 0.300 V, VBP 0.153 V; 0.02 mV from the DC point |
| powerup | tt | 1 V | 1 nA | ✗ | settles in 22.6 µs; 53 mV then, 55 final; VBN 0.284 V, VBP 0.410 V; 0.00 mV from the DC point |
| powerup | tt | 1 V | 10 nA | ok | settles in 14.3 µs; 232 mV then, 234 final; VBN 0.364 V, VBP 0.340 V; 0.00 mV from the DC point |
| powerup | tt | 1.8 V | 1 nA | ✗ | settles in 17.7 µs; 0 mV then, 0 final; VBN 0.293 V, VBP 0.553 V; 0.00 mV from the DC point |
| powerup | tt | 1.8 V | 10 nA | ✗ | settles in 10.8 µs; 1 mV then, 1 final; VBN 0.374 V, VBP 0.659 V; 0.00 mV from the DC point |
| powerup | ss | 0.7 V | 1 nA | ok | settles in 780.6 µs; 230 mV then, 232 final; VBN 0.302 V, VBP 0.175 V; 0.08 mV from the DC point |
| powerup | ss | 0.7 V | 10 nA | ✗ | not settled in 1000 µs (output still rings 14 mV p-p); 238 mV then, 233 final; VBN 0.319 V, VBP 0.148 V; 0.51 mV from the DC point |
| powerup | ss | 1 V | 1 nA | ok | settles in 29.1 µs; 207 mV then, 209 final; VBN 0.314 V, VBP 0.444 V; 0.00 mV from the DC point |
| powerup | ss | 1 V | 10 nA | ok | settles in 28.0 µs; 235 mV then, 236 final; VBN 0.395 V, VBP 0.316 V; 0.00 mV from the DC point |
| powerup | ss | 1.8 V | 1 nA | ✗ | settles in 18.2 µs; 0 mV then, 0 final; VBN 0.322 V, VBP 0.628 V; 0.00 mV from the DC point |
| powerup | ss | 1.8 V | 10 nA | ✗ | settles in 10.8 µs; 2 mV then, 2 final; VBN 0.404 V, VBP 0.740 V; 0.00 mV from the DC point |
| powerup | ff | 0.7 V | 1 nA | ok | settles in 70.6 µs; 231 mV then, 233 final; VBN 0.249 V, VBP 0.205 V; 0.00 mV from the DC point |
| powerup | ff | 0.7 V | 10 nA | ok | settles in 279.8 µs; 241 mV then, 239 final; VBN 0.280 V, VBP 0.159 V; 0.00 mV from the DC point |
| powerup | ff | 1 V | 1 nA | ✗ | settles in 19.5 µs; 7 mV then, 7 final; VBN 0.255 V, VBP 0.341 V; 0.00 mV from the DC point |
| powerup | ff | 1 V | 10 nA | ok | settles in 12.0 µs; 232 mV then, 230 final; VBN 0.334 V, VBP 0.363 V; 0.00 mV from the DC point |
| powerup | ff | 1.8 V | 1 nA | ✗ | settles in 17.2 µs; 0 mV then, 0 final; VBN 0.264 V, VBP 0.476 V; 0.00 mV from the DC point |
| powerup | ff | 1.8 V | 10 nA | ✗ | settles in 10.7 µs; 1 mV then, 1 final; VBN 0.344 V, VBP 0.576 V; 0.00 mV from the DC point |
| powerup | sf | 0.7 V | 1 nA | ok | settles in 67.6 µs; 295 mV then, 297 final; VBN 0.219 V, VBP 0.161 V; 0.00 mV from the DC point |
| powerup | sf | 0.7 V | 10 nA | ok | settles in 73.3 µs; 307 mV then, 305 final; VBN 0.226 V, VBP 0.153 V; 0.15 mV from the DC point |
| powerup | sf | 1 V | 1 nA | ✗ | settles in 22.1 µs; 8 mV then, 8 final; VBN 0.246 V, VBP 0.242 V; 0.00 mV from the DC point |
| powerup | sf | 1 V | 10 nA | ok | settles in 15.2 µs; 238 mV then, 236 final; VBN 0.326 V, VBP 0.261 V; 0.00 mV from the DC point |
| powerup | sf | 1.8 V | 1 nA | ✗ | settles in 17.2 µs; 0 mV then, 0 final; VBN 0.255 V, VBP 0.370 V; 0.00 mV from the DC point |
| powerup | sf | 1.8 V | 10 nA | ✗ | settles in 10.7 µs; 1 mV then, 1 final; VBN 0.336 V, VBP 0.462 V; 0.00 mV from the DC point |
| powerup | fs | 0.7 V | 1 nA | ok | settles in 213.1 µs; 229 mV then, 231 final; VBN 0.317 V, VBP 0.263 V; 0.00 mV from the DC point |
| powerup | fs | 0.7 V | 10 nA | ✗ | not settled in 1000 µs (output still rings 27 mV p-p); 233 mV then, 229 final; VBN 0.369 V, VBP 0.178 V; 6.73 mV from the DC point |
| powerup | fs | 1 V | 1 nA | ok | settles in 32.1 µs; 212 mV then, 210 final; VBN 0.322 V, VBP 0.544 V; 0.00 mV from the DC point |
| powerup | fs | 1 V | 10 nA | ok | settles in 13.9 µs; 233 mV then, 234 final; VBN 0.402 V, VBP 0.420 V; 0.00 mV from the DC point |
| powerup | fs | 1.8 V | 1 nA | ✗ | settles in 18.2 µs; 0 mV then, 0 final; VBN 0.331 V, VBP 0.754 V; 0.00 mV from the DC point |
| powerup | fs | 1.8 V | 10 nA | ✗ | settles in 10.8 µs; 2 mV then, 2 final; VBN 0.412 V, VBP 0.868 V; 0.00 mV from the DC point |
| ripple | tt | 1 V | 1 nA | ✗ | delay 379 ns clean, -55.6% … +223.6% with ripple; swing 35 mV, -83.2% … +336.7%; 23 of 23 edges |
| ripple | tt | 1 V | 10 nA | ok | delay 203 ns clean, -9.3% … +11.0% with ripple; swing 234 mV, -5.2% … +5.9%; 23 of 23 edges |
| ripple | ss | 1 V | 1 nA | ✗ | delay 1666 ns clean, -19.1% … +11.8% with ripple; swing 209 mV, -19.2% … +7.4%; 23 of 23 edges |
| ripple | ss | 1 V | 10 nA | ✗ | delay 213 ns clean, -18.9% … +14.0% with ripple; swing 237 mV, -19.1% … +13.4%; 23 of 23 edges |
| ripple | ff | 1 V | 1 nA | ✗ | delay 80 ns clean, -41.2% … +73.7% with ripple; swing 1 mV, -70.8% … +287.1%; 23 of 23 edges |
| ripple | ff | 1 V | 10 nA | ok | delay 192 ns clean, -10.1% … +11.5% with ripple; swing 230 mV, -6.4% … +6.5%; 23 of 23 edges |
| ripple | sf | 1 V | 1 nA | ✗ | delay 87 ns clean, -41.2% … +72.9% with ripple; swing 1 mV, -71.0% … +294.1%; 23 of 23 edges |
| ripple | sf | 1 V | 10 nA | ok | delay 203 ns clean, -9.9% … +11.6% with ripple; swing 237 mV, -5.5% … +5.7%; 23 of 23 edges |
| ripple | fs | 1 V | 1 nA | ✗ | delay 1626 ns clean, -15.1% … +10.9% with ripple; swing 210 mV, -13.8% … +6.5%; 23 of 23 edges |
| ripple | fs | 1 V | 10 nA | ok | delay 206 ns clean, -10.0% … +12.5% with ripple; swing 235 mV, -5.8% … +7.2%; 23 of 23 edges |
| step | tt | 0.7 V | 1 nA | ok | min 163 mV; levels 233/226/232 mV; settles in 22.6 / 280.3 µs |
| step | tt | 0.7 V | 10 nA | ✗ | min 164 mV; levels 236/241/233 mV; not settled in 1100 µs (output still rings 26 mV p-p) |
| step | tt | 1 V | 1 nA | ✗ | min 5 mV; levels 55/10/55 mV; settles in 7.2 / 11.8 µs |
| step | tt | 1 V | 10 nA | ok | min 156 mV; levels 234/227/234 mV; settles in 2.4 / 4.0 µs |
| step | tt | 1.8 V | 1 nA | ✗ | min 0 mV; levels 0/0/0 mV; settles in 12.4 / 7.5 µs |
| step | tt | 1.8 V | 10 nA | ✗ | min 1 mV; levels 1/1/1 mV; settles in 1.5 / 1.0 µs |
| step | ss | 0.7 V | 1 nA | ok | min 143 mV; levels 231/228/231 mV; settles in 112.6 / 645.9 µs |
| step | ss | 0.7 V | 10 nA | ✗ | min 156 mV; levels 233/240/232 mV; not settled in 1100 µs (output still rings 58 mV p-p) |
| step | ss | 1 V | 1 nA | ✗ | min 41 mV; levels 209/75/209 mV; settles in 5.5 / 18.1 µs |
| step | ss | 1 V | 10 nA | ok | min 167 mV; levels 236/231/236 mV; settles in 2.7 / 15.0 µs |
| step | ss | 1.8 V | 1 nA | ✗ | min 0 mV; levels 0/0/0 mV; settles in 13.3 / 8.0 µs |
| step | ss | 1.8 V | 10 nA | ✗ | min 1 mV; levels 2/3/2 mV; settles in 1.6 / 1.0 µs |
| step | ff | 0.7 V | 1 nA | ✗ | min 164 mV; levels 233/198/233 mV; settles in 13.8 / 53.2 µs |
| step | ff | 0.7 V | 10 nA | ok | min 166 mV; levels 239/242/239 mV; settles in 106.4 / 251.1 µs |
| step | ff | 1 V | 1 nA | ✗ | min 1 mV; levels 7/2/7 mV; settles in 7.7 / 12.1 µs |
| step | ff | 1 V | 10 nA | ✗ | min 137 mV; levels 230/166/230 mV; settles in 1.0 / 2.2 µs |
| step | ff | 1.8 V | 1 nA | ✗ | min 0 mV; levels 0/0/0 mV; settles in 11.6 / 6.9 µs |
| step | ff | 1.8 V | 10 nA | ✗ | min 1 mV; levels 1/1/1 mV; settles in 1.4 / 0.9 µs |
| step | sf | 0.7 V | 1 nA | ok | min 229 mV; levels 297/238/297 mV; settles in 14.1 / 33.6 µs |
| step | sf | 0.7 V | 10 nA | ok | min 195 mV; levels 305/266/305 mV; settles in 88.6 / 65.5 µs |
| step | sf | 1 V | 1 nA | ✗ | min 2 mV; levels 8/2/8 mV; settles in 8.8 / 15.1 µs |
| step | sf | 1 V | 10 nA | ✗ | min 155 mV; levels 236/181/236 mV; settles in 1.2 / 4.5 µs |
| step | sf | 1.8 V | 1 nA | ✗ | min 0 mV; levels 0/0/0 mV; settles in 11.9 / 6.9 µs |
| step | sf | 1.8 V | 10 nA | ✗ | min 1 mV; levels 1/1/1 mV; settles in 1.5 / 1.0 µs |
| step | fs | 0.7 V | 1 nA | ok | min 166 mV; levels 231/227/231 mV; settles in 18.5 / 61.4 µs |
| step | fs | 0.7 V | 10 nA | ok | min 155 mV; levels 235/237/233 mV; settles in 104.3 / 377.3 µs |
| step | fs | 1 V | 1 nA | ✗ | min 57 mV; levels 210/102/210 mV; settles in 6.4 / 20.9 µs |
| step | fs | 1 V | 10 nA | ok | min 153 mV; levels 234/229/234 mV; settles in 2.5 / 2.8 µs |
| step | fs | 1.8 V | 1 nA | ✗ | min 0 mV; levels 0/0/0 mV; settles in 12.7 / 7.7 µs |
| step | fs | 1.8 V | 10 nA | ✗ | min 2 mV; levels 2/3/2 mV; settles in 1.5 / 1.0 µs |


## Rows for reports/unmet.md

85 rows (also in `build/range/unmet_rows.md`); paste them into the table of reports/unmet.md. `tests/characterize/test_range.py` allows a CI point to fail only when it is listed there.

| figure | target | measured | where measured |
|---|---|---|---|
| operating grid: scl_buf @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 184 mV; 0.7 V -40 °C 10 nA: 184 mV; 1 V -40 °C 1 nA: 179 mV; 1 V -40 °C 10 nA: 196 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 2 mV; 1 V 27 °C 1 nA: 55 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 16 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 37 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 182 mV; 0.7 V -40 °C 10 nA: 182 mV; 1 V -40 °C 1 nA: 181 mV; 1 V -40 °C 10 nA: 196 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 5 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 119 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 196 mV; 0.7 V -40 °C 10 nA: 196 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 3 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 8 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 10 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 182 mV; 0.7 V -40 °C 10 nA: 182 mV; 1 V -40 °C 1 nA: 179 mV; 1 V -40 °C 10 nA: 190 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 139 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 183 mV; 0.7 V -40 °C 10 nA: 183 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 2 mV; 1 V 27 °C 1 nA: 54 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 15 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 35 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 181 mV; 0.7 V -40 °C 10 nA: 181 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 5 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 116 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 195 mV; 0.7 V -40 °C 10 nA: 195 mV; 1 V -40 °C 1 nA: 176 mV; 1 V -40 °C 10 nA: 194 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 3 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 8 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 180 mV; 0.7 V -40 °C 10 nA: 181 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 188 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 135 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 183 mV; 0.7 V -40 °C 10 nA: 183 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 2 mV; 1 V 27 °C 1 nA: 54 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 15 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 35 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 181 mV; 0.7 V -40 °C 10 nA: 181 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 5 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 115 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 195 mV; 0.7 V -40 °C 10 nA: 195 mV; 1 V -40 °C 1 nA: 176 mV; 1 V -40 °C 10 nA: 194 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 3 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 8 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 180 mV; 0.7 V -40 °C 10 nA: 181 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 188 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 134 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 183 mV; 0.7 V -40 °C 10 nA: 183 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 2 mV; 1 V 27 °C 1 nA: 54 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 15 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 35 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 181 mV; 0.7 V -40 °C 10 nA: 181 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 5 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 115 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 195 mV; 0.7 V -40 °C 10 nA: 195 mV; 1 V -40 °C 1 nA: 176 mV; 1 V -40 °C 10 nA: 194 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 3 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 8 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 180 mV; 0.7 V -40 °C 10 nA: 181 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 188 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 134 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 182 mV; 0.7 V -40 °C 10 nA: 182 mV; 1 V -40 °C 1 nA: 177 mV; 1 V -40 °C 10 nA: 193 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 2 mV; 1 V 27 °C 1 nA: 52 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 14 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 32 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 5 of 18; fails: 0.7 V -40 °C 1 nA: 180 mV; 0.7 V -40 °C 10 nA: 180 mV; 1 V -40 °C 1 nA: 179 mV; 1 V -40 °C 10 nA: 193 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 5 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 110 mV; 1 V 125 °C 1 nA: 2 mV; 1 V 125 °C 10 nA: 195 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 194 mV; 0.7 V -40 °C 10 nA: 194 mV; 1 V -40 °C 1 nA: 175 mV; 1 V -40 °C 10 nA: 192 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 3 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 8 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 8 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 8 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 179 mV; 0.7 V -40 °C 10 nA: 179 mV; 1 V -40 °C 1 nA: 177 mV; 1 V -40 °C 10 nA: 187 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 129 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 182 mV; 0.7 V -40 °C 10 nA: 183 mV; 1 V -40 °C 1 nA: 177 mV; 1 V -40 °C 10 nA: 194 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 2 mV; 1 V 27 °C 1 nA: 53 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 14 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 33 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 180 mV; 0.7 V -40 °C 10 nA: 180 mV; 1 V -40 °C 1 nA: 179 mV; 1 V -40 °C 10 nA: 194 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 5 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 112 mV; 1 V 125 °C 1 nA: 2 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 194 mV; 0.7 V -40 °C 10 nA: 194 mV; 1 V -40 °C 1 nA: 176 mV; 1 V -40 °C 10 nA: 193 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 3 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 8 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 9 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 180 mV; 0.7 V -40 °C 10 nA: 180 mV; 1 V -40 °C 1 nA: 177 mV; 1 V -40 °C 10 nA: 187 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 131 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 181 mV; 0.7 V -40 °C 10 nA: 181 mV; 1 V -40 °C 1 nA: 190 mV; 1 V -40 °C 10 nA: 196 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 76 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 25 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 5 of 18; fails: 0.7 V -40 °C 1 nA: 127 mV; 0.7 V -40 °C 10 nA: 125 mV; 1 V -40 °C 1 nA: 184 mV; 1 V -40 °C 10 nA: 136 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 0.7 V 27 °C 10 nA: 157 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 122 mV; 1 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 7 of 18; fails: 1 V -40 °C 1 nA: 197 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 1 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 0 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 1 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 1 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 0 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 1 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 2 mV; 0.7 V -40 °C 10 nA: 2 mV; 1 V -40 °C 1 nA: 195 mV; 1 V -40 °C 10 nA: 33 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 0.7 V 27 °C 1 nA: 136 mV; 0.7 V 27 °C 10 nA: 6 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 139 mV; 1 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: 170 mV; 1 V -40 °C 1 nA: 189 mV; 1 V -40 °C 10 nA: 184 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -1 mV wrong logic; 0.7 V 27 °C 10 nA: 197 mV; 1 V 27 °C 1 nA: 55 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -1 mV wrong logic; 0.7 V 125 °C 1 nA: -8 mV wrong logic; 1 V 125 °C 1 nA: -1 mV wrong logic; 1 V 125 °C 10 nA: -2 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 68 mV; 0.7 V -40 °C 10 nA: 66 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 55 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -4 mV wrong logic; 0.7 V 27 °C 1 nA: 160 mV; 0.7 V 27 °C 10 nA: 86 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -1 mV wrong logic; 0.7 V 125 °C 1 nA: 103 mV; 1 V 125 °C 1 nA: -2 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -1 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 7 of 18; fails: 1 V -40 °C 1 nA: 195 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -1 mV wrong logic; 1 V 27 °C 1 nA: -5 mV wrong logic; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -0 mV wrong logic; 0.7 V 125 °C 1 nA: -2 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: -6 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -1 mV wrong logic; 1 V 27 °C 1 nA: -5 mV wrong logic; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -0 mV wrong logic; 0.7 V 125 °C 1 nA: -3 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: -6 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and2_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: 1 mV; 1 V -40 °C 1 nA: 188 mV; 1 V -40 °C 10 nA: 10 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -5 mV wrong logic; 0.7 V 27 °C 1 nA: 64 mV; 0.7 V 27 °C 10 nA: 2 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -1 mV wrong logic; 0.7 V 125 °C 1 nA: 124 mV; 1 V 125 °C 1 nA: -2 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -1 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: 170 mV; 1 V -40 °C 1 nA: 189 mV; 1 V -40 °C 10 nA: 184 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 10 nA: 197 mV; 1 V 27 °C 1 nA: 61 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 1 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 10 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 68 mV; 0.7 V -40 °C 10 nA: 66 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 55 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 1 nA: 160 mV; 0.7 V 27 °C 10 nA: 86 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 107 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 7 of 18; fails: 1 V -40 °C 1 nA: 195 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -0 mV wrong logic; 0.7 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 0 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -0 mV wrong logic; 0.7 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 0 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_mux2_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: 1 mV; 1 V -40 °C 1 nA: 188 mV; 1 V -40 °C 10 nA: 10 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 1 nA: 65 mV; 0.7 V 27 °C 10 nA: 2 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 125 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 171 mV; 0.7 V -40 °C 10 nA: 170 mV; 1 V -40 °C 1 nA: 189 mV; 1 V -40 °C 10 nA: 184 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 10 nA: 197 mV; 1 V 27 °C 1 nA: 61 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 1 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 10 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 68 mV; 0.7 V -40 °C 10 nA: 66 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 55 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 1 nA: 160 mV; 0.7 V 27 °C 10 nA: 86 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 107 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 7 of 18; fails: 1 V -40 °C 1 nA: 195 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -0 mV wrong logic; 0.7 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 0 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -0 mV wrong logic; 0.7 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 0 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_xor2_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: 1 mV; 1 V -40 °C 1 nA: 188 mV; 1 V -40 °C 10 nA: 10 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 1 nA: 65 mV; 0.7 V 27 °C 10 nA: 2 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 125 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 159 mV; 0.7 V -40 °C 10 nA: 158 mV; 1 V -40 °C 1 nA: 187 mV; 1 V -40 °C 10 nA: 171 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -2 mV wrong logic; 0.7 V 27 °C 10 nA: 173 mV; 1 V 27 °C 1 nA: 31 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -1 mV wrong logic; 0.7 V 125 °C 1 nA: -15 mV wrong logic; 1 V 125 °C 1 nA: -1 mV wrong logic; 1 V 125 °C 10 nA: -20 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -1 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 37 mV; 0.7 V -40 °C 10 nA: 35 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 26 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -5 mV wrong logic; 0.7 V 27 °C 1 nA: 125 mV; 0.7 V 27 °C 10 nA: 45 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -2 mV wrong logic; 0.7 V 125 °C 1 nA: 77 mV; 1 V 125 °C 1 nA: -3 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -1 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 5 of 18; fails: 0.7 V -40 °C 1 nA: 198 mV; 0.7 V -40 °C 10 nA: 198 mV; 1 V -40 °C 1 nA: 194 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -1 mV wrong logic; 1 V 27 °C 1 nA: -7 mV wrong logic; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -1 mV wrong logic; 0.7 V 125 °C 1 nA: -3 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: -9 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -1 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 7 of 18; fails: 1 V -40 °C 1 nA: 199 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -1 mV wrong logic; 1 V 27 °C 1 nA: -7 mV wrong logic; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -1 mV wrong logic; 0.7 V 125 °C 1 nA: -4 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: -9 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -1 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_and3_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 6 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: -7 mV wrong logic; 0.7 V 27 °C 1 nA: 34 mV; 0.7 V 27 °C 10 nA: 2 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: -2 mV wrong logic; 0.7 V 125 °C 1 nA: 102 mV; 0.7 V 125 °C 10 nA: 192 mV; 1 V 125 °C 1 nA: -3 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -1 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 160 mV; 0.7 V -40 °C 10 nA: 158 mV; 1 V -40 °C 1 nA: 188 mV; 1 V -40 °C 10 nA: 172 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 10 nA: 173 mV; 1 V 27 °C 1 nA: 51 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 0 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 7 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 37 mV; 0.7 V -40 °C 10 nA: 35 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 26 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 1 nA: 126 mV; 0.7 V 27 °C 10 nA: 46 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 96 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 5 of 18; fails: 0.7 V -40 °C 1 nA: 198 mV; 0.7 V -40 °C 10 nA: 198 mV; 1 V -40 °C 1 nA: 194 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 0 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 7 of 18; fails: 1 V -40 °C 1 nA: 200 mV; 1.8 V -40 °C 1 nA: -0 mV wrong logic; 1.8 V -40 °C 10 nA: 0 mV; 1 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 1 nA: -0 mV wrong logic; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 1 nA: -0 mV wrong logic; 1 V 125 °C 10 nA: 0 mV; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: -0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_maj3_sfb_1 @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 1 mV; 0.7 V -40 °C 10 nA: 0 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 6 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 0 mV; 0.7 V 27 °C 1 nA: 34 mV; 0.7 V 27 °C 10 nA: 2 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 0 mV; 0.7 V 125 °C 1 nA: 115 mV; 0.7 V 125 °C 10 nA: 193 mV; 1 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 1 nA: -0 mV wrong logic; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 3 of 18; fails: 0.7 V -40 °C 1 nA: 36 mV; 0.7 V -40 °C 10 nA: 36 mV; 1 V -40 °C 1 nA: 146 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 0.7 V 27 °C 1 nA: 49 mV; 0.7 V 27 °C 10 nA: 78 mV; 1 V 27 °C 1 nA: 12 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 11 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 2 of 18; fails: 0.7 V -40 °C 1 nA: 54 mV; 0.7 V -40 °C 10 nA: 55 mV; 1 V -40 °C 1 nA: 181 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 3 mV; 0.7 V 27 °C 1 nA: 114 mV; 0.7 V 27 °C 10 nA: 186 mV; 1 V 27 °C 1 nA: 57 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 17 mV; 0.7 V 125 °C 10 nA: 5 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 50 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 1 of 18; fails: 0.7 V -40 °C 1 nA: 34 mV; 0.7 V -40 °C 10 nA: 34 mV; 1 V -40 °C 1 nA: 111 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 0.7 V 27 °C 1 nA: 34 mV; 0.7 V 27 °C 10 nA: 55 mV; 1 V 27 °C 1 nA: 3 mV; 1 V 27 °C 10 nA: 121 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 1 mV; 0.7 V 125 °C 10 nA: 45 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 4 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 5 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV; 0.7 V -40 °C 10 nA: 0 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 4 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 1 mV; 0.7 V 125 °C 10 nA: 120 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 4 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl_buf_vpwr @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 1 of 18; fails: 0.7 V -40 °C 1 nA: 24 mV; 0.7 V -40 °C 10 nA: 25 mV; 1 V -40 °C 1 nA: 29 mV; 1 V -40 °C 10 nA: 38 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 3 mV; 0.7 V 27 °C 1 nA: 27 mV; 0.7 V 27 °C 10 nA: 39 mV; 1 V 27 °C 1 nA: 24 mV; 1 V 27 °C 10 nA: 45 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 11 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 33 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 184 mV; 0.7 V -40 °C 10 nA: 184 mV; 1 V -40 °C 1 nA: 179 mV; 1 V -40 °C 10 nA: 196 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 2 mV; 1 V 27 °C 1 nA: 55 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 16 mV; 1 V 125 °C 1 nA: 1 mV; 1 V 125 °C 10 nA: 38 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 182 mV; 0.7 V -40 °C 10 nA: 182 mV; 1 V -40 °C 1 nA: 181 mV; 1 V -40 °C 10 nA: 196 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 5 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 120 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ ff (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 4 of 18; fails: 0.7 V -40 °C 1 nA: 196 mV; 0.7 V -40 °C 10 nA: 196 mV; 1 V -40 °C 1 nA: 178 mV; 1 V -40 °C 10 nA: 195 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 3 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 10 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 8 of 18; fails: 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 1 mV; 1 V 27 °C 1 nA: 8 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 1 mV; 0.7 V 125 °C 1 nA: 4 mV; 1 V 125 °C 1 nA: 0 mV; 1 V 125 °C 10 nA: 10 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: cmos2scl @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 6 of 18; fails: 0.7 V -40 °C 1 nA: 182 mV; 0.7 V -40 °C 10 nA: 182 mV; 1 V -40 °C 1 nA: 180 mV; 1 V -40 °C 10 nA: 190 mV; 1.8 V -40 °C 1 nA: 0 mV; 1.8 V -40 °C 10 nA: 7 mV; 1.8 V 27 °C 1 nA: 0 mV; 1.8 V 27 °C 10 nA: 2 mV; 0.7 V 125 °C 1 nA: 140 mV; 1 V 125 °C 1 nA: 3 mV; 1.8 V 125 °C 1 nA: 0 mV; 1.8 V 125 °C 10 nA: 1 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl2cmos @ tt (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 17 of 18; fails: 0.7 V 27 °C 10 nA: 0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl2cmos @ ss (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 13 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV wrong logic; 0.7 V -40 °C 10 nA: 0 mV wrong logic; 1 V -40 °C 10 nA: 0 mV wrong logic; 0.7 V 27 °C 1 nA: 0 mV wrong logic; 0.7 V 27 °C 10 nA: 0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl2cmos @ sf (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 13 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV wrong logic; 0.7 V -40 °C 10 nA: 0 mV wrong logic; 1 V -40 °C 10 nA: 0 mV wrong logic; 0.7 V 27 °C 1 nA: 0 mV wrong logic; 0.7 V 27 °C 10 nA: 0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| operating grid: scl2cmos @ fs (issue 12) | ≥ 200 mV and the right logic in every input state at each point | passes 12 of 18; fails: 0.7 V -40 °C 1 nA: 0 mV wrong logic; 0.7 V -40 °C 10 nA: 0 mV wrong logic; 1 V -40 °C 10 nA: 0 mV wrong logic; 0.7 V 27 °C 1 nA: 0 mV wrong logic; 0.7 V 27 °C 10 nA: 0 mV wrong logic; 0.7 V 125 °C 10 nA: 0 mV wrong logic | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_buf with its bias cell, both mismatched, tt 1 V 10 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 118 of 200 ≥ 200 mV, 0 wrong logic (mean 212 mV, σ 57 mV, min 44 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_buf with its bias cell, both mismatched, tt 1 V 1 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 3 of 200 ≥ 200 mV, 0 wrong logic (mean 64 mV, σ 50 mV, min 7 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_buf with its bias cell, bias mismatched, tt 1 V 10 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 157 of 200 ≥ 200 mV, 0 wrong logic (mean 239 mV, σ 48 mV, min 74 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_buf with its bias cell, bias mismatched, tt 1 V 1 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 5 of 200 ≥ 200 mV, 0 wrong logic (mean 78 mV, σ 52 mV, min 7 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_buf with its bias cell, gate mismatched, tt 1 V 10 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 110 of 200 ≥ 200 mV, 0 wrong logic (mean 206 mV, σ 36 mV, min 109 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_buf with its bias cell, gate mismatched, tt 1 V 1 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 0 of 200 ≥ 200 mV, 0 wrong logic (mean 55 mV, σ 22 mV, min 21 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_and2 with its bias cell, both mismatched, tt 1 V 10 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 122 of 200 ≥ 200 mV, 0 wrong logic (mean 217 mV, σ 60 mV, min 69 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| Monte-Carlo: scl_and2 with its bias cell, both mismatched, tt 1 V 1 nA (issue 12) | ≥ 99% of samples ≥ 200 mV, 0 wrong logic | 3 of 200 ≥ 200 mV, 0 wrong logic (mean 66 mV, σ 48 mV, min 6 mV) | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| powerup of scl_replica_bias + scl_buf (issue 12) | settles to the DC point with ≥ 200 mV | tt 1 V 1 nA: settles, 53 mV after, 0.0 mV from the DC point; tt 1.8 V 10 nA: settles, 1 mV after, 0.0 mV from the DC point; tt 1.8 V 1 nA: settles, 0 mV after, 0.0 mV from the DC point; ss 0.7 V 10 nA: not settled in 1000 µs (output still rings 14 mV p-p), 238 mV after, 0.5 mV from the DC point; ss 1.8 V 10 nA: settles, 2 mV after, 0.0 mV from the DC point; ss 1.8 V 1 nA: settles, 0 mV after, 0.0 mV from the DC point; ff 1 V 1 nA: settles, 7 mV after, 0.0 mV from the DC point; ff 1.8 V 10 nA: settles, 1 mV after, 0.0 mV from the DC point; ff 1.8 V 1 nA: settles, 0 mV after, 0.0 mV from the DC point; sf 1 V 1 nA: settles, 8 mV after, 0.0 mV from the DC point; sf 1.8 V 10 nA: settles, 1 mV after, 0.0 mV from the DC point; sf 1.8 V 1 nA: settles, 0 mV after, 0.0 mV from the DC point; fs 0.7 V 10 nA: not settled in 1000 µs (output still rings 27 mV p-p), 233 mV after, 6.7 mV from the DC point; fs 1.8 V 10 nA: settles, 2 mV after, 0.0 mV from the DC point; fs 1.8 V 1 nA: settles, 0 mV after, 0.0 mV from the DC point | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| step of scl_replica_bias + scl_buf (issue 12) | 100 mV VDD step: settles, never a wrong output | tt 0.7 V 10 nA: min 164 mV, levels 236/241/233 mV, not settled in 1100 µs (output still rings 26 mV p-p); tt 1 V 1 nA: min 5 mV, levels 55/10/55 mV; tt 1.8 V 10 nA: min 1 mV, levels 1/1/1 mV; tt 1.8 V 1 nA: min 0 mV, levels 0/0/0 mV; ss 0.7 V 10 nA: min 156 mV, levels 233/240/232 mV, not settled in 1100 µs (output still rings 58 mV p-p); ss 1 V 1 nA: min 41 mV, levels 209/75/209 mV; ss 1.8 V 10 nA: min 1 mV, levels 2/3/2 mV; ss 1.8 V 1 nA: min 0 mV, levels 0/0/0 mV; ff 0.7 V 1 nA: min 164 mV, levels 233/198/233 mV; ff 1 V 10 nA: min 137 mV, levels 230/166/230 mV; ff 1 V 1 nA: min 1 mV, levels 7/2/7 mV; ff 1.8 V 10 nA: min 1 mV, levels 1/1/1 mV; ff 1.8 V 1 nA: min 0 mV, levels 0/0/0 mV; sf 1 V 10 nA: min 155 mV, levels 236/181/236 mV; sf 1 V 1 nA: min 2 mV, levels 8/2/8 mV; sf 1.8 V 10 nA: min 1 mV, levels 1/1/1 mV; sf 1.8 V 1 nA: min 0 mV, levels 0/0/0 mV; fs 1 V 1 nA: min 57 mV, levels 210/102/210 mV; fs 1.8 V 10 nA: min 2 mV, levels 2/3/2 mV; fs 1.8 V 1 nA: min 0 mV, levels 0/0/0 mV | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
| ripple of scl_replica_bias + scl_buf (issue 12) | 100 mV p-p ripple: every edge, swing ≥ 200 mV | tt 1 V 1 nA: min swing 6 mV, 23 of 23 edges; ss 1 V 10 nA: min swing 192 mV, 23 of 23 edges; ss 1 V 1 nA: min swing 169 mV, 23 of 23 edges; ff 1 V 1 nA: min swing 0 mV, 23 of 23 edges; sf 1 V 1 nA: min swing 0 mV, 23 of 23 edges; fs 1 V 1 nA: min swing 181 mV, 23 of 23 edges | `make range`, reports/operating_range.md (extracted cells and scl_replica_bias, ideal IREF) |
