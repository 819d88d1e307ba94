# nimble_tiles: our cells tiled as macros beside sg13g2_stdcell

Made by `make tiles` (flow/tiles.py): the tiler places every instance of ours in tiles/nimble_tiles.v
as a CLASS BLOCK macro (views/lef/nimble_tail_block.lef), FIRM on an even row pair, abutted, with
stscl_tap cells at the LU.b pitch; OpenROAD-flow-scripts (platform ihp-sg13g2, the kit's PDN recipe:
its Metal1 followpins end on our macros' rails, the rows cut with no halo) places the kit cells and
routes the rest.
Then block/checks.tcl, the placement against the tiler's, the PDN overlap check, the kit's run_drc.py
(full) and our NW.b1 check on the merged GDS, and the kit's run_lvs.py against the routed netlist
(write_cdl) with our hand-written CDL and the kit's. What is not met is a row of reports/not-yet-met.md.

| figure | value |
|---|---|
| tiled region (um) | 56.64 x 30.24 |
| macros of ours placed by the tiler (logic; taps) | 15; 9 |
| row pairs | 4 |
| die (um) | 150.0 x 150.0 |
| core (um) | 104.64 x 102.06 |
| utilisation | 10.1 % |
| our cells (logic; taps and fill) | 15; 9 |
| kit cells (logic; fill) | 2; 2630 |
| our / kit cell area (um2) | 1060 / 15 |
| routed wirelength (um) | 1015 |
| router violations | 0 |
| pin access (s) | 1 |
| check_placement | OK |
| our cells off a row pair | 0 |
| antenna violations | 0 |
| power grid VDD / VSS | OK / OK |
| PDN shapes over our cells' other nets | 0 |
| kit DRC (full, --no_density) | 0 (clean) |
| NW.b1 | 0 |
| kit LVS | match |
| our cells not FIRM | 0 |
| placement differing from the tiler's | 0 |
| pairs of our cells overlapping | 0 |
| ring nodes without a capacitor bank | 16 |
| extraction labels (netgen, ring nodes as pins) | match |

| step | time (s) |
|---|---|
| tiler | 4 |
| OpenROAD-flow-scripts (all stages) | 84 |
|   1_1_yosys_canonicalize | 0 |
|   1_2_yosys | 0 |
|   1_synth | 1 |
|   2_1_floorplan | 1 |
|   2_2_floorplan_macro | 1 |
|   2_3_floorplan_tapcell | 1 |
|   2_4_floorplan_pdn | 1 |
|   3_1_place_gp_skip_io | 1 |
|   3_2_place_iop | 1 |
|   3_3_place_gp | 1 |
|   3_4_place_resized | 1 |
|   3_5_place_dp | 1 |
|   4_1_cts | 5 |
|   5_1_grt | 3 |
|   5_2_route | 13 |
|   5_3_fillcell | 1 |
|   6_1_fill | 1 |
|   6_1_merge | 5 |
|   6_report | 3 |
| checks | 1 |
| PDN overlap check | 0 |
| kit DRC + NW.b1 | 89 |
| kit LVS | 13 |
| placement against the tiler's | 0 |
| extraction labels | 3 |

Not met:

- capacitor bank: 16 of the ring's 16 nodes carry no switchable capacitor bank (stscl_capbank*, the proof's 10-1000 fF per leg): not drawn yet
