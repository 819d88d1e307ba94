# The four named layout faults

`python -m flow.faults` (flow/faults.py). Each fault damages a copy of a cell's layout
(build/faults/<fault>/; the sources are untouched) and runs every check of the flow on it:
the kit DRC (full) with our NW.b1 check, the kit LVS against the good hand-written CDL, Magic
extraction with netgen against the good CDL (and the junction-C step, which checks each load
well's bulk), and the post-extraction simulation (flow.postlayout: the damaged extracted
netlist, with its parasitic and junction C, on the extracted replica bias at tt 27 C and
ss 125 C, VDD 0.7 and 1.2 V, against the Verilog model). The simulation is run even when
netgen rejects the netlist, so every check's verdict is shown. The undamaged cells pass
every one of the same checks (first table).

## Undamaged cells

| cell | kit DRC + NW.b1 | kit LVS | Magic + netgen | simulation |
|---|---|---|---|---|
| stscl_buf | clean, NW.b1 0 | match | match | 4 of 4 points pass |
| stscl_mux2 | clean, NW.b1 0 | match | match | 4 of 4 points pass |
| stscl_xor2 | clean, NW.b1 0 | match | match | 4 of 4 points pass |

## Faults

### load_tie: the bulk-drain short of one load removed (stscl_buf)

Damage: Metal1 160x190 nm cut at (2690, 2165) nm.

| check | verdict | message |
|---|---|---|
| kit DRC + NW.b1 | passes | - |
| kit LVS | **caught** | kit LVS: Comparison mode: FAIL (netlists do not match). (build/faults/load_tie/lvs/kit_lvs.log); layout sg13_lv_pmos L=1u W=0.3u (gate VBP, source/drain VDD, source/drain Z_N) bulk alone on its net (no other terminal, no pin) |
| Magic + netgen | **caught** | netgen: Netlists do not match.; Number of nets: 18 **Mismatch** \|Number of nets: 17 **Mismatch**; Z_N \|Z **Mismatch** (build/faults/load_tie/extract/netgen/netgen.out); junction C step: stscl_buf: NWell on w_630_280# holds a PMOS whose drain is not its bulk |
| post-extraction simulation | **caught** | tt 27 C 0.7 V: vector 1 (A=1): swing: \|Z - Z_N\| = 348.6 mV outside V_SW 240 mV +-10%; tt 27 C 1.2 V: vector 1 (A=1): swing: \|Z - Z_N\| = 393.9 mV outside V_SW 240 mV +-10%; ss 125 C 0.7 V: vector 1 (A=1): swing: \|Z - Z_N\| = 335.4 mV outside V_SW 240 mV +-10%; ss 125 C 1.2 V: vector 1 (A=1): swing: \|Z - Z_N\| = 383.2 mV outside V_SW 240 mV +-10% |

The extraction flow (flow.extraction.extracted_netlist) stops at netgen here: it writes no
simulation netlist for a layout that does not match its CDL. The simulation row is the
damaged extracted netlist simulated anyway (build/faults/<fault>/<cell>_sim.spice).

### mux2_swap: the data and select pairs of MUX2 exchanged (stscl_mux2)

Damage: pin texts S<->B and S_N<->B_N exchanged.

| check | verdict | message |
|---|---|---|
| kit DRC + NW.b1 | passes | - |
| kit LVS | **caught** | kit LVS: Comparison mode: FAIL (netlists do not match). (build/faults/mux2_swap/lvs/kit_lvs.log) |
| Magic + netgen | **caught** | netgen: Top level cell failed pin matching.; S_N \|B_N **Mismatch**; S \|B **Mismatch**; B \|S **Mismatch**; B_N \|S_N **Mismatch** (build/faults/mux2_swap/extract/netgen/netgen.out) |
| post-extraction simulation | **caught** | tt 27 C 0.7 V: vector 5 (A=1 B=0 S=1): function: Z = 1 (ngspice, +245.5 mV) but the Verilog model gives 0 (+1 more); tt 27 C 1.2 V: vector 5 (A=1 B=0 S=1): function: Z = 1 (ngspice, +245.7 mV) but the Verilog model gives 0 (+1 more); ss 125 C 0.7 V: vector 5 (A=1 B=0 S=1): function: Z = 1 (ngspice, +245.2 mV) but the Verilog model gives 0 (+1 more); ss 125 C 1.2 V: vector 5 (A=1 B=0 S=1): function: Z = 1 (ngspice, +245.9 mV) but the Verilog model gives 0 (+1 more) |

The extraction flow (flow.extraction.extracted_netlist) stops at netgen here: it writes no
simulation netlist for a layout that does not match its CDL. The simulation row is the
damaged extracted netlist simulated anyway (build/faults/<fault>/<cell>_sim.spice).

### xor2_cross: one true/complement input pair crossed in the XOR2 switch network (X2 branch only) (stscl_xor2)

Damage: X2 branch: A to the Z-side pad, A_N to the Z_N-side pad (X1 branch as drawn).

| check | verdict | message |
|---|---|---|
| kit DRC + NW.b1 | passes | - |
| kit LVS | **caught** | kit LVS: Comparison mode: FAIL (netlists do not match). (build/faults/xor2_cross/lvs/kit_lvs.log) |
| Magic + netgen | **caught** | netgen: Netlists do not match. (build/faults/xor2_cross/extract/netgen/netgen.out) |
| post-extraction simulation | **caught** | tt 27 C 0.7 V: vector 0 (A=0 B=0): function: Z = 1 (ngspice, +245.5 mV) but the Verilog model gives 0 (+1 more); tt 27 C 1.2 V: vector 0 (A=0 B=0): function: Z = 1 (ngspice, +245.9 mV) but the Verilog model gives 0 (+1 more); ss 125 C 0.7 V: vector 0 (A=0 B=0): function: Z = 1 (ngspice, +245.2 mV) but the Verilog model gives 0 (+1 more); ss 125 C 1.2 V: vector 0 (A=0 B=0): function: Z = 1 (ngspice, +245.9 mV) but the Verilog model gives 0 (+1 more) |

The extraction flow (flow.extraction.extracted_netlist) stops at netgen here: it writes no
simulation netlist for a layout that does not match its CDL. The simulation row is the
damaged extracted netlist simulated anyway (build/faults/<fault>/<cell>_sim.spice).

### tail_cont: the only contact of a tail source removed (stscl_buf)

Damage: Cont 160x160 nm removed at (2770, 570) nm.

| check | verdict | message |
|---|---|---|
| kit DRC + NW.b1 | passes | - |
| kit LVS | **caught** | kit LVS: Comparison mode: FAIL (netlists do not match). (build/faults/tail_cont/lvs/kit_lvs.log); layout sg13_lv_nmos L=0.15u W=0.15u (bulk VSS, gate VBN, source/drain inner) source/drain alone on its net (no other terminal, no pin) |
| Magic + netgen | **caught** | netgen: Top level cell failed pin matching.; Number of nets: 18 **Mismatch** \|Number of nets: 17 **Mismatch**; Z \|Z_N **Mismatch**; Z_N \|Z **Mismatch** (build/faults/tail_cont/extract/netgen/netgen.out) |
| post-extraction simulation | **caught** | tt 27 C 0.7 V: vector 0 (A=0): swing: \|Z - Z_N\| = 133.0 mV outside V_SW 240 mV +-10% (+3 more); tt 27 C 1.2 V: vector 0 (A=0): swing: \|Z - Z_N\| = 132.1 mV outside V_SW 240 mV +-10% (+3 more); ss 125 C 0.7 V: vector 0 (A=0): swing: \|Z - Z_N\| = 122.8 mV outside V_SW 240 mV +-10% (+3 more); ss 125 C 1.2 V: vector 0 (A=0): swing: \|Z - Z_N\| = 121.8 mV outside V_SW 240 mV +-10% (+3 more) |

The extraction flow (flow.extraction.extracted_netlist) stops at netgen here: it writes no
simulation netlist for a layout that does not match its CDL. The simulation row is the
damaged extracted netlist simulated anyway (build/faults/<fault>/<cell>_sim.spice).

115 s. Problems: none (every fault caught by the checks named above; every undamaged cell clean)
