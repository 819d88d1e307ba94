# Self-load: the C each cell puts on its own outputs

Written by `python -m flow.output_cap` (`make output-cap`). Extracted netlists (Magic, flow.extraction); total C by AC current injection at 100 kHz, tt 27 C, VDD 0.7 V, the cell held at its first input vector on the extracted bias (level: the node's DC voltage). Device C = total - wire - junction (a follower's output: not given, its total is wire + junction; see flow/output_cap.py). Aim: a plain output at most 5 fF.

| cell | node | level (V) | wire (fF) | junction (fF) | device (fF) | total (fF) |
|---|---|---|---|---|---|---|
| stscl_buf | Z | 0.454 | 0.86 | 9.46 | 1.88 | 12.20 |
| stscl_buf | Z_N | 0.700 | 0.86 | 9.46 | 1.35 | 11.67 |
| stscl_buf_sfb1 | Z | 0.217 | 0.72 | 0.00 | - | 0.72 |
| stscl_buf_sfb1 | Z_N | 0.470 | 0.72 | 0.00 | - | 0.72 |
| stscl_buf_sfb1 | core node (follower to Z) | 0.404 | 2.01 | 10.01 | 3.27 | 15.29 |
| stscl_buf_sfb1 | core node (follower to Z_N) | 0.700 | 2.01 | 10.01 | 2.23 | 14.25 |
| stscl_buf_sfb2 | Z | 0.206 | 1.07 | 0.00 | - | 1.07 |
| stscl_buf_sfb2 | Z_N | 0.459 | 1.07 | 0.00 | - | 1.07 |
| stscl_buf_sfb2 | core node (follower to Z) | 0.404 | 2.23 | 10.01 | 3.31 | 15.55 |
| stscl_buf_sfb2 | core node (follower to Z_N) | 0.700 | 2.23 | 10.01 | 2.23 | 14.47 |
| stscl_buf_sfb4 | Z | 0.198 | 1.09 | 0.00 | - | 1.09 |
| stscl_buf_sfb4 | Z_N | 0.451 | 1.09 | 0.00 | - | 1.09 |
| stscl_buf_sfb4 | core node (follower to Z) | 0.404 | 2.46 | 10.01 | 3.34 | 15.80 |
| stscl_buf_sfb4 | core node (follower to Z_N) | 0.700 | 2.46 | 10.01 | 2.22 | 14.69 |
| stscl_mux2 | Z | 0.454 | 0.97 | 9.46 | 5.79 | 16.21 |
| stscl_mux2 | Z_N | 0.700 | 0.96 | 9.46 | 1.67 | 12.08 |
| stscl_xor2 | Z | 0.455 | 1.04 | 9.46 | 2.45 | 12.95 |
| stscl_xor2 | Z_N | 0.699 | 1.10 | 9.46 | 1.71 | 12.27 |
| stscl_and2 | Z | 0.454 | 0.81 | 9.46 | 5.78 | 16.05 |
| stscl_and2 | Z_N | 0.700 | 0.97 | 9.46 | 1.65 | 12.07 |
| stscl_dlatch | Q | 0.454 | 2.03 | 9.46 | 5.71 | 17.19 |
| stscl_dlatch | Q_N | 0.700 | 2.01 | 9.46 | 2.29 | 13.75 |
| stscl_dff | Q | 0.454 | 2.06 | 9.46 | 6.21 | 17.73 |
| stscl_dff | Q_N | 0.700 | 2.04 | 9.46 | 2.01 | 13.50 |
| stscl_mux2_sfb1 | Z | 0.218 | 1.11 | 0.00 | - | 1.11 |
| stscl_mux2_sfb1 | Z_N | 0.470 | 1.11 | 0.00 | - | 1.11 |
| stscl_mux2_sfb1 | core node (follower to Z) | 0.405 | 2.50 | 10.01 | 7.74 | 20.25 |
| stscl_mux2_sfb1 | core node (follower to Z_N) | 0.700 | 2.49 | 10.01 | 2.48 | 14.99 |
| stscl_mux2_sfb2 | Z | 0.206 | 1.29 | 0.00 | - | 1.29 |
| stscl_mux2_sfb2 | Z_N | 0.459 | 1.29 | 0.00 | - | 1.29 |
| stscl_mux2_sfb2 | core node (follower to Z) | 0.405 | 2.54 | 10.01 | 7.78 | 20.32 |
| stscl_mux2_sfb2 | core node (follower to Z_N) | 0.700 | 2.53 | 10.01 | 2.53 | 15.07 |
| stscl_mux2_sfb4 | Z | 0.199 | 1.69 | 0.00 | - | 1.69 |
| stscl_mux2_sfb4 | Z_N | 0.451 | 1.69 | 0.00 | - | 1.69 |
| stscl_mux2_sfb4 | core node (follower to Z) | 0.405 | 2.72 | 10.01 | 7.67 | 20.40 |
| stscl_mux2_sfb4 | core node (follower to Z_N) | 0.700 | 2.71 | 10.01 | 2.48 | 15.20 |
| stscl_xor2_sfb1 | Z | 0.218 | 1.11 | 0.00 | - | 1.11 |
| stscl_xor2_sfb1 | Z_N | 0.469 | 1.11 | 0.00 | - | 1.11 |
| stscl_xor2_sfb1 | core node (follower to Z) | 0.405 | 2.55 | 10.01 | 3.86 | 16.42 |
| stscl_xor2_sfb1 | core node (follower to Z_N) | 0.699 | 2.64 | 10.01 | 2.45 | 15.10 |
| stscl_xor2_sfb2 | Z | 0.207 | 1.29 | 0.00 | - | 1.29 |
| stscl_xor2_sfb2 | Z_N | 0.458 | 1.29 | 0.00 | - | 1.29 |
| stscl_xor2_sfb2 | core node (follower to Z) | 0.405 | 2.58 | 10.01 | 3.86 | 16.46 |
| stscl_xor2_sfb2 | core node (follower to Z_N) | 0.699 | 2.67 | 10.01 | 2.53 | 15.22 |
| stscl_xor2_sfb4 | Z | 0.199 | 1.70 | 0.00 | - | 1.70 |
| stscl_xor2_sfb4 | Z_N | 0.451 | 1.69 | 0.00 | - | 1.69 |
| stscl_xor2_sfb4 | core node (follower to Z) | 0.405 | 2.77 | 10.01 | 3.82 | 16.60 |
| stscl_xor2_sfb4 | core node (follower to Z_N) | 0.699 | 2.86 | 10.01 | 2.48 | 15.35 |
| stscl_and2_sfb1 | Z | 0.217 | 1.10 | 0.00 | - | 1.10 |
| stscl_and2_sfb1 | Z_N | 0.470 | 1.31 | 0.00 | - | 1.31 |
| stscl_and2_sfb1 | core node (follower to Z) | 0.404 | 2.34 | 10.01 | 7.75 | 20.10 |
| stscl_and2_sfb1 | core node (follower to Z_N) | 0.700 | 2.51 | 10.01 | 2.46 | 14.98 |
| stscl_and2_sfb2 | Z | 0.206 | 1.29 | 0.00 | - | 1.29 |
| stscl_and2_sfb2 | Z_N | 0.459 | 1.43 | 0.00 | - | 1.43 |
| stscl_and2_sfb2 | core node (follower to Z) | 0.404 | 2.37 | 10.01 | 7.78 | 20.16 |
| stscl_and2_sfb2 | core node (follower to Z_N) | 0.700 | 2.54 | 10.01 | 2.51 | 15.06 |
| stscl_and2_sfb4 | Z | 0.198 | 1.69 | 0.00 | - | 1.69 |
| stscl_and2_sfb4 | Z_N | 0.451 | 1.83 | 0.00 | - | 1.83 |
| stscl_and2_sfb4 | core node (follower to Z) | 0.404 | 2.56 | 10.01 | 7.67 | 20.24 |
| stscl_and2_sfb4 | core node (follower to Z_N) | 0.700 | 2.72 | 10.01 | 2.46 | 15.20 |
| stscl_dlatch_sfb1 | Q | 0.217 | 1.11 | 0.00 | - | 1.11 |
| stscl_dlatch_sfb1 | Q_N | 0.470 | 1.11 | 0.00 | - | 1.11 |
| stscl_dlatch_sfb1 | core node (follower to Q) | 0.405 | 3.59 | 10.01 | 7.34 | 20.94 |
| stscl_dlatch_sfb1 | core node (follower to Q_N) | 0.700 | 3.52 | 10.01 | 3.11 | 16.64 |
| stscl_dlatch_sfb2 | Q | 0.206 | 1.29 | 0.00 | - | 1.29 |
| stscl_dlatch_sfb2 | Q_N | 0.459 | 1.29 | 0.00 | - | 1.29 |
| stscl_dlatch_sfb2 | core node (follower to Q) | 0.405 | 3.62 | 10.01 | 7.33 | 20.96 |
| stscl_dlatch_sfb2 | core node (follower to Q_N) | 0.700 | 3.55 | 10.01 | 3.16 | 16.73 |
| stscl_dlatch_sfb4 | Q | 0.198 | 1.70 | 0.00 | - | 1.70 |
| stscl_dlatch_sfb4 | Q_N | 0.451 | 1.70 | 0.00 | - | 1.70 |
| stscl_dlatch_sfb4 | core node (follower to Q) | 0.405 | 3.81 | 10.01 | 7.28 | 21.10 |
| stscl_dlatch_sfb4 | core node (follower to Q_N) | 0.700 | 3.74 | 10.01 | 3.11 | 16.86 |
| stscl_dff_sfb1 | Q | 0.217 | 1.15 | 0.00 | - | 1.15 |
| stscl_dff_sfb1 | Q_N | 0.470 | 1.15 | 0.00 | - | 1.15 |
| stscl_dff_sfb1 | core node (follower to Q_N) | 0.700 | 3.72 | 10.01 | 2.86 | 16.59 |
| stscl_dff_sfb1 | core node (follower to Q) | 0.404 | 3.79 | 10.01 | 8.26 | 22.06 |
| stscl_dff_sfb2 | Q | 0.206 | 1.33 | 0.00 | - | 1.33 |
| stscl_dff_sfb2 | Q_N | 0.459 | 1.33 | 0.00 | - | 1.33 |
| stscl_dff_sfb2 | core node (follower to Q_N) | 0.700 | 3.83 | 10.01 | 2.91 | 16.75 |
| stscl_dff_sfb2 | core node (follower to Q) | 0.404 | 3.90 | 10.01 | 8.29 | 22.20 |
| stscl_dff_sfb4 | Q | 0.198 | 1.75 | 0.00 | - | 1.75 |
| stscl_dff_sfb4 | Q_N | 0.451 | 1.75 | 0.00 | - | 1.75 |
| stscl_dff_sfb4 | core node (follower to Q_N) | 0.700 | 4.12 | 10.01 | 2.86 | 16.99 |
| stscl_dff_sfb4 | core node (follower to Q) | 0.404 | 4.18 | 10.01 | 8.19 | 22.38 |
| stscl_from_cmos | Z | 0.453 | 0.87 | 9.46 | 1.87 | 12.20 |
| stscl_from_cmos | Z_N | 0.700 | 0.88 | 9.46 | 1.33 | 11.67 |

## The junction model

The kit gives no NWell-to-substrate junction for a plain NWell: its process spec lists only source/drain junctions, and the only NWell-to-substrate model in diodes.lib is `ddnwpsub`, the outer junction of the `isolbox` (an NWell over nBuLay). flow.extraction takes it as the nearest model, at zero bias (verify/junction_cap.py): area term cj 70.13 aF/um2, perimeter term cjsw 471.3 aF/um, and a fixed corner term of 5.61 fF per well (doutcapcorner_mod, pj = 14.4 um whatever the well's size).

On stscl_buf's load well (3.4632 um2, 7.640 um, on Z_N): area 0.24 + perimeter 3.60 + corner 5.61 = 9.46 fF at 0 V. The well sits at its output's level, reverse-biased to the substrate: the same ddnwpsub in ngspice (dio_tt) gives 0.00 V 9.46 fF, 0.46 V 7.88 fF, 0.70 V 7.39 fF. Zero bias is kept (the conservative choice: nothing in the kit measures a plain NWell); it costs 1.58 fF per output against the low level at VDD 0.7 V, and the corner term is 59 % of it: a smaller well saves only its area and perimeter terms.
