# Datasheet: STSCL cells beside sky130_fd_sc_hd, and the ring-oscillator macros

Written by `python -m stscl.macros.datasheet` (`make ring`) from ngspice runs on the Magic-extracted layouts (ours) and on the kit's hd netlists; sky130A, 25 °C, do not edit.  Paper: Tajalli, Alioto, Leblebici, TCAS-II 2009 (`../shared/references/README.md`).

## Cells vs the nearest hd cell (VDD = 1.0 V, same bench, load = one buffer of the family + 10 fF)

| cell | area um² | static I tt / ss | delay tt | delay ss | delay ss/tt | swing tt / ss (mV) | delay at VDD 0.9 / 1.1 V vs 1.0 V (tt) | PDP tt | eq. (3) |
|---|---|---|---|---|---|---|---|---|---|
| scl_buf | 40.0 | 9.83 / 9.49 nA | 226.2 ns | 236.1 ns | 1.04 | 235 / 238 | +9.7 % / -8.5 % | 2.22 fJ | 2.58 fJ |
| buf_1 | 3.8 | 6.83e-05 / 0.000252 nA | 1.1 ns | 2.5 ns | 2.31 | 1050 / 1045 | +154.6 % / -46.3 % | 7.19 fJ (E/transition) | - |
| scl_and2 | 42.5 | 9.77 / 9.43 nA | 235.1 ns | 245.8 ns | 1.05 | 233 / 236 | +9.8 % / -8.1 % | 2.30 fJ | 2.56 fJ |
| and2_1 | 6.3 | 6.3e-05 / 4.09e-05 nA | 1.2 ns | 3.1 ns | 2.53 | 1055 / 1048 | +157.2 % / -46.7 % | 7.41 fJ (E/transition) | - |
| scl_mux2 | 47.5 | 9.77 / 9.43 nA | 231.4 ns | 241.9 ns | 1.05 | 234 / 236 | +9.8 % / -8.2 % | 2.26 fJ | 2.57 fJ |
| mux2_1 | 11.3 | 0.27 / 0.305 nA | 1.9 ns | 4.9 ns | 2.62 | 1050 / 1044 | +153.4 % / -47.0 % | 7.61 fJ (E/transition) | - |
| scl_xor2 | 60.1 | 9.77 / 9.43 nA | 238.9 ns | 249.5 ns | 1.04 | 231 / 234 | +10.0 % / -7.9 % | 2.33 fJ | 2.54 fJ |
| xor2_1 | 8.8 | 0.513 / 63.7 nA | 2.4 ns | 5.3 ns | 2.24 | 1050 / 1046 | +173.4 % / -50.3 % | 8.07 fJ (E/transition) | - |
| scl_and3 | 47.5 | 9.73 / 9.4 nA | 240.5 ns | 251.7 ns | 1.05 | 232 / 235 | +9.9 % / -8.2 % | 2.34 fJ | 2.55 fJ |
| and3_1 | 6.3 | 7.15e-05 / 5.08e-05 nA | 1.3 ns | 3.3 ns | 2.51 | 1052 / 1046 | +154.1 % / -46.3 % | 7.47 fJ (E/transition) | - |
| scl_maj3 | 45.0 | 9.75 / 9.41 nA | 300.6 ns | 316.7 ns | 1.05 | 231 / 234 | +10.5 % / -8.5 % | 2.93 fJ | 2.54 fJ |
| maj3_1 | 10.0 | 0.459 / 0.537 nA | 2.2 ns | 5.8 ns | 2.65 | 1046 / 1041 | +153.3 % / -47.0 % | 8.00 fJ (E/transition) | - |

PDP (ours) = VDD·I_static·t_d; eq. (3) = ln2·VDD·V_SW·C_L with the measured swing and C_L = 10 fF + 5.9 fF (a plain output's own load incl. one fan-out input, from the ring's node capacitance at zero bank).  hd: energy per transition from the supply charge over one period (its static current is leakage).  Ours: IREF = 10 nA, the replica bias outside the cell.

Noise margin (scl_buf, differential VTC, schematic): tt 164 mV, ss 167 mV; paper 130 mV at V_SW = 200 mV (comparison only).

## Ring-oscillator macros (8 x MUX2 as buffer, own replica bias, metal load bank)

| macro (all loads) | cell | W x H (um) at 0 / 400 fF | Magic drc(full) | KLayout | LVS |
|---|---|---|---|---|---|
| ring8_plain | scl_mux2 | 114.1 x 11.9 / 114.1 x 109.6 | 0 | 0 | match |
| ring8_sfb_g050 | scl_mux2_sfb_1 | 169.3 x 11.2 / 169.3 x 109.6 | 0 | 0 | match |
| ring8_sfb_g033 | scl_mux2_sfb_1p5 | 176.6 x 11.2 / 176.6 x 109.6 | 0 | 0 | match |
| ring8_sfb_g010 | scl_mux2_sfb_5 | 250.2 x 11.2 / 250.2 x 109.6 | 0 | 0 | match |

### Frequency and stage delay

IREF of each ring = its unit tail current u = max(10 nA/(1+2k), IREF_BIAS_MIN = 2.50 nA, the lowest IREF at which the replica bias holds its swing): plain 10.00 nA (10.0 nA/stage); sfb_g050 3.33 nA (10.0 nA/stage); sfb_g033 2.50 nA (10.0 nA/stage); sfb_g010 2.50 nA (27.5 nA/stage).

| bank (fF) | C_L plain (fF) | plain f tt / ss (kHz) | t_d tt | sfb_g050 f tt / ss (kHz) | t_d tt | sfb_g033 f tt / ss (kHz) | t_d tt | sfb_g010 f tt / ss (kHz) | t_d tt |
|---|---|---|---|---|---|---|---|---|---|
| 0.0 | 5.9 | 364.63 / 350.03 | 171.4 ns | 130.67 / 126.16 | 478.3 ns | 119.90 / 114.33 | 521.3 ns | 121.60 / 115.53 | 514.0 ns |
| 10.0 | 17.3 | 157.68 / 151.46 | 396.4 ns | 91.12 / 88.68 | 685.9 ns | 84.81 / 81.34 | 737.0 ns | 108.03 / 102.96 | 578.5 ns |
| 25.0 | 32.4 | 91.19 / 87.62 | 685.4 ns | 71.84 / 70.16 | 870.0 ns | 68.24 / 65.67 | 915.9 ns | 96.72 / 92.51 | 646.2 ns |
| 50.0 | 57.6 | 53.56 / 51.47 | 1.17 us | 55.30 / 54.12 | 1.13 us | 53.60 / 51.73 | 1.17 us | 82.25 / 79.01 | 759.9 ns |
| 100.0 | 108.3 | 29.30 / 28.16 | 2.13 us | 38.99 / 38.20 | 1.60 us | 39.09 / 37.83 | 1.60 us | 64.86 / 62.57 | 963.6 ns |
| 200.0 | 208.3 | 15.42 / 14.82 | 4.05 us | 24.77 / 24.27 | 2.52 us | 25.99 / 25.20 | 2.41 us | 48.20 / 46.63 | 1.30 us |
| 400.0 | 409.3 | 7.91 / 7.60 | 7.90 us | 14.29 / 14.00 | 4.37 us | 15.61 / 15.15 | 4.01 us | 34.20 / 33.15 | 1.83 us |

### Delay ratio γ_d = t_d(plain) / t_d(SFB) at equal total current

Plain reference ring biased with IREF = 10 nA × I_stage(SFB)/I_stage(plain) (the replica sets VBP for that tail current).  γ_I measured = I_SS,C/(2 I_B) of one stage (DC, schematic).

**tt**

| C_L plain (fF) | γ_I=0.46: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.31: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.09: meas / eq.6 / eq.7 corr. / eq.7 printed |
|---|---|---|---|
| 5.9 | 0.35 / 0.21 / 0.36 / 0.157 | 0.32 / 0.18 / 0.28 / 0.084 | 0.13 / 0.07 / 0.15 / 0.011 |
| 17.3 | 0.57 / 0.43 / 0.56 / 0.180 | 0.52 / 0.36 / 0.53 / 0.095 | 0.27 / 0.17 / 0.30 / 0.011 |
| 32.4 | 0.78 / 0.59 / 0.69 / 0.193 | 0.72 / 0.53 / 0.67 / 0.099 | 0.42 / 0.29 / 0.41 / 0.012 |
| 57.6 | 1.02 / 0.72 / 0.79 / 0.201 | 0.97 / 0.69 / 0.80 / 0.102 | 0.60 / 0.44 / 0.56 / 0.012 |
| 108.3 | 1.31 / 0.84 / 0.88 / 0.206 | 1.29 / 0.85 / 0.92 / 0.104 | 0.87 / 0.65 / 0.75 / 0.012 |
| 208.3 | 1.58 / 0.91 / 0.94 / 0.210 | 1.63 / 0.97 / 1.00 / 0.105 | 1.22 / 0.88 / 0.95 / 0.012 |
| 409.3 | 1.78 / 0.96 / 0.97 / 0.211 | 1.91 / 1.04 / 1.06 / 0.106 | 1.69 / 1.09 / 1.13 / 0.012 |

**ss**

| C_L plain (fF) | γ_I=0.46: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.31: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.09: meas / eq.6 / eq.7 corr. / eq.7 printed |
|---|---|---|---|
| 5.9 | 0.36 / 0.21 / 0.36 / 0.158 | 0.32 / 0.18 / 0.28 / 0.085 | 0.13 / 0.07 / 0.15 / 0.012 |
| 17.4 | 0.58 / 0.43 / 0.57 / 0.182 | 0.52 / 0.37 / 0.53 / 0.096 | 0.27 / 0.17 / 0.30 / 0.012 |
| 32.5 | 0.79 / 0.60 / 0.70 / 0.195 | 0.73 / 0.54 / 0.68 / 0.100 | 0.41 / 0.28 / 0.41 / 0.012 |
| 57.7 | 1.04 / 0.74 / 0.81 / 0.203 | 0.98 / 0.71 / 0.81 / 0.103 | 0.60 / 0.44 / 0.56 / 0.012 |
| 108.4 | 1.34 / 0.86 / 0.90 / 0.209 | 1.30 / 0.87 / 0.94 / 0.105 | 0.87 / 0.65 / 0.76 / 0.012 |
| 208.4 | 1.62 / 0.93 / 0.96 / 0.213 | 1.65 / 0.99 / 1.03 / 0.107 | 1.23 / 0.89 / 0.97 / 0.012 |
| 409.4 | 1.82 / 0.98 / 1.00 / 0.215 | 1.94 / 1.07 / 1.09 / 0.107 | 1.70 / 1.10 / 1.15 / 0.012 |

| corner | γ_I (nominal → measured) | C_M (fF, extracted) | n | α = 3.2nU_T/(ln2·V_SW) | crossover C_L meas | eq. (6) | eq. (10) |
|---|---|---|---|---|---|---|---|
| tt | 0.50 → 0.460 | 5.13 | 1.325 | 0.680 | 55.3 fF | - fF | 163 fF |
| tt | 0.33 → 0.307 | 5.38 | 1.325 | 0.679 | 61.3 fF | 282.0 fF | 171 fF |
| tt | 0.10 → 0.092 | 6.35 | 1.325 | 0.645 | 138.3 fF | 309.9 fF | 157 fF |
| ss | 0.50 → 0.457 | 5.14 | 1.305 | 0.664 | 52.6 fF | - fF | 146 fF |
| ss | 0.33 → 0.305 | 5.39 | 1.305 | 0.663 | 60.4 fF | 229.5 fF | 154 fF |
| ss | 0.10 → 0.091 | 6.37 | 1.305 | 0.630 | 137.8 fF | 297.0 fF | 143 fF |

Crossovers are C_L at a plain stage output where γ_d = 1 ('-': not inside 0..400 fF bank); eq. (10) is taken at γ_I,opt and moved from the SFB output to the plain output by the two outputs' own-load difference.  Plots: `build/ring/gamma_d_tt.png`, `gamma_d_ss.png` (Fig. 3(c)/5(b) style, measured points and corrected eq. (7) per γ_I, eq. (9) envelope), `build/ring/ring_freq.png`.

### Eq. (7) from eq. (6)

With R_L1 = V_SW/(I_SS,C + 2I_B), R_L2 = V_SW/I_SS,C, g_m6 = I_B/(nU_T), γ_I = I_SS,C/(2I_B) (so I_SS,C + 2I_B = 2I_B(1+γ_I)) and γ_C = C_M/C_L, divide numerator and denominator of (6) by ln2·V_SW·C_L/(2I_B):

γ_d = [1/(1+γ_I)] / [γ_C/γ_I + 3.2nU_T/(ln2·V_SW)] = γ_I / [(1+γ_I)(γ_C + α·γ_I)],  α = 3.2nU_T/(ln2·V_SW).

The printed (7) has α/γ_I where the derivation gives α·γ_I.  With the corrected form, ∂ln γ_d/∂γ_I = 1/γ_I − 1/(1+γ_I) − α/(γ_C + αγ_I) = 0 gives γ_I² = γ_C/α, i.e. eq. (8); substituting, γ_d,max = 1/(α(1+γ_I,opt)²) = 1/(√γ_C + √α)², eq. (9); γ_d,max > 1 ⇔ C_L > C_M/(1−√α)², eq. (10).  The printed (7) leads to none of these (its γ_d → γ_I²/(α(1+γ_I)) for large C_L, falling with smaller γ_I, against the paper's own Fig. 3(c)).  Here α keeps n (the paper's (8)-(10) drop it).

<!-- ring-check {"plain_c000_tt_hz": 364627.64665402565, "plain_c010_tt_hz": 157682.92719432645, "plain_c025_tt_hz": 91186.1629338907, "plain_c050_tt_hz": 53563.283544142825, "plain_c100_tt_hz": 29299.27163074338, "plain_c200_tt_hz": 15417.632172477866, "plain_c400_tt_hz": 7906.765314452421} -->
