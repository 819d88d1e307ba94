# Extraction: Magic (parasitic C) + netgen against the hand-written CDL + NWell junction C

Written by `python -m flow.extraction` (`make extract`). Each cell is extracted between two tap
cells (build/extract/<cell>/). C per output = Magic's total C on the net (every coupling and
ground C, Magic 8.3.629, cthresh 0) + the zero-bias NWell-to-substrate junction C of its load
well (verify/junction_cap.py: subckt ddnwpsub of the kit's diodes.lib, doutcaparea_mod cj and
cjsw at xd=0, doutcapcorner_mod cjsw x pj 14.4). R: the largest lumped resistance Magic gives
an output (.ext node line), in ohms: against a 21 Mohm load (210 mV / 10 nA) it is negligible.

| cell | C per output (wire + junction = total) | R max (ohm) | netgen | time |
|---|---|---|---|---|
| stscl_buf | Z 0.784+9.46=10.24 fF, Z_N 0.779+9.46=10.24 fF | 3 | match | 1.5 s |
| stscl_buf_sfb1 | Z 0.550+0.00=0.55 fF, Z_N 0.550+0.00=0.55 fF (junction C on internal nodes: 2 x 10.00 fF) | 2 | match | 1.6 s |
| stscl_buf_sfb2 | Z 0.674+0.00=0.67 fF, Z_N 0.674+0.00=0.67 fF (junction C on internal nodes: 2 x 10.00 fF) | 3 | match | 0.6 s |
| stscl_buf_sfb4 | Z 0.986+0.00=0.99 fF, Z_N 0.986+0.00=0.99 fF (junction C on internal nodes: 2 x 10.00 fF) | 4 | match | 0.7 s |
| stscl_mux2 | Z 0.929+9.46=10.39 fF, Z_N 0.906+9.46=10.36 fF | 2 | match | 0.6 s |
| stscl_xor2 | Z 1.137+9.46=10.59 fF, Z_N 1.054+9.46=10.51 fF | 2 | match | 0.6 s |
| stscl_and2 | Z 0.929+9.46=10.39 fF, Z_N 0.890+9.46=10.35 fF | 2 | match | 0.6 s |
| stscl_dlatch | Q 1.940+9.46=11.40 fF, Q_N 1.762+9.46=11.22 fF | 4 | match | 0.7 s |
| stscl_dff | Q 2.000+9.46=11.46 fF, Q_N 1.803+9.46=11.26 fF (junction C on internal nodes: 2 x 9.46 fF) | 4 | match | 0.7 s |
| stscl_mux2_sfb1 | Z 1.404+0.00=1.40 fF, Z_N 1.404+0.00=1.40 fF (junction C on internal nodes: 2 x 10.00 fF) | 4 | match | 0.6 s |
| stscl_mux2_sfb2 | Z 1.399+0.00=1.40 fF, Z_N 1.399+0.00=1.40 fF (junction C on internal nodes: 2 x 10.00 fF) | 4 | match | 0.6 s |
| stscl_mux2_sfb4 | Z 1.697+0.00=1.70 fF, Z_N 1.696+0.00=1.70 fF (junction C on internal nodes: 2 x 10.00 fF) | 5 | match | 0.6 s |
| stscl_xor2_sfb1 | Z 1.400+0.00=1.40 fF, Z_N 1.401+0.00=1.40 fF (junction C on internal nodes: 2 x 10.00 fF) | 4 | match | 0.6 s |
| stscl_xor2_sfb2 | Z 1.395+0.00=1.39 fF, Z_N 1.396+0.00=1.40 fF (junction C on internal nodes: 2 x 10.00 fF) | 4 | match | 0.6 s |
| stscl_xor2_sfb4 | Z 1.694+0.00=1.69 fF, Z_N 1.695+0.00=1.69 fF (junction C on internal nodes: 2 x 10.00 fF) | 5 | match | 0.6 s |
| stscl_and2_sfb1 | Z 1.404+0.00=1.40 fF, Z_N 1.441+0.00=1.44 fF (junction C on internal nodes: 2 x 10.00 fF) | 4 | match | 0.6 s |
| stscl_and2_sfb2 | Z 1.399+0.00=1.40 fF, Z_N 1.438+0.00=1.44 fF (junction C on internal nodes: 2 x 10.00 fF) | 4 | match | 0.6 s |
| stscl_and2_sfb4 | Z 1.696+0.00=1.70 fF, Z_N 1.737+0.00=1.74 fF (junction C on internal nodes: 2 x 10.00 fF) | 5 | match | 0.7 s |
| stscl_dlatch_sfb1 | Q 1.404+0.00=1.40 fF, Q_N 1.405+0.00=1.40 fF (junction C on internal nodes: 2 x 10.00 fF) | 4 | match | 0.6 s |
| stscl_dlatch_sfb2 | Q 1.399+0.00=1.40 fF, Q_N 1.400+0.00=1.40 fF (junction C on internal nodes: 2 x 10.00 fF) | 4 | match | 0.5 s |
| stscl_dlatch_sfb4 | Q 1.698+0.00=1.70 fF, Q_N 1.698+0.00=1.70 fF (junction C on internal nodes: 2 x 10.00 fF) | 5 | match | 0.6 s |
| stscl_dff_sfb1 | Q 1.503+0.00=1.50 fF, Q_N 1.493+0.00=1.49 fF (junction C on internal nodes: 4 x 10.00 fF) | 4 | match | 0.7 s |
| stscl_dff_sfb2 | Q 1.492+0.00=1.49 fF, Q_N 1.483+0.00=1.48 fF (junction C on internal nodes: 4 x 10.00 fF) | 4 | match | 0.6 s |
| stscl_dff_sfb4 | Q 1.804+0.00=1.80 fF, Q_N 1.791+0.00=1.79 fF (junction C on internal nodes: 4 x 10.00 fF) | 5 | match | 0.6 s |
| stscl_to_cmos | no Z*/Q* output | - | match | 0.6 s |
| stscl_from_cmos | Z 0.707+9.46=10.16 fF, Z_N 0.802+9.46=10.26 fF | 3 | match | 0.5 s |
| stscl_bias | no Z*/Q* output (junction C on internal nodes: 4 x 9.46 fF) | - | match | 0.6 s |

27 of 27 match; 31 s in all.

Junction C is taken at 0 V (an upper bound). The kit's ddnwpsub itself (ngspice AC, dio_tt) on a 3.4632 um2 / 7.640 um well, by reverse bias: 0 V 9.46 fF, 0.5 V 7.79 fF, 0.7 V 7.39 fF, 1 V 6.94 fF, 1.2 V 6.69 fF.

## Magic vs klayout-pex 2.5D (total C on the net)

`verify/pex_crosscheck.py`: klayout-pex 0.6.12, `kpex extract --pdk ihp_sg13g2 --2.5D`, same GDS.
Magic 8.3.629 is known to over-count sidewall C (about 1.4x, fixed in 8.3.679).

| cell | net | Magic (fF) | klayout-pex (fF) | Magic / kpex |
|---|---|---|---|---|
| stscl_buf | Z | 0.784 | 0.615 | 1.27 |
| stscl_buf | Z_N | 0.779 | 0.617 | 1.26 |
| stscl_mux2 | Z | 0.929 | 0.726 | 1.28 |
| stscl_mux2 | Z_N | 0.906 | 0.715 | 1.27 |
| stscl_dlatch | Q | 1.940 | 1.432 | 1.35 |
| stscl_dlatch | Q_N | 1.762 | 1.298 | 1.36 |
