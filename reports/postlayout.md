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
| stscl_buf_sfb1 | tt 27 C 0.7 V | Z 0.55+0.00=0.55 fF, Z_N 0.55+0.00=0.55 fF | match | 181.8 mV | 2 |
| stscl_buf_sfb1 | tt 27 C 1.2 V | Z 0.55+0.00=0.55 fF, Z_N 0.55+0.00=0.55 fF | match | 187.8 mV | 2 |
| stscl_buf_sfb1 | ss 125 C 0.7 V | Z 0.55+0.00=0.55 fF, Z_N 0.55+0.00=0.55 fF | match | 176.6 mV | 2 |
| stscl_buf_sfb1 | ss 125 C 1.2 V | Z 0.55+0.00=0.55 fF, Z_N 0.55+0.00=0.55 fF | match | 184.4 mV | 2 |
| stscl_buf_sfb2 | tt 27 C 0.7 V | Z 0.68+0.00=0.68 fF, Z_N 0.68+0.00=0.68 fF | match | 181.8 mV | 2 |
| stscl_buf_sfb2 | tt 27 C 1.2 V | Z 0.68+0.00=0.68 fF, Z_N 0.68+0.00=0.68 fF | match | 187.9 mV | 2 |
| stscl_buf_sfb2 | ss 125 C 0.7 V | Z 0.68+0.00=0.68 fF, Z_N 0.68+0.00=0.68 fF | match | 176.6 mV | 2 |
| stscl_buf_sfb2 | ss 125 C 1.2 V | Z 0.68+0.00=0.68 fF, Z_N 0.68+0.00=0.68 fF | match | 184.6 mV | 2 |
| stscl_buf_sfb4 | tt 27 C 0.7 V | Z 0.99+0.00=0.99 fF, Z_N 0.99+0.00=0.99 fF | match | 181.6 mV | 2 |
| stscl_buf_sfb4 | tt 27 C 1.2 V | Z 0.99+0.00=0.99 fF, Z_N 0.99+0.00=0.99 fF | match | 187.9 mV | 2 |
| stscl_buf_sfb4 | ss 125 C 0.7 V | Z 0.99+0.00=0.99 fF, Z_N 0.99+0.00=0.99 fF | match | 176.5 mV | 2 |
| stscl_buf_sfb4 | ss 125 C 1.2 V | Z 0.99+0.00=0.99 fF, Z_N 0.99+0.00=0.99 fF | match | 184.6 mV | 2 |
| stscl_mux2 | tt 27 C 0.7 V | Z 0.93+9.46=10.39 fF, Z_N 0.91+9.46=10.36 fF | match | 216.0 mV | 8 |
| stscl_mux2 | tt 27 C 1.2 V | Z 0.93+9.46=10.39 fF, Z_N 0.91+9.46=10.36 fF | match | 217.0 mV | 8 |
| stscl_mux2 | ss 125 C 0.7 V | Z 0.93+9.46=10.39 fF, Z_N 0.91+9.46=10.36 fF | match | 208.6 mV | 8 |
| stscl_mux2 | ss 125 C 1.2 V | Z 0.93+9.46=10.39 fF, Z_N 0.91+9.46=10.36 fF | match | 214.0 mV | 8 |
| stscl_xor2 | tt 27 C 0.7 V | Z 1.14+9.46=10.59 fF, Z_N 1.05+9.46=10.51 fF | match | 216.0 mV | 4 |
| stscl_xor2 | tt 27 C 1.2 V | Z 1.14+9.46=10.59 fF, Z_N 1.05+9.46=10.51 fF | match | 216.9 mV | 4 |
| stscl_xor2 | ss 125 C 0.7 V | Z 1.14+9.46=10.59 fF, Z_N 1.05+9.46=10.51 fF | match | 208.6 mV | 4 |
| stscl_xor2 | ss 125 C 1.2 V | Z 1.14+9.46=10.59 fF, Z_N 1.05+9.46=10.51 fF | match | 214.0 mV | 4 |
| stscl_and2 | tt 27 C 0.7 V | Z 0.93+9.46=10.39 fF, Z_N 0.81+9.46=10.27 fF | match | 213.8 mV | 4 |
| stscl_and2 | tt 27 C 1.2 V | Z 0.93+9.46=10.39 fF, Z_N 0.81+9.46=10.27 fF | match | 216.8 mV | 4 |
| stscl_and2 | ss 125 C 0.7 V | Z 0.93+9.46=10.39 fF, Z_N 0.81+9.46=10.27 fF | match | 193.1 mV | 4 |
| stscl_and2 | ss 125 C 1.2 V | Z 0.93+9.46=10.39 fF, Z_N 0.81+9.46=10.27 fF | match | 211.6 mV | 4 |
| stscl_dlatch | tt 27 C 0.7 V | Q 1.94+9.46=11.40 fF, Q_N 1.76+9.46=11.22 fF | match | 216.1 mV | 14 |
| stscl_dlatch | tt 27 C 1.2 V | Q 1.94+9.46=11.40 fF, Q_N 1.76+9.46=11.22 fF | match | 217.0 mV | 14 |
| stscl_dlatch | ss 125 C 0.7 V | Q 1.94+9.46=11.40 fF, Q_N 1.76+9.46=11.22 fF | match | 208.3 mV | 14 |
| stscl_dlatch | ss 125 C 1.2 V | Q 1.94+9.46=11.40 fF, Q_N 1.76+9.46=11.22 fF | match | 214.0 mV | 14 |
| stscl_dff | tt 27 C 0.7 V | Q 2.00+9.46=11.46 fF, Q_N 1.80+9.46=11.26 fF | match | 216.0 mV | 13 |
| stscl_dff | tt 27 C 1.2 V | Q 2.00+9.46=11.46 fF, Q_N 1.80+9.46=11.26 fF | match | 217.0 mV | 13 |
| stscl_dff | ss 125 C 0.7 V | Q 2.00+9.46=11.46 fF, Q_N 1.80+9.46=11.26 fF | match | 208.7 mV | 13 |
| stscl_dff | ss 125 C 1.2 V | Q 2.00+9.46=11.46 fF, Q_N 1.80+9.46=11.26 fF | match | 214.1 mV | 13 |
| stscl_mux2_sfb1 | tt 27 C 0.7 V | Z 1.37+0.00=1.37 fF, Z_N 1.37+0.00=1.37 fF | match | 179.0 mV | 8 |
| stscl_mux2_sfb1 | tt 27 C 1.2 V | Z 1.37+0.00=1.37 fF, Z_N 1.37+0.00=1.37 fF | match | 185.5 mV | 8 |
| stscl_mux2_sfb1 | ss 125 C 0.7 V | Z 1.37+0.00=1.37 fF, Z_N 1.37+0.00=1.37 fF | match | 168.3 mV FAIL | 8 |
| stscl_mux2_sfb1 | ss 125 C 1.2 V | Z 1.37+0.00=1.37 fF, Z_N 1.37+0.00=1.37 fF | match | 178.7 mV | 8 |
| stscl_mux2_sfb2 | tt 27 C 0.7 V | Z 1.36+0.00=1.36 fF, Z_N 1.36+0.00=1.36 fF | match | 179.0 mV | 8 |
| stscl_mux2_sfb2 | tt 27 C 1.2 V | Z 1.36+0.00=1.36 fF, Z_N 1.36+0.00=1.36 fF | match | 185.6 mV | 8 |
| stscl_mux2_sfb2 | ss 125 C 0.7 V | Z 1.36+0.00=1.36 fF, Z_N 1.36+0.00=1.36 fF | match | 168.3 mV FAIL | 8 |
| stscl_mux2_sfb2 | ss 125 C 1.2 V | Z 1.36+0.00=1.36 fF, Z_N 1.36+0.00=1.36 fF | match | 178.9 mV | 8 |
| stscl_mux2_sfb4 | tt 27 C 0.7 V | Z 1.67+0.00=1.67 fF, Z_N 1.67+0.00=1.67 fF | match | 178.9 mV | 8 |
| stscl_mux2_sfb4 | tt 27 C 1.2 V | Z 1.67+0.00=1.67 fF, Z_N 1.67+0.00=1.67 fF | match | 185.5 mV | 8 |
| stscl_mux2_sfb4 | ss 125 C 0.7 V | Z 1.67+0.00=1.67 fF, Z_N 1.67+0.00=1.67 fF | match | 168.2 mV FAIL | 8 |
| stscl_mux2_sfb4 | ss 125 C 1.2 V | Z 1.67+0.00=1.67 fF, Z_N 1.67+0.00=1.67 fF | match | 178.9 mV | 8 |
| stscl_xor2_sfb1 | tt 27 C 0.7 V | Z 1.37+0.00=1.37 fF, Z_N 1.37+0.00=1.37 fF | match | 179.0 mV | 4 |
| stscl_xor2_sfb1 | tt 27 C 1.2 V | Z 1.37+0.00=1.37 fF, Z_N 1.37+0.00=1.37 fF | match | 185.5 mV | 4 |
| stscl_xor2_sfb1 | ss 125 C 0.7 V | Z 1.37+0.00=1.37 fF, Z_N 1.37+0.00=1.37 fF | match | 168.3 mV FAIL | 4 |
| stscl_xor2_sfb1 | ss 125 C 1.2 V | Z 1.37+0.00=1.37 fF, Z_N 1.37+0.00=1.37 fF | match | 178.7 mV | 4 |
| stscl_xor2_sfb2 | tt 27 C 0.7 V | Z 1.36+0.00=1.36 fF, Z_N 1.36+0.00=1.36 fF | match | 179.0 mV | 4 |
| stscl_xor2_sfb2 | tt 27 C 1.2 V | Z 1.36+0.00=1.36 fF, Z_N 1.36+0.00=1.36 fF | match | 185.6 mV | 4 |
| stscl_xor2_sfb2 | ss 125 C 0.7 V | Z 1.36+0.00=1.36 fF, Z_N 1.36+0.00=1.36 fF | match | 168.3 mV FAIL | 4 |
| stscl_xor2_sfb2 | ss 125 C 1.2 V | Z 1.36+0.00=1.36 fF, Z_N 1.36+0.00=1.36 fF | match | 178.9 mV | 4 |
| stscl_xor2_sfb4 | tt 27 C 0.7 V | Z 1.66+0.00=1.66 fF, Z_N 1.67+0.00=1.67 fF | match | 178.8 mV | 4 |
| stscl_xor2_sfb4 | tt 27 C 1.2 V | Z 1.66+0.00=1.66 fF, Z_N 1.67+0.00=1.67 fF | match | 185.5 mV | 4 |
| stscl_xor2_sfb4 | ss 125 C 0.7 V | Z 1.66+0.00=1.66 fF, Z_N 1.67+0.00=1.67 fF | match | 168.2 mV FAIL | 4 |
| stscl_xor2_sfb4 | ss 125 C 1.2 V | Z 1.66+0.00=1.66 fF, Z_N 1.67+0.00=1.67 fF | match | 178.9 mV | 4 |
| stscl_and2_sfb1 | tt 27 C 0.7 V | Z 1.37+0.00=1.37 fF, Z_N 1.37+0.00=1.37 fF | match | 177.2 mV | 4 |
| stscl_and2_sfb1 | tt 27 C 1.2 V | Z 1.37+0.00=1.37 fF, Z_N 1.37+0.00=1.37 fF | match | 185.4 mV | 4 |
| stscl_and2_sfb1 | ss 125 C 0.7 V | Z 1.37+0.00=1.37 fF, Z_N 1.37+0.00=1.37 fF | match | 155.9 mV FAIL | 4 |
| stscl_and2_sfb1 | ss 125 C 1.2 V | Z 1.37+0.00=1.37 fF, Z_N 1.37+0.00=1.37 fF | match | 176.8 mV | 4 |
| stscl_and2_sfb2 | tt 27 C 0.7 V | Z 1.36+0.00=1.36 fF, Z_N 1.37+0.00=1.37 fF | match | 177.2 mV | 4 |
| stscl_and2_sfb2 | tt 27 C 1.2 V | Z 1.36+0.00=1.36 fF, Z_N 1.37+0.00=1.37 fF | match | 185.5 mV | 4 |
| stscl_and2_sfb2 | ss 125 C 0.7 V | Z 1.36+0.00=1.36 fF, Z_N 1.37+0.00=1.37 fF | match | 155.9 mV FAIL | 4 |
| stscl_and2_sfb2 | ss 125 C 1.2 V | Z 1.36+0.00=1.36 fF, Z_N 1.37+0.00=1.37 fF | match | 177.0 mV | 4 |
| stscl_and2_sfb4 | tt 27 C 0.7 V | Z 1.67+0.00=1.67 fF, Z_N 1.67+0.00=1.67 fF | match | 177.0 mV | 4 |
| stscl_and2_sfb4 | tt 27 C 1.2 V | Z 1.67+0.00=1.67 fF, Z_N 1.67+0.00=1.67 fF | match | 185.5 mV | 4 |
| stscl_and2_sfb4 | ss 125 C 0.7 V | Z 1.67+0.00=1.67 fF, Z_N 1.67+0.00=1.67 fF | match | 155.8 mV FAIL | 4 |
| stscl_and2_sfb4 | ss 125 C 1.2 V | Z 1.67+0.00=1.67 fF, Z_N 1.67+0.00=1.67 fF | match | 177.0 mV | 4 |
| stscl_dlatch_sfb1 | tt 27 C 0.7 V | Q 1.37+0.00=1.37 fF, Q_N 1.37+0.00=1.37 fF | match | 179.1 mV | 14 |
| stscl_dlatch_sfb1 | tt 27 C 1.2 V | Q 1.37+0.00=1.37 fF, Q_N 1.37+0.00=1.37 fF | match | 185.6 mV | 14 |
| stscl_dlatch_sfb1 | ss 125 C 0.7 V | Q 1.37+0.00=1.37 fF, Q_N 1.37+0.00=1.37 fF | match | 168.1 mV FAIL | 14 |
| stscl_dlatch_sfb1 | ss 125 C 1.2 V | Q 1.37+0.00=1.37 fF, Q_N 1.37+0.00=1.37 fF | match | 178.8 mV | 14 |
| stscl_dlatch_sfb2 | tt 27 C 0.7 V | Q 1.36+0.00=1.36 fF, Q_N 1.37+0.00=1.37 fF | match | 179.0 mV | 14 |
| stscl_dlatch_sfb2 | tt 27 C 1.2 V | Q 1.36+0.00=1.36 fF, Q_N 1.37+0.00=1.37 fF | match | 185.6 mV | 14 |
| stscl_dlatch_sfb2 | ss 125 C 0.7 V | Q 1.36+0.00=1.36 fF, Q_N 1.37+0.00=1.37 fF | match | 168.1 mV FAIL | 14 |
| stscl_dlatch_sfb2 | ss 125 C 1.2 V | Q 1.36+0.00=1.36 fF, Q_N 1.37+0.00=1.37 fF | match | 179.0 mV | 14 |
| stscl_dlatch_sfb4 | tt 27 C 0.7 V | Q 1.67+0.00=1.67 fF, Q_N 1.67+0.00=1.67 fF | match | 178.9 mV | 14 |
| stscl_dlatch_sfb4 | tt 27 C 1.2 V | Q 1.67+0.00=1.67 fF, Q_N 1.67+0.00=1.67 fF | match | 185.6 mV | 14 |
| stscl_dlatch_sfb4 | ss 125 C 0.7 V | Q 1.67+0.00=1.67 fF, Q_N 1.67+0.00=1.67 fF | match | 168.0 mV FAIL | 14 |
| stscl_dlatch_sfb4 | ss 125 C 1.2 V | Q 1.67+0.00=1.67 fF, Q_N 1.67+0.00=1.67 fF | match | 179.0 mV | 14 |
| stscl_dff_sfb1 | tt 27 C 0.7 V | Q 1.47+0.00=1.47 fF, Q_N 1.46+0.00=1.46 fF | match | 179.0 mV | 13 |
| stscl_dff_sfb1 | tt 27 C 1.2 V | Q 1.47+0.00=1.47 fF, Q_N 1.46+0.00=1.46 fF | match | 185.5 mV | 13 |
| stscl_dff_sfb1 | ss 125 C 0.7 V | Q 1.47+0.00=1.47 fF, Q_N 1.46+0.00=1.46 fF | match | 168.4 mV FAIL | 13 |
| stscl_dff_sfb1 | ss 125 C 1.2 V | Q 1.47+0.00=1.47 fF, Q_N 1.46+0.00=1.46 fF | match | 178.9 mV | 13 |
| stscl_dff_sfb2 | tt 27 C 0.7 V | Q 1.45+0.00=1.45 fF, Q_N 1.45+0.00=1.45 fF | match | 179.0 mV | 13 |
| stscl_dff_sfb2 | tt 27 C 1.2 V | Q 1.45+0.00=1.45 fF, Q_N 1.45+0.00=1.45 fF | match | 185.6 mV | 13 |
| stscl_dff_sfb2 | ss 125 C 0.7 V | Q 1.45+0.00=1.45 fF, Q_N 1.45+0.00=1.45 fF | match | 168.4 mV FAIL | 13 |
| stscl_dff_sfb2 | ss 125 C 1.2 V | Q 1.45+0.00=1.45 fF, Q_N 1.45+0.00=1.45 fF | match | 179.0 mV | 13 |
| stscl_dff_sfb4 | tt 27 C 0.7 V | Q 1.77+0.00=1.77 fF, Q_N 1.76+0.00=1.76 fF | match | 178.9 mV | 13 |
| stscl_dff_sfb4 | tt 27 C 1.2 V | Q 1.77+0.00=1.77 fF, Q_N 1.76+0.00=1.76 fF | match | 185.6 mV | 13 |
| stscl_dff_sfb4 | ss 125 C 0.7 V | Q 1.77+0.00=1.77 fF, Q_N 1.76+0.00=1.76 fF | match | 168.3 mV FAIL | 13 |
| stscl_dff_sfb4 | ss 125 C 1.2 V | Q 1.77+0.00=1.77 fF, Q_N 1.76+0.00=1.76 fF | match | 179.1 mV | 13 |
| stscl_to_cmos | tt 27 C 0.7 V | Y 0.40+0.00=0.40 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_to_cmos | tt 27 C 1.2 V | Y 0.40+0.00=0.40 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_to_cmos | ss 125 C 0.7 V | Y 0.40+0.00=0.40 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_to_cmos | ss 125 C 1.2 V | Y 0.40+0.00=0.40 fF | match | Y 0.0 mV off its rail at worst | 2 |
| stscl_from_cmos | tt 27 C 0.7 V | Z 0.71+9.46=10.16 fF, Z_N 0.80+9.46=10.26 fF | match | 220.0 mV | 2 |
| stscl_from_cmos | tt 27 C 1.2 V | Z 0.71+9.46=10.16 fF, Z_N 0.80+9.46=10.26 fF | match | 220.1 mV | 2 |
| stscl_from_cmos | ss 125 C 0.7 V | Z 0.71+9.46=10.16 fF, Z_N 0.80+9.46=10.26 fF | match | 224.6 mV | 2 |
| stscl_from_cmos | ss 125 C 1.2 V | Z 0.71+9.46=10.16 fF, Z_N 0.80+9.46=10.26 fF | match | 223.7 mV | 2 |

89 of 104 cell/corner points pass; 28 s on two ngspice workers.

Failures (per point; the whole list: `python -m flow.postlayout` prints every one):

- stscl_mux2_sfb1 ss 125 C 0.7 V: 4 failed check(s); first: vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 168.3 mV below 4nU_T 169.6 mV
- stscl_mux2_sfb2 ss 125 C 0.7 V: 4 failed check(s); first: vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 168.3 mV below 4nU_T 169.6 mV
- stscl_mux2_sfb4 ss 125 C 0.7 V: 4 failed check(s); first: vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 168.2 mV below 4nU_T 169.6 mV
- stscl_xor2_sfb1 ss 125 C 0.7 V: 4 failed check(s); first: vector 0 (A=0 B=0): swing: |Z - Z_N| = 168.3 mV below 4nU_T 169.6 mV
- stscl_xor2_sfb2 ss 125 C 0.7 V: 4 failed check(s); first: vector 0 (A=0 B=0): swing: |Z - Z_N| = 168.3 mV below 4nU_T 169.6 mV
- stscl_xor2_sfb4 ss 125 C 0.7 V: 4 failed check(s); first: vector 0 (A=0 B=0): swing: |Z - Z_N| = 168.2 mV below 4nU_T 169.6 mV
- stscl_and2_sfb1 ss 125 C 0.7 V: 1 failed check(s); first: vector 3 (A=1 B=1): swing: |Z - Z_N| = 155.9 mV below 4nU_T 169.6 mV
- stscl_and2_sfb2 ss 125 C 0.7 V: 1 failed check(s); first: vector 3 (A=1 B=1): swing: |Z - Z_N| = 155.9 mV below 4nU_T 169.6 mV
- stscl_and2_sfb4 ss 125 C 0.7 V: 1 failed check(s); first: vector 3 (A=1 B=1): swing: |Z - Z_N| = 155.8 mV below 4nU_T 169.6 mV
- stscl_dlatch_sfb1 ss 125 C 0.7 V: 3 failed check(s); first: vector 5 (D changed after the edge: Q holds): swing: |Q - Q_N| = 168.1 mV below 4nU_T 169.6 mV
- stscl_dlatch_sfb2 ss 125 C 0.7 V: 3 failed check(s); first: vector 5 (D changed after the edge: Q holds): swing: |Q - Q_N| = 168.1 mV below 4nU_T 169.6 mV
- stscl_dlatch_sfb4 ss 125 C 0.7 V: 3 failed check(s); first: vector 5 (D changed after the edge: Q holds): swing: |Q - Q_N| = 168.0 mV below 4nU_T 169.6 mV
- stscl_dff_sfb1 ss 125 C 0.7 V: 4 failed check(s); first: vector 3 (falling edge: Q holds): swing: |Q - Q_N| = 168.4 mV below 4nU_T 169.6 mV
- stscl_dff_sfb2 ss 125 C 0.7 V: 4 failed check(s); first: vector 3 (falling edge: Q holds): swing: |Q - Q_N| = 168.5 mV below 4nU_T 169.6 mV
- stscl_dff_sfb4 ss 125 C 0.7 V: 4 failed check(s); first: vector 3 (falling edge: Q holds): swing: |Q - Q_N| = 168.3 mV below 4nU_T 169.6 mV

Why, and what it takes: tests/cases/postlayout/known_failures.txt (issue 5 stays open
until that list is empty).
