# Ring-oscillator proof: gamma_d against C_L, energy per transition against its floor

Written by `python -m flow.proof_ring` (`make proof-ring`; the bench is its docstring). Inputs (sha256 of the extracted netlists, the tiled block's among them, sizing.json, flow/proof_ring.py, flow/output_cap.py, sizing/slope.py, flow/tiles_extraction.py and the bench): `f942d5615bddddf1bfe1b70185382d16c5e07a1d6f34494d4bbf99db6a08ad35`

Rings of 8 extracted stscl_mux2 stages used as buffers (S held low, B held; the first stage takes the last one's pair crossed: the inversion), plain (the tiled ring) and with SFB outputs (drive 1, drawn with 10, 3, 2 tail units per follower: gamma_I = 0.1, 0.33, 0.5; cells stscl_mux2_sfb1_u10, stscl_mux2_sfb1_u3, stscl_mux2_sfb1, each extracted and matched by netgen to the family's CDL), on the extracted stscl_bias, tt 27 C, VDD 0.7 V, at a total current per stage of 1 and 10 nA (the bias fed I_total / (1 + units) for an SFB ring, I_total for the plain one). C_L: the capacitor bank on each leg of every stage's output (ideal capacitors: the drawn bank is not yet tiled). **The plain ring is the tiled block's extracted netlist** (make tiles' merged GDS, flow.tiles_extraction: Magic, netgen-matched to the routed netlist, the load wells' junction C): its stages with their routed wiring (C lines on a ring node 12.4-18.1 fF; on the separately extracted cell's output 10.4-10.4 fF), S / B held by its own stscl_from_cmos on the kit's tie cell, its own replica bias, and the divider's first stscl_dff clocked by the last stage; only the stages' devices draw from the measured supply (ngspice with KLU). **The SFB rings are assembled from their extracted cells**, without wiring (not tiled: a row of reports/not-yet-met.md), on the extracted stscl_bias. The netlists are made in one function, flow.proof_ring.ring_netlist.

Run time of the study: 1354 s wall.

## Stage delay

t_d = T / (2 x 8) from the period T (the mean over 2 periods after 3). Beside it, per stage and edge (the mean over the stages): differential (input pair's zero crossing to the output pair's) and single-ended (an input leg through the middle of its swing to the output leg it drives through the middle of its own) delays, for the output leg rising and falling; each output leg's middle crossing less its pair's zero crossing (rising leg, falling leg: what the zero crossing hides); the legs' 20%-80% transition times. I: the ring's VDD current per stage (a ring that stood still: at the run's end); a ring that stood still: its last stage's largest |Z - Z_N| in the run's second half (mV) in the swing column and its legs' mean level.

| stage | gamma_I | I_total (nA) | C_L (fF) | T (us) | t_d (ns) | diff. rise (ns) | diff. fall (ns) | s.e. rise (ns) | s.e. fall (ns) | rising leg - zero (ns) | falling leg - zero (ns) | leg rise (ns) | leg fall (ns) | fall / rise | I (nA) | swing (mV) | low / high level (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_mux2 | - | 1 | 10 | 77.014 | 4813.4 | 5022 | 4673 | 4813 | 4813 | 554.1 | -406 | 1.056e+04 | 7917 | 0.75 | 1.0229 | 240 | 0.459 / 0.699 |
| stscl_mux2 | - | 1 | 30 | 133.57 | 8348.2 | 8619 | 8146 | 8348 | 8348 | 791.8 | -607.4 | 1.786e+04 | 1.4e+04 | 0.78 | 1.0238 | 241 | 0.458 / 0.699 |
| stscl_mux2 | - | 1 | 100 | 329.99 | 20624 | 2.112e+04 | 2.02e+04 | 2.062e+04 | 2.062e+04 | 1591 | -1270 | 4.322e+04 | 3.503e+04 | 0.81 | 1.0247 | 240 | 0.459 / 0.699 |
| stscl_mux2 | - | 1 | 300 | 891.86 | 55741 | 5.675e+04 | 5.481e+04 | 5.574e+04 | 5.574e+04 | 3910 | -3171 | 1.161e+05 | 9.507e+04 | 0.82 | 1.0242 | 241 | 0.459 / 0.699 |
| stscl_mux2 | - | 1 | 1000 | 2857.2 | 1.7858e+05 | 1.813e+05 | 1.76e+05 | 1.786e+05 | 1.786e+05 | 1.194e+04 | -9764 | 3.707e+05 | 3.051e+05 | 0.82 | 1.0241 | 241 | 0.459 / 0.699 |
| stscl_mux2_sfb1_u10 | 0.1 | 1 | 10 | no oscillation | - | - | - | - | - | - | - | - | - | - | 0.1023 | 36.7 | 0.584 (mean) |
| stscl_mux2_sfb1_u10 | 0.1 | 1 | 30 | no oscillation | - | - | - | - | - | - | - | - | - | - | 0.1023 | 42.9 | 0.585 (mean) |
| stscl_mux2_sfb1_u10 | 0.1 | 1 | 100 | no oscillation | - | - | - | - | - | - | - | - | - | - | 0.10228 | 44.9 | 0.586 (mean) |
| stscl_mux2_sfb1_u10 | 0.1 | 1 | 300 | no oscillation | - | - | - | - | - | - | - | - | - | - | 0.10217 | 30.2 | 0.588 (mean) |
| stscl_mux2_sfb1_u10 | 0.1 | 1 | 1000 | no oscillation | - | - | - | - | - | - | - | - | - | - | 0.1021 | 17.2 | 0.589 (mean) |
| stscl_mux2_sfb1_u3 | 0.33 | 1 | 10 | 220.22 | 13764 | 1.418e+04 | 1.333e+04 | 1.376e+04 | 1.376e+04 | 3190 | -1784 | 3.374e+04 | 1.809e+04 | 0.54 | 1.0334 | 240 | 0.316 / 0.556 |
| stscl_mux2_sfb1_u3 | 0.33 | 1 | 30 | 254.48 | 15905 | 1.628e+04 | 1.552e+04 | 1.591e+04 | 1.59e+04 | 2118 | -1228 | 3.402e+04 | 1.925e+04 | 0.57 | 1.0328 | 241 | 0.316 / 0.556 |
| stscl_mux2_sfb1_u3 | 0.33 | 1 | 100 | 416.01 | 26001 | 2.641e+04 | 2.558e+04 | 2.6e+04 | 2.6e+04 | -3656 | 3974 | 3.817e+04 | 4.066e+04 | 1.07 | 1.0364 | 241 | 0.315 / 0.556 |
| stscl_mux2_sfb1_u3 | 0.33 | 1 | 300 | 779.29 | 48706 | 4.935e+04 | 4.805e+04 | 4.871e+04 | 4.871e+04 | -1.547e+04 | 3.171e+04 | 5.504e+04 | 1.165e+05 | 2.12 | 1.0372 | 241 | 0.316 / 0.556 |
| stscl_mux2_sfb1_u3 | 0.33 | 1 | 1000 | 1902.7 | 1.1892e+05 | 1.201e+05 | 1.177e+05 | 1.189e+05 | 1.189e+05 | -4.842e+04 | 1.375e+05 | 1.282e+05 | 3.82e+05 | 2.98 | 1.0379 | 240 | 0.317 / 0.556 |
| stscl_mux2_sfb1 | 0.5 | 1 | 10 | 170.46 | 10654 | 1.094e+04 | 1.036e+04 | 1.065e+04 | 1.065e+04 | 2146 | -1193 | 2.512e+04 | 1.354e+04 | 0.54 | 1.0283 | 240 | 0.319 / 0.559 |
| stscl_mux2_sfb1 | 0.5 | 1 | 30 | 217.33 | 13583 | 1.384e+04 | 1.332e+04 | 1.358e+04 | 1.358e+04 | 464.7 | -309.1 | 2.57e+04 | 1.689e+04 | 0.66 | 1.0313 | 241 | 0.319 / 0.560 |
| stscl_mux2_sfb1 | 0.5 | 1 | 100 | 387.7 | 24231 | 2.459e+04 | 2.386e+04 | 2.423e+04 | 2.423e+04 | -5407 | 7779 | 3.134e+04 | 4.507e+04 | 1.44 | 1.032 | 241 | 0.319 / 0.560 |
| stscl_mux2_sfb1 | 0.5 | 1 | 300 | 766 | 47875 | 4.846e+04 | 4.729e+04 | 4.788e+04 | 4.788e+04 | -1.728e+04 | 4.162e+04 | 5.197e+04 | 1.309e+05 | 2.52 | 1.0338 | 241 | 0.319 / 0.560 |
| stscl_mux2_sfb1 | 0.5 | 1 | 1000 | 2020.8 | 1.263e+05 | 1.275e+05 | 1.251e+05 | 1.263e+05 | 1.263e+05 | -5.372e+04 | 1.598e+05 | 1.372e+05 | 4.292e+05 | 3.13 | 1.0328 | 239 | 0.320 / 0.559 |
| stscl_mux2 | - | 10 | 10 | 7.9232 | 495.2 | 512.5 | 485.1 | 495.2 | 495.2 | 22.77 | -18.32 | 1006 | 848.4 | 0.84 | 9.962 | 244 | 0.455 / 0.700 |
| stscl_mux2 | - | 10 | 30 | 13.821 | 863.79 | 889.4 | 845.6 | 863.8 | 863.8 | 24.96 | -21.21 | 1704 | 1514 | 0.89 | 9.9793 | 244 | 0.455 / 0.700 |
| stscl_mux2 | - | 10 | 100 | 34.517 | 2157.3 | 2197 | 2125 | 2157 | 2157 | 42.3 | -37.35 | 4171 | 3823 | 0.92 | 9.9736 | 245 | 0.455 / 0.699 |
| stscl_mux2 | - | 10 | 300 | 93.474 | 5842.1 | 5926 | 5766 | 5842 | 5842 | 83.11 | -74.68 | 1.12e+04 | 1.042e+04 | 0.93 | 9.9733 | 245 | 0.455 / 0.699 |
| stscl_mux2 | - | 10 | 1000 | 299.71 | 18732 | 1.895e+04 | 1.852e+04 | 1.873e+04 | 1.873e+04 | 217 | -196.7 | 3.581e+04 | 3.351e+04 | 0.94 | 9.9739 | 245 | 0.455 / 0.699 |
| stscl_mux2_sfb1_u10 | 0.1 | 10 | 10 | 63.091 | 3943.2 | 3994 | 3892 | 3943 | 3943 | 770.7 | -458.6 | 9553 | 5485 | 0.57 | 10.15 | 241 | 0.250 / 0.490 |
| stscl_mux2_sfb1_u10 | 0.1 | 10 | 30 | 65.158 | 4072.4 | 4123 | 4022 | 4072 | 4072 | 750.7 | -445.5 | 9562 | 5491 | 0.57 | 10.156 | 241 | 0.250 / 0.490 |
| stscl_mux2_sfb1_u10 | 0.1 | 10 | 100 | 74.585 | 4661.5 | 4709 | 4614 | 4662 | 4662 | 493.7 | -297.5 | 9614 | 5701 | 0.59 | 10.16 | 241 | 0.250 / 0.491 |
| stscl_mux2_sfb1_u10 | 0.1 | 10 | 300 | 113.24 | 7077.5 | 7133 | 7022 | 7077 | 7077 | -884.4 | 880.5 | 1.046e+04 | 1.026e+04 | 0.98 | 10.156 | 241 | 0.250 / 0.491 |
| stscl_mux2_sfb1_u10 | 0.1 | 10 | 1000 | 219.97 | 13748 | 1.387e+04 | 1.363e+04 | 1.375e+04 | 1.375e+04 | -4441 | 9249 | 1.501e+04 | 3.249e+04 | 2.16 | 10.183 | 241 | 0.249 / 0.491 |
| stscl_mux2_sfb1_u3 | 0.33 | 10 | 10 | 22.685 | 1417.8 | 1434 | 1402 | 1418 | 1418 | 201.7 | -125.1 | 3162 | 1917 | 0.61 | 10.033 | 242 | 0.254 / 0.496 |
| stscl_mux2_sfb1_u3 | 0.33 | 10 | 30 | 26.148 | 1634.3 | 1649 | 1620 | 1634 | 1634 | 97.68 | -62.87 | 3186 | 2026 | 0.64 | 10.024 | 242 | 0.254 / 0.496 |
| stscl_mux2_sfb1_u3 | 0.33 | 10 | 100 | 42.147 | 2634.2 | 2650 | 2618 | 2634 | 2634 | -473.1 | 556 | 3590 | 4187 | 1.17 | 10.051 | 242 | 0.254 / 0.496 |
| stscl_mux2_sfb1_u3 | 0.33 | 10 | 300 | 77.572 | 4848.3 | 4881 | 4815 | 4848 | 4848 | -1668 | 3685 | 5190 | 1.201e+04 | 2.31 | 10.06 | 242 | 0.254 / 0.496 |
| stscl_mux2_sfb1_u3 | 0.33 | 10 | 1000 | 187.73 | 11733 | 1.182e+04 | 1.164e+04 | 1.173e+04 | 1.173e+04 | -5137 | 1.528e+04 | 1.226e+04 | 3.931e+04 | 3.21 | 10.082 | 241 | 0.255 / 0.496 |
| stscl_mux2_sfb1 | 0.5 | 10 | 10 | 17.576 | 1098.5 | 1109 | 1088 | 1098 | 1098 | 124.9 | -77.7 | 2349 | 1442 | 0.61 | 9.98 | 243 | 0.256 / 0.499 |
| stscl_mux2_sfb1 | 0.5 | 10 | 30 | 22.264 | 1391.5 | 1401 | 1382 | 1391 | 1391 | -37.3 | 27.81 | 2407 | 1766 | 0.73 | 9.9905 | 243 | 0.256 / 0.499 |
| stscl_mux2_sfb1 | 0.5 | 10 | 100 | 38.974 | 2435.9 | 2449 | 2422 | 2436 | 2436 | -623.5 | 975.4 | 2939 | 4647 | 1.58 | 9.9983 | 243 | 0.256 / 0.499 |
| stscl_mux2_sfb1 | 0.5 | 10 | 300 | 75.802 | 4737.6 | 4770 | 4705 | 4738 | 4738 | -1843 | 4758 | 4911 | 1.351e+04 | 2.75 | 10.027 | 242 | 0.257 / 0.499 |
| stscl_mux2_sfb1 | 0.5 | 10 | 1000 | 198.81 | 12426 | 1.251e+04 | 1.234e+04 | 1.243e+04 | 1.243e+04 | -5707 | 1.768e+04 | 1.317e+04 | 4.413e+04 | 3.35 | 10.016 | 240 | 0.259 / 0.499 |

## gamma_d

gamma_d = t_d(plain) / t_d(SFB) at the same total current per stage; beside it the PDP ratio (the same with the measured currents: what gamma_d is at exactly equal power). Eq. 7 (re-derived from eq. 6, see below), eq. 7 as printed, and eq. 9 (the best gamma_I's gamma_d) with gamma_C = C_M / C_L (C_L: the bank) and n the follower's slope factor at its I_B. C_M (the core node's C, flow.output_cap: the mean of the two core nodes): stscl_mux2_sfb1_u10 18.62 fF, stscl_mux2_sfb1_u3 17.70 fF, stscl_mux2_sfb1 17.62 fF.

| I_total (nA) | gamma_I | C_L (fF) | gamma_d | PDP ratio | eq. 7 | eq. 7 as printed | eq. 9 | C_M (fF) | I_B (nA) | n |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.1 | 10 | no oscillation | - | 0.047 | 0.011 | 0.216 | 18.62 | 0.4545 | 1.252 |
| 1 | 0.1 | 30 | no oscillation | - | 0.133 | 0.013 | 0.402 | 18.62 | 0.4545 | 1.252 |
| 1 | 0.1 | 100 | no oscillation | - | 0.366 | 0.014 | 0.671 | 18.62 | 0.4545 | 1.252 |
| 1 | 0.1 | 300 | no oscillation | - | 0.731 | 0.014 | 0.927 | 18.62 | 0.4545 | 1.252 |
| 1 | 0.1 | 1000 | no oscillation | - | 1.123 | 0.015 | 1.167 | 18.62 | 0.4545 | 1.252 |
| 1 | 0.33 | 10 | 0.350 | 0.346 | 0.126 | 0.069 | 0.223 | 17.70 | 0.375 | 1.253 |
| 1 | 0.33 | 30 | 0.525 | 0.520 | 0.313 | 0.102 | 0.412 | 17.70 | 0.375 | 1.253 |
| 1 | 0.33 | 100 | 0.793 | 0.784 | 0.650 | 0.122 | 0.683 | 17.70 | 0.375 | 1.253 |
| 1 | 0.33 | 300 | 1.144 | 1.130 | 0.937 | 0.130 | 0.938 | 17.70 | 0.375 | 1.253 |
| 1 | 0.33 | 1000 | 1.502 | 1.482 | 1.109 | 0.132 | 1.175 | 17.70 | 0.375 | 1.253 |
| 1 | 0.5 | 10 | 0.452 | 0.449 | 0.161 | 0.111 | 0.223 | 17.62 | 0.3333 | 1.254 |
| 1 | 0.5 | 30 | 0.615 | 0.610 | 0.371 | 0.182 | 0.413 | 17.62 | 0.3333 | 1.254 |
| 1 | 0.5 | 100 | 0.851 | 0.845 | 0.683 | 0.234 | 0.684 | 17.62 | 0.3333 | 1.254 |
| 1 | 0.5 | 300 | 1.164 | 1.154 | 0.899 | 0.255 | 0.939 | 17.62 | 0.3333 | 1.254 |
| 1 | 0.5 | 1000 | 1.414 | 1.402 | 1.012 | 0.264 | 1.175 | 17.62 | 0.3333 | 1.254 |
| 10 | 0.1 | 10 | 0.126 | 0.123 | 0.047 | 0.011 | 0.216 | 18.62 | 4.545 | 1.246 |
| 10 | 0.1 | 30 | 0.212 | 0.208 | 0.133 | 0.013 | 0.403 | 18.62 | 4.545 | 1.246 |
| 10 | 0.1 | 100 | 0.463 | 0.454 | 0.366 | 0.014 | 0.673 | 18.62 | 4.545 | 1.246 |
| 10 | 0.1 | 300 | 0.825 | 0.811 | 0.733 | 0.015 | 0.931 | 18.62 | 4.545 | 1.246 |
| 10 | 0.1 | 1000 | 1.363 | 1.335 | 1.128 | 0.015 | 1.172 | 18.62 | 4.545 | 1.246 |
| 10 | 0.33 | 10 | 0.349 | 0.347 | 0.126 | 0.069 | 0.223 | 17.70 | 3.75 | 1.246 |
| 10 | 0.33 | 30 | 0.529 | 0.526 | 0.314 | 0.102 | 0.413 | 17.70 | 3.75 | 1.246 |
| 10 | 0.33 | 100 | 0.819 | 0.813 | 0.652 | 0.123 | 0.685 | 17.70 | 3.75 | 1.246 |
| 10 | 0.33 | 300 | 1.205 | 1.195 | 0.941 | 0.130 | 0.942 | 17.70 | 3.75 | 1.246 |
| 10 | 0.33 | 1000 | 1.596 | 1.579 | 1.115 | 0.133 | 1.181 | 17.70 | 3.75 | 1.246 |
| 10 | 0.5 | 10 | 0.451 | 0.450 | 0.161 | 0.111 | 0.224 | 17.62 | 3.333 | 1.246 |
| 10 | 0.5 | 30 | 0.621 | 0.620 | 0.372 | 0.182 | 0.414 | 17.62 | 3.333 | 1.246 |
| 10 | 0.5 | 100 | 0.886 | 0.883 | 0.686 | 0.235 | 0.686 | 17.62 | 3.333 | 1.246 |
| 10 | 0.5 | 300 | 1.233 | 1.227 | 0.904 | 0.257 | 0.943 | 17.62 | 3.333 | 1.246 |
| 10 | 0.5 | 1000 | 1.508 | 1.501 | 1.018 | 0.265 | 1.181 | 17.62 | 3.333 | 1.246 |

## Energy per transition

E = VDD (Q / 8) t_d / T = VDD I t_d: the energy of one stage switching at its full rate (Q the ring's VDD charge per period; a stage makes 2 of the ring's 16 transitions a period, so the ring's energy per transition, VDD Q / 16, is 8 x E). Floor: ln2 VDD V_SW C (eq. 3, V_SW = 240 mV) on the bank's C (external) and on the bank's C plus the cell's own output C (flow.pdp.own_c: plain, the output's AC total; SFB, its wire + junction). Own C: stscl_mux2 16.21 fF, stscl_mux2_sfb1_u10 3.68 fF, stscl_mux2_sfb1_u3 1.29 fF, stscl_mux2_sfb1 1.11 fF.

| stage | I_total (nA) | C_L (fF) | Q per period (fC) | E (fJ) | floor, external (fJ) | E / floor(C_L) | floor, own C (fJ) | E / floor(C_L + own) |
|---|---|---|---|---|---|---|---|---|
| stscl_mux2 | 1 | 10 | 630.2 | 3.446 | 1.164 | 2.960 | 3.052 | 1.129 |
| stscl_mux2 | 1 | 30 | 1094 | 5.983 | 3.493 | 1.713 | 5.381 | 1.112 |
| stscl_mux2 | 1 | 100 | 2705 | 14.79 | 11.64 | 1.270 | 13.53 | 1.093 |
| stscl_mux2 | 1 | 300 | 7308 | 39.96 | 34.93 | 1.144 | 36.82 | 1.085 |
| stscl_mux2 | 1 | 1000 | 2.341e+04 | 128 | 116.4 | 1.099 | 118.3 | 1.082 |
| stscl_mux2_sfb1_u10 | 1 | 10 | no oscillation | - | 1.164 | - | 1.593 | - |
| stscl_mux2_sfb1_u10 | 1 | 30 | no oscillation | - | 3.493 | - | 3.922 | - |
| stscl_mux2_sfb1_u10 | 1 | 100 | no oscillation | - | 11.64 | - | 12.07 | - |
| stscl_mux2_sfb1_u10 | 1 | 300 | no oscillation | - | 34.93 | - | 35.36 | - |
| stscl_mux2_sfb1_u10 | 1 | 1000 | no oscillation | - | 116.4 | - | 116.9 | - |
| stscl_mux2_sfb1_u3 | 1 | 10 | 1821 | 9.956 | 1.164 | 8.550 | 1.315 | 7.571 |
| stscl_mux2_sfb1_u3 | 1 | 30 | 2103 | 11.5 | 3.493 | 3.291 | 3.644 | 3.155 |
| stscl_mux2_sfb1_u3 | 1 | 100 | 3449 | 18.86 | 11.64 | 1.620 | 11.8 | 1.599 |
| stscl_mux2_sfb1_u3 | 1 | 300 | 6466 | 35.36 | 34.93 | 1.012 | 35.09 | 1.008 |
| stscl_mux2_sfb1_u3 | 1 | 1000 | 1.58e+04 | 86.4 | 116.4 | 0.742 | 116.6 | 0.741 |
| stscl_mux2_sfb1 | 1 | 10 | 1402 | 7.669 | 1.164 | 6.585 | 1.293 | 5.930 |
| stscl_mux2_sfb1 | 1 | 30 | 1793 | 9.805 | 3.493 | 2.807 | 3.622 | 2.707 |
| stscl_mux2_sfb1 | 1 | 100 | 3201 | 17.5 | 11.64 | 1.503 | 11.77 | 1.487 |
| stscl_mux2_sfb1 | 1 | 300 | 6335 | 34.64 | 34.93 | 0.992 | 35.06 | 0.988 |
| stscl_mux2_sfb1 | 1 | 1000 | 1.67e+04 | 91.31 | 116.4 | 0.784 | 116.6 | 0.783 |
| stscl_mux2 | 10 | 10 | 631.4 | 3.453 | 1.164 | 2.965 | 3.052 | 1.131 |
| stscl_mux2 | 10 | 30 | 1103 | 6.034 | 3.493 | 1.727 | 5.381 | 1.121 |
| stscl_mux2 | 10 | 100 | 2754 | 15.06 | 11.64 | 1.293 | 13.53 | 1.113 |
| stscl_mux2 | 10 | 300 | 7458 | 40.79 | 34.93 | 1.167 | 36.82 | 1.108 |
| stscl_mux2 | 10 | 1000 | 2.391e+04 | 130.8 | 116.4 | 1.123 | 118.3 | 1.105 |
| stscl_mux2_sfb1_u10 | 10 | 10 | 5123 | 28.02 | 1.164 | 24.059 | 1.593 | 17.592 |
| stscl_mux2_sfb1_u10 | 10 | 30 | 5294 | 28.95 | 3.493 | 8.287 | 3.922 | 7.382 |
| stscl_mux2_sfb1_u10 | 10 | 100 | 6062 | 33.15 | 11.64 | 2.847 | 12.07 | 2.746 |
| stscl_mux2_sfb1_u10 | 10 | 300 | 9200 | 50.31 | 34.93 | 1.440 | 35.36 | 1.423 |
| stscl_mux2_sfb1_u10 | 10 | 1000 | 1.792e+04 | 97.99 | 116.4 | 0.842 | 116.9 | 0.838 |
| stscl_mux2_sfb1_u3 | 10 | 10 | 1821 | 9.957 | 1.164 | 8.551 | 1.315 | 7.571 |
| stscl_mux2_sfb1_u3 | 10 | 30 | 2097 | 11.47 | 3.493 | 3.283 | 3.644 | 3.147 |
| stscl_mux2_sfb1_u3 | 10 | 100 | 3389 | 18.53 | 11.64 | 1.592 | 11.8 | 1.571 |
| stscl_mux2_sfb1_u3 | 10 | 300 | 6243 | 34.14 | 34.93 | 0.977 | 35.09 | 0.973 |
| stscl_mux2_sfb1_u3 | 10 | 1000 | 1.514e+04 | 82.81 | 116.4 | 0.711 | 116.6 | 0.710 |
| stscl_mux2_sfb1 | 10 | 10 | 1403 | 7.674 | 1.164 | 6.590 | 1.293 | 5.934 |
| stscl_mux2_sfb1 | 10 | 30 | 1779 | 9.731 | 3.493 | 2.786 | 3.622 | 2.687 |
| stscl_mux2_sfb1 | 10 | 100 | 3117 | 17.05 | 11.64 | 1.464 | 11.77 | 1.448 |
| stscl_mux2_sfb1 | 10 | 300 | 6081 | 33.25 | 34.93 | 0.952 | 35.06 | 0.948 |
| stscl_mux2_sfb1 | 10 | 1000 | 1.593e+04 | 87.12 | 116.4 | 0.748 | 116.6 | 0.747 |

## Reading the tables

**Eq. 7 as used.** Re-derived from eq. 6 with the same total current (I_SS = I_SS,C + 2 I_B, so I_SS,C = I_SS gamma_I / (1 + gamma_I) and I_B = I_SS / (2 (1 + gamma_I))), R_L1 = V_SW / I_SS, R_L2 = V_SW / I_SS,C and g_m6 = I_B / (n U_T): t_d,STSCL = ln2 C_L V_SW / I_SS and t_d,SFB = (1 + gamma_I) / I_SS (ln2 C_M V_SW / gamma_I + 3.2 n U_T C_L), so gamma_d = gamma_I / (1 + gamma_I) / (gamma_C + alpha gamma_I) with alpha = 3.2 n U_T / (ln2 V_SW). The printed eq. 7 has alpha / gamma_I in place of alpha gamma_I: that form grows with gamma_I towards 1 / gamma_C and has no optimum, while the re-derived one peaks at gamma_I = sqrt(gamma_C / alpha) (eq. 8) at 1 / (sqrt(gamma_C) + sqrt(alpha))^2 (eq. 9), and for a large C_L tends to 1 / (alpha (1 + gamma_I)), the paper's own remark after eq. 7 (tests/test_proof_ring.py checks the optimum of both forms against eqs. 8 and 9). The tables use the re-derived form; the printed one is beside it for comparison. n is kept in alpha in eqs. 7 and 9 alike (the paper's eqs. 8-10 drop it): the follower's n at its I_B, 1.246-1.254; U_T 25.86 mV; V_SW 240 mV.

**Which delay.** Around the ring the stage delays of any one measure add up to the period (each stage's output crossing is the next one's input crossing), so the differential and the single-ended delays both average to T / 16, and the period's t_d is the figure used for gamma_d. What the zero crossing hides is each leg: the leg transition times show the SFB's falling edge slewing on I_B / C_L (at its worst 3.4 x its rising edge), and the 'falling leg - zero' column how long after the pair's zero crossing the falling leg reaches the middle of its swing: up to 1.42 t_d, i.e. after the next stage has already switched. The following stage is a differential pair: its current moves with the difference of its inputs, which the fast (rising) leg carries through zero, so it is the differential crossing it sees, not the slow leg's middle (the period, the sum of the stages' differential delays, shows it); a single-ended delay taken on the falling leg alone would overstate the stage delay by that lag.

**Measured against eqs. 7 and 9.** Compared, not required to match. The differences: (1) C_L in the equations is the bank only; each node also carries the next stage's input C and the cell's own output C (plain 16.2 fF, SFB 1.1-3.7 fF), which load the plain stage's slow node but the SFB's fast one, so at small C_L the plain stage is relatively slower than eq. 6 says; (2) the SFB core swings V_SW_sfb_core = 290 mV on its longer load, not V_SW (its core term 1.21 x eq. 6's); (3) the 1.6 of eq. 5 is the paper's for V_SW = 200 mV with the follower turning off at once on a falling edge; (4) eq. 4's g_m6,s read as I_B / (n U_T) (the paper's 3.2 n_n U_T); a follower's source conductance is I_B / U_T, which would shrink the follower term n times; (5) C_M is the AC C of the core node at one DC level. At 1000 fF and 10 nA the measured gamma_d is 1.36 (gamma_I 0.1), 1.60 (gamma_I 0.33), 1.51 (gamma_I 0.5); eq. 7's large-C_L limit 1 / (alpha (1 + gamma_I)) gives 1.47, 1.21, 1.08. Eq. 6's two delays against the measured ones there: stscl_mux2 1.13 x eq. 6; stscl_mux2_sfb1_u10 0.93 x eq. 6 (1.10 x with n = 1); stscl_mux2_sfb1_u3 0.79 x eq. 6 (0.96 x with n = 1); stscl_mux2_sfb1 0.76 x eq. 6 (0.93 x with n = 1).

**Rings that stood still.** stscl_mux2_sfb1_u10 at 1 nA per stage (the bias fed 91 pA; 5 of 5 banks): the ring's current per stage 1.04-1.04 nA at the start, 0.102-0.102 nA at the run's end. The ring starts from the bench's DC operating point and its current then falls away from it while the legs rise together and the pairs lose their swing, whatever the bank. One such stage on the bias outside the ring, swept at DC, has a small-signal gain of about 2.5 at its balance (a throwaway check, not part of this flow), so the stage's DC gain is not what is short; which part leaves its operating point (the replica's loop at that reference current, or the ring) is not yet found. Rows of reports/not-yet-met.md.

## Aims not met

The SFB stage faster than the plain one at equal current from 100 fF up (issue 11); each miss, and the ring's own row, are rows of reports/not-yet-met.md:

- proof ring SFB rings on tiled rings' extracted netlists: the plain ring is the tiled block's extraction (make tiles, flow/tiles_extraction.py); the SFB rings (gamma_I 0.1 / 0.33 / 0.5) are still assembled from their extracted cells, without wiring (the tiler tiles the plain ring only; the _u10 / _u3 variants are not in the library's LEF and GDS), so gamma_d sets a routed plain ring against unrouted SFB rings
- proof ring oscillation stscl_mux2_sfb1_u10 1 nA 10 fF: the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d
- proof ring oscillation stscl_mux2_sfb1_u10 1 nA 30 fF: the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d
- proof ring oscillation stscl_mux2_sfb1_u10 1 nA 100 fF: the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d
- proof ring oscillation stscl_mux2_sfb1_u10 1 nA 300 fF: the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d
- proof ring oscillation stscl_mux2_sfb1_u10 1 nA 1000 fF: the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d
- proof ring gamma_d stscl_mux2_sfb1_u3 1 nA 100 fF: SFB stage (gamma_I 0.33) not faster than the plain one at equal current: gamma_d 0.793, aim above 1 from 100 fF
- proof ring gamma_d stscl_mux2_sfb1 1 nA 100 fF: SFB stage (gamma_I 0.5) not faster than the plain one at equal current: gamma_d 0.851, aim above 1 from 100 fF
- proof ring gamma_d stscl_mux2_sfb1_u10 10 nA 100 fF: SFB stage (gamma_I 0.1) not faster than the plain one at equal current: gamma_d 0.463, aim above 1 from 100 fF
- proof ring gamma_d stscl_mux2_sfb1_u10 10 nA 300 fF: SFB stage (gamma_I 0.1) not faster than the plain one at equal current: gamma_d 0.825, aim above 1 from 100 fF
- proof ring gamma_d stscl_mux2_sfb1_u3 10 nA 100 fF: SFB stage (gamma_I 0.33) not faster than the plain one at equal current: gamma_d 0.819, aim above 1 from 100 fF
- proof ring gamma_d stscl_mux2_sfb1 10 nA 100 fF: SFB stage (gamma_I 0.5) not faster than the plain one at equal current: gamma_d 0.886, aim above 1 from 100 fF

Plots (not committed): build/proof_ring/gamma_d.png (gamma_d against C_L with the eq. 7 and eq. 9 curves), build/proof_ring/stage_delay.png, build/proof_ring/energy.png.
