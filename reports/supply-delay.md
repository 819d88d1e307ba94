# Delay over the supply

Written by `python -m flow.supply_delay` (`make supply-delay`). The extracted stscl_buf on the extracted stscl_bias fed I_SS, 10 fF on each output, 27 C (flow.pdp's bench): delay t_d (input to output differential zero crossing, both edges averaged) and the cell's current I at each VDD. The figure: at tt the spread (max - min) / min of t_d over VDD 0.5-1.2 V at most 5 % (the paper's supply insensitivity); ss, ff stated.

| corner | 0.5 V t_d (ns) / I (nA) | 0.6 V t_d (ns) / I (nA) | 0.7 V t_d (ns) / I (nA) | 0.9 V t_d (ns) / I (nA) | 1.2 V t_d (ns) / I (nA) | spread |
|---|---|---|---|---|---|---|
| tt | 412.8 / 9.65 | 403.7 / 9.87 | 397.0 / 10.04 | 387.0 / 10.30 | 377.4 / 10.56 | 9.4 % |
| ss | 436.9 / 9.24 | 420.4 / 9.58 | 412.0 / 9.78 | 400.0 / 10.07 | 388.9 / 10.36 | 12.3 % |
| ff | 394.0 / 9.95 | 387.4 / 10.14 | 382.0 / 10.29 | 373.8 / 10.53 | 365.6 / 10.77 | 7.8 % |
