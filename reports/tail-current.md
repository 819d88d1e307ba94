# Tail currents on the extracted cells, as a user biases them

Written by `python -m flow.tail_current` (`make tail-current`). Each tail of each extracted cell (Magic, flow.extraction) on the extracted stscl_bias fed one I_SS = 10 nA, its own current through a 0 V probe in series with its VSS terminal, at a DC operating point (first input vector, STSCL levels, VREF = VDD - V_SW). Stated value: I_SS per two tail units. The figure: within +-10 % at tt/ss/ff 27 C over VDD 0.5, 0.6, 0.7, 0.9, 1.2 V; at -40 C and 125 C the error is stated. 234 operating-point decks.

| cell | tail | tt 27 C | ss 27 C | ff 27 C | -40 C (stated) | 125 C (stated) | within +-10 % |
|---|---|---|---|---|---|---|---|
| stscl_buf | tail (A A_N) | -3.5 .. +5.6 % | -7.7 .. +3.5 % | -0.5 .. +7.7 % | -14.2 .. +5.9 % | -3.0 .. +12.9 % | yes |
| stscl_buf_sfb1 | tail (A A_N) | -3.8 .. +5.5 % | -8.0 .. +3.5 % | -1.1 .. +7.6 % | -14.8 .. +5.9 % | -3.7 .. +12.7 % | yes |
| stscl_buf_sfb1 | follower tail on Z | -23.7 .. +4.4 % | -67.7 .. +2.3 % | -6.3 .. +6.6 % | -97.3 .. +4.8 % | -13.0 .. +12.1 % | **no** |
| stscl_buf_sfb1 | follower tail on Z_N | -0.7 .. +6.4 % | -3.3 .. +4.5 % | +1.9 .. +8.4 % | -5.4 .. +6.7 % | +0.2 .. +13.8 % | yes |
| stscl_buf_sfb2 | follower tail on Z | -30.4 .. +4.3 % | -75.6 .. +2.2 % | -8.0 .. +6.5 % | -98.2 .. +4.7 % | -17.1 .. +12.0 % | **no** |
| stscl_buf_sfb2 | tail (A A_N) | -3.8 .. +5.5 % | -8.0 .. +3.5 % | -1.1 .. +7.6 % | -14.8 .. +5.9 % | -3.7 .. +12.7 % | yes |
| stscl_buf_sfb2 | follower tail on Z_N | -0.9 .. +6.3 % | -3.5 .. +4.4 % | +1.7 .. +8.4 % | -5.6 .. +6.6 % | -0.1 .. +13.7 % | yes |
| stscl_buf_sfb4 | follower tail on Z | -36.0 .. +4.2 % | -80.4 .. +2.1 % | -9.6 .. +6.4 % | -98.6 .. +4.7 % | -20.7 .. +11.9 % | **no** |
| stscl_buf_sfb4 | tail (A A_N) | -3.8 .. +5.5 % | -8.0 .. +3.5 % | -1.1 .. +7.6 % | -14.8 .. +5.9 % | -3.7 .. +12.7 % | yes |
| stscl_buf_sfb4 | follower tail on Z_N | -1.1 .. +6.3 % | -3.7 .. +4.4 % | +1.6 .. +8.3 % | -5.8 .. +6.6 % | -0.3 .. +13.6 % | yes |
| stscl_mux2 | tail (S S_N) | -4.2 .. +5.4 % | -10.0 .. +3.3 % | -0.9 .. +7.5 % | -22.6 .. +5.7 % | -3.8 .. +12.8 % | yes |
| stscl_xor2 | tail (B B_N) | -4.2 .. +5.4 % | -10.0 .. +3.3 % | -0.9 .. +7.5 % | -22.6 .. +5.7 % | -3.8 .. +12.8 % | yes |
| stscl_and2 | tail (B B_N) | -4.2 .. +5.4 % | -10.0 .. +3.3 % | -0.9 .. +7.5 % | -22.6 .. +5.7 % | -3.8 .. +12.8 % | yes |
| stscl_dlatch | tail (CK CK_N) | -4.2 .. +5.4 % | -10.0 .. +3.3 % | -0.9 .. +7.5 % | -22.6 .. +5.7 % | -3.8 .. +12.8 % | yes |
| stscl_dff | tail (CK CK_N) #1 | -4.2 .. +5.4 % | -10.0 .. +3.3 % | -0.9 .. +7.5 % | -22.6 .. +5.7 % | -3.8 .. +12.8 % | yes |
| stscl_dff | tail (CK CK_N) #2 | -4.2 .. +5.4 % | -22.5 .. +3.3 % | -0.9 .. +7.5 % | -22.6 .. +5.7 % | -6.0 .. +12.8 % | **no** |
| stscl_mux2_sfb1 | follower tail on Z_N | -0.7 .. +6.4 % | -3.3 .. +4.5 % | +1.9 .. +8.4 % | -5.4 .. +6.7 % | +0.1 .. +13.7 % | yes |
| stscl_mux2_sfb1 | tail (S S_N) | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.3 .. +7.5 % | -23.1 .. +5.7 % | -4.3 .. +12.6 % | **no** |
| stscl_mux2_sfb1 | follower tail on Z | -23.2 .. +4.4 % | -64.9 .. +2.3 % | -6.2 .. +6.6 % | -95.1 .. +4.8 % | -12.6 .. +12.1 % | **no** |
| stscl_mux2_sfb2 | tail (S S_N) | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.3 .. +7.5 % | -23.1 .. +5.7 % | -4.3 .. +12.7 % | **no** |
| stscl_mux2_sfb2 | follower tail on Z | -29.7 .. +4.3 % | -73.1 .. +2.2 % | -7.9 .. +6.5 % | -96.7 .. +4.7 % | -16.5 .. +12.0 % | **no** |
| stscl_mux2_sfb2 | follower tail on Z_N | -0.9 .. +6.3 % | -3.5 .. +4.4 % | +1.7 .. +8.4 % | -5.6 .. +6.6 % | -0.1 .. +13.7 % | yes |
| stscl_mux2_sfb4 | follower tail on Z | -35.2 .. +4.2 % | -78.2 .. +2.1 % | -9.4 .. +6.4 % | -97.5 .. +4.7 % | -20.0 .. +11.9 % | **no** |
| stscl_mux2_sfb4 | follower tail on Z_N | -1.1 .. +6.3 % | -3.7 .. +4.4 % | +1.6 .. +8.3 % | -5.8 .. +6.6 % | -0.3 .. +13.6 % | yes |
| stscl_mux2_sfb4 | tail (S S_N) | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.3 .. +7.5 % | -23.1 .. +5.7 % | -4.3 .. +12.7 % | **no** |
| stscl_xor2_sfb1 | follower tail on Z_N | -0.7 .. +6.4 % | -3.3 .. +4.5 % | +1.9 .. +8.4 % | -5.4 .. +6.7 % | +0.1 .. +13.7 % | yes |
| stscl_xor2_sfb1 | tail (B B_N) | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.3 .. +7.5 % | -23.1 .. +5.7 % | -4.3 .. +12.7 % | **no** |
| stscl_xor2_sfb1 | follower tail on Z | -22.9 .. +4.4 % | -64.7 .. +2.3 % | -6.1 .. +6.6 % | -95.1 .. +4.8 % | -12.2 .. +12.1 % | **no** |
| stscl_xor2_sfb2 | tail (B B_N) | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.3 .. +7.5 % | -23.1 .. +5.7 % | -4.3 .. +12.7 % | **no** |
| stscl_xor2_sfb2 | follower tail on Z | -29.4 .. +4.3 % | -72.9 .. +2.2 % | -7.7 .. +6.5 % | -96.7 .. +4.7 % | -15.9 .. +12.0 % | **no** |
| stscl_xor2_sfb2 | follower tail on Z_N | -0.9 .. +6.3 % | -3.5 .. +4.4 % | +1.7 .. +8.4 % | -5.6 .. +6.6 % | -0.1 .. +13.6 % | yes |
| stscl_xor2_sfb4 | follower tail on Z | -34.8 .. +4.2 % | -78.1 .. +2.1 % | -9.2 .. +6.4 % | -97.5 .. +4.7 % | -19.4 .. +11.9 % | **no** |
| stscl_xor2_sfb4 | follower tail on Z_N | -1.1 .. +6.3 % | -3.7 .. +4.4 % | +1.5 .. +8.3 % | -5.8 .. +6.6 % | -0.3 .. +13.6 % | yes |
| stscl_xor2_sfb4 | tail (B B_N) | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.3 .. +7.5 % | -23.1 .. +5.7 % | -4.3 .. +12.7 % | **no** |
| stscl_and2_sfb1 | follower tail on Z_N | -0.7 .. +6.4 % | -3.3 .. +4.5 % | +1.9 .. +8.4 % | -5.4 .. +6.7 % | +0.2 .. +13.8 % | yes |
| stscl_and2_sfb1 | tail (B B_N) | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.4 .. +7.5 % | -23.1 .. +5.7 % | -4.4 .. +12.6 % | **no** |
| stscl_and2_sfb1 | follower tail on Z | -23.4 .. +4.4 % | -65.0 .. +2.3 % | -6.3 .. +6.6 % | -95.1 .. +4.8 % | -13.0 .. +12.1 % | **no** |
| stscl_and2_sfb2 | tail (B B_N) | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.4 .. +7.5 % | -23.1 .. +5.7 % | -4.4 .. +12.6 % | **no** |
| stscl_and2_sfb2 | follower tail on Z | -30.0 .. +4.3 % | -73.3 .. +2.2 % | -8.0 .. +6.5 % | -96.7 .. +4.7 % | -17.1 .. +12.0 % | **no** |
| stscl_and2_sfb2 | follower tail on Z_N | -0.9 .. +6.3 % | -3.5 .. +4.4 % | +1.7 .. +8.4 % | -5.6 .. +6.6 % | -0.1 .. +13.7 % | yes |
| stscl_and2_sfb4 | follower tail on Z | -35.6 .. +4.2 % | -78.3 .. +2.1 % | -9.6 .. +6.4 % | -97.5 .. +4.7 % | -20.7 .. +11.9 % | **no** |
| stscl_and2_sfb4 | follower tail on Z_N | -1.1 .. +6.3 % | -3.7 .. +4.4 % | +1.6 .. +8.3 % | -5.8 .. +6.6 % | -0.3 .. +13.6 % | yes |
| stscl_and2_sfb4 | tail (B B_N) | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.4 .. +7.5 % | -23.1 .. +5.7 % | -4.4 .. +12.6 % | **no** |
| stscl_dlatch_sfb1 | follower tail on Q_N | -0.7 .. +6.4 % | -3.3 .. +4.5 % | +1.9 .. +8.4 % | -5.4 .. +6.7 % | +0.2 .. +13.8 % | yes |
| stscl_dlatch_sfb1 | tail (CK CK_N) | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.4 .. +7.5 % | -23.1 .. +5.7 % | -4.3 .. +12.6 % | **no** |
| stscl_dlatch_sfb1 | follower tail on Q | -23.2 .. +4.4 % | -64.9 .. +2.3 % | -6.3 .. +6.6 % | -95.1 .. +4.8 % | -12.8 .. +12.1 % | **no** |
| stscl_dlatch_sfb2 | tail (CK CK_N) | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.4 .. +7.5 % | -23.1 .. +5.7 % | -4.3 .. +12.6 % | **no** |
| stscl_dlatch_sfb2 | follower tail on Q | -29.8 .. +4.3 % | -73.1 .. +2.2 % | -7.9 .. +6.5 % | -96.7 .. +4.7 % | -16.7 .. +12.0 % | **no** |
| stscl_dlatch_sfb2 | follower tail on Q_N | -0.9 .. +6.3 % | -3.5 .. +4.4 % | +1.7 .. +8.4 % | -5.6 .. +6.6 % | -0.1 .. +13.7 % | yes |
| stscl_dlatch_sfb4 | follower tail on Q | -35.3 .. +4.2 % | -78.2 .. +2.1 % | -9.5 .. +6.4 % | -97.5 .. +4.7 % | -20.3 .. +11.9 % | **no** |
| stscl_dlatch_sfb4 | follower tail on Q_N | -1.1 .. +6.3 % | -3.7 .. +4.4 % | +1.6 .. +8.3 % | -5.8 .. +6.6 % | -0.3 .. +13.6 % | yes |
| stscl_dlatch_sfb4 | tail (CK CK_N) | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.4 .. +7.5 % | -23.1 .. +5.7 % | -4.3 .. +12.6 % | **no** |
| stscl_dff_sfb1 | tail (CK CK_N) #1 | -4.2 .. +5.4 % | -10.0 .. +3.3 % | -0.9 .. +7.5 % | -22.6 .. +5.7 % | -3.8 .. +12.8 % | yes |
| stscl_dff_sfb1 | follower tail on Q | -23.4 .. +4.4 % | -65.0 .. +2.3 % | -6.3 .. +6.6 % | -65.7 .. +4.8 % | -13.0 .. +12.1 % | **no** |
| stscl_dff_sfb1 | tail (CK CK_N) #2 | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.4 .. +7.5 % | -57.7 .. +5.7 % | -4.4 .. +12.6 % | **no** |
| stscl_dff_sfb1 | follower tail on Q_N | -0.7 .. +6.4 % | -3.3 .. +4.5 % | +1.9 .. +8.4 % | -8.3 .. +6.7 % | -1.1 .. +13.8 % | yes |
| stscl_dff_sfb2 | tail (CK CK_N) #1 | -4.2 .. +5.4 % | -10.0 .. +3.3 % | -0.9 .. +7.5 % | -22.6 .. +5.7 % | -3.8 .. +12.8 % | yes |
| stscl_dff_sfb2 | follower tail on Q | -30.0 .. +4.3 % | -73.2 .. +2.2 % | -8.0 .. +6.5 % | -73.7 .. +4.7 % | -16.9 .. +12.0 % | **no** |
| stscl_dff_sfb2 | follower tail on Q_N | -0.9 .. +6.3 % | -3.5 .. +4.4 % | +1.7 .. +8.4 % | -8.9 .. +6.6 % | -1.4 .. +13.7 % | yes |
| stscl_dff_sfb2 | tail (CK CK_N) #2 | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.4 .. +7.5 % | -57.7 .. +5.7 % | -4.4 .. +12.6 % | **no** |
| stscl_dff_sfb4 | tail (CK CK_N) #1 | -4.2 .. +5.4 % | -10.0 .. +3.3 % | -0.9 .. +7.5 % | -22.6 .. +5.7 % | -3.8 .. +12.8 % | yes |
| stscl_dff_sfb4 | tail (CK CK_N) #2 | -4.4 .. +5.4 % | -10.3 .. +3.3 % | -1.4 .. +7.5 % | -23.9 .. +5.7 % | -4.4 .. +12.6 % | **no** |
| stscl_dff_sfb4 | follower tail on Q_N | -1.1 .. +6.3 % | -3.7 .. +4.4 % | +1.6 .. +8.3 % | -7.2 .. +6.6 % | -0.3 .. +13.6 % | yes |
| stscl_dff_sfb4 | follower tail on Q | -35.5 .. +4.2 % | -78.3 .. +2.1 % | -9.6 .. +6.4 % | -97.5 .. +4.7 % | -20.6 .. +11.9 % | **no** |
| stscl_to_cmos | tail (A A_N) | -2.2 .. +6.2 % | -5.8 .. +4.1 % | +1.0 .. +8.3 % | -10.3 .. +6.5 % | -1.3 .. +13.6 % | yes |
| stscl_from_cmos | tail (A inner) | -3.5 .. +5.6 % | -7.7 .. +3.5 % | -0.5 .. +7.7 % | -14.2 .. +5.9 % | -3.0 .. +12.9 % | yes |

Each range is the lowest and highest error (current / stated - 1) over the supplies (and, in the stated columns, over the corners).

## gamma_I: follower-to-core current ratio

gamma_I = I_SS,C / (2 I_B): each SFB cell's core tail current over twice its followers' (mean of the two), against the value `make sizing` chose and drew (1 / tail units per follower); the figure: within +-10 % of it at tt/ss/ff 27 C over VDD 0.6-1.2 V, the SFB cells' supplies (at 0.5 V an SFB output's low level leaves its follower tail no V_DS: the follower tails' rows above). The spec columns give the whole range.

| cell | sized | tt 27 C | ss 27 C | ff 27 C | -40 C (stated) | 125 C (stated) | within +-10 % |
|---|---|---|---|---|---|---|---|
| stscl_buf_sfb1 | 0.500 | 0.501 .. 0.548 | 0.501 .. 0.714 | 0.500 .. 0.506 | 0.501 .. 0.875 | 0.492 .. 0.515 | yes |
| stscl_buf_sfb2 | 0.333 | 0.334 .. 0.380 | 0.334 .. 0.508 | 0.334 .. 0.340 | 0.334 .. 0.590 | 0.329 .. 0.351 | yes |
| stscl_buf_sfb4 | 0.250 | 0.251 .. 0.295 | 0.251 .. 0.397 | 0.251 .. 0.258 | 0.251 .. 0.446 | 0.248 .. 0.269 | yes |
| stscl_mux2_sfb1 | 0.500 | 0.500 .. 0.543 | 0.499 .. 0.681 | 0.499 .. 0.504 | 0.500 .. 0.773 | 0.493 .. 0.510 | yes |
| stscl_mux2_sfb2 | 0.333 | 0.333 .. 0.376 | 0.333 .. 0.485 | 0.333 .. 0.339 | 0.333 .. 0.525 | 0.330 .. 0.348 | yes |
| stscl_mux2_sfb4 | 0.250 | 0.250 .. 0.292 | 0.250 .. 0.380 | 0.250 .. 0.257 | 0.250 .. 0.398 | 0.248 .. 0.266 | yes |
| stscl_xor2_sfb1 | 0.500 | 0.500 .. 0.542 | 0.499 .. 0.680 | 0.499 .. 0.504 | 0.500 .. 0.773 | 0.494 .. 0.509 | yes |
| stscl_xor2_sfb2 | 0.333 | 0.333 .. 0.376 | 0.333 .. 0.484 | 0.333 .. 0.339 | 0.333 .. 0.525 | 0.330 .. 0.347 | yes |
| stscl_xor2_sfb4 | 0.250 | 0.250 .. 0.291 | 0.250 .. 0.380 | 0.250 .. 0.257 | 0.250 .. 0.398 | 0.248 .. 0.265 | yes |
| stscl_and2_sfb1 | 0.500 | 0.500 .. 0.543 | 0.499 .. 0.682 | 0.499 .. 0.504 | 0.500 .. 0.773 | 0.492 .. 0.511 | yes |
| stscl_and2_sfb2 | 0.333 | 0.333 .. 0.377 | 0.333 .. 0.486 | 0.333 .. 0.340 | 0.333 .. 0.525 | 0.329 .. 0.349 | yes |
| stscl_and2_sfb4 | 0.250 | 0.250 .. 0.293 | 0.250 .. 0.380 | 0.250 .. 0.257 | 0.250 .. 0.398 | 0.247 .. 0.267 | yes |
| stscl_dlatch_sfb1 | 0.500 | 0.500 .. 0.543 | 0.499 .. 0.681 | 0.499 .. 0.504 | 0.500 .. 0.773 | 0.492 .. 0.511 | yes |
| stscl_dlatch_sfb2 | 0.333 | 0.333 .. 0.377 | 0.333 .. 0.485 | 0.333 .. 0.339 | 0.333 .. 0.525 | 0.329 .. 0.348 | yes |
| stscl_dlatch_sfb4 | 0.250 | 0.250 .. 0.292 | 0.250 .. 0.380 | 0.250 .. 0.257 | 0.250 .. 0.398 | 0.248 .. 0.267 | yes |
| stscl_dff_sfb1 | 0.500 | 0.500 .. 0.543 | 0.499 .. 0.681 | 0.493 .. 0.504 | 0.231 .. 0.705 | 0.486 .. 0.511 | yes |
| stscl_dff_sfb2 | 0.333 | 0.333 .. 0.377 | 0.333 .. 0.486 | 0.333 .. 0.339 | 0.155 .. 0.501 | 0.325 .. 0.348 | yes |
| stscl_dff_sfb4 | 0.250 | 0.250 .. 0.292 | 0.250 .. 0.380 | 0.250 .. 0.257 | 0.205 .. 0.398 | 0.247 .. 0.267 | yes |
