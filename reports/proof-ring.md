# Ring-oscillator proof: gamma_d against C_L, energy per transition against its floor

Written by `python -m flow.proof_ring` (`make proof-ring`; the bench is its docstring). Inputs (sha256 of the extracted netlists, sizing.json, flow/proof_ring.py, flow/output_cap.py, sizing/slope.py and the bench): `57effeb80050c6863b2440e8e64a32ea6ceea77e25c34a88e276fd3f30aff289`

Rings of 8 extracted stscl_mux2 stages used as buffers (S held low, B held; the first stage takes the last one's pair crossed: the inversion), plain and with SFB outputs (drive 1, drawn with 10, 3, 2 tail units per follower: gamma_I = 0.1, 0.33, 0.5; cells stscl_mux2_sfb1_u10, stscl_mux2_sfb1_u3, stscl_mux2_sfb1, each extracted and matched by netgen to the family's CDL), on the extracted stscl_bias, tt 27 C, VDD 0.7 V, at a total current per stage of 1 and 10 nA (the bias fed I_total / (1 + units) for an SFB ring, I_total for the plain one). C_L: the capacitor bank on each leg of every stage's output. **The ring is assembled from the extracted cells, not extracted as one tiled block** (there is no tiler yet, issue 13: a row of reports/not-yet-met.md); its netlist is made in one function, flow.proof_ring.ring_netlist, to be switched to the tiled ring's extracted block.

Run time of the study: 580 s wall.

## Stage delay

t_d = T / (2 x 8) from the period T (the mean over 2 periods after 3). Beside it, per stage and edge (the mean over the stages): differential (input pair's zero crossing to the output pair's) and single-ended (an input leg through the middle of its swing to the output leg it drives through the middle of its own) delays, for the output leg rising and falling; each output leg's middle crossing less its pair's zero crossing (rising leg, falling leg: what the zero crossing hides); the legs' 20%-80% transition times. I: the ring's VDD current per stage (a ring that stood still: at the run's end); a ring that stood still: its last stage's largest |Z - Z_N| in the run's second half (mV) in the swing column and its legs' mean level.

| stage | gamma_I | I_total (nA) | C_L (fF) | T (us) | t_d (ns) | diff. rise (ns) | diff. fall (ns) | s.e. rise (ns) | s.e. fall (ns) | rising leg - zero (ns) | falling leg - zero (ns) | leg rise (ns) | leg fall (ns) | fall / rise | I (nA) | swing (mV) | low / high level (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_mux2 | - | 1 | 10 | 66.812 | 4175.8 | 4271 | 4080 | 4176 | 4176 | 463.8 | -347.4 | 9128 | 6929 | 0.76 | 1.0235 | 240 | 0.459 / 0.699 |
| stscl_mux2 | - | 1 | 30 | 123.28 | 7704.8 | 7845 | 7564 | 7705 | 7705 | 696.8 | -544 | 1.641e+04 | 1.299e+04 | 0.79 | 1.0225 | 240 | 0.459 / 0.699 |
| stscl_mux2 | - | 1 | 100 | 320.06 | 20004 | 2.033e+04 | 1.968e+04 | 2e+04 | 2e+04 | 1514 | -1218 | 4.188e+04 | 3.401e+04 | 0.81 | 1.0227 | 240 | 0.459 / 0.699 |
| stscl_mux2 | - | 1 | 300 | 881.63 | 55102 | 5.593e+04 | 5.427e+04 | 5.51e+04 | 5.51e+04 | 3816 | -3106 | 1.146e+05 | 9.4e+04 | 0.82 | 1.0229 | 240 | 0.459 / 0.699 |
| stscl_mux2 | - | 1 | 1000 | 2846.9 | 1.7793e+05 | 1.805e+05 | 1.753e+05 | 1.779e+05 | 1.779e+05 | 1.183e+04 | -9670 | 3.692e+05 | 3.039e+05 | 0.82 | 1.0226 | 240 | 0.459 / 0.699 |
| stscl_mux2_sfb1_u10 | 0.1 | 1 | 10 | no oscillation | - | - | - | - | - | - | - | - | - | - | 0.10238 | 28.7 | 0.584 (mean) |
| stscl_mux2_sfb1_u10 | 0.1 | 1 | 30 | no oscillation | - | - | - | - | - | - | - | - | - | - | 0.10238 | 37.6 | 0.584 (mean) |
| stscl_mux2_sfb1_u10 | 0.1 | 1 | 100 | no oscillation | - | - | - | - | - | - | - | - | - | - | 0.10232 | 44.4 | 0.586 (mean) |
| stscl_mux2_sfb1_u10 | 0.1 | 1 | 300 | no oscillation | - | - | - | - | - | - | - | - | - | - | 0.10217 | 30.8 | 0.588 (mean) |
| stscl_mux2_sfb1_u10 | 0.1 | 1 | 1000 | no oscillation | - | - | - | - | - | - | - | - | - | - | 0.1021 | 17.3 | 0.589 (mean) |
| stscl_mux2_sfb1_u3 | 0.33 | 1 | 10 | 212.44 | 13278 | 1.378e+04 | 1.277e+04 | 1.328e+04 | 1.328e+04 | 3051 | -1731 | 3.256e+04 | 1.757e+04 | 0.54 | 1.0345 | 240 | 0.316 / 0.556 |
| stscl_mux2_sfb1_u3 | 0.33 | 1 | 30 | 246.84 | 15428 | 1.587e+04 | 1.497e+04 | 1.543e+04 | 1.543e+04 | 1971 | -1163 | 3.289e+04 | 1.879e+04 | 0.57 | 1.0334 | 240 | 0.316 / 0.556 |
| stscl_mux2_sfb1_u3 | 0.33 | 1 | 100 | 407.41 | 25463 | 2.592e+04 | 2.5e+04 | 2.546e+04 | 2.546e+04 | -3741 | 4156 | 3.712e+04 | 4.043e+04 | 1.09 | 1.0341 | 241 | 0.316 / 0.556 |
| stscl_mux2_sfb1_u3 | 0.33 | 1 | 300 | 769.1 | 48069 | 4.87e+04 | 4.743e+04 | 4.807e+04 | 4.807e+04 | -1.544e+04 | 3.19e+04 | 5.436e+04 | 1.163e+05 | 2.14 | 1.0375 | 241 | 0.316 / 0.556 |
| stscl_mux2_sfb1_u3 | 0.33 | 1 | 1000 | 1892 | 1.1825e+05 | 1.194e+05 | 1.171e+05 | 1.182e+05 | 1.182e+05 | -4.827e+04 | 1.375e+05 | 1.276e+05 | 3.817e+05 | 2.99 | 1.0377 | 240 | 0.317 / 0.556 |
| stscl_mux2_sfb1 | 0.5 | 1 | 10 | 165.09 | 10318 | 1.066e+04 | 9968 | 1.032e+04 | 1.032e+04 | 2086 | -1187 | 2.421e+04 | 1.323e+04 | 0.55 | 1.0294 | 240 | 0.319 / 0.559 |
| stscl_mux2_sfb1 | 0.5 | 1 | 30 | 211.94 | 13246 | 1.354e+04 | 1.294e+04 | 1.325e+04 | 1.325e+04 | 378.9 | -258.7 | 2.484e+04 | 1.668e+04 | 0.67 | 1.0303 | 241 | 0.319 / 0.559 |
| stscl_mux2_sfb1 | 0.5 | 1 | 100 | 380.58 | 23786 | 2.417e+04 | 2.34e+04 | 2.379e+04 | 2.379e+04 | -5439 | 7983 | 3.055e+04 | 4.495e+04 | 1.47 | 1.0322 | 241 | 0.319 / 0.559 |
| stscl_mux2_sfb1 | 0.5 | 1 | 300 | 757.72 | 47357 | 4.792e+04 | 4.679e+04 | 4.736e+04 | 4.736e+04 | -1.722e+04 | 4.179e+04 | 5.146e+04 | 1.308e+05 | 2.54 | 1.0328 | 240 | 0.319 / 0.560 |
| stscl_mux2_sfb1 | 0.5 | 1 | 1000 | 2012 | 1.2575e+05 | 1.269e+05 | 1.246e+05 | 1.258e+05 | 1.258e+05 | -5.361e+04 | 1.599e+05 | 1.367e+05 | 4.289e+05 | 3.14 | 1.0342 | 239 | 0.320 / 0.559 |
| stscl_mux2 | - | 10 | 10 | 6.8785 | 429.9 | 436.4 | 423.3 | 429.9 | 429.9 | 19.1 | -15.86 | 869.3 | 743.5 | 0.86 | 9.9621 | 244 | 0.456 / 0.700 |
| stscl_mux2 | - | 10 | 30 | 12.801 | 800.06 | 810.5 | 789.6 | 800.1 | 800.1 | 23.03 | -19.95 | 1573 | 1407 | 0.89 | 9.9571 | 244 | 0.455 / 0.699 |
| stscl_mux2 | - | 10 | 100 | 33.457 | 2091 | 2117 | 2066 | 2091 | 2091 | 37.64 | -33.55 | 4035 | 3715 | 0.92 | 9.9712 | 244 | 0.455 / 0.699 |
| stscl_mux2 | - | 10 | 300 | 92.404 | 5775.2 | 5843 | 5707 | 5775 | 5775 | 77.26 | -69.69 | 1.107e+04 | 1.031e+04 | 0.93 | 9.9705 | 245 | 0.455 / 0.699 |
| stscl_mux2 | - | 10 | 1000 | 298.72 | 18670 | 1.888e+04 | 1.846e+04 | 1.867e+04 | 1.867e+04 | 209.1 | -189.4 | 3.568e+04 | 3.34e+04 | 0.94 | 9.9645 | 245 | 0.455 / 0.699 |
| stscl_mux2_sfb1_u10 | 0.1 | 10 | 10 | 60.594 | 3787.1 | 3846 | 3729 | 3787 | 3787 | 688.7 | -421.5 | 9136 | 5354 | 0.59 | 10.153 | 240 | 0.250 / 0.490 |
| stscl_mux2_sfb1_u10 | 0.1 | 10 | 30 | 62.663 | 3916.5 | 3975 | 3858 | 3916 | 3916 | 669.9 | -408.5 | 9149 | 5360 | 0.59 | 10.143 | 240 | 0.250 / 0.490 |
| stscl_mux2_sfb1_u10 | 0.1 | 10 | 100 | 72.135 | 4508.5 | 4563 | 4454 | 4508 | 4508 | 412 | -255.5 | 9219 | 5585 | 0.61 | 10.159 | 241 | 0.250 / 0.490 |
| stscl_mux2_sfb1_u10 | 0.1 | 10 | 300 | 110.49 | 6905.9 | 6966 | 6845 | 6906 | 6906 | -939.6 | 964.6 | 1.012e+04 | 1.021e+04 | 1.01 | 10.164 | 241 | 0.250 / 0.490 |
| stscl_mux2_sfb1_u10 | 0.1 | 10 | 1000 | 216.85 | 13553 | 1.369e+04 | 1.342e+04 | 1.355e+04 | 1.355e+04 | -4455 | 9327 | 1.486e+04 | 3.246e+04 | 2.19 | 10.191 | 241 | 0.250 / 0.490 |
| stscl_mux2_sfb1_u3 | 0.33 | 10 | 10 | 21.745 | 1359 | 1378 | 1340 | 1359 | 1359 | 186.9 | -118 | 3021 | 1855 | 0.61 | 10.022 | 242 | 0.254 / 0.496 |
| stscl_mux2_sfb1_u3 | 0.33 | 10 | 30 | 25.223 | 1576.5 | 1593 | 1560 | 1576 | 1576 | 81.63 | -53.68 | 3049 | 1971 | 0.65 | 10.02 | 242 | 0.254 / 0.496 |
| stscl_mux2_sfb1_u3 | 0.33 | 10 | 100 | 41.11 | 2569.4 | 2585 | 2553 | 2569 | 2569 | -480.7 | 581.2 | 3463 | 4160 | 1.20 | 10.056 | 242 | 0.254 / 0.496 |
| stscl_mux2_sfb1_u3 | 0.33 | 10 | 300 | 76.349 | 4771.8 | 4809 | 4735 | 4772 | 4772 | -1661 | 3711 | 5104 | 1.198e+04 | 2.35 | 10.074 | 242 | 0.254 / 0.496 |
| stscl_mux2_sfb1_u3 | 0.33 | 10 | 1000 | 186.55 | 11659 | 1.175e+04 | 1.156e+04 | 1.166e+04 | 1.166e+04 | -5116 | 1.527e+04 | 1.221e+04 | 3.928e+04 | 3.22 | 10.071 | 240 | 0.255 / 0.496 |
| stscl_mux2_sfb1 | 0.5 | 10 | 10 | 16.92 | 1057.5 | 1070 | 1045 | 1058 | 1058 | 115.9 | -74.27 | 2237 | 1407 | 0.63 | 9.9789 | 242 | 0.257 / 0.499 |
| stscl_mux2_sfb1 | 0.5 | 10 | 30 | 21.6 | 1350 | 1360 | 1340 | 1350 | 1350 | -47.63 | 36.76 | 2299 | 1741 | 0.76 | 9.9835 | 242 | 0.257 / 0.499 |
| stscl_mux2_sfb1 | 0.5 | 10 | 100 | 38.097 | 2381.1 | 2393 | 2369 | 2381 | 2381 | -625.2 | 1004 | 2844 | 4631 | 1.63 | 10.013 | 243 | 0.256 / 0.499 |
| stscl_mux2_sfb1 | 0.5 | 10 | 300 | 74.825 | 4676.6 | 4711 | 4642 | 4677 | 4677 | -1837 | 4781 | 4853 | 1.35e+04 | 2.78 | 10.007 | 242 | 0.257 / 0.499 |
| stscl_mux2_sfb1 | 0.5 | 10 | 1000 | 197.85 | 12366 | 1.246e+04 | 1.228e+04 | 1.237e+04 | 1.237e+04 | -5693 | 1.768e+04 | 1.313e+04 | 4.411e+04 | 3.36 | 10.034 | 240 | 0.259 / 0.499 |

## gamma_d

gamma_d = t_d(plain) / t_d(SFB) at the same total current per stage; beside it the PDP ratio (the same with the measured currents: what gamma_d is at exactly equal power). Eq. 7 (re-derived from eq. 6, see below), eq. 7 as printed, and eq. 9 (the best gamma_I's gamma_d) with gamma_C = C_M / C_L (C_L: the bank) and n the follower's slope factor at its I_B. C_M (the core node's C, flow.output_cap: the mean of the two core nodes): stscl_mux2_sfb1_u10 18.24 fF, stscl_mux2_sfb1_u3 16.87 fF, stscl_mux2_sfb1 16.79 fF.

| I_total (nA) | gamma_I | C_L (fF) | gamma_d | PDP ratio | eq. 7 | eq. 7 as printed | eq. 9 | C_M (fF) | I_B (nA) | n |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.1 | 10 | no oscillation | - | 0.048 | 0.011 | 0.218 | 18.24 | 0.4545 | 1.252 |
| 1 | 0.1 | 30 | no oscillation | - | 0.136 | 0.013 | 0.406 | 18.24 | 0.4545 | 1.252 |
| 1 | 0.1 | 100 | no oscillation | - | 0.371 | 0.014 | 0.676 | 18.24 | 0.4545 | 1.252 |
| 1 | 0.1 | 300 | no oscillation | - | 0.738 | 0.014 | 0.932 | 18.24 | 0.4545 | 1.252 |
| 1 | 0.1 | 1000 | no oscillation | - | 1.129 | 0.015 | 1.170 | 18.24 | 0.4545 | 1.252 |
| 1 | 0.33 | 10 | 0.314 | 0.311 | 0.132 | 0.070 | 0.229 | 16.87 | 0.375 | 1.253 |
| 1 | 0.33 | 30 | 0.499 | 0.494 | 0.325 | 0.103 | 0.422 | 16.87 | 0.375 | 1.253 |
| 1 | 0.33 | 100 | 0.786 | 0.777 | 0.664 | 0.123 | 0.694 | 16.87 | 0.375 | 1.253 |
| 1 | 0.33 | 300 | 1.146 | 1.130 | 0.947 | 0.130 | 0.949 | 16.87 | 0.375 | 1.253 |
| 1 | 0.33 | 1000 | 1.505 | 1.483 | 1.113 | 0.132 | 1.183 | 16.87 | 0.375 | 1.253 |
| 1 | 0.5 | 10 | 0.405 | 0.402 | 0.167 | 0.114 | 0.230 | 16.79 | 0.3333 | 1.254 |
| 1 | 0.5 | 30 | 0.582 | 0.577 | 0.383 | 0.184 | 0.423 | 16.79 | 0.3333 | 1.254 |
| 1 | 0.5 | 100 | 0.841 | 0.833 | 0.695 | 0.236 | 0.695 | 16.79 | 0.3333 | 1.254 |
| 1 | 0.5 | 300 | 1.164 | 1.152 | 0.906 | 0.256 | 0.949 | 16.79 | 0.3333 | 1.254 |
| 1 | 0.5 | 1000 | 1.415 | 1.399 | 1.014 | 0.264 | 1.183 | 16.79 | 0.3333 | 1.254 |
| 10 | 0.1 | 10 | 0.114 | 0.111 | 0.048 | 0.011 | 0.219 | 18.24 | 4.545 | 1.246 |
| 10 | 0.1 | 30 | 0.204 | 0.201 | 0.136 | 0.013 | 0.407 | 18.24 | 4.545 | 1.246 |
| 10 | 0.1 | 100 | 0.464 | 0.455 | 0.372 | 0.014 | 0.678 | 18.24 | 4.545 | 1.246 |
| 10 | 0.1 | 300 | 0.836 | 0.820 | 0.740 | 0.015 | 0.936 | 18.24 | 4.545 | 1.246 |
| 10 | 0.1 | 1000 | 1.378 | 1.347 | 1.133 | 0.015 | 1.176 | 18.24 | 4.545 | 1.246 |
| 10 | 0.33 | 10 | 0.316 | 0.314 | 0.132 | 0.070 | 0.230 | 16.87 | 3.75 | 1.246 |
| 10 | 0.33 | 30 | 0.508 | 0.504 | 0.325 | 0.103 | 0.423 | 16.87 | 3.75 | 1.246 |
| 10 | 0.33 | 100 | 0.814 | 0.807 | 0.666 | 0.123 | 0.697 | 16.87 | 3.75 | 1.246 |
| 10 | 0.33 | 300 | 1.210 | 1.198 | 0.951 | 0.131 | 0.953 | 16.87 | 3.75 | 1.246 |
| 10 | 0.33 | 1000 | 1.601 | 1.584 | 1.119 | 0.133 | 1.189 | 16.87 | 3.75 | 1.246 |
| 10 | 0.5 | 10 | 0.407 | 0.406 | 0.168 | 0.114 | 0.231 | 16.79 | 3.333 | 1.246 |
| 10 | 0.5 | 30 | 0.593 | 0.591 | 0.383 | 0.185 | 0.424 | 16.79 | 3.333 | 1.246 |
| 10 | 0.5 | 100 | 0.878 | 0.875 | 0.698 | 0.237 | 0.698 | 16.79 | 3.333 | 1.246 |
| 10 | 0.5 | 300 | 1.235 | 1.230 | 0.911 | 0.257 | 0.954 | 16.79 | 3.333 | 1.246 |
| 10 | 0.5 | 1000 | 1.510 | 1.499 | 1.020 | 0.265 | 1.190 | 16.79 | 3.333 | 1.246 |

## Energy per transition

E = VDD (Q / 8) t_d / T = VDD I t_d: the energy of one stage switching at its full rate (Q the ring's VDD charge per period; a stage makes 2 of the ring's 16 transitions a period, so the ring's energy per transition, VDD Q / 16, is 8 x E). Floor: ln2 VDD V_SW C (eq. 3, V_SW = 240 mV) on the bank's C (external) and on the bank's C plus the cell's own output C (flow.pdp.own_c: plain, the output's AC total; SFB, its wire + junction). Own C: stscl_mux2 15.46 fF, stscl_mux2_sfb1_u10 3.59 fF, stscl_mux2_sfb1_u3 1.23 fF, stscl_mux2_sfb1 1.13 fF.

| stage | I_total (nA) | C_L (fF) | Q per period (fC) | E (fJ) | floor, external (fJ) | E / floor(C_L) | floor, own C (fJ) | E / floor(C_L + own) |
|---|---|---|---|---|---|---|---|---|
| stscl_mux2 | 1 | 10 | 547.1 | 2.992 | 1.164 | 2.569 | 2.965 | 1.009 |
| stscl_mux2 | 1 | 30 | 1008 | 5.515 | 3.493 | 1.579 | 5.294 | 1.042 |
| stscl_mux2 | 1 | 100 | 2619 | 14.32 | 11.64 | 1.230 | 13.45 | 1.065 |
| stscl_mux2 | 1 | 300 | 7214 | 39.45 | 34.93 | 1.129 | 36.74 | 1.074 |
| stscl_mux2 | 1 | 1000 | 2.329e+04 | 127.4 | 116.4 | 1.094 | 118.2 | 1.077 |
| stscl_mux2_sfb1_u10 | 1 | 10 | no oscillation | - | 1.164 | - | 1.582 | - |
| stscl_mux2_sfb1_u10 | 1 | 30 | no oscillation | - | 3.493 | - | 3.911 | - |
| stscl_mux2_sfb1_u10 | 1 | 100 | no oscillation | - | 11.64 | - | 12.06 | - |
| stscl_mux2_sfb1_u10 | 1 | 300 | no oscillation | - | 34.93 | - | 35.35 | - |
| stscl_mux2_sfb1_u10 | 1 | 1000 | no oscillation | - | 116.4 | - | 116.9 | - |
| stscl_mux2_sfb1_u3 | 1 | 10 | 1758 | 9.615 | 1.164 | 8.257 | 1.308 | 7.352 |
| stscl_mux2_sfb1_u3 | 1 | 30 | 2041 | 11.16 | 3.493 | 3.195 | 3.637 | 3.069 |
| stscl_mux2_sfb1_u3 | 1 | 100 | 3370 | 18.43 | 11.64 | 1.583 | 11.79 | 1.564 |
| stscl_mux2_sfb1_u3 | 1 | 300 | 6383 | 34.91 | 34.93 | 0.999 | 35.08 | 0.995 |
| stscl_mux2_sfb1_u3 | 1 | 1000 | 1.571e+04 | 85.89 | 116.4 | 0.738 | 116.6 | 0.737 |
| stscl_mux2_sfb1 | 1 | 10 | 1359 | 7.435 | 1.164 | 6.385 | 1.296 | 5.738 |
| stscl_mux2_sfb1 | 1 | 30 | 1747 | 9.553 | 3.493 | 2.735 | 3.625 | 2.636 |
| stscl_mux2_sfb1 | 1 | 100 | 3143 | 17.19 | 11.64 | 1.476 | 11.78 | 1.459 |
| stscl_mux2_sfb1 | 1 | 300 | 6261 | 34.24 | 34.93 | 0.980 | 35.07 | 0.976 |
| stscl_mux2_sfb1 | 1 | 1000 | 1.665e+04 | 91.04 | 116.4 | 0.782 | 116.6 | 0.781 |
| stscl_mux2 | 10 | 10 | 548.2 | 2.998 | 1.164 | 2.574 | 2.965 | 1.011 |
| stscl_mux2 | 10 | 30 | 1020 | 5.576 | 3.493 | 1.596 | 5.294 | 1.053 |
| stscl_mux2 | 10 | 100 | 2669 | 14.6 | 11.64 | 1.253 | 13.45 | 1.086 |
| stscl_mux2 | 10 | 300 | 7371 | 40.31 | 34.93 | 1.154 | 36.74 | 1.097 |
| stscl_mux2 | 10 | 1000 | 2.381e+04 | 130.2 | 116.4 | 1.118 | 118.2 | 1.101 |
| stscl_mux2_sfb1_u10 | 10 | 10 | 4922 | 26.92 | 1.164 | 23.114 | 1.582 | 17.013 |
| stscl_mux2_sfb1_u10 | 10 | 30 | 5085 | 27.81 | 3.493 | 7.959 | 3.911 | 7.110 |
| stscl_mux2_sfb1_u10 | 10 | 100 | 5863 | 32.06 | 11.64 | 2.753 | 12.06 | 2.658 |
| stscl_mux2_sfb1_u10 | 10 | 300 | 8984 | 49.13 | 34.93 | 1.406 | 35.35 | 1.390 |
| stscl_mux2_sfb1_u10 | 10 | 1000 | 1.768e+04 | 96.68 | 116.4 | 0.830 | 116.9 | 0.827 |
| stscl_mux2_sfb1_u3 | 10 | 10 | 1743 | 9.534 | 1.164 | 8.187 | 1.308 | 7.290 |
| stscl_mux2_sfb1_u3 | 10 | 30 | 2022 | 11.06 | 3.493 | 3.165 | 3.637 | 3.040 |
| stscl_mux2_sfb1_u3 | 10 | 100 | 3307 | 18.09 | 11.64 | 1.553 | 11.79 | 1.534 |
| stscl_mux2_sfb1_u3 | 10 | 300 | 6153 | 33.65 | 34.93 | 0.963 | 35.08 | 0.959 |
| stscl_mux2_sfb1_u3 | 10 | 1000 | 1.503e+04 | 82.19 | 116.4 | 0.706 | 116.6 | 0.705 |
| stscl_mux2_sfb1 | 10 | 10 | 1351 | 7.387 | 1.164 | 6.344 | 1.296 | 5.701 |
| stscl_mux2_sfb1 | 10 | 30 | 1725 | 9.434 | 3.493 | 2.701 | 3.625 | 2.603 |
| stscl_mux2_sfb1 | 10 | 100 | 3052 | 16.69 | 11.64 | 1.433 | 11.78 | 1.417 |
| stscl_mux2_sfb1 | 10 | 300 | 5990 | 32.76 | 34.93 | 0.938 | 35.07 | 0.934 |
| stscl_mux2_sfb1 | 10 | 1000 | 1.588e+04 | 86.85 | 116.4 | 0.746 | 116.6 | 0.745 |

## Reading the tables

**Eq. 7 as used.** Re-derived from eq. 6 with the same total current (I_SS = I_SS,C + 2 I_B, so I_SS,C = I_SS gamma_I / (1 + gamma_I) and I_B = I_SS / (2 (1 + gamma_I))), R_L1 = V_SW / I_SS, R_L2 = V_SW / I_SS,C and g_m6 = I_B / (n U_T): t_d,STSCL = ln2 C_L V_SW / I_SS and t_d,SFB = (1 + gamma_I) / I_SS (ln2 C_M V_SW / gamma_I + 3.2 n U_T C_L), so gamma_d = gamma_I / (1 + gamma_I) / (gamma_C + alpha gamma_I) with alpha = 3.2 n U_T / (ln2 V_SW). The printed eq. 7 has alpha / gamma_I in place of alpha gamma_I: that form grows with gamma_I towards 1 / gamma_C and has no optimum, while the re-derived one peaks at gamma_I = sqrt(gamma_C / alpha) (eq. 8) at 1 / (sqrt(gamma_C) + sqrt(alpha))^2 (eq. 9), and for a large C_L tends to 1 / (alpha (1 + gamma_I)), the paper's own remark after eq. 7 (tests/test_proof_ring.py checks the optimum of both forms against eqs. 8 and 9). The tables use the re-derived form; the printed one is beside it for comparison. n is kept in alpha in eqs. 7 and 9 alike (the paper's eqs. 8-10 drop it): the follower's n at its I_B, 1.246-1.254; U_T 25.86 mV; V_SW 240 mV.

**Which delay.** Around the ring the stage delays of any one measure add up to the period (each stage's output crossing is the next one's input crossing), so the differential and the single-ended delays both average to T / 16, and the period's t_d is the figure used for gamma_d. What the zero crossing hides is each leg: the leg transition times show the SFB's falling edge slewing on I_B / C_L (at its worst 3.4 x its rising edge), and the 'falling leg - zero' column how long after the pair's zero crossing the falling leg reaches the middle of its swing: up to 1.43 t_d, i.e. after the next stage has already switched. The following stage is a differential pair: its current moves with the difference of its inputs, which the fast (rising) leg carries through zero, so it is the differential crossing it sees, not the slow leg's middle (the period, the sum of the stages' differential delays, shows it); a single-ended delay taken on the falling leg alone would overstate the stage delay by that lag.

**Measured against eqs. 7 and 9.** Compared, not required to match. The differences: (1) C_L in the equations is the bank only; each node also carries the next stage's input C and the cell's own output C (plain 15.5 fF, SFB 1.1-3.6 fF), which load the plain stage's slow node but the SFB's fast one, so at small C_L the plain stage is relatively slower than eq. 6 says; (2) the SFB core swings V_SW_sfb_core = 290 mV on its longer load, not V_SW (its core term 1.21 x eq. 6's); (3) the 1.6 of eq. 5 is the paper's for V_SW = 200 mV with the follower turning off at once on a falling edge; (4) eq. 4's g_m6,s read as I_B / (n U_T) (the paper's 3.2 n_n U_T); a follower's source conductance is I_B / U_T, which would shrink the follower term n times; (5) C_M is the AC C of the core node at one DC level. At 1000 fF and 10 nA the measured gamma_d is 1.38 (gamma_I 0.1), 1.60 (gamma_I 0.33), 1.51 (gamma_I 0.5); eq. 7's large-C_L limit 1 / (alpha (1 + gamma_I)) gives 1.47, 1.21, 1.08. Eq. 6's two delays against the measured ones there: stscl_mux2 1.12 x eq. 6; stscl_mux2_sfb1_u10 0.92 x eq. 6 (1.09 x with n = 1); stscl_mux2_sfb1_u3 0.78 x eq. 6 (0.96 x with n = 1); stscl_mux2_sfb1 0.76 x eq. 6 (0.93 x with n = 1).

**Rings that stood still.** stscl_mux2_sfb1_u10 at 1 nA per stage (the bias fed 91 pA; 5 of 5 banks): the ring's current per stage 1.04-1.04 nA at the start, 0.102-0.102 nA at the run's end. The ring starts from the bench's DC operating point and its current then falls away from it while the legs rise together and the pairs lose their swing, whatever the bank. One such stage on the bias outside the ring, swept at DC, has a small-signal gain of about 2.5 at its balance (a throwaway check, not part of this flow), so the stage's DC gain is not what is short; which part leaves its operating point (the replica's loop at that reference current, or the ring) is not yet found. Rows of reports/not-yet-met.md.

## Aims not met

The SFB stage faster than the plain one at equal current from 100 fF up (issue 11); each miss, and the ring's own row, are rows of reports/not-yet-met.md:

- proof ring on the tiled ring's extracted netlist: no tiler yet (issue 13): the ring is assembled from the extracted cells (ring_netlist()), not extracted as one tiled block with its wiring
- proof ring oscillation stscl_mux2_sfb1_u10 1 nA 10 fF: the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d
- proof ring oscillation stscl_mux2_sfb1_u10 1 nA 30 fF: the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d
- proof ring oscillation stscl_mux2_sfb1_u10 1 nA 100 fF: the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d
- proof ring oscillation stscl_mux2_sfb1_u10 1 nA 300 fF: the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d
- proof ring oscillation stscl_mux2_sfb1_u10 1 nA 1000 fF: the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d
- proof ring gamma_d stscl_mux2_sfb1_u3 1 nA 100 fF: SFB stage (gamma_I 0.33) not faster than the plain one at equal current: gamma_d 0.786, aim above 1 from 100 fF
- proof ring gamma_d stscl_mux2_sfb1 1 nA 100 fF: SFB stage (gamma_I 0.5) not faster than the plain one at equal current: gamma_d 0.841, aim above 1 from 100 fF
- proof ring gamma_d stscl_mux2_sfb1_u10 10 nA 100 fF: SFB stage (gamma_I 0.1) not faster than the plain one at equal current: gamma_d 0.464, aim above 1 from 100 fF
- proof ring gamma_d stscl_mux2_sfb1_u10 10 nA 300 fF: SFB stage (gamma_I 0.1) not faster than the plain one at equal current: gamma_d 0.836, aim above 1 from 100 fF
- proof ring gamma_d stscl_mux2_sfb1_u3 10 nA 100 fF: SFB stage (gamma_I 0.33) not faster than the plain one at equal current: gamma_d 0.814, aim above 1 from 100 fF
- proof ring gamma_d stscl_mux2_sfb1 10 nA 100 fF: SFB stage (gamma_I 0.5) not faster than the plain one at equal current: gamma_d 0.878, aim above 1 from 100 fF

Plots (not committed): build/proof_ring/gamma_d.png (gamma_d against C_L with the eq. 7 and eq. 9 curves), build/proof_ring/stage_delay.png, build/proof_ring/energy.png.
