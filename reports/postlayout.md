# Post-extraction functional check

`python -m flow.postlayout` (`make postlayout`): each logic cell's extracted netlist
(flow.extraction: Magic parasitic C + the load wells' NWell junction C) in ngspice, on the
EXTRACTED stscl_bias (10 nA into VBN, VREF = VDD - V_SW), against its Verilog
model (views/verilog, run in Icarus on the same vectors). Inputs at STSCL levels (VDD /
VDD - 210 mV; stscl_from_cmos's A at VDD / 0), 100 ns edges; every input
combination, latch and DFF sequences over transparency, hold, set-up and hold around both
clock edges. Each vector held 4 us and sampled 10 ns before the
next; settled: the sample moves at most 5 mV over the vector's last quarter.
Load: each differential output pair drives one extracted stscl_buf (fan-out 1);
stscl_to_cmos's Y drives 5 fF.

Swing spec: plain outputs within V_SW 210 mV +-10% and above 4 n U_T;
SFB outputs above 4 n U_T; stscl_from_cmos above V_SW (1 - 10%) and 4 n U_T (sizing/converters.py); stscl_to_cmos Y within 10% of
its rail. 4 n U_T: tt 27 C 129.1 mV, ss 125 C 169.6 mV.
C per output: from the extracted netlist, wire (Magic) + NWell junction = total. Swing: the
smallest |Z - Z_N| over the vectors (stscl_to_cmos: how far Y stays from the rail it should
be at, at worst).

| cell | corner | C per output | function vs model | swing min | vectors |
|---|---|---|---|---|---|
| stscl_buf | tt 27 C 0.7 V | Z 0.78+9.46=10.24 fF, Z_N 0.78+9.46=10.24 fF | match | 219.3 mV | 2 |
| stscl_buf | tt 27 C 1.2 V | Z 0.78+9.46=10.24 fF, Z_N 0.78+9.46=10.24 fF | match | 219.6 mV | 2 |
| stscl_buf | ss 125 C 0.7 V | Z 0.78+9.46=10.24 fF, Z_N 0.78+9.46=10.24 fF | match | 218.9 mV | 2 |
| stscl_buf | ss 125 C 1.2 V | Z 0.78+9.46=10.24 fF, Z_N 0.78+9.46=10.24 fF | match | 220.8 mV | 2 |
| stscl_buf_sfb1 | tt 27 C 0.7 V | Z 0.55+0.00=0.55 fF, Z_N 0.55+0.00=0.55 fF | match | 219.5 mV | 2 |
| stscl_buf_sfb1 | tt 27 C 1.2 V | Z 0.55+0.00=0.55 fF, Z_N 0.55+0.00=0.55 fF | match | 232.4 mV | 2 |
| stscl_buf_sfb1 | ss 125 C 0.7 V | Z 0.55+0.00=0.55 fF, Z_N 0.55+0.00=0.55 fF | match | 210.0 mV | 2 |
| stscl_buf_sfb1 | ss 125 C 1.2 V | Z 0.55+0.00=0.55 fF, Z_N 0.55+0.00=0.55 fF | match | 234.0 mV | 2 |
| stscl_buf_sfb2 | tt 27 C 0.7 V | Z 0.67+0.00=0.67 fF, Z_N 0.67+0.00=0.67 fF | match | 219.5 mV | 2 |
| stscl_buf_sfb2 | tt 27 C 1.2 V | Z 0.67+0.00=0.67 fF, Z_N 0.67+0.00=0.67 fF | match | 232.4 mV | 2 |
| stscl_buf_sfb2 | ss 125 C 0.7 V | Z 0.67+0.00=0.67 fF, Z_N 0.67+0.00=0.67 fF | match | 210.0 mV | 2 |
| stscl_buf_sfb2 | ss 125 C 1.2 V | Z 0.67+0.00=0.67 fF, Z_N 0.67+0.00=0.67 fF | match | 234.2 mV | 2 |
| stscl_buf_sfb4 | tt 27 C 0.7 V | Z 0.99+0.00=0.99 fF, Z_N 0.99+0.00=0.99 fF | match | 219.3 mV | 2 |
| stscl_buf_sfb4 | tt 27 C 1.2 V | Z 0.99+0.00=0.99 fF, Z_N 0.99+0.00=0.99 fF | match | 232.4 mV | 2 |
| stscl_buf_sfb4 | ss 125 C 0.7 V | Z 0.99+0.00=0.99 fF, Z_N 0.99+0.00=0.99 fF | match | 209.8 mV | 2 |
| stscl_buf_sfb4 | ss 125 C 1.2 V | Z 0.99+0.00=0.99 fF, Z_N 0.99+0.00=0.99 fF | match | 234.2 mV | 2 |
| stscl_mux2 | tt 27 C 0.7 V | Z 0.93+9.46=10.39 fF, Z_N 0.91+9.46=10.36 fF | match | 216.0 mV | 8 |
| stscl_mux2 | tt 27 C 1.2 V | Z 0.93+9.46=10.39 fF, Z_N 0.91+9.46=10.36 fF | match | 217.0 mV | 8 |
| stscl_mux2 | ss 125 C 0.7 V | Z 0.93+9.46=10.39 fF, Z_N 0.91+9.46=10.36 fF | match | 208.6 mV | 8 |
| stscl_mux2 | ss 125 C 1.2 V | Z 0.93+9.46=10.39 fF, Z_N 0.91+9.46=10.36 fF | match | 214.0 mV | 8 |
| stscl_xor2 | tt 27 C 0.7 V | Z 1.14+9.46=10.59 fF, Z_N 1.05+9.46=10.51 fF | match | 216.0 mV | 4 |
| stscl_xor2 | tt 27 C 1.2 V | Z 1.14+9.46=10.59 fF, Z_N 1.05+9.46=10.51 fF | match | 216.9 mV | 4 |
| stscl_xor2 | ss 125 C 0.7 V | Z 1.14+9.46=10.59 fF, Z_N 1.05+9.46=10.51 fF | match | 208.6 mV | 4 |
| stscl_xor2 | ss 125 C 1.2 V | Z 1.14+9.46=10.59 fF, Z_N 1.05+9.46=10.51 fF | match | 214.0 mV | 4 |
| stscl_and2 | tt 27 C 0.7 V | Z 0.93+9.46=10.39 fF, Z_N 0.89+9.46=10.35 fF | match | 216.2 mV | 4 |
| stscl_and2 | tt 27 C 1.2 V | Z 0.93+9.46=10.39 fF, Z_N 0.89+9.46=10.35 fF | match | 217.0 mV | 4 |
| stscl_and2 | ss 125 C 0.7 V | Z 0.93+9.46=10.39 fF, Z_N 0.89+9.46=10.35 fF | match | 210.8 mV | 4 |
| stscl_and2 | ss 125 C 1.2 V | Z 0.93+9.46=10.39 fF, Z_N 0.89+9.46=10.35 fF | match | 214.3 mV | 4 |
| stscl_dlatch | tt 27 C 0.7 V | Q 1.94+9.46=11.40 fF, Q_N 1.76+9.46=11.22 fF | match | 216.1 mV | 16 |
| stscl_dlatch | tt 27 C 1.2 V | Q 1.94+9.46=11.40 fF, Q_N 1.76+9.46=11.22 fF | match | 217.0 mV | 16 |
| stscl_dlatch | ss 125 C 0.7 V | Q 1.94+9.46=11.40 fF, Q_N 1.76+9.46=11.22 fF | match | 208.3 mV | 16 |
| stscl_dlatch | ss 125 C 1.2 V | Q 1.94+9.46=11.40 fF, Q_N 1.76+9.46=11.22 fF | match | 214.0 mV | 16 |
| stscl_dff | tt 27 C 0.7 V | Q 2.00+9.46=11.46 fF, Q_N 1.80+9.46=11.26 fF | match | 216.0 mV | 19 |
| stscl_dff | tt 27 C 1.2 V | Q 2.00+9.46=11.46 fF, Q_N 1.80+9.46=11.26 fF | match | 217.0 mV | 19 |
| stscl_dff | ss 125 C 0.7 V | Q 2.00+9.46=11.46 fF, Q_N 1.80+9.46=11.26 fF | match | 208.7 mV | 19 |
| stscl_dff | ss 125 C 1.2 V | Q 2.00+9.46=11.46 fF, Q_N 1.80+9.46=11.26 fF | match | 214.1 mV | 19 |
| stscl_mux2_sfb1 | tt 27 C 0.7 V | Z 1.40+0.00=1.40 fF, Z_N 1.40+0.00=1.40 fF | match | 216.4 mV | 8 |
| stscl_mux2_sfb1 | tt 27 C 1.2 V | Z 1.40+0.00=1.40 fF, Z_N 1.40+0.00=1.40 fF | match | 230.0 mV | 8 |
| stscl_mux2_sfb1 | ss 125 C 0.7 V | Z 1.40+0.00=1.40 fF, Z_N 1.40+0.00=1.40 fF | match | 191.3 mV | 8 |
| stscl_mux2_sfb1 | ss 125 C 1.2 V | Z 1.40+0.00=1.40 fF, Z_N 1.40+0.00=1.40 fF | match | 225.0 mV | 8 |
| stscl_mux2_sfb2 | tt 27 C 0.7 V | Z 1.40+0.00=1.40 fF, Z_N 1.40+0.00=1.40 fF | match | 216.3 mV | 8 |
| stscl_mux2_sfb2 | tt 27 C 1.2 V | Z 1.40+0.00=1.40 fF, Z_N 1.40+0.00=1.40 fF | match | 230.1 mV | 8 |
| stscl_mux2_sfb2 | ss 125 C 0.7 V | Z 1.40+0.00=1.40 fF, Z_N 1.40+0.00=1.40 fF | match | 191.3 mV | 8 |
| stscl_mux2_sfb2 | ss 125 C 1.2 V | Z 1.40+0.00=1.40 fF, Z_N 1.40+0.00=1.40 fF | match | 225.2 mV | 8 |
| stscl_mux2_sfb4 | tt 27 C 0.7 V | Z 1.70+0.00=1.70 fF, Z_N 1.70+0.00=1.70 fF | match | 216.1 mV | 8 |
| stscl_mux2_sfb4 | tt 27 C 1.2 V | Z 1.70+0.00=1.70 fF, Z_N 1.70+0.00=1.70 fF | match | 230.0 mV | 8 |
| stscl_mux2_sfb4 | ss 125 C 0.7 V | Z 1.70+0.00=1.70 fF, Z_N 1.70+0.00=1.70 fF | match | 191.1 mV | 8 |
| stscl_mux2_sfb4 | ss 125 C 1.2 V | Z 1.70+0.00=1.70 fF, Z_N 1.70+0.00=1.70 fF | match | 225.2 mV | 8 |
| stscl_xor2_sfb1 | tt 27 C 0.7 V | Z 1.40+0.00=1.40 fF, Z_N 1.40+0.00=1.40 fF | match | 216.4 mV | 4 |
| stscl_xor2_sfb1 | tt 27 C 1.2 V | Z 1.40+0.00=1.40 fF, Z_N 1.40+0.00=1.40 fF | match | 230.0 mV | 4 |
| stscl_xor2_sfb1 | ss 125 C 0.7 V | Z 1.40+0.00=1.40 fF, Z_N 1.40+0.00=1.40 fF | match | 191.3 mV | 4 |
| stscl_xor2_sfb1 | ss 125 C 1.2 V | Z 1.40+0.00=1.40 fF, Z_N 1.40+0.00=1.40 fF | match | 225.0 mV | 4 |
| stscl_xor2_sfb2 | tt 27 C 0.7 V | Z 1.39+0.00=1.39 fF, Z_N 1.40+0.00=1.40 fF | match | 216.3 mV | 4 |
| stscl_xor2_sfb2 | tt 27 C 1.2 V | Z 1.39+0.00=1.39 fF, Z_N 1.40+0.00=1.40 fF | match | 230.1 mV | 4 |
| stscl_xor2_sfb2 | ss 125 C 0.7 V | Z 1.39+0.00=1.39 fF, Z_N 1.40+0.00=1.40 fF | match | 191.3 mV | 4 |
| stscl_xor2_sfb2 | ss 125 C 1.2 V | Z 1.39+0.00=1.39 fF, Z_N 1.40+0.00=1.40 fF | match | 225.2 mV | 4 |
| stscl_xor2_sfb4 | tt 27 C 0.7 V | Z 1.69+0.00=1.69 fF, Z_N 1.69+0.00=1.69 fF | match | 216.1 mV | 4 |
| stscl_xor2_sfb4 | tt 27 C 1.2 V | Z 1.69+0.00=1.69 fF, Z_N 1.69+0.00=1.69 fF | match | 230.0 mV | 4 |
| stscl_xor2_sfb4 | ss 125 C 0.7 V | Z 1.69+0.00=1.69 fF, Z_N 1.69+0.00=1.69 fF | match | 191.1 mV | 4 |
| stscl_xor2_sfb4 | ss 125 C 1.2 V | Z 1.69+0.00=1.69 fF, Z_N 1.69+0.00=1.69 fF | match | 225.2 mV | 4 |
| stscl_and2_sfb1 | tt 27 C 0.7 V | Z 1.40+0.00=1.40 fF, Z_N 1.44+0.00=1.44 fF | match | 217.1 mV | 4 |
| stscl_and2_sfb1 | tt 27 C 1.2 V | Z 1.40+0.00=1.40 fF, Z_N 1.44+0.00=1.44 fF | match | 230.2 mV | 4 |
| stscl_and2_sfb1 | ss 125 C 0.7 V | Z 1.40+0.00=1.40 fF, Z_N 1.44+0.00=1.44 fF | match | 197.9 mV | 4 |
| stscl_and2_sfb1 | ss 125 C 1.2 V | Z 1.40+0.00=1.40 fF, Z_N 1.44+0.00=1.44 fF | match | 227.0 mV | 4 |
| stscl_and2_sfb2 | tt 27 C 0.7 V | Z 1.40+0.00=1.40 fF, Z_N 1.44+0.00=1.44 fF | match | 217.0 mV | 4 |
| stscl_and2_sfb2 | tt 27 C 1.2 V | Z 1.40+0.00=1.40 fF, Z_N 1.44+0.00=1.44 fF | match | 230.2 mV | 4 |
| stscl_and2_sfb2 | ss 125 C 0.7 V | Z 1.40+0.00=1.40 fF, Z_N 1.44+0.00=1.44 fF | match | 197.8 mV | 4 |
| stscl_and2_sfb2 | ss 125 C 1.2 V | Z 1.40+0.00=1.40 fF, Z_N 1.44+0.00=1.44 fF | match | 227.2 mV | 4 |
| stscl_and2_sfb4 | tt 27 C 0.7 V | Z 1.70+0.00=1.70 fF, Z_N 1.74+0.00=1.74 fF | match | 216.8 mV | 4 |
| stscl_and2_sfb4 | tt 27 C 1.2 V | Z 1.70+0.00=1.70 fF, Z_N 1.74+0.00=1.74 fF | match | 230.2 mV | 4 |
| stscl_and2_sfb4 | ss 125 C 0.7 V | Z 1.70+0.00=1.70 fF, Z_N 1.74+0.00=1.74 fF | match | 197.6 mV | 4 |
| stscl_and2_sfb4 | ss 125 C 1.2 V | Z 1.70+0.00=1.70 fF, Z_N 1.74+0.00=1.74 fF | match | 227.2 mV | 4 |
| stscl_dlatch_sfb1 | tt 27 C 0.7 V | Q 1.40+0.00=1.40 fF, Q_N 1.40+0.00=1.40 fF | match | 217.4 mV | 16 |
| stscl_dlatch_sfb1 | tt 27 C 1.2 V | Q 1.40+0.00=1.40 fF, Q_N 1.40+0.00=1.40 fF | match | 230.5 mV | 16 |
| stscl_dlatch_sfb1 | ss 125 C 0.7 V | Q 1.40+0.00=1.40 fF, Q_N 1.40+0.00=1.40 fF | match | 197.2 mV | 16 |
| stscl_dlatch_sfb1 | ss 125 C 1.2 V | Q 1.40+0.00=1.40 fF, Q_N 1.40+0.00=1.40 fF | match | 228.7 mV | 16 |
| stscl_dlatch_sfb2 | tt 27 C 0.7 V | Q 1.40+0.00=1.40 fF, Q_N 1.40+0.00=1.40 fF | match | 217.3 mV | 16 |
| stscl_dlatch_sfb2 | tt 27 C 1.2 V | Q 1.40+0.00=1.40 fF, Q_N 1.40+0.00=1.40 fF | match | 230.6 mV | 16 |
| stscl_dlatch_sfb2 | ss 125 C 0.7 V | Q 1.40+0.00=1.40 fF, Q_N 1.40+0.00=1.40 fF | match | 197.1 mV | 16 |
| stscl_dlatch_sfb2 | ss 125 C 1.2 V | Q 1.40+0.00=1.40 fF, Q_N 1.40+0.00=1.40 fF | match | 228.8 mV | 16 |
| stscl_dlatch_sfb4 | tt 27 C 0.7 V | Q 1.70+0.00=1.70 fF, Q_N 1.70+0.00=1.70 fF | match | 217.2 mV | 16 |
| stscl_dlatch_sfb4 | tt 27 C 1.2 V | Q 1.70+0.00=1.70 fF, Q_N 1.70+0.00=1.70 fF | match | 230.5 mV | 16 |
| stscl_dlatch_sfb4 | ss 125 C 0.7 V | Q 1.70+0.00=1.70 fF, Q_N 1.70+0.00=1.70 fF | match | 196.9 mV | 16 |
| stscl_dlatch_sfb4 | ss 125 C 1.2 V | Q 1.70+0.00=1.70 fF, Q_N 1.70+0.00=1.70 fF | match | 228.8 mV | 16 |
| stscl_dff_sfb1 | tt 27 C 0.7 V | Q 1.50+0.00=1.50 fF, Q_N 1.49+0.00=1.49 fF | match | 217.5 mV | 19 |
| stscl_dff_sfb1 | tt 27 C 1.2 V | Q 1.50+0.00=1.50 fF, Q_N 1.49+0.00=1.49 fF | match | 230.5 mV | 19 |
| stscl_dff_sfb1 | ss 125 C 0.7 V | Q 1.50+0.00=1.50 fF, Q_N 1.49+0.00=1.49 fF | match | 198.6 mV | 19 |
| stscl_dff_sfb1 | ss 125 C 1.2 V | Q 1.50+0.00=1.50 fF, Q_N 1.49+0.00=1.49 fF | match | 229.2 mV | 19 |
| stscl_dff_sfb2 | tt 27 C 0.7 V | Q 1.49+0.00=1.49 fF, Q_N 1.48+0.00=1.48 fF | match | 217.4 mV | 19 |
| stscl_dff_sfb2 | tt 27 C 1.2 V | Q 1.49+0.00=1.49 fF, Q_N 1.48+0.00=1.48 fF | match | 230.6 mV | 19 |
| stscl_dff_sfb2 | ss 125 C 0.7 V | Q 1.49+0.00=1.49 fF, Q_N 1.48+0.00=1.48 fF | match | 198.6 mV | 19 |
| stscl_dff_sfb2 | ss 125 C 1.2 V | Q 1.49+0.00=1.49 fF, Q_N 1.48+0.00=1.48 fF | match | 229.3 mV | 19 |
| stscl_dff_sfb4 | tt 27 C 0.7 V | Q 1.80+0.00=1.80 fF, Q_N 1.79+0.00=1.79 fF | match | 217.2 mV | 19 |
| stscl_dff_sfb4 | tt 27 C 1.2 V | Q 1.80+0.00=1.80 fF, Q_N 1.79+0.00=1.79 fF | match | 230.5 mV | 19 |
| stscl_dff_sfb4 | ss 125 C 0.7 V | Q 1.80+0.00=1.80 fF, Q_N 1.79+0.00=1.79 fF | match | 198.4 mV | 19 |
| stscl_dff_sfb4 | ss 125 C 1.2 V | Q 1.80+0.00=1.80 fF, Q_N 1.79+0.00=1.79 fF | match | 229.3 mV | 19 |
| stscl_to_cmos | tt 27 C 0.7 V | Y 0.40+0.00=0.40 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_to_cmos | tt 27 C 1.2 V | Y 0.40+0.00=0.40 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_to_cmos | ss 125 C 0.7 V | Y 0.40+0.00=0.40 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_to_cmos | ss 125 C 1.2 V | Y 0.40+0.00=0.40 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_from_cmos | tt 27 C 0.7 V | Z 0.71+9.46=10.16 fF, Z_N 0.80+9.46=10.26 fF | match | 220.0 mV | 2 |
| stscl_from_cmos | tt 27 C 1.2 V | Z 0.71+9.46=10.16 fF, Z_N 0.80+9.46=10.26 fF | match | 220.1 mV | 2 |
| stscl_from_cmos | ss 125 C 0.7 V | Z 0.71+9.46=10.16 fF, Z_N 0.80+9.46=10.26 fF | match | 224.6 mV | 2 |
| stscl_from_cmos | ss 125 C 1.2 V | Z 0.71+9.46=10.16 fF, Z_N 0.80+9.46=10.26 fF | match | 223.7 mV | 2 |

104 of 104 cell/corner points pass; 13 s on two ngspice workers.

Failures: none
