# Datasheet: STSCL cells beside sky130_fd_sc_hd, and the ring-oscillator macros

Written by `python -m stscl.macros.datasheet` (`make ring`) from ngspice runs on the Magic-extracted layouts (ours) and on the kit's hd netlists; sky130A, 25 °C, do not edit.  Paper: Tajalli, Alioto, Leblebici, TCAS-II 2009 (`../shared/references/README.md`).

## Cells vs the nearest hd cell (VDD = 1.0 V, same bench, load = one buffer of the family + 10 fF)

| cell | area um² | static I tt / ss | delay tt | delay ss | delay ss/tt | swing tt / ss (mV) | delay at VDD 0.9 / 1.1 V vs 1.0 V (tt) | PDP tt | eq. (3) |
|---|---|---|---|---|---|---|---|---|---|
| scl_buf | 45.0 | 10.5 / 10.3 nA | 340.5 ns | 337.0 ns | 0.99 | 340 / 330 | +0.6 % / -1.0 % | 3.57 fJ | 4.17 fJ |
| buf_1 | 3.8 | 6.83e-05 / 0.000252 nA | 1.1 ns | 2.5 ns | 2.31 | 1050 / 1045 | +154.6 % / -46.3 % | 7.19 fJ (E/transition) | - |
| scl_and2 | 47.5 | 10.4 / 10.2 nA | 348.4 ns | 343.6 ns | 0.99 | 338 / 327 | +0.4 % / -0.8 % | 3.63 fJ | 4.14 fJ |
| and2_1 | 6.3 | 6.3e-05 / 4.09e-05 nA | 1.2 ns | 3.1 ns | 2.53 | 1055 / 1048 | +157.2 % / -46.7 % | 7.41 fJ (E/transition) | - |
| scl_mux2 | 47.5 | 10.4 / 10.2 nA | 348.1 ns | 342.1 ns | 0.98 | 338 / 328 | +0.5 % / -0.9 % | 3.63 fJ | 4.14 fJ |
| mux2_1 | 11.3 | 0.27 / 0.305 nA | 1.9 ns | 4.9 ns | 2.62 | 1050 / 1044 | +153.4 % / -47.0 % | 7.61 fJ (E/transition) | - |
| scl_xor2 | 62.6 | 10.4 / 10.2 nA | 384.9 ns | 371.9 ns | 0.97 | 336 / 326 | -0.2 % / -0.4 % | 4.01 fJ | 4.12 fJ |
| xor2_1 | 8.8 | 0.513 / 63.7 nA | 2.4 ns | 5.3 ns | 2.24 | 1050 / 1046 | +173.4 % / -50.3 % | 8.07 fJ (E/transition) | - |
| scl_and3 | 55.1 | 10.4 / 10.2 nA | 352.5 ns | 347.0 ns | 0.98 | 335 / 325 | +0.3 % / -0.7 % | 3.66 fJ | 4.11 fJ |
| and3_1 | 6.3 | 7.15e-05 / 5.08e-05 nA | 1.3 ns | 3.3 ns | 2.51 | 1052 / 1046 | +154.1 % / -46.3 % | 7.47 fJ (E/transition) | - |
| scl_maj3 | 47.5 | 10.4 / 10.2 nA | 427.8 ns | 427.6 ns | 1.00 | 337 / 327 | +0.9 % / -1.2 % | 4.45 fJ | 4.13 fJ |
| maj3_1 | 10.0 | 0.459 / 0.537 nA | 2.2 ns | 5.8 ns | 2.65 | 1046 / 1041 | +153.3 % / -47.0 % | 8.00 fJ (E/transition) | - |

PDP (ours) = VDD·I_static·t_d; eq. (3) = ln2·VDD·V_SW·C_L with the measured swing and C_L = 10 fF + 7.7 fF (a plain output's own load incl. one fan-out input, from the ring's node capacitance at zero bank).  hd: energy per transition from the supply charge over one period (its static current is leakage).  Ours: IREF = 10 nA, the replica bias outside the cell.

## Latches and flip-flops vs the nearest hd cell (VDD = 1.0 V, one clocked bench, load = one buffer of the family + 10 fF)

| cell | area um² | static I tt / ss | clock-to-Q tt | clock-to-Q ss | setup tt / ss | hold tt / ss |
|---|---|---|---|---|---|---|
| scl_dlatch | 50.0 | 10.4 / 10.2 nA | 432.0 ns | 430.7 ns | 391.2 ns / 388.1 ns | -366.2 ns / -363.0 ns |
| dlxtp_1 | 15.0 | 0.693 / 159 nA | 2.3 ns | 5.6 ns | 1.7 ns / 4.6 ns | -134 ps / -359 ps |
| scl_dff | 125.1 | 20.8 / 20.4 nA | 421.9 ns | 419.7 ns | 150.6 ns / 147.4 ns | -119.4 ns / -116.2 ns |
| dfxtp_1 | 20.0 | 1.96 / 101 nA | 2.2 ns | 5.4 ns | 287 ps / 754 ps | -224 ps / -735 ps |
| scl_dffr | 127.6 | 20.8 / 20.4 nA | 425.5 ns | 423.9 ns | 155.3 ns / 146.6 ns | -101.6 ns / -95.7 ns |
| dfrtp_1 | 25.0 | 2.14 / 40.5 nA | 2.3 ns | 5.9 ns | 356 ps / 912 ps | -162 ps / -493 ps |

Clock-to-Q: mean of Q rising and falling, clock crossing at the DUT pin to Q's crossing (ours: zero crossings of the pair differences; hd: 50 % of VDD).  Setup (data rising) and hold (data falling back after the edge): offsets between the crossings at the DUT pins, found by a k-section search with the Liberty's criterion (the state is taken and clock-to-Q, latch setup D-to-Q, within 10 % of its value far from the edge) to 2 % of clock-to-Q; a latch's edge is its closing one.  Static current: the DUT supply in quiet half periods, mean over Q = 0 / 1 (hd: leakage).  scl_dffr has a synchronous reset (held inactive), dfrtp_1 an asynchronous RESET_B (tied high).

## SFB drives x1 / x2 / x4 beside hd _1 / _2 / _4 (VDD = 1.0 V, load = one buffer of the family + C)

Follower current I_B (one follower, DC, extracted cell with its follower drains on their own supply) beside the square-root rule: I_B(xS) = √S·I_B(x1) (eq. 8, stscl/cells/drive.py; the built tail is rounded to whole fingers of W 0.42 L 2: x2 3 fingers for 2√2 = 2.83, +6.1 %; x4 4 fingers, exact).  Delays: mean of rise and fall at C = 10 / 30 / 100 fF on each output rail (hd: on X), input from a driver of the family; slope = delay(100 fF) − delay(10 fF) over 90 fF.

| cell | area um² | I_B tt / ss (nA) | I_B / I_B(x1) tt | √S rule / built | delay tt 10 / 30 / 100 fF | delay ss 10 / 30 / 100 fF | slope tt (ns/fF) | hd cell | hd area | hd delay tt 10 / 30 / 100 fF |
|---|---|---|---|---|---|---|---|---|---|---|
| scl_buf_sfb_1 | 82.6 | 10.17 / 10.00 | 1.000 | 1.000 / 1.000 | 194.8 ns / 282.3 ns / 452.2 ns | 195.0 ns / 274.8 ns / 439.6 ns | 2.86 | buf_1 | 3.8 | 1.1 ns / 2.2 ns / 6.2 ns |
| scl_and2_sfb_1 | 87.6 | 10.17 / 10.00 | 1.000 | 1.000 / 1.000 | 195.3 ns / 284.6 ns / 459.5 ns | 199.2 ns / 280.2 ns / 449.1 ns | 2.93 | and2_1 | 6.3 | 1.2 ns / 2.2 ns / 5.7 ns |
| scl_mux2_sfb_1 | 87.6 | 10.17 / 10.00 | 1.000 | 1.000 / 1.000 | 202.3 ns / 295.7 ns / 477.9 ns | 207.0 ns / 291.5 ns / 467.7 ns | 3.06 | mux2_1 | 11.3 | 1.9 ns / 2.9 ns / 6.4 ns |
| scl_xor2_sfb_1 | 112.6 | 10.17 / 10.00 | 1.000 | 1.000 / 1.000 | 203.6 ns / 296.2 ns / 479.1 ns | 207.2 ns / 291.8 ns / 468.8 ns | 3.06 | xor2_1 | 8.8 | 2.4 ns / 4.7 ns / 12.8 ns |
| scl_and3_sfb_1 | 95.1 | 10.17 / 10.01 | 1.000 | 1.000 / 1.000 | 206.8 ns / 300.7 ns / 487.1 ns | 212.8 ns / 297.6 ns / 476.8 ns | 3.11 | and3_1 | 6.3 | 1.3 ns / 2.3 ns / 5.8 ns |
| scl_maj3_sfb_1 | 105.1 | 10.17 / 10.01 | 1.000 | 1.000 / 1.000 | 282.7 ns / 380.8 ns / 576.6 ns | 296.9 ns / 382.3 ns / 568.7 ns | 3.26 | maj3_1 | 10.0 | 2.2 ns / 3.3 ns / 6.8 ns |
| scl_buf_sfb_2 | 90.1 | 15.19 / 14.95 | 1.494 | 1.414 / 1.500 | 171.1 ns / 241.1 ns / 384.6 ns | 173.8 ns / 236.6 ns / 371.1 ns | 2.37 | buf_2 | 5.0 | 951 ps / 1.5 ns / 3.2 ns |
| scl_and2_sfb_2 | 92.6 | 15.20 / 14.96 | 1.494 | 1.414 / 1.500 | 174.6 ns / 247.1 ns / 398.1 ns | 181.5 ns / 245.9 ns / 387.5 ns | 2.48 | and2_2 | 7.5 | 1.3 ns / 1.8 ns / 3.5 ns |
| scl_mux2_sfb_2 | 92.6 | 15.20 / 14.96 | 1.494 | 1.414 / 1.500 | 177.3 ns / 250.4 ns / 403.9 ns | 184.4 ns / 249.4 ns / 393.4 ns | 2.52 | mux2_2 | 11.3 | 1.7 ns / 2.3 ns / 4.1 ns |
| scl_xor2_sfb_2 | 122.6 | 15.20 / 14.96 | 1.494 | 1.414 / 1.500 | 177.5 ns / 250.3 ns / 404.6 ns | 183.4 ns / 249.2 ns / 395.7 ns | 2.52 | xor2_2 | 16.3 | 1.8 ns / 3.0 ns / 7.1 ns |
| scl_and3_sfb_2 | 110.1 | 15.20 / 14.96 | 1.494 | 1.414 / 1.500 | 182.1 ns / 255.6 ns / 412.5 ns | 190.8 ns / 256.1 ns / 403.8 ns | 2.56 | and3_2 | 7.5 | 1.4 ns / 1.9 ns / 3.7 ns |
| scl_maj3_sfb_2 | 120.1 | 15.20 / 14.96 | 1.494 | 1.414 / 1.500 | 256.5 ns / 332.8 ns / 497.9 ns | 274.2 ns / 339.8 ns / 491.7 ns | 2.68 | maj3_2 | 11.3 | 2.0 ns / 2.6 ns / 4.4 ns |
| scl_buf_sfb_4 | 97.6 | 20.20 / 19.88 | 1.987 | 2.000 / 2.000 | 159.4 ns / 215.4 ns / 346.2 ns | 163.5 ns / 213.3 ns / 335.2 ns | 2.08 | buf_4 | 7.5 | 1.0 ns / 1.3 ns / 2.2 ns |
| scl_and2_sfb_4 | 97.6 | 20.21 / 19.89 | 1.987 | 2.000 / 2.000 | 161.5 ns / 219.2 ns / 353.9 ns | 170.0 ns / 220.9 ns / 345.8 ns | 2.14 | and2_4 | 8.8 | 1.2 ns / 1.4 ns / 2.3 ns |
| scl_mux2_sfb_4 | 97.6 | 20.21 / 19.89 | 1.987 | 2.000 / 2.000 | 163.8 ns / 221.8 ns / 357.8 ns | 172.5 ns / 223.7 ns / 349.8 ns | 2.16 | mux2_4 | 15.0 | 2.0 ns / 2.3 ns / 3.3 ns |
| scl_xor2_sfb_4 | 137.6 | 20.21 / 19.89 | 1.987 | 2.000 / 2.000 | 164.2 ns / 223.0 ns / 358.2 ns | 171.3 ns / 224.1 ns / 350.3 ns | 2.16 | xor2_4 | 27.5 | 1.8 ns / 2.4 ns / 4.4 ns |
| scl_and3_sfb_4 | 125.1 | 20.21 / 19.90 | 1.987 | 2.000 / 2.000 | 169.1 ns / 227.7 ns / 366.5 ns | 179.4 ns / 231.2 ns / 359.5 ns | 2.19 | and3_4 | 11.3 | 1.3 ns / 1.6 ns / 2.5 ns |
| scl_maj3_sfb_4 | 135.1 | 20.21 / 19.90 | 1.987 | 2.000 / 2.000 | 242.6 ns / 303.2 ns / 450.0 ns | 262.6 ns / 314.6 ns / 446.2 ns | 2.30 | maj3_4 | 13.8 | 2.3 ns / 2.7 ns / 3.7 ns |

Noise margin (scl_buf, differential VTC, schematic): tt 251 mV, ss 243 mV; paper 130 mV at V_SW = 200 mV (comparison only).

## Ring-oscillator macros (8 x MUX2 as buffer, own replica bias, metal load bank)

| macro (all loads) | cell | W x H (um) at 0 / 400 fF | Magic drc(full) | KLayout | LVS |
|---|---|---|---|---|---|
| ring8_plain | scl_mux2 | 157.3 x 11.2 / 157.3 x 108.9 | 0 | 0 | match |
| ring8_sfb_g050 | scl_mux2_sfb_1 | 216.2 x 10.6 / 216.2 x 108.9 | 0 | 0 | match |
| ring8_sfb_g033 | scl_mux2_sfb_1p5 | 223.6 x 10.6 / 223.6 x 108.9 | 0 | 0 | match |
| ring8_sfb_g010 | scl_mux2_sfb_5 | 297.2 x 10.6 / 297.2 x 108.9 | 0 | 0 | match |

### Frequency and stage delay

IREF of each ring = its unit tail current u = max(10 nA/(1+2k), IREF_BIAS_MIN = 0.90 nA, the lowest IREF at which the replica bias holds its swing): plain 10.00 nA (10.0 nA/stage); sfb_g050 3.33 nA (10.0 nA/stage); sfb_g033 2.50 nA (10.0 nA/stage); sfb_g010 0.91 nA (10.0 nA/stage).

| bank (fF) | C_L plain (fF) | plain f tt / ss (kHz) | t_d tt | sfb_g050 f tt / ss (kHz) | t_d tt | sfb_g033 f tt / ss (kHz) | t_d tt | sfb_g010 f tt / ss (kHz) | t_d tt |
|---|---|---|---|---|---|---|---|---|---|
| 0.0 | 7.7 | 238.95 / 240.04 | 261.6 ns | 113.71 / 113.59 | 549.7 ns | 96.23 / 96.12 | 649.5 ns | 38.64 / 38.57 | 1.62 us |
| 10.0 | 19.2 | 113.04 / 114.20 | 552.9 ns | 78.55 / 79.15 | 795.7 ns | 71.65 / 71.98 | 872.3 ns | 35.26 / 35.19 | 1.77 us |
| 25.0 | 34.3 | 67.57 / 68.32 | 925.0 ns | 62.11 / 62.83 | 1.01 us | 57.88 / 58.43 | 1.08 us | 32.26 / 32.24 | 1.94 us |
| 50.0 | 59.4 | 40.47 / 40.93 | 1.54 us | 48.24 / 48.84 | 1.30 us | 45.67 / 46.23 | 1.37 us | 27.90 / 27.99 | 2.24 us |
| 100.0 | 110.0 | 22.45 / 22.71 | 2.78 us | 34.76 / 35.13 | 1.80 us | 33.81 / 34.22 | 1.85 us | 22.19 / 22.38 | 2.82 us |
| 200.0 | 210.0 | 11.88 / 12.02 | 5.26 us | 22.74 / 22.91 | 2.75 us | 23.13 / 23.34 | 2.70 us | 16.53 / 16.73 | 3.78 us |
| 400.0 | 412.0 | 6.12 / 6.19 | 10.21 us | 13.47 / 13.52 | 4.64 us | 14.32 / 14.40 | 4.36 us | 11.72 / 11.86 | 5.33 us |

### Delay ratio γ_d = t_d(plain) / t_d(SFB) at equal total current

Plain reference ring biased with IREF = 10 nA × I_stage(SFB)/I_stage(plain) (the replica sets VBP for that tail current).  γ_I measured = I_SS,C/(2 I_B) of one stage (DC, schematic).

**tt**

| C_L plain (fF) | γ_I=0.46: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.31: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.09: meas / eq.6 / eq.7 corr. / eq.7 printed |
|---|---|---|---|
| 7.7 | 0.49 / 0.34 / 0.31 / 0.174 | 0.41 / 0.27 / 0.25 / 0.102 | 0.16 / 0.10 / 0.13 / 0.015 |
| 19.2 | 0.71 / 0.59 / 0.59 / 0.234 | 0.64 / 0.50 / 0.54 / 0.128 | 0.31 / 0.23 / 0.28 / 0.016 |
| 34.3 | 0.94 / 0.80 / 0.79 / 0.260 | 0.87 / 0.71 / 0.73 / 0.137 | 0.47 / 0.37 / 0.39 / 0.016 |
| 59.4 | 1.22 / 0.99 / 0.97 / 0.277 | 1.14 / 0.94 / 0.93 / 0.143 | 0.68 / 0.57 / 0.55 / 0.016 |
| 110.0 | 1.58 / 1.16 / 1.14 / 0.290 | 1.52 / 1.17 / 1.15 / 0.147 | 0.98 / 0.84 / 0.79 / 0.017 |
| 210.0 | 1.95 / 1.28 / 1.27 / 0.298 | 1.97 / 1.35 / 1.33 / 0.150 | 1.37 / 1.15 / 1.08 / 0.017 |
| 412.0 | 2.25 / 1.36 / 1.35 / 0.302 | 2.37 / 1.47 / 1.45 / 0.151 | 1.89 / 1.44 / 1.37 / 0.017 |

**ss**

| C_L plain (fF) | γ_I=0.46: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.31: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.09: meas / eq.6 / eq.7 corr. / eq.7 printed |
|---|---|---|---|
| 7.7 | 0.48 / 0.33 / 0.31 / 0.173 | 0.41 / 0.27 / 0.25 / 0.101 | 0.16 / 0.10 / 0.13 / 0.015 |
| 19.3 | 0.71 / 0.59 / 0.59 / 0.230 | 0.64 / 0.49 / 0.53 / 0.125 | 0.30 / 0.23 / 0.28 / 0.015 |
| 34.4 | 0.94 / 0.79 / 0.78 / 0.254 | 0.87 / 0.71 / 0.72 / 0.133 | 0.47 / 0.37 / 0.39 / 0.016 |
| 59.5 | 1.22 / 0.98 / 0.96 / 0.270 | 1.14 / 0.93 / 0.92 / 0.139 | 0.68 / 0.56 / 0.55 / 0.016 |
| 110.1 | 1.58 / 1.15 / 1.13 / 0.282 | 1.52 / 1.15 / 1.13 / 0.143 | 0.97 / 0.83 / 0.78 / 0.016 |
| 210.1 | 1.95 / 1.26 / 1.25 / 0.290 | 1.96 / 1.33 / 1.31 / 0.146 | 1.38 / 1.13 / 1.07 / 0.016 |
| 412.1 | 2.23 / 1.35 / 1.33 / 0.294 | 2.35 / 1.45 / 1.44 / 0.147 | 1.89 / 1.42 / 1.36 / 0.016 |

| corner | γ_I (nominal → measured) | C_M (fF, extracted) | n | α = 3.2nU_T/(ln2·V_SW) | crossover C_L meas | eq. (6) | eq. (10) |
|---|---|---|---|---|---|---|---|
| tt | 0.50 → 0.461 | 6.47 | 1.325 | 0.474 | 38.8 fF | 62.3 fF | 66 fF |
| tt | 0.33 → 0.308 | 6.74 | 1.325 | 0.473 | 44.9 fF | 70.7 fF | 68 fF |
| tt | 0.10 → 0.093 | 7.59 | 1.325 | 0.472 | 114.3 fF | 154.3 fF | 73 fF |
| ss | 0.50 → 0.457 | 6.49 | 1.305 | 0.480 | 38.7 fF | 64.7 fF | 68 fF |
| ss | 0.33 → 0.305 | 6.76 | 1.305 | 0.480 | 44.9 fF | 72.8 fF | 71 fF |
| ss | 0.10 → 0.092 | 7.62 | 1.305 | 0.478 | 114.8 fF | 158.1 fF | 75 fF |

Crossovers are C_L at a plain stage output where γ_d = 1 ('-': not inside 0..400 fF bank); eq. (10) is taken at γ_I,opt and moved from the SFB output to the plain output by the two outputs' own-load difference.  Plots: `build/ring/gamma_d_tt.png`, `gamma_d_ss.png` (Fig. 3(c)/5(b) style, measured points and corrected eq. (7) per γ_I, eq. (9) envelope), `build/ring/ring_freq.png`.

### Eq. (7) from eq. (6)

With R_L1 = V_SW/(I_SS,C + 2I_B), R_L2 = V_SW/I_SS,C, g_m6 = I_B/(nU_T), γ_I = I_SS,C/(2I_B) (so I_SS,C + 2I_B = 2I_B(1+γ_I)) and γ_C = C_M/C_L, divide numerator and denominator of (6) by ln2·V_SW·C_L/(2I_B):

γ_d = [1/(1+γ_I)] / [γ_C/γ_I + 3.2nU_T/(ln2·V_SW)] = γ_I / [(1+γ_I)(γ_C + α·γ_I)],  α = 3.2nU_T/(ln2·V_SW).

The printed (7) has α/γ_I where the derivation gives α·γ_I.  With the corrected form, ∂ln γ_d/∂γ_I = 1/γ_I − 1/(1+γ_I) − α/(γ_C + αγ_I) = 0 gives γ_I² = γ_C/α, i.e. eq. (8); substituting, γ_d,max = 1/(α(1+γ_I,opt)²) = 1/(√γ_C + √α)², eq. (9); γ_d,max > 1 ⇔ C_L > C_M/(1−√α)², eq. (10).  The printed (7) leads to none of these (its γ_d → γ_I²/(α(1+γ_I)) for large C_L, falling with smaller γ_I, against the paper's own Fig. 3(c)).  Here α keeps n (the paper's (8)-(10) drop it).

<!-- ring-check {"plain_c000_tt_hz": 238950.85777453758, "plain_c010_tt_hz": 113038.58911593664, "plain_c025_tt_hz": 67568.2797615415, "plain_c050_tt_hz": 40465.64308205575, "plain_c100_tt_hz": 22448.50465008465, "plain_c200_tt_hz": 11879.383240077017, "plain_c400_tt_hz": 6119.142063579641} -->
