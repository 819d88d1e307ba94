# Cell sign-off

`python -m flow.cell_signoff` (`make cells`): each cell between two tap cells through the kit's
run_drc.py (main and maximal decks, --no_density), our gate-aware NW.b1 check and the kit's
run_lvs.py against its hand-written CDL; the cells 2 x LU.b apart in one GDS, one run of each
check, each finding mapped back to its cell (flow/batch_signoff.py; `--each`: each cell alone,
the same lines).

```
stscl_buf                  6.72 x  7.56 um   50.80 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_buf_sfb1             7.68 x  7.56 um   58.06 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_buf_sfb2             9.60 x  7.56 um   72.58 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_buf_sfb4            11.52 x  7.56 um   87.09 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_mux2                 6.72 x  7.56 um   50.80 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_xor2                 6.72 x  7.56 um   50.80 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_and2                 6.72 x  7.56 um   50.80 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_dlatch               6.72 x  7.56 um   50.80 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_dff                 13.44 x  7.56 um  101.61 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_mux2_sfb1            8.64 x  7.56 um   65.32 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_mux2_sfb2           10.08 x  7.56 um   76.20 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_mux2_sfb4           12.00 x  7.56 um   90.72 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_xor2_sfb1            8.64 x  7.56 um   65.32 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_xor2_sfb2           10.08 x  7.56 um   76.20 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_xor2_sfb4           12.00 x  7.56 um   90.72 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_and2_sfb1            8.64 x  7.56 um   65.32 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_and2_sfb2           10.08 x  7.56 um   76.20 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_and2_sfb4           12.00 x  7.56 um   90.72 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_dlatch_sfb1          8.64 x  7.56 um   65.32 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_dlatch_sfb2         10.08 x  7.56 um   76.20 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_dlatch_sfb4         12.00 x  7.56 um   90.72 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_dff_sfb1            15.36 x  7.56 um  116.12 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_dff_sfb2            16.80 x  7.56 um  127.01 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_dff_sfb4            18.72 x  7.56 um  141.52 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_to_cmos             11.52 x  7.56 um   87.09 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_from_cmos            7.68 x  7.56 um   58.06 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_bias                13.44 x  7.56 um  101.61 um2  DRC 0 (clean)  NW.b1 0  LVS match
stscl_tap                  0.96 x  7.56 um    7.26 um2  DRC 0 (clean)  NW.b1 0  LVS n/a (no devices; ties proven in the cells' frames)
stscl_fill_1               0.48 x  7.56 um    3.63 um2  DRC 0 (clean)  NW.b1 0  LVS n/a (no devices; ties proven in the cells' frames)
stscl_fill_2               0.96 x  7.56 um    7.26 um2  DRC 0 (clean)  NW.b1 0  LVS n/a (no devices; ties proven in the cells' frames)
stscl_fill_4               1.92 x  7.56 um   14.52 um2  DRC 0 (clean)  NW.b1 0  LVS n/a (no devices; ties proven in the cells' frames)
```
