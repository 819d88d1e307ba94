# The specification

Rendered from `spec/nimble_tail.toml` by `python -m flow.spec_page` (`make spec`);
tests/test_spec.py keeps this page, the SDCs, the Liberty corners, sizing/sizing.json and the
PVT grid equal to it.

## Bias

- I_SS 10 nA: the tail current the cells are sized, characterised and specified at
- 1 nA: measured by the PVT grid, not specified
- V_SW 240 mV: a plain output's swing

## Where each cell is specified (10 nA)

Every supply and temperature listed passes at every process corner of `make pvt` (tt, ss, ff, sf,
fs; reports/pvt.md); the range runs from the lowest to the highest of each, nothing beyond it is
claimed. The datasheets mark each Liberty corner inside or not specified for the cell.

| cells | VDD | temperature |
|---|---|---|
| stscl_buf, stscl_and2, stscl_to_cmos, stscl_from_cmos | 0.6, 0.7, 1.2 V | -40, 27, 125 C |
| stscl_mux2, stscl_xor2 | 0.7, 1.2 V | -40, 27, 125 C |
| stscl_dlatch | 0.7, 1.2 V | -40, 27 C |
| stscl_dff, stscl_buf_sfb1, stscl_buf_sfb2, stscl_buf_sfb4, stscl_mux2_sfb1, stscl_mux2_sfb2, stscl_mux2_sfb4, stscl_xor2_sfb1, stscl_xor2_sfb2, stscl_xor2_sfb4, stscl_and2_sfb1, stscl_and2_sfb2, stscl_and2_sfb4, stscl_dlatch_sfb1, stscl_dlatch_sfb2, stscl_dlatch_sfb4, stscl_dff_sfb1, stscl_dff_sfb2, stscl_dff_sfb4 | 1.2 V | -40, 27, 125 C |

## The SFB family's lowest supply (10 nA)

The largest over the drives of docs/level-plan.md's lowest VDD (DC, the plain stscl_buf an SFB
output drives swinging (1 - swing_tol) V_SW), rounded up to 10 mV; 0.45 V where the plan's search
starts. Below it an SFB output does not drive a plain STSCL input.

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.70 V | 0.59 V | 0.45 V |
| ss | 0.84 V | 0.72 V | 0.53 V |
| ff | 0.58 V | 0.47 V | 0.45 V |
| sf | 0.77 V | 0.66 V | 0.48 V |
| fs | 0.64 V | 0.52 V | 0.45 V |

## Liberty corners

| corner | ngspice section | temperature | VDD | RC set |
|---|---|---|---|---|
| typ_0p70V_25C | mos_tt | 25 C | 0.70 V | platform |
| typ_1p20V_25C | mos_tt | 25 C | 1.20 V | platform |
| slow_0p60V_125C | mos_ss | 125 C | 0.60 V | platform |
| fast_1p32V_m40C | mos_ff | -40 C | 1.32 V | platform |
| fast_0p70V_125C | mos_ff | 125 C | 0.70 V | platform |

- RC set `platform`: OpenROAD-flow-scripts' ihp-sg13g2 platform: setRC.tcl (OpenROAD), rcx_patterns.rules (OpenRCX)

## Limits

| limit | value |
|---|---|
| swing_tol | 0.1 |
| tail_tol | 0.1 |
| liberty_resim_tol | 0.1 |
| area_floor_ratio | 1.15 |
| output_c | 5e-15 |
| pdp_floor_ratio | 1.2 |
| pdp_from | 3e-14 |
| pin_access_s | 2 |
| ci_minutes | 60 |
| ci_cores | 2 |
| bias_fanout_tol | 0.05 |
| cmos_full | 0.1 |
| settle_v | 0.005 |
| pvt_rerun_agree | 0.002 |
| supply_spread | 0.05 |
| liberty_settle | 0.01 |
| toggle_share | 0.9 |
| toggle_settle | 0.01 |
| supply_quiet | 0.001 |
| supply_converged | 0.02 |
| toggle_resim_tol | 0.02 |
| level_plan_pvt_agree | 0.0015 |
| level_plan_liberty_tol | 0.25 |

## Liberty pin limits (views/lib: each pin's max_transition / max_capacitance)

| limit | value |
|---|---|
| max_transition_stscl_ns | 10000 |
| max_transition_cmos_ns | 60 |
| max_capacitance_plain_pf | 0.2 |
| max_capacitance_sfb_pf | 0.5 |
| max_capacitance_cmos_pf | 0.3 |

## Block timing (block/nimble_block.sdc with the sign-off block/nimble_block_signoff.sdc, tiles/nimble_tiles.sdc)

| value | |
|---|---|
| clock_period_ns | 10000 |
| io_delay_fraction | 0.1 |
| output_load_pf | 0.01 |
| derate_early | 0.95 |
| derate_late | 1.05 |
| max_transition_ns | 10000 |
| max_capacitance_pf | 0.5 |
| max_fanout | 100 |

## Port orders

| cell | ports, in the order an instance binds them |
|---|---|
| stscl_buf | A A_N Z Z_N VBN VBP VDD VSS |
| stscl_mux2 | A A_N B B_N S S_N Z Z_N VBN VBP VDD VSS |
| stscl_xor2 | A A_N B B_N Z Z_N VBN VBP VDD VSS |
| stscl_and2 | A A_N B B_N Z Z_N VBN VBP VDD VSS |
| stscl_dlatch | CK CK_N D D_N Q Q_N VBN VBP VDD VSS |
| stscl_dff | CK CK_N D D_N Q Q_N VBN VBP VDD VSS |
| stscl_to_cmos | A A_N Y VBN VBP VDD VSS |
| stscl_from_cmos | A Z Z_N VBN VBP VDD VSS |
| stscl_bias | VBN VBP VREF VDD VSS |
| stscl_tap | VDD VSS |

## Not built yet (each a row of reports/not-yet-met.md)

- **power gating**: the power-gated variant with isolation and retention in a micro-pipeline (Hassan et al., Microelectronics Journal 74 (2018), Sec. 4)
- **monte carlo offset**: the Monte Carlo offset option between an SFB pair and the replica
- **held cells**: the held cells and drives
- **antennadiffarea**: ANTENNADIFFAREA on the outputs of the cell LEF
- **rc corners**: a slow and a fast RC set for the slow and fast Liberty corners (the platform has one)
- **block timed at every corner**: the block timed at a slow corner: it is timed at typical 1.20 V 25 C and fast 1.32 V -40 C (flow/block_timing.py), where the kit has sg13g2_stdcell Liberty at the same supply and temperature; the kit's slow Liberty is at 1.08 V 125 C and ours at 0.60 V 125 C (a Liberty of ours at 1.08 V 125 C is not made). The tiles are not timed: their SDC's virtual clock launches no path (OpenSTA gives no finite slack at either corner)
