# Supply current beside the kit's CMOS

Written by `python -m flow.proof_supply` (`make proof-supply`; the bench is its docstring). Inputs (sha256 of the extracted netlists, the kit's netlist, sizing.json, flow/proof_supply.py and the bench): `ffbe08bb4c6a905958d6558ce47847b0ba42bf1676b0cdfbd87b9a031eb86a25`

Each extracted STSCL cell on the extracted stscl_bias fed I_SS = 10 nA (V_SW = 240 mV) at VDD 0.7 and 1.2 V, beside the nearest sg13g2_stdcell cell (its own netlist, a schematic one: no wiring C) at 1.2 V, tt 27 C, the same stimulus at 250 kHz (period 4 us: buffer A, MUX2 S with A = 0 and B = 1, latch CK with D at half the rate and changing while CK is low), 10 fF on every output (each leg of ours). Every output reaches full swing before each input edge (checked). I is the current of the cell's own VDD source; its inputs are ideal sources, so their charge is not in I (their peak is beside). The bias cell has a source of its own; its current moves a little as the cell switches (through VBN / VBP): its I_pp and di/dt, and those of cell and bias on one VDD, are in the table of ours.

Input edges are raised cosines: ours 1 ns (fast against the cell, the worst for it), the kit's 100 ps (its own output edge on 10 fF is in the kit table). Time step, ours: 10 ps for 10 ns after each input edge (a breakpoint every step), at most 2 ns between. The kit cell: at most 1 ps throughout, its stimulus at a period of 10 ns: it has settled 1 ns after each edge (I there / peak below), so these are its edges at 250 kHz, the gaps between them shorter; its mean current, its I_pp at 250 kHz and the plotted waveform come from a run at 250 kHz (a breakpoint every 1 ps for 1 ns after each edge, as ours). (Its edges on a grid of breakpoints, as ours, moved sg13g2_dlhq_1's di/dt by 19 % when the step was quartered: ngspice restarts its integration at every breakpoint, and a uA current jitters there.) ngspice reltol=1e-5. I_pp = max - min of I over one stimulus cycle; di/dt = the largest slope of I on that grid. Ours, "own": I outside each input edge and 4 ns after it (what the edge couples in flows while it moves; the cell's own current moves as fast as its outputs, V_SW C / I_SS); "whole": all of I. The kit cell switches during its input's edge: its figures are whole.

## Ratios: the kit cell at 1.2 V over ours

| ours | kit | I_pp 0.7 V | I_pp 1.2 V | di/dt 0.7 V | di/dt 1.2 V | I_pp own 0.7 V | I_pp own 1.2 V | di/dt own 0.7 V | di/dt own 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | sg13g2_buf_1 | 1.14e+05 | 1.04e+05 | 1.83e+06 | 1.64e+06 | 2.96e+05 | 2.92e+05 | 1.41e+08 | 1.23e+08 |
| stscl_buf_sfb1 | sg13g2_buf_1 | 5.24e+04 | 4.97e+04 | 1.54e+06 | 1.49e+06 | 6.6e+04 | 6.21e+04 | 8.37e+07 | 7.41e+07 |
| stscl_mux2 | sg13g2_mux2_1 | 1.99e+04 | 1.99e+04 | 2.49e+05 | 2.49e+05 | 1.54e+05 | 1.48e+05 | 3.67e+07 | 3.54e+07 |
| stscl_mux2_sfb1 | sg13g2_mux2_1 | 4.57e+04 | 4.43e+04 | 6.79e+05 | 6.92e+05 | 4.79e+04 | 4.44e+04 | 5.65e+07 | 5.35e+07 |
| stscl_dlatch | sg13g2_dlhq_1 | 2.34e+04 | 2.34e+04 | 3.57e+05 | 3.58e+05 | 1.59e+05 | 1.54e+05 | 5.01e+07 | 4.86e+07 |
| stscl_dlatch_sfb1 | sg13g2_dlhq_1 | 5.54e+04 | 5.1e+04 | 1.25e+06 | 1.19e+06 | 5.54e+04 | 5.1e+04 | 1.05e+08 | 9.13e+07 |

## Ours

| cell | VDD (V) | I mean (nA) | I_pp (nA) | di/dt (A/s) | I_pp own (nA) | di/dt own (A/s) | I_pp in an edge (nA) | inputs' peak (nA) | bias I_pp (nA) | bias di/dt (A/s) | I_pp cell + bias (nA) | di/dt cell + bias (A/s) | swing before an edge, min (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | 0.7 | 10.05 | 2.007 | 6.09 | 0.7747 | 0.07872 | 2.007 | 407.7 | 0.1138 | 0.2354 | 2.017 | 6.088 | 243 |
| stscl_buf | 1.2 | 10.56 | 2.195 | 6.775 | 0.7839 | 0.0906 | 2.195 | 405.9 | 0.1238 | 0.2513 | 2.204 | 6.76 | 244 |
| stscl_buf_sfb1 | 0.7 | 30.03 | 4.371 | 7.231 | 3.474 | 0.1329 | 2.822 | 409.3 | 0.3111 | 0.7981 | 4.139 | 6.981 | 252 |
| stscl_buf_sfb1 | 1.2 | 31.64 | 4.607 | 7.469 | 3.689 | 0.1502 | 2.995 | 407.5 | 0.3304 | 0.8599 | 4.362 | 7.166 | 258 |
| stscl_mux2 | 0.7 | 10 | 11.57 | 21.85 | 1.496 | 0.1481 | 6.939 | 409.2 | 0.6252 | 1.063 | 12.02 | 22.88 | 239 |
| stscl_mux2 | 1.2 | 10.54 | 11.54 | 21.87 | 1.555 | 0.1536 | 7.025 | 407.6 | 0.6218 | 0.9732 | 11.94 | 22.81 | 241 |
| stscl_mux2_sfb1 | 0.7 | 30 | 5.04 | 8.009 | 4.802 | 0.09619 | 2.599 | 410.8 | 0.5207 | 1.25 | 5.297 | 9.051 | 249 |
| stscl_mux2_sfb1 | 1.2 | 31.62 | 5.2 | 7.861 | 5.187 | 0.1017 | 2.592 | 409.2 | 0.4841 | 1.181 | 5.459 | 8.842 | 255 |
| stscl_dlatch | 0.7 | 10 | 10.57 | 20.86 | 1.559 | 0.1487 | 6.463 | 416.9 | 0.5208 | 0.627 | 10.72 | 21.42 | 238 |
| stscl_dlatch | 1.2 | 10.54 | 10.56 | 20.82 | 1.611 | 0.1532 | 6.45 | 415 | 0.5652 | 0.5746 | 10.66 | 21.26 | 241 |
| stscl_dlatch_sfb1 | 0.7 | 29.99 | 4.469 | 5.969 | 4.469 | 0.07076 | 1.733 | 410.9 | 0.3852 | 0.8088 | 4.631 | 6.283 | 246 |
| stscl_dlatch_sfb1 | 1.2 | 31.62 | 4.848 | 6.25 | 4.848 | 0.08166 | 1.746 | 409.3 | 0.3908 | 0.857 | 5.007 | 6.562 | 255 |

## The kit's

| cell | VDD (V) | I mean (nA) | I_pp (uA) | di/dt (A/s) | I_pp, run at 250 kHz (uA) | inputs' peak (uA) | output 10-90 % (ps) | I at a window's end / peak | output from its rail before an edge (/ VDD) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_1 | 1.2 | 5.462 | 229.2 | 1.113e+07 | 229.1 | 47.92 | 72 | 9.4e-06 | 4.9e-08 |
| sg13g2_mux2_1 | 1.2 | 8.396 | 230.2 | 5.437e+06 | 230.1 | 107.5 | 78 | 2.6e-04 | 5.4e-08 |
| sg13g2_dlhq_1 | 1.2 | 8.264 | 247.4 | 7.454e+06 | 247.9 | 57.22 | 74 | 2.6e-04 | 5.2e-08 |

## Converged: every step / 4

Each figure again with every step divided by 4 (ours 2.5 ps in the windows and 0.5 ns between, the kit's 0.25 ps); the claim: the kit cells' di/dt moves by at most 2%.

| cell | VDD (V) | di/dt (A/s) | at step / 4 | change | I_pp (A) | at step / 4 | change | di/dt own (A/s) | at step / 4 | change |
|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | 0.7 | 6.09 | 6.046 | 0.74% | 2.007e-09 | 2.008e-09 | 0.02% | 0.07872 | 0.07879 | 0.09% |
| stscl_buf | 1.2 | 6.775 | 6.719 | 0.83% | 2.195e-09 | 2.196e-09 | 0.03% | 0.0906 | 0.09068 | 0.09% |
| stscl_buf_sfb1 | 0.7 | 7.231 | 7.177 | 0.76% | 4.371e-09 | 4.371e-09 | 0.00% | 0.1329 | 0.133 | 0.01% |
| stscl_buf_sfb1 | 1.2 | 7.469 | 7.412 | 0.76% | 4.607e-09 | 4.607e-09 | 0.00% | 0.1502 | 0.1502 | 0.01% |
| stscl_mux2 | 0.7 | 21.85 | 21.55 | 1.41% | 1.157e-08 | 1.157e-08 | 0.01% | 0.1481 | 0.1481 | 0.00% |
| stscl_mux2 | 1.2 | 21.87 | 21.57 | 1.39% | 1.154e-08 | 1.154e-08 | 0.01% | 0.1536 | 0.1536 | 0.00% |
| stscl_mux2_sfb1 | 0.7 | 8.009 | 7.965 | 0.55% | 5.04e-09 | 5.041e-09 | 0.01% | 0.09619 | 0.09619 | 0.00% |
| stscl_mux2_sfb1 | 1.2 | 7.861 | 7.819 | 0.53% | 5.2e-09 | 5.2e-09 | 0.00% | 0.1017 | 0.1017 | 0.00% |
| stscl_dlatch | 0.7 | 20.86 | 20.58 | 1.38% | 1.057e-08 | 1.057e-08 | 0.00% | 0.1487 | 0.1487 | 0.00% |
| stscl_dlatch | 1.2 | 20.82 | 20.54 | 1.33% | 1.056e-08 | 1.056e-08 | 0.00% | 0.1532 | 0.1532 | 0.00% |
| stscl_dlatch_sfb1 | 0.7 | 5.969 | 5.954 | 0.25% | 4.469e-09 | 4.469e-09 | 0.01% | 0.07076 | 0.07113 | 0.51% |
| stscl_dlatch_sfb1 | 1.2 | 6.25 | 6.241 | 0.15% | 4.848e-09 | 4.847e-09 | 0.02% | 0.08166 | 0.08224 | 0.70% |
| sg13g2_buf_1 | 1.2 | 1.113e+07 | 1.121e+07 | 0.72% | 0.0002292 | 0.0002291 | 0.04% | - | - | - |
| sg13g2_mux2_1 | 1.2 | 5.437e+06 | 5.52e+06 | 1.51% | 0.0002302 | 0.0002301 | 0.05% | - | - | - |
| sg13g2_dlhq_1 | 1.2 | 7.454e+06 | 7.47e+06 | 0.21% | 0.0002474 | 0.0002474 | 0.01% | - | - | - |

## Own against coupled

stscl_buf at 0.7 V again with its input edges 10 times longer: what an edge couples in follows its slope, the cell's own current does not.

| input edge (ns) | I_pp (nA) | di/dt (A/s) | I_pp in an edge (nA) | di/dt in an edge (A/s) | I_pp own (nA) | di/dt own (A/s) |
|---|---|---|---|---|---|---|
| 1 | 2.007 | 6.09 | 2.007 | 6.09 | 0.7747 | 0.07872 |
| 10 | 1.511 | 0.5536 | 1.511 | 0.5536 | 0.7732 | 0.09156 |

Failures of the study (swing, settling, convergence): none

Plots (not committed): build/proof_supply/<cell>.png, |I| of ours at each supply and of the kit cell on one time axis over the measured cycle, and around one input edge.

## The routed block's VDD: STSCL part against CMOS part

Written by `python -m flow.block_supply` (`make block-supply`; the bench is its docstring). Inputs (sha256 of the routed netlist and its SPEF, the extracted netlists, the kit's netlist, sizing.json, the flow's modules and the bench): `df1010959bd84d6a271da726d902c832f2368fdddeedb9d387f18cd62171b9ec`

The routed block of `make block` (reports/block.md) as one netlist (flow/block_spice.py): its 50 instances as write_cdl wrote them for the kit LVS, 32 of ours as their Magic-extracted netlists, 18 of the kit (sg13g2_buf_1, sg13g2_buf_4, sg13g2_dfrbp_1: the input, clock-tree and output buffers the flow put in, and the flip-flops) as the kit's own netlists; left out, no device: stscl_tap x 80. The routing between them as OpenRCX extracted it (the platform's rules; `make block` writes 6_final.spef): 83 nets, 365 resistors, 294 fF to ground and 30 fF between nets (the largest sum of a net's resistors times its C: 42 ps, VBP), each net its RC network as extracted. The STSCL part is every instance of ours (stscl_bias and its reference current I_SS = 10 nA into VBN included) on one VDD source, the CMOS part every kit instance on another; both at 1.2 V (the block's one supply: its kit cells' core supply, our cells on the same rails), the grid between them ideal. VREF = VDD - V_SW from a source of its own, rst_n held high, clk, din and sel from ideal sources (their charge is not in I; their peak is below) with 100 ps raised-cosine edges, the clock at 100 kHz (the rate the block is timed at, block/nimble_block.sdc: a chain of six of our cells between two edges), din changing 0.1 periods after the rising clock edge, sel as long after the falling one, 10 fF on each q; tt 27 C. The measured cycle: 2 clock periods after 1 such cycle(s).

Time step: a survey run on ngspice's own step control (at most 10 ns) finds where the CMOS part switches; 8 windows in the measured cycle (6.4 ns in all), each run at a breakpoint every 2 ps, at most 10 ns between; and again with every step x 4 (8 ps, 40 ns): from there the step quartered gives the figures reported, the claim that none moves by more than 2%. Gear integration and breakpoints through every input edge (the docstring says why). ngspice reltol=1e-5. STSCL part, own: its current outside each window and 4 ns after it (what the CMOS edges couple in, through the routing's coupling C and our converters' inputs, flows while they move; stscl_to_cmos's own output edges fall in the windows too). The CMOS part switches inside its windows: its figures are whole.

| part | instances | I at the operating point (nA) | I mean (uA) | I_pp (A) | di/dt (A/s) | I_pp at step x 4 (A) | di/dt at step x 4 (A/s) |
|---|---|---|---|---|---|---|---|
| STSCL part | 32 | 1327 | 1.054 | 7.974e-05 | 2.457e+06 | 7.972e-05 | 1.959e+06 |
| CMOS part | 18 | 4.808 | 0.04358 | 0.0008187 | 2.562e+07 | 0.0008189 | 2.13e+07 |
| block (both) | 50 | 1331 | 1.097 | 0.0008377 | 2.565e+07 | 0.0008379 | 2.136e+07 |
| STSCL part, own | 32 | - | 1.053 | 2.212e-05 | 329.4 | 2.214e-05 | 28.64 |

Ratios, the CMOS part over the STSCL part (own: over the STSCL part's own current):

| I_pp | di/dt | I_pp own | di/dt own |
|---|---|---|---|
| 10.3 | 10.4 | 37 | 7.78e+04 |

| check | value |
|---|---|
| STSCL part: largest I_pp inside a window and 4 ns after (A) | 5.47e-05 |
| inputs' peak current (A) | 0.0001432 |
| smallest |Z - Z_N| of ours before a clock edge (mV) | 57 (u_c3_xor Z/Z_N) |
| a CMOS output's largest distance from its rail before a clock edge (/ VDD) | 2.0e-07 |
| the CMOS part's current at a window's end / its peak, largest | 4.3e-01 |

Failures of the study (swing, rail, settling, convergence): swing: u_c3_xor Z/Z_N: |Z - Z_N| 57 mV before a clock edge, short of (1 - 0.1) V_SW, at the 100 kHz clock the block is timed at (block/nimble_block.sdc); settling: the CMOS part's current at a window's end 0.43 of its peak (at 22.5 us), above 0.001: that window is too short; convergence: from every step x 4 to the step, beyond 2%: stscl didt 20.3%, cmos didt 16.9%, block didt 16.7%, stscl_own didt 91.3%

Plot (not committed): build/block_supply/block.png, |I| of the two parts on one time axis over the measured cycle, and around the CMOS part's largest di/dt.
