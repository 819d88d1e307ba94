# Post-extraction functional check

`python -m flow.postlayout` (`make postlayout`): each logic cell's extracted netlist
(flow.extraction: Magic parasitic C + the load wells' NWell junction C) in ngspice, on the
EXTRACTED stscl_bias (10 nA into VBN, VREF = VDD - V_SW), against its Verilog
model (views/verilog, run in Icarus on the same vectors). Each differential input pair
driven by an extracted stscl_buf whose inputs ramp at STSCL levels (VDD /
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
| stscl_buf | tt 27 C 0.7 V | Z 0.86+9.46=10.32 fF, Z_N 0.86+9.46=10.32 fF | match | 246.2 mV | 2 |
| stscl_buf | tt 27 C 1.2 V | Z 0.86+9.46=10.32 fF, Z_N 0.86+9.46=10.32 fF | match | 246.3 mV | 2 |
| stscl_buf | ss 125 C 0.7 V | Z 0.86+9.46=10.32 fF, Z_N 0.86+9.46=10.32 fF | match | 246.1 mV | 2 |
| stscl_buf | ss 125 C 1.2 V | Z 0.86+9.46=10.32 fF, Z_N 0.86+9.46=10.32 fF | match | 246.3 mV | 2 |
| stscl_buf_sfb1 | tt 27 C 0.7 V | Z 0.72+0.00=0.72 fF, Z_N 0.72+0.00=0.72 fF | match | 239.4 mV | 2 |
| stscl_buf_sfb1 | tt 27 C 1.2 V | Z 0.72+0.00=0.72 fF, Z_N 0.72+0.00=0.72 fF | match | 243.1 mV | 2 |
| stscl_buf_sfb1 | ss 125 C 0.7 V | Z 0.72+0.00=0.72 fF, Z_N 0.72+0.00=0.72 fF | match | 241.1 mV | 2 |
| stscl_buf_sfb1 | ss 125 C 1.2 V | Z 0.72+0.00=0.72 fF, Z_N 0.72+0.00=0.72 fF | match | 243.9 mV | 2 |
| stscl_buf_sfb2 | tt 27 C 0.7 V | Z 1.07+0.00=1.07 fF, Z_N 1.07+0.00=1.07 fF | match | 238.9 mV | 2 |
| stscl_buf_sfb2 | tt 27 C 1.2 V | Z 1.07+0.00=1.07 fF, Z_N 1.07+0.00=1.07 fF | match | 243.0 mV | 2 |
| stscl_buf_sfb2 | ss 125 C 0.7 V | Z 1.07+0.00=1.07 fF, Z_N 1.07+0.00=1.07 fF | match | 240.6 mV | 2 |
| stscl_buf_sfb2 | ss 125 C 1.2 V | Z 1.07+0.00=1.07 fF, Z_N 1.07+0.00=1.07 fF | match | 243.7 mV | 2 |
| stscl_buf_sfb4 | tt 27 C 0.7 V | Z 1.09+0.00=1.09 fF, Z_N 1.09+0.00=1.09 fF | match | 238.5 mV | 2 |
| stscl_buf_sfb4 | tt 27 C 1.2 V | Z 1.09+0.00=1.09 fF, Z_N 1.09+0.00=1.09 fF | match | 242.8 mV | 2 |
| stscl_buf_sfb4 | ss 125 C 0.7 V | Z 1.09+0.00=1.09 fF, Z_N 1.09+0.00=1.09 fF | match | 240.2 mV | 2 |
| stscl_buf_sfb4 | ss 125 C 1.2 V | Z 1.09+0.00=1.09 fF, Z_N 1.09+0.00=1.09 fF | match | 243.6 mV | 2 |
| stscl_mux2 | tt 27 C 0.7 V | Z 0.97+9.46=10.42 fF, Z_N 0.96+9.46=10.42 fF | match | 244.4 mV | 8 |
| stscl_mux2 | tt 27 C 1.2 V | Z 0.97+9.46=10.42 fF, Z_N 0.96+9.46=10.42 fF | match | 245.0 mV | 8 |
| stscl_mux2 | ss 125 C 0.7 V | Z 0.97+9.46=10.42 fF, Z_N 0.96+9.46=10.42 fF | match | 242.3 mV | 8 |
| stscl_mux2 | ss 125 C 1.2 V | Z 0.97+9.46=10.42 fF, Z_N 0.96+9.46=10.42 fF | match | 243.4 mV | 8 |
| stscl_xor2 | tt 27 C 0.7 V | Z 1.04+9.46=10.50 fF, Z_N 1.10+9.46=10.56 fF | match | 244.4 mV | 4 |
| stscl_xor2 | tt 27 C 1.2 V | Z 1.04+9.46=10.50 fF, Z_N 1.10+9.46=10.56 fF | match | 244.9 mV | 4 |
| stscl_xor2 | ss 125 C 0.7 V | Z 1.04+9.46=10.50 fF, Z_N 1.10+9.46=10.56 fF | match | 242.3 mV | 4 |
| stscl_xor2 | ss 125 C 1.2 V | Z 1.04+9.46=10.50 fF, Z_N 1.10+9.46=10.56 fF | match | 243.4 mV | 4 |
| stscl_and2 | tt 27 C 0.7 V | Z 0.81+9.46=10.27 fF, Z_N 0.97+9.46=10.42 fF | match | 244.4 mV | 4 |
| stscl_and2 | tt 27 C 1.2 V | Z 0.81+9.46=10.27 fF, Z_N 0.97+9.46=10.42 fF | match | 245.0 mV | 4 |
| stscl_and2 | ss 125 C 0.7 V | Z 0.81+9.46=10.27 fF, Z_N 0.97+9.46=10.42 fF | match | 242.4 mV | 4 |
| stscl_and2 | ss 125 C 1.2 V | Z 0.81+9.46=10.27 fF, Z_N 0.97+9.46=10.42 fF | match | 243.4 mV | 4 |
| stscl_dlatch | tt 27 C 0.7 V | Q 2.03+9.46=11.49 fF, Q_N 2.01+9.46=11.46 fF | match | 244.4 mV | 16 |
| stscl_dlatch | tt 27 C 1.2 V | Q 2.03+9.46=11.49 fF, Q_N 2.01+9.46=11.46 fF | match | 245.0 mV | 16 |
| stscl_dlatch | ss 125 C 0.7 V | Q 2.03+9.46=11.49 fF, Q_N 2.01+9.46=11.46 fF | match | 242.2 mV | 16 |
| stscl_dlatch | ss 125 C 1.2 V | Q 2.03+9.46=11.49 fF, Q_N 2.01+9.46=11.46 fF | match | 243.3 mV | 16 |
| stscl_dff | tt 27 C 0.7 V | Q 2.06+9.46=11.52 fF, Q_N 2.04+9.46=11.49 fF | match | 244.3 mV | 19 |
| stscl_dff | tt 27 C 1.2 V | Q 2.06+9.46=11.52 fF, Q_N 2.04+9.46=11.49 fF | match | 244.9 mV | 19 |
| stscl_dff | ss 125 C 0.7 V | Q 2.06+9.46=11.52 fF, Q_N 2.04+9.46=11.49 fF | match | 242.0 mV | 19 |
| stscl_dff | ss 125 C 1.2 V | Q 2.06+9.46=11.52 fF, Q_N 2.04+9.46=11.49 fF | match | 243.2 mV | 19 |
| stscl_mux2_sfb1 | tt 27 C 0.7 V | Z 1.11+0.00=1.11 fF, Z_N 1.11+0.00=1.11 fF | match | 239.4 mV | 8 |
| stscl_mux2_sfb1 | tt 27 C 1.2 V | Z 1.11+0.00=1.11 fF, Z_N 1.11+0.00=1.11 fF | match | 243.1 mV | 8 |
| stscl_mux2_sfb1 | ss 125 C 0.7 V | Z 1.11+0.00=1.11 fF, Z_N 1.11+0.00=1.11 fF | match | 240.9 mV | 8 |
| stscl_mux2_sfb1 | ss 125 C 1.2 V | Z 1.11+0.00=1.11 fF, Z_N 1.11+0.00=1.11 fF | match | 243.9 mV | 8 |
| stscl_mux2_sfb2 | tt 27 C 0.7 V | Z 1.29+0.00=1.29 fF, Z_N 1.29+0.00=1.29 fF | match | 238.9 mV | 8 |
| stscl_mux2_sfb2 | tt 27 C 1.2 V | Z 1.29+0.00=1.29 fF, Z_N 1.29+0.00=1.29 fF | match | 242.9 mV | 8 |
| stscl_mux2_sfb2 | ss 125 C 0.7 V | Z 1.29+0.00=1.29 fF, Z_N 1.29+0.00=1.29 fF | match | 240.4 mV | 8 |
| stscl_mux2_sfb2 | ss 125 C 1.2 V | Z 1.29+0.00=1.29 fF, Z_N 1.29+0.00=1.29 fF | match | 243.7 mV | 8 |
| stscl_mux2_sfb4 | tt 27 C 0.7 V | Z 1.69+0.00=1.69 fF, Z_N 1.69+0.00=1.69 fF | match | 238.5 mV | 8 |
| stscl_mux2_sfb4 | tt 27 C 1.2 V | Z 1.69+0.00=1.69 fF, Z_N 1.69+0.00=1.69 fF | match | 242.8 mV | 8 |
| stscl_mux2_sfb4 | ss 125 C 0.7 V | Z 1.69+0.00=1.69 fF, Z_N 1.69+0.00=1.69 fF | match | 240.0 mV | 8 |
| stscl_mux2_sfb4 | ss 125 C 1.2 V | Z 1.69+0.00=1.69 fF, Z_N 1.69+0.00=1.69 fF | match | 243.5 mV | 8 |
| stscl_xor2_sfb1 | tt 27 C 0.7 V | Z 1.11+0.00=1.11 fF, Z_N 1.11+0.00=1.11 fF | match | 239.4 mV | 4 |
| stscl_xor2_sfb1 | tt 27 C 1.2 V | Z 1.11+0.00=1.11 fF, Z_N 1.11+0.00=1.11 fF | match | 243.1 mV | 4 |
| stscl_xor2_sfb1 | ss 125 C 0.7 V | Z 1.11+0.00=1.11 fF, Z_N 1.11+0.00=1.11 fF | match | 240.9 mV | 4 |
| stscl_xor2_sfb1 | ss 125 C 1.2 V | Z 1.11+0.00=1.11 fF, Z_N 1.11+0.00=1.11 fF | match | 243.9 mV | 4 |
| stscl_xor2_sfb2 | tt 27 C 0.7 V | Z 1.29+0.00=1.29 fF, Z_N 1.29+0.00=1.29 fF | match | 238.9 mV | 4 |
| stscl_xor2_sfb2 | tt 27 C 1.2 V | Z 1.29+0.00=1.29 fF, Z_N 1.29+0.00=1.29 fF | match | 242.9 mV | 4 |
| stscl_xor2_sfb2 | ss 125 C 0.7 V | Z 1.29+0.00=1.29 fF, Z_N 1.29+0.00=1.29 fF | match | 240.4 mV | 4 |
| stscl_xor2_sfb2 | ss 125 C 1.2 V | Z 1.29+0.00=1.29 fF, Z_N 1.29+0.00=1.29 fF | match | 243.7 mV | 4 |
| stscl_xor2_sfb4 | tt 27 C 0.7 V | Z 1.70+0.00=1.70 fF, Z_N 1.69+0.00=1.69 fF | match | 238.5 mV | 4 |
| stscl_xor2_sfb4 | tt 27 C 1.2 V | Z 1.70+0.00=1.70 fF, Z_N 1.69+0.00=1.69 fF | match | 242.8 mV | 4 |
| stscl_xor2_sfb4 | ss 125 C 0.7 V | Z 1.70+0.00=1.70 fF, Z_N 1.69+0.00=1.69 fF | match | 240.0 mV | 4 |
| stscl_xor2_sfb4 | ss 125 C 1.2 V | Z 1.70+0.00=1.70 fF, Z_N 1.69+0.00=1.69 fF | match | 243.5 mV | 4 |
| stscl_and2_sfb1 | tt 27 C 0.7 V | Z 1.10+0.00=1.10 fF, Z_N 1.31+0.00=1.31 fF | match | 239.4 mV | 4 |
| stscl_and2_sfb1 | tt 27 C 1.2 V | Z 1.10+0.00=1.10 fF, Z_N 1.31+0.00=1.31 fF | match | 243.1 mV | 4 |
| stscl_and2_sfb1 | ss 125 C 0.7 V | Z 1.10+0.00=1.10 fF, Z_N 1.31+0.00=1.31 fF | match | 240.9 mV | 4 |
| stscl_and2_sfb1 | ss 125 C 1.2 V | Z 1.10+0.00=1.10 fF, Z_N 1.31+0.00=1.31 fF | match | 243.9 mV | 4 |
| stscl_and2_sfb2 | tt 27 C 0.7 V | Z 1.29+0.00=1.29 fF, Z_N 1.43+0.00=1.43 fF | match | 238.9 mV | 4 |
| stscl_and2_sfb2 | tt 27 C 1.2 V | Z 1.29+0.00=1.29 fF, Z_N 1.43+0.00=1.43 fF | match | 242.9 mV | 4 |
| stscl_and2_sfb2 | ss 125 C 0.7 V | Z 1.29+0.00=1.29 fF, Z_N 1.43+0.00=1.43 fF | match | 240.4 mV | 4 |
| stscl_and2_sfb2 | ss 125 C 1.2 V | Z 1.29+0.00=1.29 fF, Z_N 1.43+0.00=1.43 fF | match | 243.7 mV | 4 |
| stscl_and2_sfb4 | tt 27 C 0.7 V | Z 1.69+0.00=1.69 fF, Z_N 1.83+0.00=1.83 fF | match | 238.5 mV | 4 |
| stscl_and2_sfb4 | tt 27 C 1.2 V | Z 1.69+0.00=1.69 fF, Z_N 1.83+0.00=1.83 fF | match | 242.8 mV | 4 |
| stscl_and2_sfb4 | ss 125 C 0.7 V | Z 1.69+0.00=1.69 fF, Z_N 1.83+0.00=1.83 fF | match | 240.0 mV | 4 |
| stscl_and2_sfb4 | ss 125 C 1.2 V | Z 1.69+0.00=1.69 fF, Z_N 1.83+0.00=1.83 fF | match | 243.5 mV | 4 |
| stscl_dlatch_sfb1 | tt 27 C 0.7 V | Q 1.11+0.00=1.11 fF, Q_N 1.11+0.00=1.11 fF | match | 239.4 mV | 16 |
| stscl_dlatch_sfb1 | tt 27 C 1.2 V | Q 1.11+0.00=1.11 fF, Q_N 1.11+0.00=1.11 fF | match | 243.1 mV | 16 |
| stscl_dlatch_sfb1 | ss 125 C 0.7 V | Q 1.11+0.00=1.11 fF, Q_N 1.11+0.00=1.11 fF | match | 241.0 mV | 16 |
| stscl_dlatch_sfb1 | ss 125 C 1.2 V | Q 1.11+0.00=1.11 fF, Q_N 1.11+0.00=1.11 fF | match | 243.9 mV | 16 |
| stscl_dlatch_sfb2 | tt 27 C 0.7 V | Q 1.29+0.00=1.29 fF, Q_N 1.29+0.00=1.29 fF | match | 238.9 mV | 16 |
| stscl_dlatch_sfb2 | tt 27 C 1.2 V | Q 1.29+0.00=1.29 fF, Q_N 1.29+0.00=1.29 fF | match | 243.0 mV | 16 |
| stscl_dlatch_sfb2 | ss 125 C 0.7 V | Q 1.29+0.00=1.29 fF, Q_N 1.29+0.00=1.29 fF | match | 240.5 mV | 16 |
| stscl_dlatch_sfb2 | ss 125 C 1.2 V | Q 1.29+0.00=1.29 fF, Q_N 1.29+0.00=1.29 fF | match | 243.7 mV | 16 |
| stscl_dlatch_sfb4 | tt 27 C 0.7 V | Q 1.70+0.00=1.70 fF, Q_N 1.70+0.00=1.70 fF | match | 238.5 mV | 16 |
| stscl_dlatch_sfb4 | tt 27 C 1.2 V | Q 1.70+0.00=1.70 fF, Q_N 1.70+0.00=1.70 fF | match | 242.8 mV | 16 |
| stscl_dlatch_sfb4 | ss 125 C 0.7 V | Q 1.70+0.00=1.70 fF, Q_N 1.70+0.00=1.70 fF | match | 240.0 mV | 16 |
| stscl_dlatch_sfb4 | ss 125 C 1.2 V | Q 1.70+0.00=1.70 fF, Q_N 1.70+0.00=1.70 fF | match | 243.6 mV | 16 |
| stscl_dff_sfb1 | tt 27 C 0.7 V | Q 1.15+0.00=1.15 fF, Q_N 1.15+0.00=1.15 fF | match | 239.4 mV | 19 |
| stscl_dff_sfb1 | tt 27 C 1.2 V | Q 1.15+0.00=1.15 fF, Q_N 1.15+0.00=1.15 fF | match | 243.1 mV | 19 |
| stscl_dff_sfb1 | ss 125 C 0.7 V | Q 1.15+0.00=1.15 fF, Q_N 1.15+0.00=1.15 fF | match | 241.0 mV | 19 |
| stscl_dff_sfb1 | ss 125 C 1.2 V | Q 1.15+0.00=1.15 fF, Q_N 1.15+0.00=1.15 fF | match | 243.9 mV | 19 |
| stscl_dff_sfb2 | tt 27 C 0.7 V | Q 1.33+0.00=1.33 fF, Q_N 1.33+0.00=1.33 fF | match | 238.9 mV | 19 |
| stscl_dff_sfb2 | tt 27 C 1.2 V | Q 1.33+0.00=1.33 fF, Q_N 1.33+0.00=1.33 fF | match | 242.9 mV | 19 |
| stscl_dff_sfb2 | ss 125 C 0.7 V | Q 1.33+0.00=1.33 fF, Q_N 1.33+0.00=1.33 fF | match | 240.5 mV | 19 |
| stscl_dff_sfb2 | ss 125 C 1.2 V | Q 1.33+0.00=1.33 fF, Q_N 1.33+0.00=1.33 fF | match | 243.7 mV | 19 |
| stscl_dff_sfb4 | tt 27 C 0.7 V | Q 1.75+0.00=1.75 fF, Q_N 1.75+0.00=1.75 fF | match | 238.5 mV | 19 |
| stscl_dff_sfb4 | tt 27 C 1.2 V | Q 1.75+0.00=1.75 fF, Q_N 1.75+0.00=1.75 fF | match | 242.8 mV | 19 |
| stscl_dff_sfb4 | ss 125 C 0.7 V | Q 1.75+0.00=1.75 fF, Q_N 1.75+0.00=1.75 fF | match | 240.0 mV | 19 |
| stscl_dff_sfb4 | ss 125 C 1.2 V | Q 1.75+0.00=1.75 fF, Q_N 1.75+0.00=1.75 fF | match | 243.6 mV | 19 |
| stscl_to_cmos | tt 27 C 0.7 V | Y 0.33+0.00=0.33 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_to_cmos | tt 27 C 1.2 V | Y 0.33+0.00=0.33 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_to_cmos | ss 125 C 0.7 V | Y 0.33+0.00=0.33 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_to_cmos | ss 125 C 1.2 V | Y 0.33+0.00=0.33 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_from_cmos | tt 27 C 0.7 V | Z 0.87+9.46=10.33 fF, Z_N 0.88+9.46=10.34 fF | match | 246.7 mV | 2 |
| stscl_from_cmos | tt 27 C 1.2 V | Z 0.87+9.46=10.33 fF, Z_N 0.88+9.46=10.34 fF | match | 246.7 mV | 2 |
| stscl_from_cmos | ss 125 C 0.7 V | Z 0.87+9.46=10.33 fF, Z_N 0.88+9.46=10.34 fF | match | 247.9 mV | 2 |
| stscl_from_cmos | ss 125 C 1.2 V | Z 0.87+9.46=10.33 fF, Z_N 0.88+9.46=10.34 fF | match | 247.8 mV | 2 |

104 of 104 cell/corner points pass; 88 s on two ngspice workers.

Failures: none
