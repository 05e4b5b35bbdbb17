# Datasheet: STSCL cells beside sky130_fd_sc_hd, and the ring-oscillator macros

Written by `python -m stscl.datasheet` (`make ring`) from ngspice runs on the Magic-extracted layouts (ours) and on the kit's hd netlists; sky130A, 27 °C, do not edit.  Paper: Tajalli, Alioto, Leblebici, TCAS-II 2009 (`../shared/references/README.md`).

## Cells vs the nearest hd cell (VDD = 1.0 V, same bench, load = one buffer of the family + 10 fF)

| cell | area um² | static I tt / ss | delay tt | delay ss | delay ss/tt | swing tt / ss (mV) | delay at VDD 0.9 / 1.1 V vs 1.0 V (tt) | PDP tt | eq. (3) |
|---|---|---|---|---|---|---|---|---|---|
| scl_buf | 40.0 | 9.87 / 9.52 nA | 226.5 ns | 236.4 ns | 1.04 | 236 / 239 | +9.5 % / -8.5 % | 2.23 fJ | 2.59 fJ |
| buf_1 | 3.8 | 7.11e-05 / 0.000114 nA | 1.1 ns | 2.4 ns | 2.28 | 1050 / 1045 | +150.1 % / -45.8 % | 7.19 fJ (E/transition) | - |
| scl_and2 | 42.5 | 9.8 / 9.46 nA | 235.4 ns | 246.1 ns | 1.05 | 235 / 237 | +9.6 % / -8.1 % | 2.31 fJ | 2.58 fJ |
| and2_1 | 6.3 | 7.09e-05 / 4.11e-05 nA | 1.2 ns | 3.0 ns | 2.49 | 1055 / 1049 | +152.7 % / -46.1 % | 7.42 fJ (E/transition) | - |
| scl_mux2 | 47.5 | 9.8 / 9.46 nA | 231.7 ns | 242.3 ns | 1.05 | 235 / 237 | +9.7 % / -8.2 % | 2.27 fJ | 2.58 fJ |
| mux2_1 | 11.3 | 0.27 / 0.304 nA | 1.8 ns | 4.7 ns | 2.58 | 1050 / 1044 | +149.2 % / -46.5 % | 7.62 fJ (E/transition) | - |
| scl_xor2 | 60.1 | 9.8 / 9.46 nA | 239.2 ns | 249.9 ns | 1.04 | 232 / 235 | +9.9 % / -7.9 % | 2.35 fJ | 2.55 fJ |
| xor2_1 | 8.8 | 0.512 / 37.3 nA | 2.3 ns | 5.1 ns | 2.22 | 1050 / 1046 | +168.4 % / -49.7 % | 8.08 fJ (E/transition) | - |

PDP (ours) = VDD·I_static·t_d; eq. (3) = ln2·VDD·V_SW·C_L with the measured swing and C_L = 10 fF + 5.9 fF (a plain output's own load incl. one fan-out input, from the ring's node capacitance at zero bank).  hd: energy per transition from the supply charge over one period (its static current is leakage).  Ours: IREF = 10 nA, the replica bias outside the cell.

Noise margin (scl_buf, differential VTC, schematic): tt 165 mV, ss 166 mV; paper 130 mV at V_SW = 200 mV (comparison only).

## Ring-oscillator macros (8 x MUX2 as buffer, own replica bias, metal load bank)

| macro (all loads) | cell | W x H (um) at 0 / 400 fF | Magic drc(full) | KLayout | LVS |
|---|---|---|---|---|---|
| ring8_plain | scl_mux2 | 114.1 x 11.9 / 114.1 x 109.6 | 0 | 0 | match |
| ring8_sfb_g050 | scl_mux2_sfb_1 | 169.3 x 11.2 / 169.3 x 109.6 | 0 | 0 | match |
| ring8_sfb_g033 | scl_mux2_sfb_1p5 | 176.6 x 11.2 / 176.6 x 109.6 | 0 | 0 | match |
| ring8_sfb_g010 | scl_mux2_sfb_5 | 250.2 x 11.2 / 250.2 x 109.6 | 0 | 0 | match |

### Frequency and stage delay (IREF: plain 10 nA; SFB 10 nA/(1+2k))

| bank (fF) | C_L plain (fF) | plain f tt / ss (kHz) | t_d tt | sfb_g050 f tt / ss (kHz) | t_d tt | sfb_g033 f tt / ss (kHz) | t_d tt | sfb_g010 f tt / ss (kHz) | t_d tt |
|---|---|---|---|---|---|---|---|---|---|
| 0.0 | 5.9 | 363.99 / 349.36 | 171.7 ns | 130.67 / 125.94 | 478.3 ns | 120.55 / 114.08 | 518.5 ns | no osc. / 47.40 | - |
| 10.0 | 17.4 | 157.48 / 151.28 | 396.9 ns | 91.10 / 88.48 | 686.0 ns | 85.33 / 81.16 | 732.4 ns | no osc. / 42.10 | - |
| 25.0 | 32.5 | 91.05 / 87.49 | 686.4 ns | 71.82 / 69.99 | 870.3 ns | 68.64 / 65.47 | 910.5 ns | no osc. / 37.79 | - |
| 50.0 | 57.6 | 53.48 / 51.40 | 1.17 us | 55.25 / 53.97 | 1.13 us | 53.92 / 51.58 | 1.16 us | no osc. / 32.23 | - |
| 100.0 | 108.0 | 29.31 / 28.17 | 2.13 us | 38.93 / 38.07 | 1.61 us | 39.31 / 37.73 | 1.59 us | no osc. / 25.54 | - |
| 200.0 | 208.6 | 15.40 / 14.80 | 4.06 us | 24.72 / 24.18 | 2.53 us | 26.08 / 25.11 | 2.40 us | no osc. / 19.05 | - |
| 400.0 | 409.8 | 7.90 / 7.59 | 7.91 us | 14.26 / 13.94 | 4.38 us | 15.64 / 15.08 | 4.00 us | no osc. / 13.35 | - |

### Delay ratio γ_d = t_d(plain) / t_d(SFB) at equal total current

Plain reference ring biased with IREF = 10 nA × I_stage(SFB)/I_stage(plain) (the replica sets VBP for that tail current).  γ_I measured = I_SS,C/(2 I_B) of one stage (DC, schematic).

**tt**

| C_L plain (fF) | γ_I=0.46: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.31: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.09: meas / eq.6 / eq.7 corr. / eq.7 printed |
|---|---|---|---|
| 5.9 | 0.35 / 0.21 / 0.36 / 0.157 | 0.32 / 0.18 / 0.28 / 0.084 | - / - / 0.15 / 0.011 |
| 17.4 | 0.57 / 0.43 / 0.56 / 0.180 | 0.52 / 0.37 / 0.53 / 0.095 | - / - / 0.30 / 0.011 |
| 32.5 | 0.78 / 0.59 / 0.69 / 0.193 | 0.73 / 0.53 / 0.67 / 0.099 | - / - / 0.41 / 0.011 |
| 57.6 | 1.02 / 0.72 / 0.79 / 0.201 | 0.97 / 0.70 / 0.80 / 0.102 | - / - / 0.55 / 0.011 |
| 108.0 | 1.31 / 0.83 / 0.88 / 0.206 | 1.30 / 0.85 / 0.91 / 0.104 | - / - / 0.73 / 0.011 |
| 208.6 | 1.58 / 0.91 / 0.93 / 0.210 | 1.64 / 0.97 / 1.00 / 0.105 | - / - / 0.93 / 0.011 |
| 409.8 | 1.78 / 0.96 / 0.97 / 0.212 | 1.92 / 1.04 / 1.06 / 0.106 | - / - / 1.09 / 0.011 |

**ss**

| C_L plain (fF) | γ_I=0.46: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.31: meas / eq.6 / eq.7 corr. / eq.7 printed | γ_I=0.09: meas / eq.6 / eq.7 corr. / eq.7 printed |
|---|---|---|---|
| 5.9 | 0.36 / 0.21 / 0.36 / 0.158 | 0.32 / 0.18 / 0.28 / 0.085 | 0.12 / 0.07 / 0.15 / 0.011 |
| 17.4 | 0.58 / 0.44 / 0.57 / 0.183 | 0.52 / 0.37 / 0.53 / 0.096 | 0.26 / 0.17 / 0.31 / 0.011 |
| 32.5 | 0.79 / 0.60 / 0.70 / 0.195 | 0.73 / 0.54 / 0.68 / 0.100 | 0.40 / 0.29 / 0.42 / 0.011 |
| 57.7 | 1.04 / 0.73 / 0.81 / 0.204 | 0.97 / 0.70 / 0.81 / 0.103 | 0.58 / 0.45 / 0.56 / 0.012 |
| 108.0 | 1.34 / 0.85 / 0.90 / 0.209 | 1.30 / 0.86 / 0.93 / 0.105 | 0.83 / 0.65 / 0.74 / 0.012 |
| 208.6 | 1.62 / 0.93 / 0.96 / 0.213 | 1.65 / 0.99 / 1.03 / 0.107 | 1.18 / 0.88 / 0.94 / 0.012 |
| 409.9 | 1.82 / 0.98 / 0.99 / 0.215 | 1.93 / 1.07 / 1.09 / 0.107 | 1.62 / 1.07 / 1.11 / 0.012 |

| corner | γ_I (nominal → measured) | C_M (fF, extracted) | n | α = 3.2nU_T/(ln2·V_SW) | crossover C_L meas | eq. (6) | eq. (10) |
|---|---|---|---|---|---|---|---|
| tt | 0.50 → 0.460 | 5.13 | 1.324 | 0.681 | 55.2 fF | - fF | 164 fF |
| tt | 0.33 → 0.307 | 5.38 | 1.324 | 0.680 | 60.5 fF | 281.6 fF | 172 fF |
| tt | 0.10 → 0.091 | 6.22 | 1.324 | 0.677 | - fF | - fF | 192 fF |
| ss | 0.50 → 0.457 | 5.14 | 1.305 | 0.664 | 52.8 fF | - fF | 147 fF |
| ss | 0.33 → 0.306 | 5.40 | 1.305 | 0.664 | 60.6 fF | 233.3 fF | 155 fF |
| ss | 0.10 → 0.092 | 6.25 | 1.305 | 0.662 | 147.6 fF | 318.8 fF | 173 fF |

Crossovers are C_L at a plain stage output where γ_d = 1 ('-': not inside 0..400 fF bank); eq. (10) is taken at γ_I,opt and moved from the SFB output to the plain output by the two outputs' own-load difference.  Plots: `build/ring/gamma_d_tt.png`, `gamma_d_ss.png` (Fig. 3(c)/5(b) style, measured points and corrected eq. (7) per γ_I, eq. (9) envelope), `build/ring/ring_freq.png`.

### Eq. (7) from eq. (6)

With R_L1 = V_SW/(I_SS,C + 2I_B), R_L2 = V_SW/I_SS,C, g_m6 = I_B/(nU_T), γ_I = I_SS,C/(2I_B) (so I_SS,C + 2I_B = 2I_B(1+γ_I)) and γ_C = C_M/C_L, divide numerator and denominator of (6) by ln2·V_SW·C_L/(2I_B):

γ_d = [1/(1+γ_I)] / [γ_C/γ_I + 3.2nU_T/(ln2·V_SW)] = γ_I / [(1+γ_I)(γ_C + α·γ_I)],  α = 3.2nU_T/(ln2·V_SW).

The printed (7) has α/γ_I where the derivation gives α·γ_I.  With the corrected form, ∂ln γ_d/∂γ_I = 1/γ_I − 1/(1+γ_I) − α/(γ_C + αγ_I) = 0 gives γ_I² = γ_C/α, i.e. eq. (8); substituting, γ_d,max = 1/(α(1+γ_I,opt)²) = 1/(√γ_C + √α)², eq. (9); γ_d,max > 1 ⇔ C_L > C_M/(1−√α)², eq. (10).  The printed (7) leads to none of these (its γ_d → γ_I²/(α(1+γ_I)) for large C_L, falling with smaller γ_I, against the paper's own Fig. 3(c)).  Here α keeps n (the paper's (8)-(10) drop it).

<!-- ring-check {"plain_c000_tt_hz": 363988.2690125842, "plain_c010_tt_hz": 157477.32901668703, "plain_c025_tt_hz": 91052.92087087053, "plain_c050_tt_hz": 53482.60309339956, "plain_c100_tt_hz": 29311.43378592923, "plain_c200_tt_hz": 15395.653265367017, "plain_c400_tt_hz": 7897.178333705243} -->
