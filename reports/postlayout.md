# Post-extraction functional check

`python -m flow.postlayout` (`make postlayout`): each logic cell's extracted netlist
(flow.extraction: Magic parasitic C + the load wells' NWell junction C) in ngspice, on the
EXTRACTED stscl_bias (10 nA into VBN, VREF = VDD - V_SW), against its Verilog
model (views/verilog, run in Icarus on the same vectors). Inputs at STSCL levels (VDD /
VDD - 240 mV; stscl_from_cmos's A at VDD / 0), 100 ns edges; every input
combination, latch and DFF sequences over transparency, hold, set-up and hold around both
clock edges. Each vector held 4 us and sampled 10 ns before the
next; settled: the sample moves at most 5 mV over the vector's last quarter.
Load: each differential output pair drives one extracted stscl_buf (fan-out 1);
stscl_to_cmos's Y drives 5 fF.

Swing spec: plain outputs within V_SW 240 mV +-10% and above 4 n U_T;
SFB outputs above 4 n U_T; stscl_from_cmos above V_SW (1 - 10%) and 4 n U_T (sizing/converters.py); stscl_to_cmos Y within 10% of
its rail. 4 n U_T: tt 27 C 147.1 mV, ss 125 C 176.7 mV.
C per output: from the extracted netlist, wire (Magic) + NWell junction = total. Swing: the
smallest |Z - Z_N| over the vectors (stscl_to_cmos: how far Y stays from the rail it should
be at, at worst).

| cell | corner | C per output | function vs model | swing min | vectors |
|---|---|---|---|---|---|
| stscl_buf | tt 27 C 0.7 V | Z 0.82+9.46=10.28 fF, Z_N 0.82+9.46=10.27 fF | match | 249.2 mV | 2 |
| stscl_buf | tt 27 C 1.2 V | Z 0.82+9.46=10.28 fF, Z_N 0.82+9.46=10.27 fF | match | 249.3 mV | 2 |
| stscl_buf | ss 125 C 0.7 V | Z 0.82+9.46=10.28 fF, Z_N 0.82+9.46=10.27 fF | match | 248.8 mV | 2 |
| stscl_buf | ss 125 C 1.2 V | Z 0.82+9.46=10.28 fF, Z_N 0.82+9.46=10.27 fF | match | 249.3 mV | 2 |
| stscl_buf_sfb1 | tt 27 C 0.7 V | Z 0.56+0.00=0.56 fF, Z_N 0.56+0.00=0.56 fF | match | 217.6 mV | 2 |
| stscl_buf_sfb1 | tt 27 C 1.2 V | Z 0.56+0.00=0.56 fF, Z_N 0.56+0.00=0.56 fF | match | 224.4 mV | 2 |
| stscl_buf_sfb1 | ss 125 C 0.7 V | Z 0.56+0.00=0.56 fF, Z_N 0.56+0.00=0.56 fF | match | 223.4 mV | 2 |
| stscl_buf_sfb1 | ss 125 C 1.2 V | Z 0.56+0.00=0.56 fF, Z_N 0.56+0.00=0.56 fF | match | 227.6 mV | 2 |
| stscl_buf_sfb2 | tt 27 C 0.7 V | Z 0.68+0.00=0.68 fF, Z_N 0.68+0.00=0.68 fF | match | 214.4 mV FAIL | 2 |
| stscl_buf_sfb2 | tt 27 C 1.2 V | Z 0.68+0.00=0.68 fF, Z_N 0.68+0.00=0.68 fF | match | 222.4 mV | 2 |
| stscl_buf_sfb2 | ss 125 C 0.7 V | Z 0.68+0.00=0.68 fF, Z_N 0.68+0.00=0.68 fF | match | 219.6 mV | 2 |
| stscl_buf_sfb2 | ss 125 C 1.2 V | Z 0.68+0.00=0.68 fF, Z_N 0.68+0.00=0.68 fF | match | 225.1 mV | 2 |
| stscl_buf_sfb4 | tt 27 C 0.7 V | Z 0.98+0.00=0.98 fF, Z_N 0.98+0.00=0.98 fF | match | 211.1 mV FAIL | 2 |
| stscl_buf_sfb4 | tt 27 C 1.2 V | Z 0.98+0.00=0.98 fF, Z_N 0.98+0.00=0.98 fF | match | 220.3 mV | 2 |
| stscl_buf_sfb4 | ss 125 C 0.7 V | Z 0.98+0.00=0.98 fF, Z_N 0.98+0.00=0.98 fF | match | 215.5 mV FAIL | 2 |
| stscl_buf_sfb4 | ss 125 C 1.2 V | Z 0.98+0.00=0.98 fF, Z_N 0.98+0.00=0.98 fF | match | 222.4 mV | 2 |
| stscl_mux2 | tt 27 C 0.7 V | Z 0.95+9.46=10.41 fF, Z_N 0.93+9.46=10.39 fF | match | 244.4 mV | 8 |
| stscl_mux2 | tt 27 C 1.2 V | Z 0.95+9.46=10.41 fF, Z_N 0.93+9.46=10.39 fF | match | 245.7 mV | 8 |
| stscl_mux2 | ss 125 C 0.7 V | Z 0.95+9.46=10.41 fF, Z_N 0.93+9.46=10.39 fF | match | 241.6 mV | 8 |
| stscl_mux2 | ss 125 C 1.2 V | Z 0.95+9.46=10.41 fF, Z_N 0.93+9.46=10.39 fF | match | 243.5 mV | 8 |
| stscl_xor2 | tt 27 C 0.7 V | Z 1.16+9.46=10.62 fF, Z_N 1.07+9.46=10.53 fF | match | 244.4 mV | 4 |
| stscl_xor2 | tt 27 C 1.2 V | Z 1.16+9.46=10.62 fF, Z_N 1.07+9.46=10.53 fF | match | 245.7 mV | 4 |
| stscl_xor2 | ss 125 C 0.7 V | Z 1.16+9.46=10.62 fF, Z_N 1.07+9.46=10.53 fF | match | 241.5 mV | 4 |
| stscl_xor2 | ss 125 C 1.2 V | Z 1.16+9.46=10.62 fF, Z_N 1.07+9.46=10.53 fF | match | 243.5 mV | 4 |
| stscl_and2 | tt 27 C 0.7 V | Z 0.95+9.46=10.41 fF, Z_N 0.92+9.46=10.38 fF | match | 244.4 mV | 4 |
| stscl_and2 | tt 27 C 1.2 V | Z 0.95+9.46=10.41 fF, Z_N 0.92+9.46=10.38 fF | match | 245.7 mV | 4 |
| stscl_and2 | ss 125 C 0.7 V | Z 0.95+9.46=10.41 fF, Z_N 0.92+9.46=10.38 fF | match | 241.7 mV | 4 |
| stscl_and2 | ss 125 C 1.2 V | Z 0.95+9.46=10.41 fF, Z_N 0.92+9.46=10.38 fF | match | 243.5 mV | 4 |
| stscl_dlatch | tt 27 C 0.7 V | Q 1.95+9.46=11.40 fF, Q_N 1.75+9.46=11.20 fF | match | 244.4 mV | 16 |
| stscl_dlatch | tt 27 C 1.2 V | Q 1.95+9.46=11.40 fF, Q_N 1.75+9.46=11.20 fF | match | 245.7 mV | 16 |
| stscl_dlatch | ss 125 C 0.7 V | Q 1.95+9.46=11.40 fF, Q_N 1.75+9.46=11.20 fF | match | 241.4 mV | 16 |
| stscl_dlatch | ss 125 C 1.2 V | Q 1.95+9.46=11.40 fF, Q_N 1.75+9.46=11.20 fF | match | 243.6 mV | 16 |
| stscl_dff | tt 27 C 0.7 V | Q 2.00+9.46=11.46 fF, Q_N 1.78+9.46=11.24 fF | match | 244.3 mV | 19 |
| stscl_dff | tt 27 C 1.2 V | Q 2.00+9.46=11.46 fF, Q_N 1.78+9.46=11.24 fF | match | 245.7 mV | 19 |
| stscl_dff | ss 125 C 0.7 V | Q 2.00+9.46=11.46 fF, Q_N 1.78+9.46=11.24 fF | match | 241.3 mV | 19 |
| stscl_dff | ss 125 C 1.2 V | Q 2.00+9.46=11.46 fF, Q_N 1.78+9.46=11.24 fF | match | 243.5 mV | 19 |
| stscl_mux2_sfb1 | tt 27 C 0.7 V | Z 1.34+0.00=1.34 fF, Z_N 1.34+0.00=1.34 fF | match | 217.4 mV | 8 |
| stscl_mux2_sfb1 | tt 27 C 1.2 V | Z 1.34+0.00=1.34 fF, Z_N 1.34+0.00=1.34 fF | match | 224.3 mV | 8 |
| stscl_mux2_sfb1 | ss 125 C 0.7 V | Z 1.34+0.00=1.34 fF, Z_N 1.34+0.00=1.34 fF | match | 222.8 mV | 8 |
| stscl_mux2_sfb1 | ss 125 C 1.2 V | Z 1.34+0.00=1.34 fF, Z_N 1.34+0.00=1.34 fF | match | 227.3 mV | 8 |
| stscl_mux2_sfb2 | tt 27 C 0.7 V | Z 1.33+0.00=1.33 fF, Z_N 1.33+0.00=1.33 fF | match | 214.3 mV FAIL | 8 |
| stscl_mux2_sfb2 | tt 27 C 1.2 V | Z 1.33+0.00=1.33 fF, Z_N 1.33+0.00=1.33 fF | match | 222.3 mV | 8 |
| stscl_mux2_sfb2 | ss 125 C 0.7 V | Z 1.33+0.00=1.33 fF, Z_N 1.33+0.00=1.33 fF | match | 219.0 mV | 8 |
| stscl_mux2_sfb2 | ss 125 C 1.2 V | Z 1.33+0.00=1.33 fF, Z_N 1.33+0.00=1.33 fF | match | 224.8 mV | 8 |
| stscl_mux2_sfb4 | tt 27 C 0.7 V | Z 1.63+0.00=1.63 fF, Z_N 1.63+0.00=1.63 fF | match | 210.9 mV FAIL | 8 |
| stscl_mux2_sfb4 | tt 27 C 1.2 V | Z 1.63+0.00=1.63 fF, Z_N 1.63+0.00=1.63 fF | match | 220.2 mV | 8 |
| stscl_mux2_sfb4 | ss 125 C 0.7 V | Z 1.63+0.00=1.63 fF, Z_N 1.63+0.00=1.63 fF | match | 215.0 mV FAIL | 8 |
| stscl_mux2_sfb4 | ss 125 C 1.2 V | Z 1.63+0.00=1.63 fF, Z_N 1.63+0.00=1.63 fF | match | 222.2 mV | 8 |
| stscl_xor2_sfb1 | tt 27 C 0.7 V | Z 1.33+0.00=1.33 fF, Z_N 1.33+0.00=1.33 fF | match | 217.4 mV | 4 |
| stscl_xor2_sfb1 | tt 27 C 1.2 V | Z 1.33+0.00=1.33 fF, Z_N 1.33+0.00=1.33 fF | match | 224.3 mV | 4 |
| stscl_xor2_sfb1 | ss 125 C 0.7 V | Z 1.33+0.00=1.33 fF, Z_N 1.33+0.00=1.33 fF | match | 222.8 mV | 4 |
| stscl_xor2_sfb1 | ss 125 C 1.2 V | Z 1.33+0.00=1.33 fF, Z_N 1.33+0.00=1.33 fF | match | 227.3 mV | 4 |
| stscl_xor2_sfb2 | tt 27 C 0.7 V | Z 1.33+0.00=1.33 fF, Z_N 1.33+0.00=1.33 fF | match | 214.3 mV FAIL | 4 |
| stscl_xor2_sfb2 | tt 27 C 1.2 V | Z 1.33+0.00=1.33 fF, Z_N 1.33+0.00=1.33 fF | match | 222.3 mV | 4 |
| stscl_xor2_sfb2 | ss 125 C 0.7 V | Z 1.33+0.00=1.33 fF, Z_N 1.33+0.00=1.33 fF | match | 219.0 mV | 4 |
| stscl_xor2_sfb2 | ss 125 C 1.2 V | Z 1.33+0.00=1.33 fF, Z_N 1.33+0.00=1.33 fF | match | 224.8 mV | 4 |
| stscl_xor2_sfb4 | tt 27 C 0.7 V | Z 1.62+0.00=1.62 fF, Z_N 1.63+0.00=1.63 fF | match | 210.9 mV FAIL | 4 |
| stscl_xor2_sfb4 | tt 27 C 1.2 V | Z 1.62+0.00=1.62 fF, Z_N 1.63+0.00=1.63 fF | match | 220.2 mV | 4 |
| stscl_xor2_sfb4 | ss 125 C 0.7 V | Z 1.62+0.00=1.62 fF, Z_N 1.63+0.00=1.63 fF | match | 215.0 mV FAIL | 4 |
| stscl_xor2_sfb4 | ss 125 C 1.2 V | Z 1.62+0.00=1.62 fF, Z_N 1.63+0.00=1.63 fF | match | 222.2 mV | 4 |
| stscl_and2_sfb1 | tt 27 C 0.7 V | Z 1.34+0.00=1.34 fF, Z_N 1.38+0.00=1.38 fF | match | 217.5 mV | 4 |
| stscl_and2_sfb1 | tt 27 C 1.2 V | Z 1.34+0.00=1.34 fF, Z_N 1.38+0.00=1.38 fF | match | 224.3 mV | 4 |
| stscl_and2_sfb1 | ss 125 C 0.7 V | Z 1.34+0.00=1.34 fF, Z_N 1.38+0.00=1.38 fF | match | 222.9 mV | 4 |
| stscl_and2_sfb1 | ss 125 C 1.2 V | Z 1.34+0.00=1.34 fF, Z_N 1.38+0.00=1.38 fF | match | 227.3 mV | 4 |
| stscl_and2_sfb2 | tt 27 C 0.7 V | Z 1.33+0.00=1.33 fF, Z_N 1.38+0.00=1.38 fF | match | 214.3 mV FAIL | 4 |
| stscl_and2_sfb2 | tt 27 C 1.2 V | Z 1.33+0.00=1.33 fF, Z_N 1.38+0.00=1.38 fF | match | 222.3 mV | 4 |
| stscl_and2_sfb2 | ss 125 C 0.7 V | Z 1.33+0.00=1.33 fF, Z_N 1.38+0.00=1.38 fF | match | 219.1 mV | 4 |
| stscl_and2_sfb2 | ss 125 C 1.2 V | Z 1.33+0.00=1.33 fF, Z_N 1.38+0.00=1.38 fF | match | 224.8 mV | 4 |
| stscl_and2_sfb4 | tt 27 C 0.7 V | Z 1.63+0.00=1.63 fF, Z_N 1.67+0.00=1.67 fF | match | 210.9 mV FAIL | 4 |
| stscl_and2_sfb4 | tt 27 C 1.2 V | Z 1.63+0.00=1.63 fF, Z_N 1.67+0.00=1.67 fF | match | 220.2 mV | 4 |
| stscl_and2_sfb4 | ss 125 C 0.7 V | Z 1.63+0.00=1.63 fF, Z_N 1.67+0.00=1.67 fF | match | 215.0 mV FAIL | 4 |
| stscl_and2_sfb4 | ss 125 C 1.2 V | Z 1.63+0.00=1.63 fF, Z_N 1.67+0.00=1.67 fF | match | 222.2 mV | 4 |
| stscl_dlatch_sfb1 | tt 27 C 0.7 V | Q 1.34+0.00=1.34 fF, Q_N 1.34+0.00=1.34 fF | match | 217.5 mV | 16 |
| stscl_dlatch_sfb1 | tt 27 C 1.2 V | Q 1.34+0.00=1.34 fF, Q_N 1.34+0.00=1.34 fF | match | 224.3 mV | 16 |
| stscl_dlatch_sfb1 | ss 125 C 0.7 V | Q 1.34+0.00=1.34 fF, Q_N 1.34+0.00=1.34 fF | match | 223.1 mV | 16 |
| stscl_dlatch_sfb1 | ss 125 C 1.2 V | Q 1.34+0.00=1.34 fF, Q_N 1.34+0.00=1.34 fF | match | 227.4 mV | 16 |
| stscl_dlatch_sfb2 | tt 27 C 0.7 V | Q 1.33+0.00=1.33 fF, Q_N 1.33+0.00=1.33 fF | match | 214.3 mV FAIL | 16 |
| stscl_dlatch_sfb2 | tt 27 C 1.2 V | Q 1.33+0.00=1.33 fF, Q_N 1.33+0.00=1.33 fF | match | 222.3 mV | 16 |
| stscl_dlatch_sfb2 | ss 125 C 0.7 V | Q 1.33+0.00=1.33 fF, Q_N 1.33+0.00=1.33 fF | match | 219.3 mV | 16 |
| stscl_dlatch_sfb2 | ss 125 C 1.2 V | Q 1.33+0.00=1.33 fF, Q_N 1.33+0.00=1.33 fF | match | 224.9 mV | 16 |
| stscl_dlatch_sfb4 | tt 27 C 0.7 V | Q 1.63+0.00=1.63 fF, Q_N 1.63+0.00=1.63 fF | match | 211.0 mV FAIL | 16 |
| stscl_dlatch_sfb4 | tt 27 C 1.2 V | Q 1.63+0.00=1.63 fF, Q_N 1.63+0.00=1.63 fF | match | 220.3 mV | 16 |
| stscl_dlatch_sfb4 | ss 125 C 0.7 V | Q 1.63+0.00=1.63 fF, Q_N 1.63+0.00=1.63 fF | match | 215.2 mV FAIL | 16 |
| stscl_dlatch_sfb4 | ss 125 C 1.2 V | Q 1.63+0.00=1.63 fF, Q_N 1.63+0.00=1.63 fF | match | 222.3 mV | 16 |
| stscl_dff_sfb1 | tt 27 C 0.7 V | Q 1.44+0.00=1.44 fF, Q_N 1.43+0.00=1.43 fF | match | 217.5 mV | 19 |
| stscl_dff_sfb1 | tt 27 C 1.2 V | Q 1.44+0.00=1.44 fF, Q_N 1.43+0.00=1.43 fF | match | 224.3 mV | 19 |
| stscl_dff_sfb1 | ss 125 C 0.7 V | Q 1.44+0.00=1.44 fF, Q_N 1.43+0.00=1.43 fF | match | 223.0 mV | 19 |
| stscl_dff_sfb1 | ss 125 C 1.2 V | Q 1.44+0.00=1.44 fF, Q_N 1.43+0.00=1.43 fF | match | 227.4 mV | 19 |
| stscl_dff_sfb2 | tt 27 C 0.7 V | Q 1.43+0.00=1.43 fF, Q_N 1.42+0.00=1.42 fF | match | 214.3 mV FAIL | 19 |
| stscl_dff_sfb2 | tt 27 C 1.2 V | Q 1.43+0.00=1.43 fF, Q_N 1.42+0.00=1.42 fF | match | 222.3 mV | 19 |
| stscl_dff_sfb2 | ss 125 C 0.7 V | Q 1.43+0.00=1.43 fF, Q_N 1.42+0.00=1.42 fF | match | 219.2 mV | 19 |
| stscl_dff_sfb2 | ss 125 C 1.2 V | Q 1.43+0.00=1.43 fF, Q_N 1.42+0.00=1.42 fF | match | 224.9 mV | 19 |
| stscl_dff_sfb4 | tt 27 C 0.7 V | Q 1.74+0.00=1.74 fF, Q_N 1.73+0.00=1.73 fF | match | 210.9 mV FAIL | 19 |
| stscl_dff_sfb4 | tt 27 C 1.2 V | Q 1.74+0.00=1.74 fF, Q_N 1.73+0.00=1.73 fF | match | 220.3 mV | 19 |
| stscl_dff_sfb4 | ss 125 C 0.7 V | Q 1.74+0.00=1.74 fF, Q_N 1.73+0.00=1.73 fF | match | 215.2 mV FAIL | 19 |
| stscl_dff_sfb4 | ss 125 C 1.2 V | Q 1.74+0.00=1.74 fF, Q_N 1.73+0.00=1.73 fF | match | 222.3 mV | 19 |
| stscl_to_cmos | tt 27 C 0.7 V | Y 0.40+0.00=0.40 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_to_cmos | tt 27 C 1.2 V | Y 0.40+0.00=0.40 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_to_cmos | ss 125 C 0.7 V | Y 0.40+0.00=0.40 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_to_cmos | ss 125 C 1.2 V | Y 0.40+0.00=0.40 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_from_cmos | tt 27 C 0.7 V | Z 0.74+9.46=10.20 fF, Z_N 0.84+9.46=10.30 fF | match | 249.8 mV | 2 |
| stscl_from_cmos | tt 27 C 1.2 V | Z 0.74+9.46=10.20 fF, Z_N 0.84+9.46=10.30 fF | match | 249.8 mV | 2 |
| stscl_from_cmos | ss 125 C 0.7 V | Z 0.74+9.46=10.20 fF, Z_N 0.84+9.46=10.30 fF | match | 250.9 mV | 2 |
| stscl_from_cmos | ss 125 C 1.2 V | Z 0.74+9.46=10.20 fF, Z_N 0.84+9.46=10.30 fF | match | 251.1 mV | 2 |

86 of 104 cell/corner points pass; 22 s on two ngspice workers.

Failures (per point; the whole list: `python -m flow.postlayout` prints every one):

- stscl_buf_sfb2 tt 27 C 0.7 V: 2 failed check(s); first: vector 0 (A=0): the stscl_buf Z drives: swing: 214.4 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- stscl_buf_sfb4 tt 27 C 0.7 V: 2 failed check(s); first: vector 0 (A=0): the stscl_buf Z drives: swing: 211.1 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- stscl_buf_sfb4 ss 125 C 0.7 V: 2 failed check(s); first: vector 0 (A=0): the stscl_buf Z drives: swing: 215.5 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- stscl_mux2_sfb2 tt 27 C 0.7 V: 8 failed check(s); first: vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 214.4 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- stscl_mux2_sfb4 tt 27 C 0.7 V: 8 failed check(s); first: vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 211.0 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- stscl_mux2_sfb4 ss 125 C 0.7 V: 8 failed check(s); first: vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 215.4 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- stscl_xor2_sfb2 tt 27 C 0.7 V: 4 failed check(s); first: vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.3 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- stscl_xor2_sfb4 tt 27 C 0.7 V: 4 failed check(s); first: vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- stscl_xor2_sfb4 ss 125 C 0.7 V: 4 failed check(s); first: vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.0 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- stscl_and2_sfb2 tt 27 C 0.7 V: 4 failed check(s); first: vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.5 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- stscl_and2_sfb4 tt 27 C 0.7 V: 4 failed check(s); first: vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.1 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- stscl_and2_sfb4 ss 125 C 0.7 V: 4 failed check(s); first: vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.7 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- stscl_dlatch_sfb2 tt 27 C 0.7 V: 16 failed check(s); first: vector 0 (transparent): the stscl_buf Q drives: swing: 214.4 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- stscl_dlatch_sfb4 tt 27 C 0.7 V: 16 failed check(s); first: vector 0 (transparent): the stscl_buf Q drives: swing: 211.0 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- stscl_dlatch_sfb4 ss 125 C 0.7 V: 16 failed check(s); first: vector 0 (transparent): the stscl_buf Q drives: swing: 215.5 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- stscl_dff_sfb2 tt 27 C 0.7 V: 18 failed check(s); first: vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 214.4 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- stscl_dff_sfb4 tt 27 C 0.7 V: 18 failed check(s); first: vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 211.1 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- stscl_dff_sfb4 ss 125 C 0.7 V: 18 failed check(s); first: vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 215.5 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV