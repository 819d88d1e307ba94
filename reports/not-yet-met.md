# Figures not yet met

The one list (project rule): every figure not met is a row here, and `make test` prints this
file at its end; no test is skipped or xfailed instead. A check that measures one of these
figures fails on a point missing here and on a listed point that now passes.

| figure | where measured | what is missing | issue |
|---|---|---|---|
| tail stscl_buf_sfb1 follower tail on Z | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -67.7 .. +6.6 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -67.7 %), not within +-10 % | 11 |
| tail stscl_buf_sfb2 follower tail on Z | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -75.6 .. +6.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -75.6 %), not within +-10 % | 11 |
| tail stscl_buf_sfb4 follower tail on Z | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -80.4 .. +6.4 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -80.4 %), not within +-10 % | 11 |
| tail stscl_dff tail (CK CK_N) #2 | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -22.5 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -22.5 %), not within +-10 % | 11 |
| tail stscl_mux2_sfb1 tail (S S_N) | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_mux2_sfb1 follower tail on Z | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -64.9 .. +6.6 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -64.9 %), not within +-10 % | 11 |
| tail stscl_mux2_sfb2 tail (S S_N) | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_mux2_sfb2 follower tail on Z | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -73.1 .. +6.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -73.1 %), not within +-10 % | 11 |
| tail stscl_mux2_sfb4 follower tail on Z | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -78.2 .. +6.4 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -78.2 %), not within +-10 % | 11 |
| tail stscl_mux2_sfb4 tail (S S_N) | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_xor2_sfb1 tail (B B_N) | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_xor2_sfb1 follower tail on Z | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -64.7 .. +6.6 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -64.7 %), not within +-10 % | 11 |
| tail stscl_xor2_sfb2 tail (B B_N) | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_xor2_sfb2 follower tail on Z | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -72.9 .. +6.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -72.9 %), not within +-10 % | 11 |
| tail stscl_xor2_sfb4 follower tail on Z | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -78.1 .. +6.4 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -78.1 %), not within +-10 % | 11 |
| tail stscl_xor2_sfb4 tail (B B_N) | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_and2_sfb1 tail (B B_N) | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_and2_sfb1 follower tail on Z | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -65.0 .. +6.6 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -65.0 %), not within +-10 % | 11 |
| tail stscl_and2_sfb2 tail (B B_N) | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_and2_sfb2 follower tail on Z | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -73.3 .. +6.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -73.3 %), not within +-10 % | 11 |
| tail stscl_and2_sfb4 follower tail on Z | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -78.3 .. +6.4 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -78.3 %), not within +-10 % | 11 |
| tail stscl_and2_sfb4 tail (B B_N) | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_dlatch_sfb1 tail (CK CK_N) | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_dlatch_sfb1 follower tail on Q | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -64.9 .. +6.6 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -64.9 %), not within +-10 % | 11 |
| tail stscl_dlatch_sfb2 tail (CK CK_N) | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_dlatch_sfb2 follower tail on Q | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -73.1 .. +6.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -73.1 %), not within +-10 % | 11 |
| tail stscl_dlatch_sfb4 follower tail on Q | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -78.2 .. +6.4 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -78.2 %), not within +-10 % | 11 |
| tail stscl_dlatch_sfb4 tail (CK CK_N) | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_dff_sfb1 follower tail on Q | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -65.0 .. +6.6 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -65.0 %), not within +-10 % | 11 |
| tail stscl_dff_sfb1 tail (CK CK_N) #2 | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_dff_sfb2 follower tail on Q | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -73.2 .. +6.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -73.2 %), not within +-10 % | 11 |
| tail stscl_dff_sfb2 tail (CK CK_N) #2 | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_dff_sfb4 tail (CK CK_N) #2 | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -10.3 .. +7.5 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -10.3 %), not within +-10 % | 11 |
| tail stscl_dff_sfb4 follower tail on Q | make tail-current (flow/tail_current.py): reports/tail-current.md | tail current -78.3 .. +6.4 % of stated over VDD 0.5-1.2 V at tt/ss/ff 27 C (worst ss 0.5 V -78.3 %), not within +-10 % | 11 |
| output C stscl_buf Z | make output-cap (flow/output_cap.py): reports/output-cap.md | 12.20 fF on the output (wire 0.86, junction 9.46, device 1.88), aim at most 5 fF | 11 |
| output C stscl_buf Z_N | make output-cap (flow/output_cap.py): reports/output-cap.md | 11.67 fF on the output (wire 0.86, junction 9.46, device 1.35), aim at most 5 fF | 11 |
| output C stscl_mux2 Z | make output-cap (flow/output_cap.py): reports/output-cap.md | 16.21 fF on the output (wire 0.97, junction 9.46, device 5.79), aim at most 5 fF | 11 |
| output C stscl_mux2 Z_N | make output-cap (flow/output_cap.py): reports/output-cap.md | 12.08 fF on the output (wire 0.96, junction 9.46, device 1.67), aim at most 5 fF | 11 |
| output C stscl_xor2 Z | make output-cap (flow/output_cap.py): reports/output-cap.md | 12.95 fF on the output (wire 1.04, junction 9.46, device 2.45), aim at most 5 fF | 11 |
| output C stscl_xor2 Z_N | make output-cap (flow/output_cap.py): reports/output-cap.md | 12.27 fF on the output (wire 1.10, junction 9.46, device 1.71), aim at most 5 fF | 11 |
| output C stscl_and2 Z | make output-cap (flow/output_cap.py): reports/output-cap.md | 16.05 fF on the output (wire 0.81, junction 9.46, device 5.78), aim at most 5 fF | 11 |
| output C stscl_and2 Z_N | make output-cap (flow/output_cap.py): reports/output-cap.md | 12.07 fF on the output (wire 0.97, junction 9.46, device 1.65), aim at most 5 fF | 11 |
| output C stscl_dlatch Q | make output-cap (flow/output_cap.py): reports/output-cap.md | 17.19 fF on the output (wire 2.03, junction 9.46, device 5.71), aim at most 5 fF | 11 |
| output C stscl_dlatch Q_N | make output-cap (flow/output_cap.py): reports/output-cap.md | 13.75 fF on the output (wire 2.01, junction 9.46, device 2.29), aim at most 5 fF | 11 |
| output C stscl_dff Q | make output-cap (flow/output_cap.py): reports/output-cap.md | 17.73 fF on the output (wire 2.06, junction 9.46, device 6.21), aim at most 5 fF | 11 |
| output C stscl_dff Q_N | make output-cap (flow/output_cap.py): reports/output-cap.md | 13.50 fF on the output (wire 2.04, junction 9.46, device 2.01), aim at most 5 fF | 11 |
| output C stscl_from_cmos Z | make output-cap (flow/output_cap.py): reports/output-cap.md | 12.20 fF on the output (wire 0.87, junction 9.46, device 1.87), aim at most 5 fF | 11 |
| output C stscl_from_cmos Z_N | make output-cap (flow/output_cap.py): reports/output-cap.md | 11.67 fF on the output (wire 0.88, junction 9.46, device 1.33), aim at most 5 fF | 11 |
| pdp stscl_buf 30 fF | make pdp (flow/pdp.py): reports/pdp.md | energy per transition 1.52 x ln2 VDD V_SW C_L on the external C (0.7 V, tt 27 C), aim at most 1.2 | 11 |
| pdp stscl_buf 100 fF | make pdp (flow/pdp.py): reports/pdp.md | energy per transition 1.21 x ln2 VDD V_SW C_L on the external C (0.7 V, tt 27 C), aim at most 1.2 | 11 |
| pdp stscl_buf_sfb1 30 fF | make pdp (flow/pdp.py): reports/pdp.md | energy per transition 2.75 x ln2 VDD V_SW C_L on the external C (0.7 V, tt 27 C), aim at most 1.2 | 11 |
| pdp stscl_buf_sfb1 100 fF | make pdp (flow/pdp.py): reports/pdp.md | energy per transition 1.42 x ln2 VDD V_SW C_L on the external C (0.7 V, tt 27 C), aim at most 1.2 | 11 |
| pdp stscl_buf_sfb2 30 fF | make pdp (flow/pdp.py): reports/pdp.md | energy per transition 3.22 x ln2 VDD V_SW C_L on the external C (0.7 V, tt 27 C), aim at most 1.2 | 11 |
| pdp stscl_buf_sfb2 100 fF | make pdp (flow/pdp.py): reports/pdp.md | energy per transition 1.58 x ln2 VDD V_SW C_L on the external C (0.7 V, tt 27 C), aim at most 1.2 | 11 |
| pdp stscl_buf_sfb4 30 fF | make pdp (flow/pdp.py): reports/pdp.md | energy per transition 3.79 x ln2 VDD V_SW C_L on the external C (0.7 V, tt 27 C), aim at most 1.2 | 11 |
| pdp stscl_buf_sfb4 100 fF | make pdp (flow/pdp.py): reports/pdp.md | energy per transition 1.74 x ln2 VDD V_SW C_L on the external C (0.7 V, tt 27 C), aim at most 1.2 | 11 |
| supply delay stscl_buf 10 fF | make supply-delay (flow/supply_delay.py): reports/supply-delay.md | delay 377.4 .. 412.8 ns over VDD 0.5-1.2 V (tt 27 C): spread 9.4 %, aim at most 5 % | 11 |
| bias coupling stscl_buf | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): A to VBN 0.038 -> 0.039 fF; A_N to VBN 0.038 -> 0.039 fF; Z to VBP 0.154 -> 0.159 fF; Z_N to VBP 0.152 -> 0.159 fF; internal (sum) to VBN 0.088 -> 0.133 fF; internal (sum) to VBP 0.029 -> 0.045 fF | 12 |
| bias coupling stscl_buf_sfb1 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): Z to VBP 0.014 -> 0.026 fF; Z_N to VBP 0.014 -> 0.026 fF; internal (sum) to VBN 1.047 -> 1.341 fF; internal (sum) to VBP 0.973 -> 1.077 fF | 12 |
| bias coupling stscl_buf_sfb2 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): Z to VBP 0.029 -> 0.044 fF; Z_N to VBP 0.028 -> 0.044 fF; internal (sum) to VBN 1.166 -> 1.520 fF; internal (sum) to VBP 1.093 -> 1.203 fF | 12 |
| bias coupling stscl_buf_sfb4 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): Z to VBP 0.034 -> 0.050 fF; Z_N to VBP 0.033 -> 0.050 fF; internal (sum) to VBN 1.251 -> 1.675 fF; internal (sum) to VBP 1.214 -> 1.329 fF | 12 |
| bias coupling stscl_mux2 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): A to VBP 0.015 -> 0.037 fF; A_N to VBN 0.000 -> 0.001 fF; A_N to VBP 0.017 -> 0.036 fF; S to VBP 0.002 -> 0.004 fF; S_N to VBP 0.002 -> 0.004 fF; Z_N to VBP 0.155 -> 0.159 fF; internal (sum) to VBN 1.023 -> 1.874 fF; internal (sum) to VBP 0.408 -> 0.953 fF | 12 |
| bias coupling stscl_xor2 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): A to VBP 0.127 -> 0.178 fF; B to VBP 0.002 -> 0.004 fF; B_N to VBP 0.002 -> 0.004 fF; Z to VBP 0.140 -> 0.149 fF; Z_N to VBP 0.141 -> 0.158 fF; internal (sum) to VBN 0.829 -> 1.874 fF; internal (sum) to VBP 0.323 -> 0.923 fF | 12 |
| bias coupling stscl_and2 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): B to VBP 0.002 -> 0.004 fF; B_N to VBP 0.002 -> 0.004 fF; Z_N to VBP 0.154 -> 0.159 fF; internal (sum) to VBN 1.022 -> 1.874 fF; internal (sum) to VBP 0.400 -> 0.956 fF | 12 |
| bias coupling stscl_dlatch | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): CK to VBP 0.002 -> 0.004 fF; CK_N to VBP 0.002 -> 0.004 fF; internal (sum) to VBN 1.023 -> 1.874 fF; internal (sum) to VBP 0.340 -> 0.923 fF | 12 |
| bias coupling stscl_dff | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): D to VBN 0.031 -> 0.033 fF; D to VBP 0.001 -> 0.002 fF; D_N to VBN 0.031 -> 0.033 fF; D_N to VBP 0.001 -> 0.002 fF; internal (sum) to VBP 1.424 -> 2.457 fF | 12 |
| bias coupling stscl_mux2_sfb1 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): A to VBP 0.024 -> 0.030 fF; B to VBP 0.002 -> 0.002 fF; B_N to VBP 0.002 -> 0.003 fF; S to VBP 0.002 -> 0.005 fF; S_N to VBP 0.002 -> 0.005 fF; Z to VBN 0.287 -> 0.348 fF; Z to VBP 0.003 -> 0.014 fF; Z_N to VBN 0.287 -> 0.348 fF; Z_N to VBP 0.003 -> 0.014 fF; internal (sum) to VBN 1.708 -> 2.543 fF; internal (sum) to VBP 0.993 -> 2.076 fF | 12 |
| bias coupling stscl_mux2_sfb2 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): A to VBP 0.021 -> 0.030 fF; B to VBP 0.001 -> 0.002 fF; B_N to VBP 0.001 -> 0.003 fF; S to VBP 0.002 -> 0.005 fF; S_N to VBP 0.002 -> 0.005 fF; Z to VBN 0.464 -> 0.559 fF; Z to VBP 0.003 -> 0.019 fF; Z_N to VBN 0.464 -> 0.559 fF; Z_N to VBP 0.003 -> 0.019 fF; internal (sum) to VBP 1.133 -> 2.100 fF | 12 |
| bias coupling stscl_mux2_sfb4 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): A to VBP 0.021 -> 0.030 fF; B to VBP 0.001 -> 0.002 fF; B_N to VBP 0.001 -> 0.003 fF; S to VBP 0.002 -> 0.005 fF; S_N to VBP 0.002 -> 0.005 fF; Z to VBN 0.685 -> 0.760 fF; Z to VBP 0.003 -> 0.017 fF; Z_N to VBN 0.685 -> 0.760 fF; Z_N to VBP 0.003 -> 0.017 fF; internal (sum) to VBP 1.274 -> 2.121 fF | 12 |
| bias coupling stscl_xor2_sfb1 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): A to VBP 0.117 -> 0.173 fF; B to VBP 0.002 -> 0.005 fF; B_N to VBP 0.002 -> 0.005 fF; Z to VBN 0.298 -> 0.348 fF; Z to VBP 0.003 -> 0.014 fF; Z_N to VBN 0.299 -> 0.348 fF; Z_N to VBP 0.003 -> 0.014 fF; internal (sum) to VBN 1.530 -> 2.445 fF; internal (sum) to VBP 0.903 -> 2.025 fF | 12 |
| bias coupling stscl_xor2_sfb2 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): A to VBP 0.122 -> 0.174 fF; B to VBP 0.002 -> 0.005 fF; B_N to VBP 0.002 -> 0.005 fF; Z to VBN 0.469 -> 0.559 fF; Z to VBP 0.003 -> 0.019 fF; Z_N to VBN 0.470 -> 0.559 fF; Z_N to VBP 0.003 -> 0.019 fF; internal (sum) to VBN 1.711 -> 1.733 fF; internal (sum) to VBP 1.038 -> 2.049 fF | 12 |
| bias coupling stscl_xor2_sfb4 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): A to VBP 0.122 -> 0.174 fF; B to VBP 0.002 -> 0.005 fF; B_N to VBP 0.002 -> 0.005 fF; Z to VBN 0.686 -> 0.760 fF; Z to VBP 0.003 -> 0.017 fF; Z_N to VBN 0.686 -> 0.760 fF; Z_N to VBP 0.003 -> 0.017 fF; internal (sum) to VBP 1.178 -> 2.071 fF | 12 |
| bias coupling stscl_and2_sfb1 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): A to VBP 0.002 -> 0.002 fF; A_N to VBP 0.002 -> 0.003 fF; B to VBP 0.002 -> 0.005 fF; B_N to VBP 0.002 -> 0.005 fF; Z to VBN 0.287 -> 0.348 fF; Z to VBP 0.003 -> 0.014 fF; Z_N to VBN 0.280 -> 0.328 fF; Z_N to VBP 0.003 -> 0.014 fF; internal (sum) to VBN 1.715 -> 2.541 fF; internal (sum) to VBP 0.990 -> 2.076 fF | 12 |
| bias coupling stscl_and2_sfb2 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): A to VBP 0.001 -> 0.002 fF; A_N to VBP 0.001 -> 0.003 fF; B to VBP 0.002 -> 0.005 fF; B_N to VBP 0.002 -> 0.005 fF; Z to VBN 0.464 -> 0.559 fF; Z to VBP 0.003 -> 0.019 fF; Z_N to VBN 0.459 -> 0.547 fF; Z_N to VBP 0.003 -> 0.019 fF; internal (sum) to VBP 1.130 -> 2.100 fF | 12 |
| bias coupling stscl_and2_sfb4 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): A to VBP 0.001 -> 0.002 fF; A_N to VBP 0.001 -> 0.003 fF; B to VBP 0.002 -> 0.005 fF; B_N to VBP 0.002 -> 0.005 fF; Z to VBN 0.685 -> 0.760 fF; Z to VBP 0.003 -> 0.018 fF; Z_N to VBN 0.680 -> 0.749 fF; Z_N to VBP 0.003 -> 0.017 fF; internal (sum) to VBP 1.271 -> 2.122 fF | 12 |
| bias coupling stscl_dlatch_sfb1 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): CK to VBP 0.002 -> 0.005 fF; CK_N to VBP 0.002 -> 0.005 fF; D to VBP 0.002 -> 0.002 fF; D_N to VBP 0.002 -> 0.002 fF; Q to VBN 0.287 -> 0.348 fF; Q to VBP 0.003 -> 0.014 fF; Q_N to VBN 0.287 -> 0.348 fF; Q_N to VBP 0.003 -> 0.014 fF; internal (sum) to VBN 1.748 -> 2.548 fF; internal (sum) to VBP 1.283 -> 2.242 fF | 12 |
| bias coupling stscl_dlatch_sfb2 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): CK to VBP 0.002 -> 0.005 fF; CK_N to VBP 0.002 -> 0.005 fF; D to VBP 0.001 -> 0.002 fF; D_N to VBP 0.001 -> 0.002 fF; Q to VBN 0.464 -> 0.559 fF; Q to VBP 0.003 -> 0.019 fF; Q_N to VBN 0.464 -> 0.559 fF; Q_N to VBP 0.003 -> 0.019 fF; internal (sum) to VBP 1.433 -> 2.267 fF | 12 |
| bias coupling stscl_dlatch_sfb4 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): CK to VBP 0.002 -> 0.005 fF; CK_N to VBP 0.002 -> 0.005 fF; D to VBP 0.001 -> 0.002 fF; D_N to VBP 0.001 -> 0.002 fF; Q to VBN 0.685 -> 0.760 fF; Q to VBP 0.003 -> 0.017 fF; Q_N to VBN 0.685 -> 0.760 fF; Q_N to VBP 0.003 -> 0.017 fF; internal (sum) to VBP 1.574 -> 2.288 fF | 12 |
| bias coupling stscl_dff_sfb1 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): D to VBN 0.031 -> 0.033 fF; D to VBP 0.001 -> 0.002 fF; D_N to VBN 0.031 -> 0.033 fF; D_N to VBP 0.001 -> 0.002 fF; Q to VBN 0.288 -> 0.355 fF; Q to VBP 0.003 -> 0.015 fF; Q_N to VBN 0.288 -> 0.355 fF; Q_N to VBP 0.003 -> 0.016 fF; internal (sum) to VBP 2.359 -> 3.780 fF | 12 |
| bias coupling stscl_dff_sfb2 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): D to VBN 0.031 -> 0.033 fF; D to VBP 0.001 -> 0.002 fF; D_N to VBN 0.031 -> 0.033 fF; D_N to VBP 0.001 -> 0.002 fF; Q to VBN 0.464 -> 0.564 fF; Q to VBP 0.003 -> 0.021 fF; Q_N to VBN 0.464 -> 0.564 fF; Q_N to VBP 0.003 -> 0.021 fF; internal (sum) to VBP 2.506 -> 3.807 fF | 12 |
| bias coupling stscl_dff_sfb4 | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): D to VBN 0.031 -> 0.033 fF; D to VBP 0.001 -> 0.002 fF; D_N to VBN 0.031 -> 0.033 fF; D_N to VBP 0.001 -> 0.002 fF; Q to VBN 0.685 -> 0.767 fF; Q to VBP 0.003 -> 0.019 fF; Q_N to VBN 0.685 -> 0.767 fF; Q_N to VBP 0.003 -> 0.019 fF; internal (sum) to VBP 2.645 -> 3.831 fF | 12 |
| bias coupling stscl_to_cmos | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): A to VBP 0.004 -> 0.006 fF; internal (sum) to VBN 1.534 -> 1.543 fF; internal (sum) to VBP 0.088 -> 0.103 fF | 12 |
| bias coupling stscl_from_cmos | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): A to VBP 0.122 -> 0.206 fF; Z to VBP 0.152 -> 0.155 fF; Z_N to VBP 0.149 -> 0.155 fF; internal (sum) to VBN 1.384 -> 1.503 fF; internal (sum) to VBP 0.204 -> 0.355 fF | 12 |
| bias coupling stscl_bias | make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md | no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): VREF to VBN 0.359 -> 1.655 fF; internal (sum) to VBN 1.056 -> 1.138 fF; internal (sum) to VBP 0.865 -> 1.785 fF | 12 |
| ring proof wall time | make proof-ring (taskset -c 0,1, JOBS=2): 2247 s wall, 72.6 CPU min | the aim: 15 min on 4 cores; with the plain ring the tiled block's extracted netlist (its ten points 3-8 min each: ngspice KLU, a step of t_d / 300) the study needs about 18 CPU min per core on 4; not measured on 4 cores | 14 |
| liberty characterisation time | make liberty-bench (flow/liberty.py --no-write): the whole library's wall time | 1004 s (16.7 min) on 4 cores (taskset -c 4-7 make liberty JOBS=4 on 6a50d5c, one ngspice thread per session, the other four cores busy) with every sensitising state and stscl_to_cmos's resolved edge; the aim: at most 10 min on 8 cores; not measured on 8 | 12 |
| sfb level plan 0.7 V | make level-plan (flow/level_plan.py): docs/level-plan.md | at 0.7 V each SFB drive passes the level plan at 9 of 15 corner and temperature points (tt -40 C, ss -40 / 27 C, sf -40 / 27 C, fs -40 C fail: the driven tail has less V_DS than its knee, 101.5-102.5 mV short at ss -40 C, where the lowest VDD is 0.813-0.831 V; spec/nimble_tail.toml [sfb_vdd_min] states the family's lowest supply per corner and temperature); no design change is drawn. Of the candidates tried on each drive's extracted netlist, two reach 0.7 V at every candidate point on every drive: a 10 / 1 um follower on the substrate (1.50-1.56x the delay at 100 fF) and a 4 / 1 um one with its bulk on its source (an isolated p-well, not drawn; 1.10-1.14x, its well's junction C not counted); on one drive each also 2 / 1 um with the bulk on the source (stscl_buf_sfb1, 1.06x) and 20 / 1 um on the substrate (stscl_buf_sfb4, 2.12x); a 4 / 1 um follower on the substrate (sfb1 lowest VDD 0.720-0.737 V at ss -40 C) raises make sizing's C_M from 2.3 to 8.6 fF and its gamma_I optimum to 0.95, whole tail units 1 / 1 / 2 for drives 1 / 2 / 4 | 23 |
| spec power gating | spec/nimble_tail.toml [not_built] (docs/specification.md) | the power-gated variant with isolation and retention in a micro-pipeline (Hassan et al., Microelectronics Journal 74 (2018), Sec. 4): not built | 25 |
| spec monte carlo offset | spec/nimble_tail.toml [not_built] (docs/specification.md) | the Monte Carlo offset option between an SFB pair and the replica: not built | 25 |
| spec held cells | spec/nimble_tail.toml [not_built] (docs/specification.md) | the held cells and drives: not built | 25 |
| spec antennadiffarea | spec/nimble_tail.toml [not_built] (docs/specification.md) | ANTENNADIFFAREA on the outputs of the cell LEF: not built | 25 |
| spec rc corners | spec/nimble_tail.toml [not_built] (docs/specification.md) | a slow and a fast RC set for the slow and fast Liberty corners (the platform has one): not built | 25 |
| spec block timed at every corner | spec/nimble_tail.toml [not_built] (docs/specification.md) | the block timed at a slow corner: it is timed at typical 1.20 V 25 C and fast 1.32 V -40 C (flow/block_timing.py), where the kit has sg13g2_stdcell Liberty at the same supply and temperature; the kit's slow Liberty is at 1.08 V 125 C and ours at 0.60 V 125 C (a Liberty of ours at 1.08 V 125 C is not made). The tiles are not timed: their SDC's virtual clock launches no path (OpenSTA gives no finite slack at either corner): not built | 25 |
| pvt stscl_buf_sfb1 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 83.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_buf_sfb1 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_buf_sfb1 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_buf_sfb1 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 66.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_buf_sfb1 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_buf_sfb1 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 151.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_buf_sfb1 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_buf_sfb1 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 202.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_buf_sfb2 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 60.6 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_buf_sfb2 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_buf_sfb2 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_buf_sfb2 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 47.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_buf_sfb2 10 nA ss 27 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_buf_sfb2 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_buf_sfb2 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 130.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_buf_sfb2 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 177.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_buf_sfb2 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 190.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_buf_sfb4 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 46.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_buf_sfb4 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_buf_sfb4 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_buf_sfb4 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 36.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_buf_sfb4 10 nA ss 27 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 204.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_buf_sfb4 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_buf_sfb4 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 114.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_buf_sfb4 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 165.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_buf_sfb4 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 181.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_mux2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 213.1 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_xor2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 213.1 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 209.2 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 215.1 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 208.6 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 214.8 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_mux2_sfb1 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (10 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 83.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 66.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 192.4 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 191.2 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 151.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 202.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 60.6 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 47.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA ss 27 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 192.8 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 191.6 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (9 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 130.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 177.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 190.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 46.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 36.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA ss 27 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 204.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 193.1 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 191.8 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (10 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 114.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 165.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 181.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (6 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 83.2 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 14.7 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 66.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 176.7 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 191.3 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 150.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 190.9 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 202.3 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 60.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 46.7 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA ss 27 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 177.1 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 191.6 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (5 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 130.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 176.7 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 190.8 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 46.7 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 36.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA ss 27 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 204.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 177.3 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 191.9 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (6 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 114.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 164.9 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 181.2 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_and2_sfb1 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (5 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 83.5 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_and2_sfb1 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_and2_sfb1 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_and2_sfb1 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 66.7 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_and2_sfb1 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 196.5 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_and2_sfb1 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_and2_sfb1 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 151.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_and2_sfb1 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 191.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_and2_sfb1 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 202.5 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_and2_sfb2 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 60.7 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_and2_sfb2 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_and2_sfb2 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_and2_sfb2 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 47.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_and2_sfb2 10 nA ss 27 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.5 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_and2_sfb2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 197.0 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_and2_sfb2 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_and2_sfb2 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 130.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_and2_sfb2 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 177.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_and2_sfb2 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 191.0 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_and2_sfb4 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 47.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_and2_sfb4 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_and2_sfb4 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_and2_sfb4 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 36.6 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_and2_sfb4 10 nA ss 27 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 204.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_and2_sfb4 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 197.2 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_and2_sfb4 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_and2_sfb4 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (5 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 114.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_and2_sfb4 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 165.8 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_and2_sfb4 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 181.5 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_dlatch_sfb1 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 83.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_dlatch_sfb1 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_dlatch_sfb1 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_dlatch_sfb1 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 66.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_dlatch_sfb1 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 179.9 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_dlatch_sfb1 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 196.5 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_dlatch_sfb1 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dlatch_sfb1 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 151.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dlatch_sfb1 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_dlatch_sfb1 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 202.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (18 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 60.6 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 47.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA ss 27 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 180.3 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 196.9 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 130.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 177.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 190.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 46.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 36.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA ss 27 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 204.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 180.5 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 197.1 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 114.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 165.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 181.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_dff_sfb1 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 83.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_dff_sfb1 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_dff_sfb1 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_dff_sfb1 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (19 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 66.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_dff_sfb1 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: \|Q - Q_N\| = 195.4 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_dff_sfb1 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 195.3 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_dff_sfb1 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dff_sfb1 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 151.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dff_sfb1 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_dff_sfb1 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 202.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_dff_sfb2 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 60.6 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_dff_sfb2 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_dff_sfb2 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_dff_sfb2 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 47.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_dff_sfb2 10 nA ss 27 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 211.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_dff_sfb2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: \|Q - Q_N\| = 195.9 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_dff_sfb2 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 195.7 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_dff_sfb2 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dff_sfb2 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 130.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dff_sfb2 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 177.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_dff_sfb2 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 190.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_dff_sfb4 10 nA tt -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 46.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV | 10 |
| pvt stscl_dff_sfb4 10 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_dff_sfb4 10 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV | 10 |
| pvt stscl_dff_sfb4 10 nA ss 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 36.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_dff_sfb4 10 nA ss 27 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 204.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV | 10 |
| pvt stscl_dff_sfb4 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: \|Q - Q_N\| = 196.1 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_dff_sfb4 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 195.9 mV below 4nU_T 199.3 mV | 10 |
| pvt stscl_dff_sfb4 10 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dff_sfb4 10 nA sf -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 114.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dff_sfb4 10 nA sf 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (19 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 165.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV | 10 |
| pvt stscl_dff_sfb4 10 nA fs -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 181.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV | 10 |
| pvt stscl_buf 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 213.8 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_buf 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 215.4 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_buf 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 158.5 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_buf 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 167.0 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_buf 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 187.5 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_buf 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 204.9 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_buf 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 206.8 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_buf 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 211.0 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_buf 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 205.0 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_buf 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 214.0 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_buf_sfb1 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 178.2 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_buf_sfb1 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 190.6 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_buf_sfb1 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 34.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_buf_sfb1 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 178.1 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_buf_sfb1 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 114.1 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_buf_sfb1 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 130.4 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_buf_sfb1 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 179.4 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_buf_sfb1 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_buf_sfb1 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 206.0 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_buf_sfb1 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 207.5 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_buf_sfb1 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.0 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_buf_sfb1 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 143.1 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_buf_sfb1 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 164.9 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_buf_sfb2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 179.2 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_buf_sfb2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 191.5 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_buf_sfb2 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 23.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_buf_sfb2 1 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_buf_sfb2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 178.7 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_buf_sfb2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 115.5 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_buf_sfb2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 131.8 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_buf_sfb2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 180.3 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_buf_sfb2 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 178.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_buf_sfb2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 206.1 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_buf_sfb2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 207.5 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_buf_sfb2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.0 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_buf_sfb2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 143.7 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_buf_sfb2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 165.7 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_buf_sfb4 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 179.7 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_buf_sfb4 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 192.0 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_buf_sfb4 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_buf_sfb4 1 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_buf_sfb4 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 179.0 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_buf_sfb4 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 116.3 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_buf_sfb4 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 132.5 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_buf_sfb4 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 180.8 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_buf_sfb4 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 167.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_buf_sfb4 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 206.1 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_buf_sfb4 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 207.5 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_buf_sfb4 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.0 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_buf_sfb4 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 144.0 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_buf_sfb4 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 166.1 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_mux2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 200.8 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_mux2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 207.9 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_mux2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 202.0 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_mux2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 209.1 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_mux2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 139.0 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_mux2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 150.5 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_mux2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 181.1 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_mux2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 200.4 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_mux2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 203.4 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_mux2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 210.2 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_mux2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 181.1 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_mux2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 195.3 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_mux2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 215.8 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_xor2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 187.6 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_xor2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 196.7 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_xor2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 190.4 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_xor2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 199.5 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_xor2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 120.0 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_xor2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 133.2 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_xor2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 169.5 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_xor2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 192.0 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_xor2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 195.9 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_xor2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 204.4 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_xor2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 160.7 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_xor2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 178.7 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_xor2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 215.8 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_and2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 1 (A=0 B=1): swing: \|Z - Z_N\| = 213.8 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_and2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 208.7 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_and2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (3 failed checks); e.g. vector 1 (A=0 B=1): swing: \|Z - Z_N\| = 215.3 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_and2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 210.4 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_and2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 163.7 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_and2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 172.0 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_and2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 192.5 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_and2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 208.2 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_and2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 210.1 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_and2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 214.3 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_and2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 208.8 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_and2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 1 (A=0 B=1): swing: \|Z - Z_N\| = 214.0 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (24 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 198.5 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 206.5 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 214.7 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 199.1 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 207.4 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (42 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -105.7 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 143.0 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 179.8 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 200.0 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 203.2 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 210.2 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 174.7 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 191.2 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 213.0 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 193.6 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 203.5 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 214.6 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 194.2 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 204.4 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (55 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +71.7 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 124.0 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 175.9 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 198.6 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 202.2 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 209.9 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 161.1 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 183.1 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_dff 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 212.8 mV outside V_SW 240 mV +-10% | 10 |
| pvt stscl_mux2_sfb1 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 151.0 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 168.1 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 34.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 147.4 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 166.7 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 84.8 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 102.5 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 163.1 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 181.8 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 179.9 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 210.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 176.5 mV below 4nU_T 178.7 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 105.6 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 130.2 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 200.3 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 151.5 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 168.7 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 23.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 147.8 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 167.1 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 85.6 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 103.2 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 163.7 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 178.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 182.5 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 180.4 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 210.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 176.8 mV below 4nU_T 178.7 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 105.9 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 130.6 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 200.8 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 151.8 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 169.0 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 147.9 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 167.3 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 85.9 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 103.6 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 164.1 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 167.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 182.9 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 180.7 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 210.7 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 177.0 mV below 4nU_T 178.7 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 106.0 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 130.8 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 201.1 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 129.5 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 149.4 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 34.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 125.9 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 147.8 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 64.2 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 81.2 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 147.4 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 191.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 169.9 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 180.0 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.3 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 176.7 mV below 4nU_T 178.7 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 81.9 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 106.1 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 187.3 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 129.8 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 149.8 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 23.5 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 126.1 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 148.1 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 64.6 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 81.7 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 147.9 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 178.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 170.4 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 180.5 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 177.0 mV below 4nU_T 178.7 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 82.0 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 106.4 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 187.8 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 130.0 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 150.1 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 18.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 207.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 126.2 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 148.2 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 64.9 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 82.0 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 148.3 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 167.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 170.7 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 180.7 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 177.2 mV below 4nU_T 178.7 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 82.1 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 106.5 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 188.1 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_and2_sfb1 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 181.3 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_and2_sfb1 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 193.6 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_and2_sfb1 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 34.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_and2_sfb1 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 180.1 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_and2_sfb1 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 170.7 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_and2_sfb1 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 118.2 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_and2_sfb1 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 134.5 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_and2_sfb1 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 183.8 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_and2_sfb1 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_and2_sfb1 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 183.7 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_and2_sfb1 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 3 (A=1 B=1): swing: \|Z - Z_N\| = 186.3 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_and2_sfb1 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_and2_sfb1 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 146.4 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_and2_sfb1 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (7 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 168.0 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_and2_sfb1 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: \|Z - Z_N\| = 197.2 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_and2_sfb2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 182.3 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_and2_sfb2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 194.5 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_and2_sfb2 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 23.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_and2_sfb2 1 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_and2_sfb2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 180.7 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_and2_sfb2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 171.1 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_and2_sfb2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 119.7 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_and2_sfb2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 136.0 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_and2_sfb2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 184.7 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_and2_sfb2 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 178.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_and2_sfb2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 184.4 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_and2_sfb2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 3 (A=1 B=1): swing: \|Z - Z_N\| = 186.8 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_and2_sfb2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_and2_sfb2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 147.1 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_and2_sfb2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 168.8 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_and2_sfb2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: \|Z - Z_N\| = 197.8 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_and2_sfb4 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 182.9 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_and2_sfb4 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 195.0 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_and2_sfb4 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_and2_sfb4 1 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_and2_sfb4 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 181.1 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_and2_sfb4 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 171.3 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_and2_sfb4 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 120.5 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_and2_sfb4 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 136.8 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_and2_sfb4 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 185.2 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_and2_sfb4 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 167.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_and2_sfb4 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 184.7 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_and2_sfb4 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 3 (A=1 B=1): swing: \|Z - Z_N\| = 187.1 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_and2_sfb4 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_and2_sfb4 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 147.5 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_and2_sfb4 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 169.3 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_and2_sfb4 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: \|Z - Z_N\| = 198.1 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 161.4 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 177.9 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 34.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 160.1 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 179.0 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -67.7 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -96.6 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 171.0 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (28 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 188.0 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 183.3 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 211.0 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -99.5 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (52 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -128.1 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 191.0 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 162.1 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 178.6 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 23.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 160.5 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 179.4 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -68.2 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -97.3 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 171.8 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 178.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 173.0 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 183.8 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -99.7 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (52 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -128.2 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 191.5 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 162.4 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 179.0 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 160.7 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 179.7 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -68.5 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -97.6 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 172.2 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (17 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 167.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 173.3 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 184.1 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -99.8 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (52 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -128.0 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 191.8 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_dff_sfb1 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 153.1 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_dff_sfb1 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 172.5 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_dff_sfb1 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 34.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_dff_sfb1 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (38 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 150.1 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_dff_sfb1 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 172.4 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_dff_sfb1 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (62 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +34.3 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (46 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +75.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 164.9 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_dff_sfb1 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dff_sfb1 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 185.8 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_dff_sfb1 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 182.8 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_dff_sfb1 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_dff_sfb1 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (52 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +83.3 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (60 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +118.6 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 190.3 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_dff_sfb2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 153.6 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_dff_sfb2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 173.2 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_dff_sfb2 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 23.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_dff_sfb2 1 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_dff_sfb2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (38 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 150.4 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_dff_sfb2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 172.8 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_dff_sfb2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (62 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +30.4 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (46 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +75.5 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 165.6 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_dff_sfb2 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (19 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 178.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dff_sfb2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 186.5 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_dff_sfb2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 183.3 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_dff_sfb2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_dff_sfb2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (52 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +83.4 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (60 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +118.5 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 190.7 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_dff_sfb4 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 153.9 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_dff_sfb4 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 173.5 mV below 4nU_T 197.3 mV | 10 |
| pvt stscl_dff_sfb4 1 nA ss -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_dff_sfb4 1 nA ss -40 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV | 10 |
| pvt stscl_dff_sfb4 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (28 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 150.6 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_dff_sfb4 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 173.1 mV below 4nU_T 182.0 mV | 10 |
| pvt stscl_dff_sfb4 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (62 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +24.7 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (46 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +75.7 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 166.0 mV below 4nU_T 205.6 mV | 10 |
| pvt stscl_dff_sfb4 1 nA sf -40 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 167.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV | 10 |
| pvt stscl_dff_sfb4 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 186.9 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_dff_sfb4 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 183.6 mV below 4nU_T 188.1 mV | 10 |
| pvt stscl_dff_sfb4 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV | 10 |
| pvt stscl_dff_sfb4 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (53 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +83.4 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (60 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +118.1 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 191.0 mV below 4nU_T 201.2 mV | 10 |
| pvt stscl_to_cmos 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +600.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +700.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +1200.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +600.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +700.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA ff 85 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +1200.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +600.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +700.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +1200.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +700.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +1200.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +600.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +700.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +1200.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_from_cmos 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 200.4 mV below V_SW (1 - 10%) | 10 |
| pvt stscl_from_cmos 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 200.5 mV below V_SW (1 - 10%) | 10 |
| pvt stscl_from_cmos 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 201.1 mV below V_SW (1 - 10%) | 10 |
| pvt stscl_from_cmos 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 213.5 mV below V_SW (1 - 10%) | 10 |
| pvt stscl_from_cmos 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 213.9 mV below V_SW (1 - 10%) | 10 |
| pvt stscl_from_cmos 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 215.2 mV below V_SW (1 - 10%) | 10 |
| tiles capacitor bank | make tiles (flow/tiles.py): reports/tiles.md | 16 of the ring's 16 nodes carry no switchable capacitor bank (stscl_capbank*, the proof's 10-1000 fF per leg): not drawn yet | 13 |
| block limits typ_1p20V_25C | make block (flow/block.py): reports/block.md | OpenSTA: max capacitance at VBN, u_bias/VBN (the sign-off SDC's design limits, spec/nimble_tail.toml [block], and the Liberty files' pin limits) | 13 |
| block limits fast_1p32V_m40C | make block (flow/block.py): reports/block.md | OpenSTA: max capacitance at VBN, u_bias/VBN (the sign-off SDC's design limits, spec/nimble_tail.toml [block], and the Liberty files' pin limits) | 13 |
| proof ring SFB rings on tiled rings' extracted netlists | make proof-ring (flow/proof_ring.py): reports/proof-ring.md | the plain ring is the tiled block's extraction (make tiles, flow/tiles_extraction.py); the SFB rings (gamma_I 0.1 / 0.33 / 0.5) are still assembled from their extracted cells, without wiring (the tiler tiles the plain ring only; the _u10 / _u3 variants are not in the library's LEF and GDS), so gamma_d sets a routed plain ring against unrouted SFB rings | 14 |
| proof ring oscillation stscl_mux2_sfb1_u10 1 nA 10 fF | make proof-ring (flow/proof_ring.py): reports/proof-ring.md | the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d | 14 |
| proof ring oscillation stscl_mux2_sfb1_u10 1 nA 30 fF | make proof-ring (flow/proof_ring.py): reports/proof-ring.md | the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d | 14 |
| proof ring oscillation stscl_mux2_sfb1_u10 1 nA 100 fF | make proof-ring (flow/proof_ring.py): reports/proof-ring.md | the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d | 14 |
| proof ring oscillation stscl_mux2_sfb1_u10 1 nA 300 fF | make proof-ring (flow/proof_ring.py): reports/proof-ring.md | the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d | 14 |
| proof ring oscillation stscl_mux2_sfb1_u10 1 nA 1000 fF | make proof-ring (flow/proof_ring.py): reports/proof-ring.md | the ring of stscl_mux2_sfb1_u10 (gamma_I 0.1) or its plain peer stands still at 1 nA per stage: no gamma_d | 14 |
| proof ring gamma_d stscl_mux2_sfb1_u3 1 nA 100 fF | make proof-ring (flow/proof_ring.py): reports/proof-ring.md | SFB stage (gamma_I 0.33) not faster than the plain one at equal current: gamma_d 0.793, aim above 1 from 100 fF | 11 |
| proof ring gamma_d stscl_mux2_sfb1 1 nA 100 fF | make proof-ring (flow/proof_ring.py): reports/proof-ring.md | SFB stage (gamma_I 0.5) not faster than the plain one at equal current: gamma_d 0.851, aim above 1 from 100 fF | 11 |
| proof ring gamma_d stscl_mux2_sfb1_u10 10 nA 100 fF | make proof-ring (flow/proof_ring.py): reports/proof-ring.md | SFB stage (gamma_I 0.1) not faster than the plain one at equal current: gamma_d 0.463, aim above 1 from 100 fF | 11 |
| proof ring gamma_d stscl_mux2_sfb1_u10 10 nA 300 fF | make proof-ring (flow/proof_ring.py): reports/proof-ring.md | SFB stage (gamma_I 0.1) not faster than the plain one at equal current: gamma_d 0.825, aim above 1 from 100 fF | 11 |
| proof ring gamma_d stscl_mux2_sfb1_u3 10 nA 100 fF | make proof-ring (flow/proof_ring.py): reports/proof-ring.md | SFB stage (gamma_I 0.33) not faster than the plain one at equal current: gamma_d 0.819, aim above 1 from 100 fF | 11 |
| proof ring gamma_d stscl_mux2_sfb1 10 nA 100 fF | make proof-ring (flow/proof_ring.py): reports/proof-ring.md | SFB stage (gamma_I 0.5) not faster than the plain one at equal current: gamma_d 0.886, aim above 1 from 100 fF | 11 |
| supply current routed block swing | make block-supply (flow/block_supply.py): reports/proof-supply.md | u_c3_xor Z/Z_N: \|Z - Z_N\| 57 mV before a clock edge, short of (1 - 0.1) V_SW, at the 100 kHz clock the block is timed at (block/nimble_block.sdc) | 14 |
| supply current routed block settling | make block-supply (flow/block_supply.py): reports/proof-supply.md | the CMOS part's current at a window's end 0.43 of its peak (at 22.5 us), above 0.001: that window is too short | 14 |
| supply current routed block convergence | make block-supply (flow/block_supply.py): reports/proof-supply.md | from every step x 4 to the step, beyond 2%: stscl didt 20.3%, cmos didt 16.9%, block didt 16.7%, stscl_own didt 91.3% | 14 |
