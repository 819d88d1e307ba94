# Signal nets' extracted C to the bias nets

Written by `python -m flow.bias_coupling` (`make bias-coupling`) from Magic's netlists with parasitic C (build/extract/<cell>/<cell>.spice, `make extract`): each named net's C lines to VBN and to VBP summed, the cell's internal nets as one sum; before: main at accb238 (tests/cases/bias_coupling_main.json), after: this tree, **up** where after exceeds before by more than 0.0005 fF (198 figures).

| cell | net | C to VBN, fF | C to VBP, fF |
|---|---|---|---|
| stscl_buf | A | 0.038 -> 0.039 **up** | 0.006 -> 0.006 |
| stscl_buf | A_N | 0.038 -> 0.039 **up** | 0.006 -> 0.006 |
| stscl_buf | Z | 0.303 -> 0.242 | 0.154 -> 0.159 **up** |
| stscl_buf | Z_N | 0.303 -> 0.242 | 0.152 -> 0.159 **up** |
| stscl_buf | internal (sum) | 0.088 -> 0.133 **up** | 0.029 -> 0.045 **up** |
| stscl_buf_sfb1 | A | 0.040 -> 0.037 | 0.006 -> 0.005 |
| stscl_buf_sfb1 | A_N | 0.040 -> 0.037 | 0.006 -> 0.005 |
| stscl_buf_sfb1 | Z | 0.182 -> 0.170 | 0.014 -> 0.026 **up** |
| stscl_buf_sfb1 | Z_N | 0.182 -> 0.170 | 0.014 -> 0.026 **up** |
| stscl_buf_sfb1 | internal (sum) | 1.047 -> 1.341 **up** | 0.973 -> 1.077 **up** |
| stscl_buf_sfb2 | A | 0.040 -> 0.037 | 0.006 -> 0.005 |
| stscl_buf_sfb2 | A_N | 0.040 -> 0.037 | 0.006 -> 0.005 |
| stscl_buf_sfb2 | Z | 0.250 -> 0.240 | 0.029 -> 0.044 **up** |
| stscl_buf_sfb2 | Z_N | 0.250 -> 0.240 | 0.028 -> 0.044 **up** |
| stscl_buf_sfb2 | internal (sum) | 1.166 -> 1.520 **up** | 1.093 -> 1.203 **up** |
| stscl_buf_sfb4 | A | 0.040 -> 0.037 | 0.005 -> 0.005 |
| stscl_buf_sfb4 | A_N | 0.040 -> 0.037 | 0.005 -> 0.005 |
| stscl_buf_sfb4 | Z | 0.288 -> 0.280 | 0.034 -> 0.050 **up** |
| stscl_buf_sfb4 | Z_N | 0.288 -> 0.280 | 0.033 -> 0.050 **up** |
| stscl_buf_sfb4 | internal (sum) | 1.251 -> 1.675 **up** | 1.214 -> 1.329 **up** |
| stscl_mux2 | A | 0.002 -> 0.000 | 0.015 -> 0.037 **up** |
| stscl_mux2 | A_N | 0.000 -> 0.001 **up** | 0.017 -> 0.036 **up** |
| stscl_mux2 | B | 0.043 -> 0.033 | 0.002 -> 0.002 |
| stscl_mux2 | B_N | 0.043 -> 0.033 | 0.002 -> 0.002 |
| stscl_mux2 | S | 0.268 -> 0.101 | 0.002 -> 0.004 **up** |
| stscl_mux2 | S_N | 0.268 -> 0.101 | 0.002 -> 0.004 **up** |
| stscl_mux2 | Z | 0.073 -> 0.037 | 0.172 -> 0.158 |
| stscl_mux2 | Z_N | 0.084 -> 0.037 | 0.155 -> 0.159 **up** |
| stscl_mux2 | internal (sum) | 1.023 -> 1.874 **up** | 0.408 -> 0.953 **up** |
| stscl_xor2 | A | 0.321 -> 0.320 | 0.127 -> 0.178 **up** |
| stscl_xor2 | A_N | 0.486 -> 0.036 | 0.519 -> 0.066 |
| stscl_xor2 | B | 0.268 -> 0.101 | 0.002 -> 0.004 **up** |
| stscl_xor2 | B_N | 0.268 -> 0.101 | 0.002 -> 0.004 **up** |
| stscl_xor2 | Z | 0.050 -> 0.036 | 0.140 -> 0.149 **up** |
| stscl_xor2 | Z_N | 0.043 -> 0.036 | 0.141 -> 0.158 **up** |
| stscl_xor2 | internal (sum) | 0.829 -> 1.874 **up** | 0.323 -> 0.923 **up** |
| stscl_and2 | A | 0.040 -> 0.018 | 0.002 -> 0.002 |
| stscl_and2 | A_N | 0.043 -> 0.033 | 0.002 -> 0.002 |
| stscl_and2 | B | 0.268 -> 0.101 | 0.002 -> 0.004 **up** |
| stscl_and2 | B_N | 0.268 -> 0.101 | 0.002 -> 0.004 **up** |
| stscl_and2 | Z | 0.073 -> 0.037 | 0.172 -> 0.159 |
| stscl_and2 | Z_N | 0.084 -> 0.037 | 0.154 -> 0.159 **up** |
| stscl_and2 | internal (sum) | 1.022 -> 1.874 **up** | 0.400 -> 0.956 **up** |
| stscl_dlatch | CK | 0.268 -> 0.101 | 0.002 -> 0.004 **up** |
| stscl_dlatch | CK_N | 0.268 -> 0.101 | 0.002 -> 0.004 **up** |
| stscl_dlatch | D | 0.043 -> 0.033 | 0.002 -> 0.002 |
| stscl_dlatch | D_N | 0.043 -> 0.033 | 0.002 -> 0.002 |
| stscl_dlatch | Q | 0.143 -> 0.037 | 0.439 -> 0.321 |
| stscl_dlatch | Q_N | 0.067 -> 0.037 | 0.326 -> 0.216 |
| stscl_dlatch | internal (sum) | 1.023 -> 1.874 **up** | 0.340 -> 0.923 **up** |
| stscl_dff | CK | 0.986 -> 0.585 | 0.055 -> 0.021 |
| stscl_dff | CK_N | 0.929 -> 0.585 | 0.040 -> 0.021 |
| stscl_dff | D | 0.031 -> 0.033 **up** | 0.001 -> 0.002 **up** |
| stscl_dff | D_N | 0.031 -> 0.033 **up** | 0.001 -> 0.002 **up** |
| stscl_dff | Q | 0.142 -> 0.037 | 0.440 -> 0.323 |
| stscl_dff | Q_N | 0.066 -> 0.037 | 0.328 -> 0.217 |
| stscl_dff | internal (sum) | 4.127 -> 3.342 | 1.424 -> 2.457 **up** |
| stscl_mux2_sfb1 | A | 0.013 -> 0.003 | 0.024 -> 0.030 **up** |
| stscl_mux2_sfb1 | A_N | 0.004 -> 0.004 | 0.036 -> 0.029 |
| stscl_mux2_sfb1 | B | 0.108 -> 0.041 | 0.002 -> 0.002 **up** |
| stscl_mux2_sfb1 | B_N | 0.108 -> 0.042 | 0.002 -> 0.003 **up** |
| stscl_mux2_sfb1 | S | 0.268 -> 0.101 | 0.002 -> 0.005 **up** |
| stscl_mux2_sfb1 | S_N | 0.268 -> 0.101 | 0.002 -> 0.005 **up** |
| stscl_mux2_sfb1 | Z | 0.287 -> 0.348 **up** | 0.003 -> 0.014 **up** |
| stscl_mux2_sfb1 | Z_N | 0.287 -> 0.348 **up** | 0.003 -> 0.014 **up** |
| stscl_mux2_sfb1 | internal (sum) | 1.708 -> 2.543 **up** | 0.993 -> 2.076 **up** |
| stscl_mux2_sfb2 | A | 0.013 -> 0.004 | 0.021 -> 0.030 **up** |
| stscl_mux2_sfb2 | A_N | 0.003 -> 0.004 | 0.031 -> 0.029 |
| stscl_mux2_sfb2 | B | 0.107 -> 0.046 | 0.001 -> 0.002 **up** |
| stscl_mux2_sfb2 | B_N | 0.107 -> 0.046 | 0.001 -> 0.003 **up** |
| stscl_mux2_sfb2 | S | 0.268 -> 0.100 | 0.002 -> 0.005 **up** |
| stscl_mux2_sfb2 | S_N | 0.268 -> 0.100 | 0.002 -> 0.005 **up** |
| stscl_mux2_sfb2 | Z | 0.464 -> 0.559 **up** | 0.003 -> 0.019 **up** |
| stscl_mux2_sfb2 | Z_N | 0.464 -> 0.559 **up** | 0.003 -> 0.019 **up** |
| stscl_mux2_sfb2 | internal (sum) | 1.900 -> 1.831 | 1.133 -> 2.100 **up** |
| stscl_mux2_sfb4 | A | 0.013 -> 0.004 | 0.021 -> 0.030 **up** |
| stscl_mux2_sfb4 | A_N | 0.003 -> 0.004 | 0.031 -> 0.029 |
| stscl_mux2_sfb4 | B | 0.109 -> 0.045 | 0.001 -> 0.002 **up** |
| stscl_mux2_sfb4 | B_N | 0.109 -> 0.045 | 0.001 -> 0.003 **up** |
| stscl_mux2_sfb4 | S | 0.268 -> 0.100 | 0.002 -> 0.005 **up** |
| stscl_mux2_sfb4 | S_N | 0.268 -> 0.100 | 0.002 -> 0.005 **up** |
| stscl_mux2_sfb4 | Z | 0.685 -> 0.760 **up** | 0.003 -> 0.017 **up** |
| stscl_mux2_sfb4 | Z_N | 0.685 -> 0.760 **up** | 0.003 -> 0.017 **up** |
| stscl_mux2_sfb4 | internal (sum) | 2.047 -> 1.709 | 1.274 -> 2.121 **up** |
| stscl_xor2_sfb1 | A | 0.315 -> 0.315 | 0.117 -> 0.173 **up** |
| stscl_xor2_sfb1 | A_N | 0.412 -> 0.077 | 0.411 -> 0.058 |
| stscl_xor2_sfb1 | B | 0.268 -> 0.101 | 0.002 -> 0.005 **up** |
| stscl_xor2_sfb1 | B_N | 0.268 -> 0.101 | 0.002 -> 0.005 **up** |
| stscl_xor2_sfb1 | Z | 0.298 -> 0.348 **up** | 0.003 -> 0.014 **up** |
| stscl_xor2_sfb1 | Z_N | 0.299 -> 0.348 **up** | 0.003 -> 0.014 **up** |
| stscl_xor2_sfb1 | internal (sum) | 1.530 -> 2.445 **up** | 0.903 -> 2.025 **up** |
| stscl_xor2_sfb2 | A | 0.333 -> 0.320 | 0.122 -> 0.174 **up** |
| stscl_xor2_sfb2 | A_N | 0.427 -> 0.082 | 0.427 -> 0.058 |
| stscl_xor2_sfb2 | B | 0.268 -> 0.100 | 0.002 -> 0.005 **up** |
| stscl_xor2_sfb2 | B_N | 0.268 -> 0.100 | 0.002 -> 0.005 **up** |
| stscl_xor2_sfb2 | Z | 0.469 -> 0.559 **up** | 0.003 -> 0.019 **up** |
| stscl_xor2_sfb2 | Z_N | 0.470 -> 0.559 **up** | 0.003 -> 0.019 **up** |
| stscl_xor2_sfb2 | internal (sum) | 1.711 -> 1.733 **up** | 1.038 -> 2.049 **up** |
| stscl_xor2_sfb4 | A | 0.333 -> 0.319 | 0.122 -> 0.174 **up** |
| stscl_xor2_sfb4 | A_N | 0.427 -> 0.080 | 0.427 -> 0.058 |
| stscl_xor2_sfb4 | B | 0.268 -> 0.100 | 0.002 -> 0.005 **up** |
| stscl_xor2_sfb4 | B_N | 0.268 -> 0.100 | 0.002 -> 0.005 **up** |
| stscl_xor2_sfb4 | Z | 0.686 -> 0.760 **up** | 0.003 -> 0.017 **up** |
| stscl_xor2_sfb4 | Z_N | 0.686 -> 0.760 **up** | 0.003 -> 0.017 **up** |
| stscl_xor2_sfb4 | internal (sum) | 1.859 -> 1.611 | 1.178 -> 2.071 **up** |
| stscl_and2_sfb1 | A | 0.098 -> 0.040 | 0.002 -> 0.002 **up** |
| stscl_and2_sfb1 | A_N | 0.108 -> 0.042 | 0.002 -> 0.003 **up** |
| stscl_and2_sfb1 | B | 0.268 -> 0.101 | 0.002 -> 0.005 **up** |
| stscl_and2_sfb1 | B_N | 0.268 -> 0.101 | 0.002 -> 0.005 **up** |
| stscl_and2_sfb1 | Z | 0.287 -> 0.348 **up** | 0.003 -> 0.014 **up** |
| stscl_and2_sfb1 | Z_N | 0.280 -> 0.328 **up** | 0.003 -> 0.014 **up** |
| stscl_and2_sfb1 | internal (sum) | 1.715 -> 2.541 **up** | 0.990 -> 2.076 **up** |
| stscl_and2_sfb2 | A | 0.094 -> 0.045 | 0.001 -> 0.002 **up** |
| stscl_and2_sfb2 | A_N | 0.107 -> 0.046 | 0.001 -> 0.003 **up** |
| stscl_and2_sfb2 | B | 0.268 -> 0.099 | 0.002 -> 0.005 **up** |
| stscl_and2_sfb2 | B_N | 0.268 -> 0.100 | 0.002 -> 0.005 **up** |
| stscl_and2_sfb2 | Z | 0.464 -> 0.559 **up** | 0.003 -> 0.019 **up** |
| stscl_and2_sfb2 | Z_N | 0.459 -> 0.547 **up** | 0.003 -> 0.019 **up** |
| stscl_and2_sfb2 | internal (sum) | 1.906 -> 1.829 | 1.130 -> 2.100 **up** |
| stscl_and2_sfb4 | A | 0.094 -> 0.043 | 0.001 -> 0.002 **up** |
| stscl_and2_sfb4 | A_N | 0.109 -> 0.045 | 0.001 -> 0.003 **up** |
| stscl_and2_sfb4 | B | 0.268 -> 0.099 | 0.002 -> 0.005 **up** |
| stscl_and2_sfb4 | B_N | 0.268 -> 0.100 | 0.002 -> 0.005 **up** |
| stscl_and2_sfb4 | Z | 0.685 -> 0.760 **up** | 0.003 -> 0.018 **up** |
| stscl_and2_sfb4 | Z_N | 0.680 -> 0.749 **up** | 0.003 -> 0.017 **up** |
| stscl_and2_sfb4 | internal (sum) | 2.054 -> 1.707 | 1.271 -> 2.122 **up** |
| stscl_dlatch_sfb1 | CK | 0.268 -> 0.101 | 0.002 -> 0.005 **up** |
| stscl_dlatch_sfb1 | CK_N | 0.268 -> 0.101 | 0.002 -> 0.005 **up** |
| stscl_dlatch_sfb1 | D | 0.108 -> 0.041 | 0.002 -> 0.002 **up** |
| stscl_dlatch_sfb1 | D_N | 0.108 -> 0.042 | 0.002 -> 0.002 **up** |
| stscl_dlatch_sfb1 | Q | 0.287 -> 0.348 **up** | 0.003 -> 0.014 **up** |
| stscl_dlatch_sfb1 | Q_N | 0.287 -> 0.348 **up** | 0.003 -> 0.014 **up** |
| stscl_dlatch_sfb1 | internal (sum) | 1.748 -> 2.548 **up** | 1.283 -> 2.242 **up** |
| stscl_dlatch_sfb2 | CK | 0.268 -> 0.100 | 0.002 -> 0.005 **up** |
| stscl_dlatch_sfb2 | CK_N | 0.268 -> 0.100 | 0.002 -> 0.005 **up** |
| stscl_dlatch_sfb2 | D | 0.107 -> 0.046 | 0.001 -> 0.002 **up** |
| stscl_dlatch_sfb2 | D_N | 0.107 -> 0.046 | 0.001 -> 0.002 **up** |
| stscl_dlatch_sfb2 | Q | 0.464 -> 0.559 **up** | 0.003 -> 0.019 **up** |
| stscl_dlatch_sfb2 | Q_N | 0.464 -> 0.559 **up** | 0.003 -> 0.019 **up** |
| stscl_dlatch_sfb2 | internal (sum) | 1.938 -> 1.837 | 1.433 -> 2.267 **up** |
| stscl_dlatch_sfb4 | CK | 0.268 -> 0.100 | 0.002 -> 0.005 **up** |
| stscl_dlatch_sfb4 | CK_N | 0.268 -> 0.100 | 0.002 -> 0.005 **up** |
| stscl_dlatch_sfb4 | D | 0.109 -> 0.045 | 0.001 -> 0.002 **up** |
| stscl_dlatch_sfb4 | D_N | 0.109 -> 0.045 | 0.001 -> 0.002 **up** |
| stscl_dlatch_sfb4 | Q | 0.685 -> 0.760 **up** | 0.003 -> 0.017 **up** |
| stscl_dlatch_sfb4 | Q_N | 0.685 -> 0.760 **up** | 0.003 -> 0.017 **up** |
| stscl_dlatch_sfb4 | internal (sum) | 2.086 -> 1.714 | 1.574 -> 2.288 **up** |
| stscl_dff_sfb1 | CK | 1.004 -> 0.604 | 0.063 -> 0.024 |
| stscl_dff_sfb1 | CK_N | 0.945 -> 0.604 | 0.045 -> 0.024 |
| stscl_dff_sfb1 | D | 0.031 -> 0.033 **up** | 0.001 -> 0.002 **up** |
| stscl_dff_sfb1 | D_N | 0.031 -> 0.033 **up** | 0.001 -> 0.002 **up** |
| stscl_dff_sfb1 | Q | 0.288 -> 0.355 **up** | 0.003 -> 0.015 **up** |
| stscl_dff_sfb1 | Q_N | 0.288 -> 0.355 **up** | 0.003 -> 0.016 **up** |
| stscl_dff_sfb1 | internal (sum) | 5.308 -> 3.897 | 2.359 -> 3.780 **up** |
| stscl_dff_sfb2 | CK | 1.019 -> 0.612 | 0.064 -> 0.024 |
| stscl_dff_sfb2 | CK_N | 0.957 -> 0.612 | 0.045 -> 0.024 |
| stscl_dff_sfb2 | D | 0.031 -> 0.033 **up** | 0.001 -> 0.002 **up** |
| stscl_dff_sfb2 | D_N | 0.031 -> 0.033 **up** | 0.001 -> 0.002 **up** |
| stscl_dff_sfb2 | Q | 0.464 -> 0.564 **up** | 0.003 -> 0.021 **up** |
| stscl_dff_sfb2 | Q_N | 0.464 -> 0.564 **up** | 0.003 -> 0.021 **up** |
| stscl_dff_sfb2 | internal (sum) | 6.152 -> 3.216 | 2.506 -> 3.807 **up** |
| stscl_dff_sfb4 | CK | 1.033 -> 0.623 | 0.064 -> 0.024 |
| stscl_dff_sfb4 | CK_N | 0.969 -> 0.623 | 0.046 -> 0.024 |
| stscl_dff_sfb4 | D | 0.031 -> 0.033 **up** | 0.001 -> 0.002 **up** |
| stscl_dff_sfb4 | D_N | 0.031 -> 0.033 **up** | 0.001 -> 0.002 **up** |
| stscl_dff_sfb4 | Q | 0.685 -> 0.767 **up** | 0.003 -> 0.019 **up** |
| stscl_dff_sfb4 | Q_N | 0.685 -> 0.767 **up** | 0.003 -> 0.019 **up** |
| stscl_dff_sfb4 | internal (sum) | 6.970 -> 3.095 | 2.645 -> 3.831 **up** |
| stscl_to_cmos | A | 0.099 -> 0.029 | 0.004 -> 0.006 **up** |
| stscl_to_cmos | A_N | 0.099 -> 0.029 | 0.004 -> 0.002 |
| stscl_to_cmos | Y | 0.034 -> 0.023 | 0.002 -> 0.001 |
| stscl_to_cmos | internal (sum) | 1.534 -> 1.543 **up** | 0.088 -> 0.103 **up** |
| stscl_from_cmos | A | 1.177 -> 1.157 | 0.122 -> 0.206 **up** |
| stscl_from_cmos | Z | 0.289 -> 0.228 | 0.152 -> 0.155 **up** |
| stscl_from_cmos | Z_N | 0.289 -> 0.228 | 0.149 -> 0.155 **up** |
| stscl_from_cmos | internal (sum) | 1.384 -> 1.503 **up** | 0.204 -> 0.355 **up** |
| stscl_bias | VREF | 0.359 -> 1.655 **up** | 0.954 -> 0.132 |
| stscl_bias | internal (sum) | 1.056 -> 1.138 **up** | 0.865 -> 1.785 **up** |
