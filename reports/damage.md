# The seeded random damage suite

`python -m flow.damage` (flow/damage.py, `make damage`; its docstring says how each damage is
drawn and how the checks are batched). Damaged copies of every cell of the registry
(build/damage/; the sources are untouched), each between two tap cells, through the kit DRC
(full) with our NW.b1 check (a label damage, which draws its good cell's shapes, has that
cell's verdict), the kit LVS against the hand-written CDL, our label check
(verify/labels.py), the rail DC test of the cells with no devices (verify/rail_dc.py), and
Magic + netgen on what all of those pass. A damage no check catches fails the suite unless
verify/connectivity.py proves it harmless.

Seed 15, 3 damages of each kind per cell (fewer where a cell has fewer targets); 31 cells; 413 random damages, 8 named.

## Random damages: caught by each check

| kind | damages | kit DRC + NW.b1 | kit LVS | label check | rail DC | Magic + netgen | caught | proved harmless | escapes |
|---|---|---|---|---|---|---|---|---|---|
| contact | 83 | 0 | 73 | 15 | 1 | 0 | 81 | 2 | 0 |
| spacing | 93 | 93 | 59 | 21 | 8 | 0 | 93 | 0 | 0 |
| label_swap | 85 | 0 | 79 | 62 | 2 | 0 | 85 | 0 | 0 |
| signal_shift | 70 | 0 | 67 | 70 | 0 | 0 | 70 | 0 | 0 |
| supply_shift | 82 | 0 | 0 | 82 | 9 | 0 | 82 | 0 | 0 |

A check counts a damage when it fails on that copy; a copy may fail several. No target: stscl_tap signal_shift, stscl_fill_1 contact, stscl_fill_1 signal_shift, stscl_fill_2 contact, stscl_fill_2 signal_shift, stscl_fill_4 contact, stscl_fill_4 signal_shift.

## Caught by one check only

| check | damages only it catches |
|---|---|
| kit DRC + NW.b1 | 17 |
| kit LVS | 88 |
| label check | 87 |
| rail DC | 1 |
| Magic + netgen | 0 |

## The rules added with this suite

Damages that one rule alone catches (no other check fails on the copy, no other rule of
its check): without the rule they would escape.

| check | rule | damages only it catches |
|---|---|---|
| label check | on shape: a label on a drawn shape and a pin shape of its layer | 3 |
| label check | on rail: VDD / VSS / VBN / VBP on their layer, rail or track | 4 |
| label check | one net: the labels of one name (VSS aside) on one net of the cell | 7 |
| rail DC | ties: every tap strip tied to its rail, every tap cell's well to VDD | 1 |

## Named forms

| form | cell | damage | must fail | kit DRC + NW.b1 | kit LVS | label check | rail DC | Magic + netgen |
|---|---|---|---|---|---|---|---|---|
| spacing_cut | stscl_buf | Metal1 500x1615 nm at (860, 1247) moved 5 nm right: 175 nm from its neighbour (M1.b 180 nm) | kit DRC + NW.b1 | **caught** | passes | passes | - | - |
| tail_cont | stscl_buf | Cont 160x160 nm removed at (2770, 570) nm | kit LVS | passes | **caught** | passes | - | - |
| load_tie | stscl_buf | Metal1 160x190 nm cut at (2690, 2165) nm | kit LVS | passes | **caught** | passes | - | - |
| mux2_swap | stscl_mux2 | pin texts S<->B and S_N<->B_N exchanged | kit LVS | passes | **caught** | passes | - | - |
| mux2_s_off | stscl_mux2 | label S (Metal2.text) moved from (4415, 1765) to (4615, 1765), off its shape | kit LVS, label check | passes | **caught** | **caught** | - | - |
| buf_vss_off | stscl_buf | label VSS (Metal1.text) moved from (3360, 0) to (3360, 300), off its shape | label check | passes | passes | **caught** | - | - |
| vbn_track_cut | stscl_buf | the 1 Via2 of the VBN track at y 6300 removed (its label stays) | label check | passes | passes | **caught** | - | - |
| tap_untied | stscl_tap | the 1 Cont of the ntap under the VDD rail removed | rail DC | passes | - | passes | **caught** | - |

## CDL damages on every cell: what LVS alone must fail

flow/damage_netlist.py: on each cell that has a CDL, its good drawing against a damaged copy of
its CDL. A device's W or L is moved 1.2 x (past) or 0.8 x (inside) each LVS setup's tolerance,
read from the setup (verify/lvs_tolerance.py); W up and L down on one cell, W down and L up on
the next. The port swap exchanges the first two ports of the .SUBCKT line; LVS binds the CDL by
position to the specification's port order (verify/lvs_reference.py). Every other check runs on
these copies too and must pass (their drawing is the good cell's).

Tolerances read (relative): kit: W 1.0001e-06, L 1.0001e-06 (sg13_lv_nmos, sg13_lv_pmos): KLayout's built-in device compare (the deck extracts the model with mos4 and sets no tolerance on it), measured in $PYTHON_EXE's KLayout 0.30.12; netgen: W 0.01, L 0.01 (sg13_lv_nmos, sg13_lv_pmos): ihp-sg13g2_setup.tcl: property tolerance {w 0.01} {l 0.01}.

| form | damage | must fail | cells | kit LVS fails | Magic + netgen fails | as it must |
|---|---|---|---|---|---|---|
| w_kit_past | one device's W 1.2 x the kit deck's tolerance off its value | kit LVS | 27 | 27 | 0 | 27 of 27 |
| w_kit_inside | one device's W 0.8 x the kit deck's tolerance off its value | nothing | 27 | 0 | 0 | 27 of 27 |
| w_netgen_past | one device's W 1.2 x netgen's tolerance off its value | kit LVS, Magic + netgen | 27 | 27 | 27 | 27 of 27 |
| w_netgen_inside | one device's W 0.8 x netgen's tolerance off its value | kit LVS | 27 | 27 | 0 | 27 of 27 |
| l_kit_past | one device's L 1.2 x the kit deck's tolerance off its value | kit LVS | 27 | 27 | 0 | 27 of 27 |
| l_kit_inside | one device's L 0.8 x the kit deck's tolerance off its value | nothing | 27 | 0 | 0 | 27 of 27 |
| l_netgen_past | one device's L 1.2 x netgen's tolerance off its value | kit LVS, Magic + netgen | 27 | 27 | 27 | 27 of 27 |
| l_netgen_inside | one device's L 0.8 x netgen's tolerance off its value | kit LVS | 27 | 27 | 0 | 27 of 27 |
| port_swap | the first two ports of the .SUBCKT line exchanged | kit LVS, Magic + netgen | 27 | 27 | 27 | 27 of 27 |

## Escapes

Every random damage no check caught, with its computed reason.

| copy | cell | kind | damage | reason |
|---|---|---|---|---|
| D385 | stscl_tap | contact | Cont 160x160 nm at (720, 7560) removed (1 of 5) | connectivity unchanged: 3 nets, each with the same shapes (1 shape(s) removed) |
| D386 | stscl_tap | contact | Cont 160x160 nm at (240, 7560) removed (1 of 5) | connectivity unchanged: 3 nets, each with the same shapes (1 shape(s) removed) |

Problems: none (every good copy clean, every named form caught by its checks, every other damage caught or proved harmless)
