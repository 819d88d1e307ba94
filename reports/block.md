# nimble_block: our cells in a routed block beside sg13g2_stdcell

Made by `make block` (flow/block.py): block/nimble_block.v through OpenROAD-flow-scripts
(platform ihp-sg13g2, the kit's PDN recipe, no placement blockage), then the checks of
block/checks.tcl, the PDN overlap check, the kit's run_drc.py (full) and our NW.b1 check on
the merged GDS, and the kit's run_lvs.py against the routed netlist (write_cdl) with our
hand-written CDL and the kit's. What is not met is a row of reports/not-yet-met.md.

| figure | value |
|---|---|
| die (um) | 170.0 x 170.0 |
| core (um) | 124.8 x 124.74 |
| utilisation | 18.4 % |
| our cells (logic; taps and fill) | 32; 83 |
| kit cells (logic; fill) | 18; 3400 |
| our / kit cell area (um2) | 2511 / 356 |
| routed wirelength (um) | 3206 |
| router violations | 0 |
| pin access (s) | 3 |
| worst slack setup / hold (ns) at typ_1p20V_25C | 0 / 210 |
| worst slack setup / hold (ns) at fast_1p32V_m40C | 0 / 230 |
| max slew / capacitance / fanout violations at typ_1p20V_25C | 0 / 2 / 0 |
| max slew / capacitance / fanout violations at fast_1p32V_m40C | 0 / 2 / 0 |
| rising clock latency, CMOS / STSCL flip-flops (ns) at typ_1p20V_25C | 0.3 / 949 |
| rising clock latency, CMOS / STSCL flip-flops (ns) at fast_1p32V_m40C | 0.2 / 938 |
| corners not timed | typ_0p70V_25C: the kit has no sg13g2_stdcell Liberty at 0.70 V 25 C; slow_0p60V_125C: the kit has no sg13g2_stdcell Liberty at 0.60 V 125 C; fast_0p70V_125C: the kit has no sg13g2_stdcell Liberty at 0.70 V 125 C |
| max-slew / max-capacitance violations (typical 1.20 V) | 0 / 0 |
| check_placement | OK |
| our cells off a row pair | 0 |
| antenna violations | 0 |
| power grid VDD / VSS | OK / OK |
| PDN shapes over our cells' other nets | 0 |
| kit DRC (full, --no_density) | 0 (clean) |
| NW.b1 | 0 |
| kit LVS | match |

| step | time (s) |
|---|---|
| OpenROAD-flow-scripts (all stages) | 57 |
|   1_1_yosys_canonicalize | 0 |
|   1_2_yosys | 0 |
|   1_synth | 0 |
|   2_1_floorplan | 0 |
|   2_2_floorplan_macro | 0 |
|   2_3_floorplan_tapcell | 0 |
|   2_4_floorplan_pdn | 0 |
|   3_1_place_gp_skip_io | 0 |
|   3_2_place_iop | 0 |
|   3_3_place_gp | 1 |
|   3_4_place_resized | 0 |
|   3_5_place_dp | 0 |
|   4_1_cts | 3 |
|   5_1_grt | 4 |
|   5_2_route | 15 |
|   5_3_fillcell | 0 |
|   6_1_fill | 0 |
|   6_1_merge | 2 |
|   6_report | 2 |
| checks | 0 |
| PDN overlap check | 0 |
| kit DRC + NW.b1 | 79 |
| kit LVS | 6 |

Not met:

- limits typ_1p20V_25C: OpenSTA: max capacitance at VBN, u_bias/VBN (the sign-off SDC's design limits, spec/nimble_tail.toml [block], and the Liberty files' pin limits)
- limits fast_1p32V_m40C: OpenSTA: max capacitance at VBN, u_bias/VBN (the sign-off SDC's design limits, spec/nimble_tail.toml [block], and the Liberty files' pin limits)
