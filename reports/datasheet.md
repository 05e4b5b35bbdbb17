# Datasheet: STSCL cells beside sky130_fd_sc_hd, and the ring-oscillator macros

Written by `python -m stscl.macros.datasheet` (`make ring`) from ngspice runs on the Magic-extracted layouts (ours) and on the kit's hd netlists; sky130A, 25 °C, do not edit.  Paper: Tajalli, Alioto, Leblebici, TCAS-II 2009 (`../shared/references/README.md`).

## Cells vs the nearest hd cell (VDD = 1.0 V, same bench, load = one buffer of the family + 10 fF)

| cell | area um² | static I tt / ss | delay tt | delay ss | delay ss/tt | swing tt / ss (mV) | delay at VDD 0.9 / 1.1 V vs 1.0 V (tt) | PDP tt | eq. (3) |
|---|---|---|---|---|---|---|---|---|---|
| scl_buf | 45.0 | 10.5 / 10.3 nA | 341.2 ns | 337.3 ns | 0.99 | 341 / 330 | +0.6 % / -1.0 % | 3.57 fJ | 4.18 fJ |
| buf_1 | 3.8 | 6.83e-05 / 0.000252 nA | 1.1 ns | 2.5 ns | 2.31 | 1050 / 1045 | +154.6 % / -46.3 % | 7.19 fJ (E/transition) | - |
| scl_and2 | 47.5 | 10.4 / 10.2 nA | 349.1 ns | 344.0 ns | 0.99 | 339 / 328 | +0.4 % / -0.8 % | 3.64 fJ | 4.15 fJ |
| and2_1 | 6.3 | 6.3e-05 / 4.09e-05 nA | 1.2 ns | 3.1 ns | 2.53 | 1055 / 1048 | +157.2 % / -46.7 % | 7.41 fJ (E/transition) | - |
| scl_mux2 | 47.5 | 10.4 / 10.2 nA | 348.9 ns | 342.4 ns | 0.98 | 339 / 329 | +0.5 % / -0.9 % | 3.63 fJ | 4.16 fJ |
| mux2_1 | 11.3 | 0.27 / 0.305 nA | 1.9 ns | 4.9 ns | 2.62 | 1050 / 1044 | +153.4 % / -47.0 % | 7.61 fJ (E/transition) | - |
| scl_xor2 | 62.6 | 10.4 / 10.2 nA | 386.2 ns | 372.4 ns | 0.96 | 337 / 327 | -0.3 % / -0.3 % | 4.02 fJ | 4.14 fJ |
| xor2_1 | 8.8 | 0.513 / 63.7 nA | 2.4 ns | 5.3 ns | 2.24 | 1050 / 1046 | +173.4 % / -50.3 % | 8.07 fJ (E/transition) | - |
| scl_and3 | 55.1 | 10.4 / 10.2 nA | 353.4 ns | 347.4 ns | 0.98 | 336 / 325 | +0.3 % / -0.7 % | 3.67 fJ | 4.12 fJ |
| and3_1 | 6.3 | 7.15e-05 / 5.08e-05 nA | 1.3 ns | 3.3 ns | 2.51 | 1052 / 1046 | +154.1 % / -46.3 % | 7.47 fJ (E/transition) | - |
| scl_maj3 | 47.5 | 10.4 / 10.2 nA | 428.5 ns | 428.0 ns | 1.00 | 338 / 327 | +0.9 % / -1.2 % | 4.45 fJ | 4.14 fJ |
| maj3_1 | 10.0 | 0.459 / 0.537 nA | 2.2 ns | 5.8 ns | 2.65 | 1046 / 1041 | +153.3 % / -47.0 % | 8.00 fJ (E/transition) | - |

PDP (ours) = VDD·I_static·t_d; eq. (3) = ln2·VDD·V_SW·C_L with the measured swing and C_L = 10 fF + 7.7 fF (a plain output's own load incl. one fan-out input, from the ring's node capacitance at zero bank).  hd: energy per transition from the supply charge over one period (its static current is leakage).  Ours: IREF = 10 nA, the replica bias outside the cell.

## Latches and flip-flops vs the nearest hd cell (VDD = 1.0 V, one clocked bench, load = one buffer of the family + 10 fF)

| cell | area um² | static I tt / ss | clock-to-Q tt | clock-to-Q ss | setup tt / ss | hold tt / ss |
|---|---|---|---|---|---|---|
| scl_dlatch | 50.0 | 10.4 / 10.2 nA | 432.8 ns | 431.1 ns | 391.4 ns / 388.2 ns | -366.5 ns / -363.1 ns |
| dlxtp_1 | 15.0 | 0.693 / 159 nA | 2.3 ns | 5.6 ns | 1.7 ns / 4.6 ns | -134 ps / -359 ps |
| scl_dff | 125.1 | 20.8 / 20.4 nA | 429.6 ns | 427.9 ns | 152.1 ns / 145.5 ns | -123.4 ns / -116.7 ns |
| dfxtp_1 | 20.0 | 1.96 / 101 nA | 2.2 ns | 5.4 ns | 287 ps / 754 ps | -224 ps / -735 ps |
| scl_dffr | 127.6 | 20.8 / 20.4 nA | 430.6 ns | 429.0 ns | 155.0 ns / 145.4 ns | -100.9 ns / -94.4 ns |
| dfrtp_1 | 25.0 | 2.14 / 40.5 nA | 2.3 ns | 5.9 ns | 356 ps / 912 ps | -162 ps / -493 ps |

Clock-to-Q: mean of Q rising and falling, clock crossing at the DUT pin to Q's crossing (ours: zero crossings of the pair differences; hd: 50 % of VDD).  Setup (data rising) and hold (data falling back after the edge): offsets between the crossings at the DUT pins, found by a k-section search with the Liberty's criterion (the state is taken and clock-to-Q, latch setup D-to-Q, within 10 % of its value far from the edge) to 2 % of clock-to-Q; a latch's edge is its closing one.  Static current: the DUT supply in quiet half periods, mean over Q = 0 / 1 (hd: leakage).  scl_dffr has a synchronous reset (held inactive), dfrtp_1 an asynchronous RESET_B (tied high).

## SFB drives x1 / x2 / x4 beside hd _1 / _2 / _4 (VDD = 1.0 V, load = one buffer of the family + C)

Follower current I_B (one follower, DC, extracted cell with its follower drains on their own supply) beside the square-root rule: I_B(xS) = √S·I_B(x1) (eq. 8, stscl/cells/drive.py; the built tail is rounded to whole fingers of W 0.42 L 2: x2 3 fingers for 2√2 = 2.83, +6.1 %; x4 4 fingers, exact).  Delays: mean of rise and fall at C = 10 / 30 / 100 fF on each output rail (hd: on X), input from a driver of the family; slope = delay(100 fF) − delay(10 fF) over 90 fF.

| cell | area um² | I_B tt / ss (nA) | I_B / I_B(x1) tt | √S rule / built | delay tt 10 / 30 / 100 fF | delay ss 10 / 30 / 100 fF | slope tt (ns/fF) | hd cell | hd area | hd delay tt 10 / 30 / 100 fF |
|---|---|---|---|---|---|---|---|---|---|---|
| scl_buf_sfb_1 | 82.6 | 10.17 / 10.00 | 1.000 | 1.000 / 1.000 | 195.2 ns / 282.9 ns / 453.2 ns | 195.3 ns / 275.2 ns / 439.9 ns | 2.87 | buf_1 | 3.8 | 1.1 ns / 2.2 ns / 6.2 ns |
| scl_and2_sfb_1 | 87.6 | 10.17 / 10.00 | 1.000 | 1.000 / 1.000 | 195.8 ns / 285.3 ns / 460.5 ns | 199.5 ns / 280.6 ns / 449.6 ns | 2.94 | and2_1 | 6.3 | 1.2 ns / 2.2 ns / 5.7 ns |
| scl_mux2_sfb_1 | 87.6 | 10.17 / 10.00 | 1.000 | 1.000 / 1.000 | 202.7 ns / 296.4 ns / 479.1 ns | 207.2 ns / 291.9 ns / 468.1 ns | 3.07 | mux2_1 | 11.3 | 1.9 ns / 2.9 ns / 6.4 ns |
| scl_xor2_sfb_1 | 112.6 | 10.17 / 10.00 | 1.000 | 1.000 / 1.000 | 204.1 ns / 297.0 ns / 480.2 ns | 207.5 ns / 292.2 ns / 469.3 ns | 3.07 | xor2_1 | 8.8 | 2.4 ns / 4.7 ns / 12.8 ns |
| scl_and3_sfb_1 | 95.1 | 10.17 / 10.01 | 1.000 | 1.000 / 1.000 | 207.2 ns / 301.4 ns / 488.3 ns | 213.1 ns / 298.0 ns / 477.3 ns | 3.12 | and3_1 | 6.3 | 1.3 ns / 2.3 ns / 5.8 ns |
| scl_maj3_sfb_1 | 105.1 | 10.17 / 10.01 | 1.000 | 1.000 / 1.000 | 283.3 ns / 381.6 ns / 578.0 ns | 297.3 ns / 382.8 ns / 569.2 ns | 3.27 | maj3_1 | 10.0 | 2.2 ns / 3.3 ns / 6.8 ns |
| scl_buf_sfb_2 | 90.1 | 15.19 / 14.95 | 1.494 | 1.414 / 1.500 | 171.4 ns / 241.7 ns / 385.6 ns | 174.1 ns / 236.9 ns / 371.5 ns | 2.38 | buf_2 | 5.0 | 951 ps / 1.5 ns / 3.2 ns |
| scl_and2_sfb_2 | 92.6 | 15.20 / 14.95 | 1.494 | 1.414 / 1.500 | 175.0 ns / 247.7 ns / 399.1 ns | 181.8 ns / 246.2 ns / 388.0 ns | 2.49 | and2_2 | 7.5 | 1.3 ns / 1.8 ns / 3.5 ns |
| scl_mux2_sfb_2 | 92.6 | 15.20 / 14.95 | 1.494 | 1.414 / 1.500 | 177.6 ns / 251.0 ns / 404.9 ns | 184.7 ns / 249.7 ns / 393.9 ns | 2.52 | mux2_2 | 11.3 | 1.7 ns / 2.3 ns / 4.1 ns |
| scl_xor2_sfb_2 | 122.6 | 15.20 / 14.95 | 1.494 | 1.414 / 1.500 | 177.9 ns / 250.9 ns / 405.6 ns | 183.6 ns / 249.5 ns / 396.2 ns | 2.53 | xor2_2 | 16.3 | 1.8 ns / 3.0 ns / 7.1 ns |
| scl_and3_sfb_2 | 110.1 | 15.20 / 14.96 | 1.494 | 1.414 / 1.500 | 182.4 ns / 256.2 ns / 413.5 ns | 191.0 ns / 256.5 ns / 404.2 ns | 2.57 | and3_2 | 7.5 | 1.4 ns / 1.9 ns / 3.7 ns |
| scl_maj3_sfb_2 | 120.1 | 15.20 / 14.96 | 1.494 | 1.414 / 1.500 | 257.0 ns / 333.5 ns / 499.0 ns | 274.6 ns / 340.2 ns / 492.2 ns | 2.69 | maj3_2 | 11.3 | 2.0 ns / 2.6 ns / 4.4 ns |
| scl_buf_sfb_4 | 97.6 | 20.20 / 19.88 | 1.987 | 2.000 / 2.000 | 159.7 ns / 215.9 ns / 346.9 ns | 163.8 ns / 213.7 ns / 335.6 ns | 2.08 | buf_4 | 7.5 | 1.0 ns / 1.3 ns / 2.2 ns |
| scl_and2_sfb_4 | 97.6 | 20.21 / 19.89 | 1.987 | 2.000 / 2.000 | 161.8 ns / 219.7 ns / 354.7 ns | 170.2 ns / 221.2 ns / 346.2 ns | 2.14 | and2_4 | 8.8 | 1.2 ns / 1.4 ns / 2.3 ns |
| scl_mux2_sfb_4 | 97.6 | 20.21 / 19.89 | 1.987 | 2.000 / 2.000 | 164.1 ns / 222.4 ns / 358.6 ns | 172.7 ns / 224.0 ns / 350.2 ns | 2.16 | mux2_4 | 15.0 | 2.0 ns / 2.3 ns / 3.3 ns |
| scl_xor2_sfb_4 | 137.6 | 20.21 / 19.89 | 1.987 | 2.000 / 2.000 | 164.5 ns / 223.5 ns / 359.2 ns | 171.5 ns / 224.4 ns / 350.6 ns | 2.16 | xor2_4 | 27.5 | 1.8 ns / 2.4 ns / 4.4 ns |
| scl_and3_sfb_4 | 125.1 | 20.21 / 19.90 | 1.987 | 2.000 / 2.000 | 169.4 ns / 228.3 ns / 367.5 ns | 179.6 ns / 231.5 ns / 359.9 ns | 2.20 | and3_4 | 11.3 | 1.3 ns / 1.6 ns / 2.5 ns |
| scl_maj3_sfb_4 | 135.1 | 20.21 / 19.90 | 1.987 | 2.000 / 2.000 | 243.0 ns / 303.9 ns / 451.0 ns | 262.9 ns / 315.0 ns / 446.6 ns | 2.31 | maj3_4 | 13.8 | 2.3 ns / 2.7 ns / 3.7 ns |

Noise margin (scl_buf, differential VTC, schematic): tt 252 mV, ss 244 mV; paper 130 mV at V_SW = 200 mV (comparison only).

## Ring-oscillator macros (8 x MUX2 as buffer, own replica bias, metal load bank)

| macro (all loads) | cell | W x H (um) at 0 / 400 fF | Magic drc(full) | KLayout | LVS |
|---|---|---|---|---|---|
| ring8_plain | scl_mux2 | 125.6 x 11.2 / 125.6 x 108.9 | 0 | 0 | match |
| ring8_sfb_g050 | scl_mux2_sfb_1 | 184.5 x 10.6 / 184.5 x 108.9 | 0 | 0 | match |
| ring8_sfb_g033 | scl_mux2_sfb_1p5 | 191.8 x 10.6 / 191.8 x 108.9 | 0 | 0 | match |
| ring8_sfb_g010 | scl_mux2_sfb_5 | 265.4 x 10.6 / 265.4 x 108.9 | 0 | 0 | match |

### Frequency and stage delay

IREF of each ring = its unit tail current u = max(10 nA/(1+2k), IREF_BIAS_MIN = 0.90 nA, the lowest IREF at which the replica bias holds its swing): plain 10.00 nA (10.0 nA/stage); sfb_g050 3.33 nA (10.0 nA/stage); sfb_g033 2.50 nA (10.0 nA/stage); sfb_g010 0.91 nA (10.0 nA/stage).

| bank (fF) | C_L plain (fF) | plain f tt / ss (kHz) | t_d tt | sfb_g050 f tt / ss (kHz) | t_d tt | sfb_g033 f tt / ss (kHz) | t_d tt | sfb_g010 f tt / ss (kHz) | t_d tt |
|---|---|---|---|---|---|---|---|---|---|
| 0.0 | 7.7 | 238.59 / 239.88 | 262.0 ns | 113.45 / 113.47 | 550.9 ns | 96.07 / 96.08 | 650.6 ns | 38.45 / 38.48 | 1.63 us |
| 10.0 | 19.2 | 112.86 / 114.12 | 553.8 ns | 78.35 / 79.06 | 797.7 ns | 71.45 / 71.89 | 874.8 ns | 35.09 / 35.11 | 1.78 us |
| 25.0 | 34.3 | 67.46 / 68.27 | 926.5 ns | 61.95 / 62.76 | 1.01 us | 57.70 / 58.35 | 1.08 us | 32.10 / 32.16 | 1.95 us |
| 50.0 | 59.4 | 40.40 / 40.90 | 1.55 us | 48.11 / 48.78 | 1.30 us | 45.53 / 46.17 | 1.37 us | 27.76 / 27.92 | 2.25 us |
| 100.0 | 110.0 | 22.41 / 22.70 | 2.79 us | 34.67 / 35.09 | 1.80 us | 33.71 / 34.17 | 1.85 us | 22.06 / 22.31 | 2.83 us |
| 200.0 | 210.0 | 11.86 / 12.01 | 5.27 us | 22.69 / 22.88 | 2.75 us | 23.07 / 23.32 | 2.71 us | 16.43 / 16.68 | 3.80 us |
| 400.0 | 412.0 | 6.11 / 6.19 | 10.23 us | 13.44 / 13.51 | 4.65 us | 14.29 / 14.39 | 4.37 us | 11.65 / 11.82 | 5.36 us |

### Delay ratio γ_d = t_d(plain) / t_d(SFB) at equal total current

Plain reference ring biased with IREF = 10 nA × I_stage(SFB)/I_stage(plain) (the replica sets VBP for that tail current).  γ_I measured = I_SS,C/(2 I_B) of one stage (DC, schematic).

**tt**

| C_L plain (fF) | γ_I=0.46: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.31: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.09: meas / eq.6 / eq.7 corr. / eq.7 printed |
|---|---|---|---|
| 7.7 | 0.49 / 0.34 / 0.31 / 0.175 | 0.41 / 0.27 / 0.25 / 0.102 | 0.16 / 0.10 / 0.13 / 0.015 |
| 19.2 | 0.71 / 0.59 / 0.59 / 0.235 | 0.64 / 0.50 / 0.54 / 0.128 | 0.31 / 0.23 / 0.28 / 0.016 |
| 34.3 | 0.94 / 0.80 / 0.79 / 0.260 | 0.86 / 0.71 / 0.73 / 0.137 | 0.47 / 0.37 / 0.39 / 0.016 |
| 59.4 | 1.22 / 0.99 / 0.97 / 0.278 | 1.14 / 0.94 / 0.93 / 0.143 | 0.68 / 0.57 / 0.55 / 0.016 |
| 110.0 | 1.58 / 1.17 / 1.14 / 0.290 | 1.52 / 1.17 / 1.15 / 0.147 | 0.97 / 0.84 / 0.79 / 0.017 |
| 210.0 | 1.95 / 1.28 / 1.27 / 0.298 | 1.97 / 1.35 / 1.33 / 0.150 | 1.37 / 1.15 / 1.08 / 0.017 |
| 412.0 | 2.24 / 1.36 / 1.35 / 0.303 | 2.36 / 1.47 / 1.46 / 0.152 | 1.88 / 1.44 / 1.37 / 0.017 |

**ss**

| C_L plain (fF) | γ_I=0.46: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.31: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.09: meas / eq.6 / eq.7 corr. / eq.7 printed |
|---|---|---|---|
| 7.7 | 0.48 / 0.33 / 0.31 / 0.173 | 0.41 / 0.27 / 0.25 / 0.101 | 0.16 / 0.10 / 0.13 / 0.015 |
| 19.3 | 0.71 / 0.59 / 0.59 / 0.230 | 0.64 / 0.49 / 0.53 / 0.125 | 0.30 / 0.23 / 0.28 / 0.015 |
| 34.4 | 0.94 / 0.79 / 0.78 / 0.254 | 0.86 / 0.71 / 0.72 / 0.133 | 0.47 / 0.37 / 0.39 / 0.016 |
| 59.5 | 1.22 / 0.98 / 0.96 / 0.271 | 1.14 / 0.93 / 0.92 / 0.139 | 0.67 / 0.56 / 0.55 / 0.016 |
| 110.1 | 1.58 / 1.15 / 1.13 / 0.283 | 1.52 / 1.15 / 1.13 / 0.143 | 0.97 / 0.83 / 0.78 / 0.016 |
| 210.1 | 1.95 / 1.27 / 1.25 / 0.290 | 1.96 / 1.33 / 1.31 / 0.146 | 1.37 / 1.13 / 1.07 / 0.016 |
| 412.1 | 2.23 / 1.35 / 1.33 / 0.294 | 2.35 / 1.45 / 1.44 / 0.147 | 1.89 / 1.42 / 1.36 / 0.016 |

| corner | γ_I (nominal → measured) | C_M (fF, extracted) | n | α = 3.2nU_T/(ln2·V_SW) | crossover C_L meas | eq. (6) | eq. (10) |
|---|---|---|---|---|---|---|---|
| tt | 0.50 → 0.461 | 6.47 | 1.325 | 0.473 | 38.9 fF | 62.1 fF | 66 fF |
| tt | 0.33 → 0.308 | 6.74 | 1.325 | 0.472 | 45.0 fF | 70.5 fF | 68 fF |
| tt | 0.10 → 0.093 | 7.60 | 1.325 | 0.471 | 115.0 fF | 154.5 fF | 72 fF |
| ss | 0.50 → 0.457 | 6.49 | 1.305 | 0.480 | 38.8 fF | 64.7 fF | 68 fF |
| ss | 0.33 → 0.305 | 6.77 | 1.305 | 0.479 | 44.9 fF | 72.8 fF | 70 fF |
| ss | 0.10 → 0.092 | 7.62 | 1.305 | 0.478 | 115.2 fF | 158.2 fF | 75 fF |

Crossovers are C_L at a plain stage output where γ_d = 1 ('-': not inside 0..400 fF bank); eq. (10) is taken at γ_I,opt and moved from the SFB output to the plain output by the two outputs' own-load difference.  Plots: `build/ring/gamma_d_tt.png`, `gamma_d_ss.png` (Fig. 3(c)/5(b) style, measured points and corrected eq. (7) per γ_I, eq. (9) envelope), `build/ring/ring_freq.png`.

### Eq. (7) from eq. (6)

With R_L1 = V_SW/(I_SS,C + 2I_B), R_L2 = V_SW/I_SS,C, g_m6 = I_B/(nU_T), γ_I = I_SS,C/(2I_B) (so I_SS,C + 2I_B = 2I_B(1+γ_I)) and γ_C = C_M/C_L, divide numerator and denominator of (6) by ln2·V_SW·C_L/(2I_B):

γ_d = [1/(1+γ_I)] / [γ_C/γ_I + 3.2nU_T/(ln2·V_SW)] = γ_I / [(1+γ_I)(γ_C + α·γ_I)],  α = 3.2nU_T/(ln2·V_SW).

The printed (7) has α/γ_I where the derivation gives α·γ_I.  With the corrected form, ∂ln γ_d/∂γ_I = 1/γ_I − 1/(1+γ_I) − α/(γ_C + αγ_I) = 0 gives γ_I² = γ_C/α, i.e. eq. (8); substituting, γ_d,max = 1/(α(1+γ_I,opt)²) = 1/(√γ_C + √α)², eq. (9); γ_d,max > 1 ⇔ C_L > C_M/(1−√α)², eq. (10).  The printed (7) leads to none of these (its γ_d → γ_I²/(α(1+γ_I)) for large C_L, falling with smaller γ_I, against the paper's own Fig. 3(c)).  Here α keeps n (the paper's (8)-(10) drop it).

<!-- ring-check {"plain_c000_tt_hz": 238592.1116633793, "plain_c010_tt_hz": 112857.23312991689, "plain_c025_tt_hz": 67459.83461908874, "plain_c050_tt_hz": 40400.695244093266, "plain_c100_tt_hz": 22412.55926262245, "plain_c200_tt_hz": 11860.372822003686, "plain_c400_tt_hz": 6109.359449710185} -->
