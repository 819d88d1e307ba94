# Figures not yet met

The one list (project rule): every figure not met is a row here, and `make test` prints this
file at its end; no test is skipped or xfailed instead. A check that measures one of these
figures fails on a point missing here and on a listed point that now passes.

| figure | where measured | what is missing | issue |
|---|---|---|---|
| pvt stscl_buf 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 176.3 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_buf_sfb1 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 168.0 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_buf_sfb1 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 97.9 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_buf_sfb1 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 130.4 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_buf_sfb1 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 131.2 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_buf_sfb1 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 157.6 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_buf_sfb2 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 168.1 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_buf_sfb2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 98.0 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_buf_sfb2 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 130.6 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_buf_sfb2 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 131.3 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_buf_sfb2 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 157.7 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_buf_sfb4 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 168.0 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_buf_sfb4 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 98.0 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_buf_sfb4 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 130.6 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_buf_sfb4 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 131.3 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_buf_sfb4 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 157.8 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_mux2 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 181.3 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 148.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 169.0 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 174.4 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 188.5 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 181.3 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 128.0 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 152.2 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 157.0 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 174.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 178.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 169.1 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (3 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 174.8 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 188.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 175.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 186.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 139.3 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 163.5 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 173.1 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 188.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: \|Q - Q_N\| = 186.4 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 187.3 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 116.0 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 151.3 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 167.5 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 186.7 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2_sfb1 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 142.9 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 162.2 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 64.1 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 96.7 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 171.4 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 171.0 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 96.5 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_mux2_sfb1 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 127.6 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 143.0 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 162.3 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 64.1 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 96.8 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 171.7 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 171.0 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 96.5 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_mux2_sfb2 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 127.7 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 142.9 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 162.3 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 64.1 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 96.8 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 171.8 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 170.9 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 96.5 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_mux2_sfb4 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 127.7 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 123.9 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 146.2 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 45.8 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 74.7 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 171.4 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 157.7 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 74.2 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_xor2_sfb1 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 106.1 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 123.9 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 146.3 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 45.8 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 74.8 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 171.7 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 157.7 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 74.2 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_xor2_sfb2 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 106.1 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 123.9 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 146.3 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 45.8 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 74.8 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 171.8 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 157.5 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 74.2 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_xor2_sfb4 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 106.1 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_and2_sfb1 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 170.4 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_and2_sfb1 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 163.8 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_and2_sfb1 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 100.8 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_and2_sfb1 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 133.3 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_and2_sfb1 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: \|Z - Z_N\| = 169.0 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_and2_sfb1 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 134.0 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_and2_sfb1 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 160.2 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_and2_sfb2 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 170.5 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_and2_sfb2 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 163.9 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_and2_sfb2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 100.9 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_and2_sfb2 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 133.5 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_and2_sfb2 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: \|Z - Z_N\| = 169.0 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_and2_sfb2 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 134.1 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_and2_sfb2 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 160.4 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_and2_sfb4 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 170.4 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_and2_sfb4 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 163.8 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_and2_sfb4 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 100.9 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_and2_sfb4 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 133.5 mV below 4nU_T 174.0 mV | 10 |
| pvt stscl_and2_sfb4 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: \|Z - Z_N\| = 168.8 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_and2_sfb4 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 134.1 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_and2_sfb4 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 160.4 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_dlatch_sfb1 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 155.5 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_dlatch_sfb1 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 149.7 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_dlatch_sfb1 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -49.2 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -98.7 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 162.2 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_dlatch_sfb1 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -104.1 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 142.2 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 155.5 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 149.8 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -49.3 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -98.8 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 162.2 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_dlatch_sfb2 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -104.2 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 142.4 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 155.4 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 149.7 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -49.3 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -98.8 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 162.1 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_dlatch_sfb4 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -104.2 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 142.4 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_dff_sfb1 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 152.9 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_dff_sfb1 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: \|Q - Q_N\| = 168.6 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_dff_sfb1 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +31.9 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +84.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 162.3 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_dff_sfb1 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +100.6 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 140.4 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_dff_sfb2 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 152.9 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_dff_sfb2 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: \|Q - Q_N\| = 168.8 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_dff_sfb2 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +31.9 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +84.1 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 162.3 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_dff_sfb2 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +100.6 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 140.5 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_dff_sfb4 10 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 152.9 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_dff_sfb4 10 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: \|Q - Q_N\| = 168.7 mV below 4nU_T 172.6 mV | 10 |
| pvt stscl_dff_sfb4 10 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +31.9 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 10 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +84.1 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 10 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 162.2 mV below 4nU_T 171.0 mV | 10 |
| pvt stscl_dff_sfb4 10 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +100.6 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 10 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 140.5 mV below 4nU_T 173.3 mV | 10 |
| pvt stscl_buf 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 125.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_buf 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 157.3 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_buf 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 139.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_buf 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 168.7 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_buf 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 98.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_buf 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 133.5 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_buf 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 171.2 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_buf 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 181.3 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_buf 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 167.1 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_buf 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 187.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_buf 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 75.3 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_buf 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 118.2 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_buf_sfb1 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 136.7 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_buf_sfb1 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 44.8 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_buf_sfb1 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 74.7 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_buf_sfb1 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 135.1 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_buf_sfb1 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 157.6 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_buf_sfb1 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 49.8 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_buf_sfb1 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 85.3 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_buf_sfb1 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 28.0 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_buf_sfb1 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 49.2 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_buf_sfb1 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 164.7 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_buf_sfb1 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 112.0 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_buf_sfb1 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 134.4 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_buf_sfb1 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 77.2 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_buf_sfb1 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 116.6 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_buf_sfb1 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 19.9 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_buf_sfb1 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 38.3 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_buf_sfb1 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 165.7 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_buf_sfb2 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 136.9 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_buf_sfb2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 44.9 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_buf_sfb2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 74.8 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_buf_sfb2 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 135.3 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_buf_sfb2 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 157.8 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_buf_sfb2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 49.8 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_buf_sfb2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 85.4 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_buf_sfb2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 28.0 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_buf_sfb2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 49.3 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_buf_sfb2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 165.2 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_buf_sfb2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 112.2 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_buf_sfb2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 134.7 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_buf_sfb2 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 77.2 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_buf_sfb2 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 116.7 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_buf_sfb2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 20.0 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_buf_sfb2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 38.4 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_buf_sfb2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 166.1 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_buf_sfb4 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 136.9 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_buf_sfb4 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 44.9 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_buf_sfb4 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 74.9 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_buf_sfb4 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 135.3 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_buf_sfb4 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 158.0 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_buf_sfb4 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 49.8 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_buf_sfb4 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 85.5 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_buf_sfb4 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 28.0 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_buf_sfb4 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 49.3 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_buf_sfb4 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 165.5 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_buf_sfb4 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 112.3 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_buf_sfb4 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 134.8 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_buf_sfb4 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 77.3 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_buf_sfb4 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 116.8 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_buf_sfb4 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 20.0 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_buf_sfb4 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 38.4 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_buf_sfb4 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 0 (A=0): swing: \|Z - Z_N\| = 166.5 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_mux2 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 175.4 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 187.7 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 86.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 123.8 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 182.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 171.5 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 184.8 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 102.3 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 139.5 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 62.3 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 96.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 183.4 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 184.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 148.8 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 163.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 188.4 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 134.3 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 163.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 43.7 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 78.7 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 187.2 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 161.2 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 176.8 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 64.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 100.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 182.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 155.2 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 171.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 79.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 119.1 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 44.2 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 74.0 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 171.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 184.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 131.4 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 149.0 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 188.4 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 111.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 146.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 30.0 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 57.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_xor2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 175.0 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 176.2 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 188.4 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 127.5 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 159.0 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (3 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 172.1 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 185.3 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 140.7 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 169.7 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 100.5 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 135.5 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 183.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (7 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 172.8 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 182.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 168.1 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 188.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 76.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 119.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_and2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 187.8 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 170.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 185.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (36 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -22.6 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (36 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -80.2 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 177.1 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 167.2 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 182.7 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA ff 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 188.4 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (36 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -41.5 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 124.0 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA ff 85 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 186.4 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (36 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -10.1 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (36 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -25.1 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 179.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 180.8 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 129.8 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 151.7 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 184.7 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (32 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 124.4 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (24 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 158.4 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dlatch 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (36 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -10.5 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (36 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -23.7 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (20 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 185.5 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 163.2 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 181.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (44 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +13.7 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (44 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +63.7 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 187.7 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 157.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 178.1 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 1 nA ff 27 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 187.8 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (44 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +29.2 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (47 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +33.5 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff 1 nA ff 85 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 185.5 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (44 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +4.2 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (44 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +15.5 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 172.7 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (14 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 189.0 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 97.1 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 131.9 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 183.7 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (48 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +70.4 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 147.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_dff 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (44 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +4.3 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (44 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +14.8 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 181.6 mV outside V_SW 210 mV +-10% | 10 |
| pvt stscl_mux2_sfb1 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 103.2 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 132.6 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 24.8 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 45.1 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 156.6 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 101.3 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 129.0 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 28.0 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 53.8 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA ff 85 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 153.6 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 14.8 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 27.6 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 137.5 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 150.5 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 78.7 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 103.1 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 166.5 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 47.2 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 81.3 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 10.3 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 20.8 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_mux2_sfb1 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 137.1 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 103.3 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 132.7 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 24.8 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 45.2 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 156.9 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 101.4 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 129.1 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 28.0 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 53.8 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ff 85 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 153.9 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 14.8 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 27.6 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 137.9 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 150.6 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 78.8 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 103.3 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 166.8 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 47.2 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 81.4 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 10.4 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 20.8 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_mux2_sfb2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 137.4 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 103.3 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 132.8 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 24.8 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 45.2 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 157.2 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 101.4 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 129.2 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 28.0 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 53.9 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ff 85 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 154.2 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 14.8 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 27.6 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 138.2 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 150.7 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 78.8 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 103.4 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: \|Z - Z_N\| = 167.1 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 47.2 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 81.5 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 10.4 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 20.8 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_mux2_sfb4 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: \|Z - Z_N\| = 137.8 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 82.3 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 113.1 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 16.7 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 31.6 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 139.6 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 79.7 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 108.4 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 19.1 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 38.7 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA ff 85 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 153.6 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 9.8 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 18.6 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 117.9 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 134.4 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 59.4 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 82.5 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 166.5 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 33.4 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 61.8 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 6.8 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 13.9 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_xor2_sfb1 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 116.9 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 82.4 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 113.2 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 16.8 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 31.7 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 139.9 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 79.7 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 108.5 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 19.1 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 38.7 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ff 85 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 153.9 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 9.8 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 18.6 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 118.2 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 134.5 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 59.4 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 82.6 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 166.8 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 33.4 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 61.9 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 6.8 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 14.0 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_xor2_sfb2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 117.1 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 82.4 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 113.3 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 16.8 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 31.7 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 140.2 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 79.8 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 108.6 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 19.1 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 38.7 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ff 85 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 154.2 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 9.8 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 18.7 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 118.4 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 134.5 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 59.5 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 82.7 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 167.1 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 33.4 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 61.9 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 6.8 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 14.0 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_xor2_sfb4 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 117.4 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_and2_sfb1 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 137.8 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_and2_sfb1 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 133.8 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_and2_sfb1 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 45.6 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_and2_sfb1 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 75.8 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_and2_sfb1 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 158.4 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_and2_sfb1 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 136.7 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_and2_sfb1 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 159.2 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_and2_sfb1 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 50.4 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_and2_sfb1 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 86.2 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_and2_sfb1 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 28.7 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_and2_sfb1 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 50.3 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_and2_sfb1 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 166.5 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_and2_sfb1 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 152.2 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_and2_sfb1 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 113.4 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_and2_sfb1 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 135.9 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_and2_sfb1 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 78.0 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_and2_sfb1 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 117.6 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_and2_sfb1 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 20.4 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_and2_sfb1 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 39.0 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_and2_sfb1 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 167.4 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_and2_sfb2 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 137.9 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_and2_sfb2 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 133.9 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_and2_sfb2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 45.6 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_and2_sfb2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 75.9 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_and2_sfb2 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 158.7 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_and2_sfb2 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 136.9 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_and2_sfb2 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 159.4 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_and2_sfb2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 50.4 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_and2_sfb2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 86.3 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_and2_sfb2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 28.7 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_and2_sfb2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 50.4 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_and2_sfb2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 167.0 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_and2_sfb2 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 152.2 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_and2_sfb2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 113.6 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_and2_sfb2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 136.2 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_and2_sfb2 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 78.0 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_and2_sfb2 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 117.7 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_and2_sfb2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 20.4 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_and2_sfb2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 39.1 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_and2_sfb2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 167.8 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_and2_sfb4 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 138.0 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_and2_sfb4 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 134.0 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_and2_sfb4 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 45.6 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_and2_sfb4 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 76.0 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_and2_sfb4 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 159.1 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_and2_sfb4 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 137.0 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_and2_sfb4 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 159.6 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_and2_sfb4 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 50.5 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_and2_sfb4 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 86.4 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_and2_sfb4 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 28.8 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_and2_sfb4 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 50.5 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_and2_sfb4 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 167.4 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_and2_sfb4 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: \|Z - Z_N\| = 152.3 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_and2_sfb4 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 113.7 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_and2_sfb4 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 136.4 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_and2_sfb4 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 78.1 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_and2_sfb4 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 117.8 mV below 4nU_T 155.8 mV | 10 |
| pvt stscl_and2_sfb4 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 20.4 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_and2_sfb4 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 39.1 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_and2_sfb4 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: \|Z - Z_N\| = 168.2 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (26 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -99.3 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 144.6 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -10.8 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -22.5 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 167.3 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -103.1 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 140.3 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -12.7 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -33.1 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -6.4 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -11.5 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 148.0 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 136.4 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -52.0 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -95.4 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 169.8 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_dlatch_sfb1 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -31.2 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -81.2 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -6.0 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -11.0 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb1 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 149.9 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (26 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -99.6 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 144.8 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -10.8 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -22.5 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 167.7 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -103.2 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 140.5 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -12.7 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -33.1 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -6.4 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -11.5 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 148.4 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 136.5 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -52.1 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -95.5 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 170.1 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_dlatch_sfb2 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -31.2 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -81.3 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -6.0 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -11.0 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 150.3 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing, settled (26 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -100.0 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 144.9 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -10.8 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -22.6 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 168.0 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -103.3 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 140.6 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -12.8 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -33.2 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -6.4 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -11.5 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 148.8 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 136.5 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -52.1 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -95.6 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: \|Q - Q_N\| = 170.4 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_dlatch_sfb4 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -31.2 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -81.4 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -6.0 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -11.0 mV) but the Verilog model gives 1 | 10 |
| pvt stscl_dlatch_sfb4 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (16 failed checks); e.g. vector 0 (transparent): swing: \|Q - Q_N\| = 150.6 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_dff_sfb1 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +97.5 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 137.6 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_dff_sfb1 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +4.7 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +24.3 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 161.5 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_dff_sfb1 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +92.5 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 132.9 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_dff_sfb1 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +9.1 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +17.3 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA ff 85 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 155.8 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_dff_sfb1 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +1.3 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +5.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 135.5 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_dff_sfb1 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: \|Q - Q_N\| = 151.0 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_dff_sfb1 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +21.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +65.1 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 166.9 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_dff_sfb1 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +20.8 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +68.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +1.4 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +5.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb1 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 143.4 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_dff_sfb2 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +97.6 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 137.7 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_dff_sfb2 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +4.7 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +24.3 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 161.9 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_dff_sfb2 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +92.6 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 133.0 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_dff_sfb2 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +9.1 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +17.4 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA ff 85 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 156.1 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_dff_sfb2 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +1.3 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +5.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 135.9 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_dff_sfb2 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: \|Q - Q_N\| = 151.1 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_dff_sfb2 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +21.1 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +65.2 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 167.3 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_dff_sfb2 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +20.8 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +68.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +1.4 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +5.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb2 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 143.8 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_dff_sfb4 1 nA tt 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +97.7 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA tt 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 137.8 mV below 4nU_T 155.2 mV | 10 |
| pvt stscl_dff_sfb4 1 nA tt 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +4.7 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA tt 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +24.4 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA tt 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 162.2 mV below 4nU_T 174.3 mV | 10 |
| pvt stscl_dff_sfb4 1 nA ss 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +92.6 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA ss 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 133.1 mV below 4nU_T 170.8 mV | 10 |
| pvt stscl_dff_sfb4 1 nA ff 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +9.1 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA ff 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +17.4 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA ff 85 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 156.5 mV below 4nU_T 156.5 mV | 10 |
| pvt stscl_dff_sfb4 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +1.3 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +5.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 136.2 mV below 4nU_T 176.0 mV | 10 |
| pvt stscl_dff_sfb4 1 nA sf 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: \|Q - Q_N\| = 151.2 mV below 4nU_T 153.6 mV | 10 |
| pvt stscl_dff_sfb4 1 nA sf 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +21.1 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA sf 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +65.3 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: \|Q - Q_N\| = 167.6 mV below 4nU_T 172.5 mV | 10 |
| pvt stscl_dff_sfb4 1 nA fs 85 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +20.8 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA fs 85 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +68.1 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +1.4 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA fs 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +5.0 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_dff_sfb4 1 nA fs 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: \|Q - Q_N\| = 144.1 mV below 4nU_T 175.2 mV | 10 |
| pvt stscl_to_cmos 1 nA ff 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +597.2 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA ff 125 C 0.7 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +693.7 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA ff 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +1087.4 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA sf 125 C 1.2 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (2 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +868.2 mV) but the Verilog model gives 0 | 10 |
| pvt stscl_to_cmos 1 nA fs 125 C 0.6 V | make pvt (flow/pvt.py): reports/pvt.md | function, swing (2 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +354.9 mV) but the Verilog model gives 0 | 10 |
