# Energy per transition against its floor

Written by `python -m flow.pdp` (`make pdp`). The extracted buffer, plain and with SFB outputs, on the extracted bias fed I_SS = 10 nA, tt 27 C, VDD 0.7 V, C_L on each output; t_d from the input's differential zero crossing to the output's (rising and falling averaged), I the cell's whole current (core and follower tails), E = VDD I t_d. Floor: ln2 VDD V_SW C_L (eq. 3, V_SW = 240 mV) on the external C alone, and on C_L plus the cell's own output C (reports/output-cap.md). Aim: E / floor(external) at most 1.2 from 30 fF up.

| cell | C_L (fF) | own C (fF) | t_d (ns) | I (nA) | swing (mV) | E (fJ) | E / floor(C_L) | E / floor(C_L + own) |
|---|---|---|---|---|---|---|---|---|
| stscl_buf | 10 | 12.20 | 397.0 | 10.04 | 246 | 2.790 | 2.40 | 1.08 |
| stscl_buf | 30 | 12.20 | 755.5 | 10.04 | 246 | 5.309 | 1.52 | 1.08 |
| stscl_buf | 100 | 12.20 | 2009.8 | 10.04 | 246 | 14.125 | 1.21 | 1.08 |
| stscl_buf | 300 | 12.20 | 5593.2 | 10.04 | 246 | 39.309 | 1.13 | 1.08 |
| stscl_buf_sfb1 | 10 | 0.72 | 349.2 | 30.02 | 253 | 7.337 | 6.30 | 5.88 |
| stscl_buf_sfb1 | 30 | 0.72 | 457.3 | 30.02 | 253 | 9.610 | 2.75 | 2.69 |
| stscl_buf_sfb1 | 100 | 0.72 | 784.0 | 30.03 | 253 | 16.481 | 1.42 | 1.41 |
| stscl_buf_sfb1 | 300 | 0.72 | 1265.3 | 30.04 | 253 | 26.603 | 0.76 | 0.76 |
| stscl_buf_sfb2 | 10 | 1.07 | 342.5 | 39.95 | 253 | 9.580 | 8.23 | 7.43 |
| stscl_buf_sfb2 | 30 | 1.07 | 402.3 | 39.95 | 253 | 11.250 | 3.22 | 3.11 |
| stscl_buf_sfb2 | 100 | 1.07 | 659.3 | 39.96 | 253 | 18.443 | 1.58 | 1.57 |
| stscl_buf_sfb2 | 300 | 1.07 | 1072.1 | 39.97 | 253 | 29.995 | 0.86 | 0.86 |
| stscl_buf_sfb4 | 10 | 1.09 | 341.4 | 49.87 | 253 | 11.917 | 10.23 | 9.23 |
| stscl_buf_sfb4 | 30 | 1.09 | 379.5 | 49.87 | 253 | 13.246 | 3.79 | 3.66 |
| stscl_buf_sfb4 | 100 | 1.09 | 581.8 | 49.87 | 253 | 20.311 | 1.74 | 1.73 |
| stscl_buf_sfb4 | 300 | 1.09 | 956.4 | 49.88 | 253 | 33.394 | 0.96 | 0.95 |
