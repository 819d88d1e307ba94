# Extraction: Magic (parasitic C) + netgen against the hand-written CDL + NWell junction C

Written by `python -m flow.extraction` (`make extract`). Each cell is extracted between two tap
cells (build/extract/<cell>/). C per output = Magic's total C on the net (every coupling and
ground C, Magic 8.3.629, cthresh 0) + the zero-bias NWell-to-substrate junction C of its load
well (verify/junction_cap.py: subckt ddnwpsub of the kit's diodes.lib, doutcaparea_mod cj and
cjsw at xd=0, doutcapcorner_mod cjsw x pj 14.4). R: the largest lumped resistance Magic gives
an output (.ext node line), in ohms: against a 21 Mohm load (210 mV / 10 nA) it is negligible.

| cell | C per output (wire + junction = total) | R max (ohm) | netgen | time |
|---|---|---|---|---|
| stscl_buf | Z 0.820+9.46=10.28 fF, Z_N 0.816+9.46=10.27 fF | 3 | match | 0.9 s |
| stscl_buf_sfb1 | Z 0.556+0.00=0.56 fF, Z_N 0.556+0.00=0.56 fF (junction C on internal nodes: 2 x 10.01 fF) | 2 | match | 0.9 s |
| stscl_buf_sfb2 | Z 0.675+0.00=0.68 fF, Z_N 0.675+0.00=0.68 fF (junction C on internal nodes: 2 x 10.01 fF) | 3 | match | 0.4 s |
| stscl_buf_sfb4 | Z 0.985+0.00=0.98 fF, Z_N 0.984+0.00=0.98 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.4 s |
| stscl_mux2 | Z 0.950+9.46=10.41 fF, Z_N 0.929+9.46=10.39 fF | 3 | match | 0.3 s |
| stscl_xor2 | Z 1.158+9.46=10.62 fF, Z_N 1.075+9.46=10.53 fF | 3 | match | 0.3 s |
| stscl_and2 | Z 0.951+9.46=10.41 fF, Z_N 0.921+9.46=10.38 fF | 3 | match | 0.4 s |
| stscl_dlatch | Q 1.947+9.46=11.40 fF, Q_N 1.746+9.46=11.20 fF | 4 | match | 0.4 s |
| stscl_dff | Q 2.002+9.46=11.46 fF, Q_N 1.784+9.46=11.24 fF (junction C on internal nodes: 2 x 9.46 fF) | 4 | match | 0.4 s |
| stscl_mux2_sfb1 | Z 1.337+0.00=1.34 fF, Z_N 1.337+0.00=1.34 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.4 s |
| stscl_mux2_sfb2 | Z 1.331+0.00=1.33 fF, Z_N 1.332+0.00=1.33 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.4 s |
| stscl_mux2_sfb4 | Z 1.626+0.00=1.63 fF, Z_N 1.626+0.00=1.63 fF (junction C on internal nodes: 2 x 10.01 fF) | 5 | match | 0.4 s |
| stscl_xor2_sfb1 | Z 1.333+0.00=1.33 fF, Z_N 1.335+0.00=1.33 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.3 s |
| stscl_xor2_sfb2 | Z 1.328+0.00=1.33 fF, Z_N 1.329+0.00=1.33 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.4 s |
| stscl_xor2_sfb4 | Z 1.624+0.00=1.62 fF, Z_N 1.625+0.00=1.63 fF (junction C on internal nodes: 2 x 10.01 fF) | 5 | match | 0.4 s |
| stscl_and2_sfb1 | Z 1.337+0.00=1.34 fF, Z_N 1.381+0.00=1.38 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.3 s |
| stscl_and2_sfb2 | Z 1.331+0.00=1.33 fF, Z_N 1.376+0.00=1.38 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.3 s |
| stscl_and2_sfb4 | Z 1.626+0.00=1.63 fF, Z_N 1.673+0.00=1.67 fF (junction C on internal nodes: 2 x 10.01 fF) | 5 | match | 0.3 s |
| stscl_dlatch_sfb1 | Q 1.337+0.00=1.34 fF, Q_N 1.338+0.00=1.34 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.4 s |
| stscl_dlatch_sfb2 | Q 1.331+0.00=1.33 fF, Q_N 1.333+0.00=1.33 fF (junction C on internal nodes: 2 x 10.01 fF) | 4 | match | 0.3 s |
| stscl_dlatch_sfb4 | Q 1.627+0.00=1.63 fF, Q_N 1.628+0.00=1.63 fF (junction C on internal nodes: 2 x 10.01 fF) | 5 | match | 0.4 s |
| stscl_dff_sfb1 | Q 1.441+0.00=1.44 fF, Q_N 1.432+0.00=1.43 fF (junction C on internal nodes: 4 x 10.01 fF) | 4 | match | 0.4 s |
| stscl_dff_sfb2 | Q 1.430+0.00=1.43 fF, Q_N 1.421+0.00=1.42 fF (junction C on internal nodes: 4 x 10.01 fF) | 4 | match | 0.4 s |
| stscl_dff_sfb4 | Q 1.738+0.00=1.74 fF, Q_N 1.727+0.00=1.73 fF (junction C on internal nodes: 4 x 10.01 fF) | 5 | match | 0.4 s |
| stscl_to_cmos | no Z*/Q* output | - | match | 0.4 s |
| stscl_from_cmos | Z 0.741+9.46=10.20 fF, Z_N 0.839+9.46=10.30 fF | 3 | match | 0.4 s |
| stscl_bias | no Z*/Q* output (junction C on internal nodes: 4 x 9.46 fF) | - | match | 0.3 s |

27 of 27 match; 17 s in all.

Junction C is taken at 0 V (an upper bound). The kit's ddnwpsub itself (ngspice AC, dio_tt) on a 3.4632 um2 / 7.640 um well, by reverse bias: 0 V 9.46 fF, 0.5 V 7.79 fF, 0.7 V 7.39 fF, 1 V 6.94 fF, 1.2 V 6.69 fF.

## Magic vs klayout-pex 2.5D (total C on the net)

`verify/pex_crosscheck.py`: klayout-pex 0.6.12, `kpex extract --pdk ihp_sg13g2 --2.5D`, same GDS.
Magic 8.3.629 is known to over-count sidewall C (about 1.4x, fixed in 8.3.679).

| cell | net | Magic (fF) | klayout-pex (fF) | Magic / kpex |
|---|---|---|---|---|
| stscl_buf | Z | 0.820 | 0.627 | 1.31 |
| stscl_buf | Z_N | 0.816 | 0.630 | 1.29 |
| stscl_mux2 | Z | 0.950 | 0.718 | 1.32 |
| stscl_mux2 | Z_N | 0.929 | 0.710 | 1.31 |
| stscl_dlatch | Q | 1.947 | 1.388 | 1.40 |
| stscl_dlatch | Q_N | 1.746 | 1.246 | 1.40 |
