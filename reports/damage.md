# The seeded random damage suite

`python -m flow.damage` (flow/damage.py, `make damage`; its docstring says how each damage is
drawn and how the checks are batched). Damaged copies of every cell of the registry
(build/damage/; the sources are untouched), each between two tap cells, through the kit DRC
(full) with our NW.b1 check, the kit LVS against the hand-written CDL, our label check
(verify/labels.py), the rail DC test of the cells with no devices (verify/rail_dc.py), and
Magic + netgen on what all of those pass. A damage no check catches fails the suite unless
verify/connectivity.py proves it harmless.

Seed 15; 31 cells; 148 random damages, 6 named.

## Random damages: caught by each check

| kind | damages | kit DRC + NW.b1 | kit LVS | label check | rail DC | Magic + netgen | caught | proved harmless | escapes |
|---|---|---|---|---|---|---|---|---|---|
| contact | 28 | 0 | 27 | 0 | 0 | 0 | 27 | 1 | 0 |
| spacing | 31 | 31 | 21 | 4 | 2 | 0 | 31 | 0 | 0 |
| label_swap | 31 | 0 | 27 | 21 | 0 | 0 | 31 | 0 | 0 |
| signal_shift | 27 | 0 | 25 | 27 | 0 | 0 | 27 | 0 | 0 |
| supply_shift | 31 | 0 | 4 | 31 | 4 | 0 | 31 | 0 | 0 |

A check counts a damage when it fails on that copy; a copy may fail several. No target: stscl_tap signal_shift, stscl_fill_1 contact, stscl_fill_1 signal_shift, stscl_fill_2 contact, stscl_fill_2 signal_shift, stscl_fill_4 contact, stscl_fill_4 signal_shift.

## Caught by one check only

| check | damages only it catches |
|---|---|
| kit DRC + NW.b1 | 6 |
| kit LVS | 37 |
| label check | 29 |
| rail DC | 0 |
| Magic + netgen | 0 |

## Named forms

| form | cell | damage | must fail | kit DRC + NW.b1 | kit LVS | label check | rail DC | Magic + netgen |
|---|---|---|---|---|---|---|---|---|
| spacing_cut | stscl_buf | Metal1 500x1615 nm at (860, 1247) moved 5 nm right: 175 nm from its neighbour (M1.b 180 nm) | kit DRC + NW.b1 | **caught** | passes | passes | - | - |
| tail_cont | stscl_buf | Cont 160x160 nm removed at (2770, 570) nm | kit LVS | passes | **caught** | passes | - | - |
| load_tie | stscl_buf | Metal1 160x190 nm cut at (2690, 2165) nm | kit LVS | passes | **caught** | passes | - | - |
| mux2_swap | stscl_mux2 | pin texts S<->B and S_N<->B_N exchanged | kit LVS | passes | **caught** | passes | - | - |
| mux2_s_off | stscl_mux2 | label S (Metal2.text) moved from (4415, 1910) to (4615, 1910), off its shape | kit LVS, label check | passes | **caught** | **caught** | - | - |
| buf_vss_off | stscl_buf | label VSS (Metal1.text) moved from (3360, 0) to (3360, 300), off its shape | label check | passes | passes | **caught** | - | - |

## Escapes

Every random damage no check caught, with its computed reason.

| copy | cell | kind | damage | reason |
|---|---|---|---|---|
| D136 | stscl_tap | contact | Cont 160x160 nm at (240, 7560) removed (1 of 5) | connectivity unchanged: 3 nets, each with the same shapes (1 shape(s) removed) |

Problems: none (every good copy clean, every named form caught by its checks, every other damage caught or proved harmless)
