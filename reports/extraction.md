# Extraction: Magic (parasitic C) + netgen against the hand-written CDL + NWell junction C

Written by `python -m flow.extraction` (`make extract`). Each cell is extracted between two tap
cells (build/extract/<cell>/). C per output = Magic's total C on the net (every coupling and
ground C, Magic 8.3.629, cthresh 0) + the zero-bias NWell-to-substrate junction C of its load
well (verify/junction_cap.py: subckt ddnwpsub of the kit's diodes.lib, doutcaparea_mod cj and
cjsw at xd=0, doutcapcorner_mod cjsw x pj 14.4). R: the largest lumped resistance Magic gives
an output (.ext node line), in ohms: against a 21 Mohm load (210 mV / 10 nA) it is negligible.

| cell | C per output (wire + junction = total) | R max (ohm) | netgen | time |
|---|---|---|---|---|
| stscl_buf | Z 0.862+9.46=10.32 fF, Z_N 0.862+9.46=10.32 fF | 2 | match | 1.4 s |
| stscl_buf_sfb1 | Z 0.719+0.00=0.72 fF, Z_N 0.719+0.00=0.72 fF (junction C on internal nodes: 2 x 10.01 fF) | 3 | match | 1.3 s |
| stscl_buf_sfb2 | Z 1.066+0.00=1.07 fF, Z_N 1.066+0.00=1.07 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.6 s |
| stscl_buf_sfb4 | Z 1.091+0.00=1.09 fF, Z_N 1.091+0.00=1.09 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.7 s |
| stscl_mux2 | Z 0.967+9.46=10.42 fF, Z_N 0.960+9.46=10.42 fF | 2 | match | 0.5 s |
| stscl_xor2 | Z 1.041+9.46=10.50 fF, Z_N 1.103+9.46=10.56 fF | 2 | match | 0.6 s |
| stscl_and2 | Z 0.812+9.46=10.27 fF, Z_N 0.965+9.46=10.42 fF | 2 | match | 0.6 s |
| stscl_dlatch | Q 2.030+9.46=11.49 fF, Q_N 2.005+9.46=11.46 fF | 4 | match | 0.5 s |
| stscl_dff | Q 2.061+9.46=11.52 fF, Q_N 2.036+9.46=11.49 fF (junction C on internal nodes: 2 x 9.46 fF) | 4 | match | 0.7 s |
| stscl_mux2_sfb1 | Z 1.105+0.00=1.11 fF, Z_N 1.106+0.00=1.11 fF (junction C on internal nodes: 2 x 10.01 fF) | 3 | match | 0.6 s |
| stscl_mux2_sfb2 | Z 1.293+0.00=1.29 fF, Z_N 1.294+0.00=1.29 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.6 s |
| stscl_mux2_sfb4 | Z 1.694+0.00=1.69 fF, Z_N 1.695+0.00=1.69 fF (junction C on internal nodes: 2 x 10.01 fF) | 5 | match | 0.8 s |
| stscl_xor2_sfb1 | Z 1.107+0.00=1.11 fF, Z_N 1.106+0.00=1.11 fF (junction C on internal nodes: 2 x 10.01 fF) | 3 | match | 0.6 s |
| stscl_xor2_sfb2 | Z 1.295+0.00=1.29 fF, Z_N 1.294+0.00=1.29 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.8 s |
| stscl_xor2_sfb4 | Z 1.695+0.00=1.70 fF, Z_N 1.695+0.00=1.69 fF (junction C on internal nodes: 2 x 10.01 fF) | 5 | match | 0.9 s |
| stscl_and2_sfb1 | Z 1.104+0.00=1.10 fF, Z_N 1.307+0.00=1.31 fF (junction C on internal nodes: 2 x 10.01 fF) | 3 | match | 0.6 s |
| stscl_and2_sfb2 | Z 1.291+0.00=1.29 fF, Z_N 1.430+0.00=1.43 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.7 s |
| stscl_and2_sfb4 | Z 1.693+0.00=1.69 fF, Z_N 1.829+0.00=1.83 fF (junction C on internal nodes: 2 x 10.01 fF) | 5 | match | 0.7 s |
| stscl_dlatch_sfb1 | Q 1.106+0.00=1.11 fF, Q_N 1.107+0.00=1.11 fF (junction C on internal nodes: 2 x 10.01 fF) | 3 | match | 0.6 s |
| stscl_dlatch_sfb2 | Q 1.293+0.00=1.29 fF, Q_N 1.295+0.00=1.29 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.5 s |
| stscl_dlatch_sfb4 | Q 1.695+0.00=1.70 fF, Q_N 1.696+0.00=1.70 fF (junction C on internal nodes: 2 x 10.01 fF) | 5 | match | 0.6 s |
| stscl_dff_sfb1 | Q 1.152+0.00=1.15 fF, Q_N 1.153+0.00=1.15 fF (junction C on internal nodes: 4 x 10.01 fF) | 3 | match | 0.6 s |
| stscl_dff_sfb2 | Q 1.326+0.00=1.33 fF, Q_N 1.327+0.00=1.33 fF (junction C on internal nodes: 4 x 10.01 fF) | 4 | match | 0.8 s |
| stscl_dff_sfb4 | Q 1.747+0.00=1.75 fF, Q_N 1.748+0.00=1.75 fF (junction C on internal nodes: 4 x 10.01 fF) | 5 | match | 0.8 s |
| stscl_to_cmos | no Z*/Q* output | - | match | 0.7 s |
| stscl_from_cmos | Z 0.868+9.46=10.33 fF, Z_N 0.882+9.46=10.34 fF | 2 | match | 0.6 s |
| stscl_bias | no Z*/Q* output (junction C on internal nodes: 4 x 9.46 fF) | - | match | 0.6 s |

27 of 27 match; 35 s in all.

Junction C is taken at 0 V (an upper bound). The kit's ddnwpsub itself (ngspice AC, dio_tt) on a 3.4632 um2 / 7.640 um well, by reverse bias: 0 V 9.46 fF, 0.5 V 7.79 fF, 0.7 V 7.39 fF, 1 V 6.94 fF, 1.2 V 6.69 fF.

## Magic vs klayout-pex 2.5D (total C on the net)

`verify/pex_crosscheck.py`: klayout-pex 0.6.12, `kpex extract --pdk ihp_sg13g2 --2.5D`, same GDS.
Magic 8.3.629 is known to over-count sidewall C (about 1.4x, fixed in 8.3.679).

| cell | net | Magic (fF) | klayout-pex (fF) | Magic / kpex |
|---|---|---|---|---|
| stscl_buf | Z | 0.862 | 0.644 | 1.34 |
| stscl_buf | Z_N | 0.862 | 0.644 | 1.34 |
| stscl_mux2 | Z | 0.967 | 0.726 | 1.33 |
| stscl_mux2 | Z_N | 0.960 | 0.722 | 1.33 |
| stscl_dlatch | Q | 2.030 | 1.451 | 1.40 |
| stscl_dlatch | Q_N | 2.005 | 1.452 | 1.38 |
