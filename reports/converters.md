# Level converters: transient test

`python -m sizing.converters` (ngspice on the hand-written CDL, the kit's sg13g2_inv_1
netlist as the CMOS cell between them). STSCL buffer -> stscl_to_cmos -> sg13g2_inv_1 ->
stscl_from_cmos -> STSCL buffer, one replica bias; 80 us period, 20 fF on Y
(a short routed net) beside the kit inverter's input.
Full swing: within 10% of VDD of each rail. STSCL swing: the replica-bias spec.
Y's edge (20-80 %): at most the kit's max_transition (2.507 ns, sg13g2_stdcell_typ_1p20V_25C.lib) at 1.2 V;
stscl_to_cmos I_DD: its own VDD source, static (before the edge) and peak (while Y switches).

Inputs (sha256 of the netlists simulated, the kit's sg13g2_stdcell netlist and Liberty file read, sizing.json, the limits and grid, sizing/converters.py): `5f1886ba6a92745fba65980d3d3dabb3dbf37bc51c518114bff9b32574a5d9da`

| corner | T (C) | VDD (V) | Y high / low (V) | kit inv out (V) | Z - Z_N (mV) | A -> Y delay (us) | Y rise / fall (ns) | stscl_to_cmos I_DD static (nA) / peak (uA) | I_DD peak, all (uA) |
|---|---|---|---|---|---|---|---|---|---|
| ff | -40 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +244 / -244 | 0.14 | 1.13 / 0.79 | 46.8 / 10.38 | 9.22 |
| ff | -40 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +244 / -244 | 0.17 | 0.37 / 0.40 | 68.3 / 64.82 | 51.86 |
| ff | 27 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +244 / -244 | 0.13 | 1.01 / 0.76 | 51.2 / 11.75 | 9.94 |
| ff | 27 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +244 / -244 | 0.16 | 0.40 / 0.45 | 70.3 / 61.07 | 51.97 |
| ff | 125 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +242 / -242 | 0.19 | 0.93 / 0.98 | 96.3 / 13.49 | 9.98 |
| ff | 125 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +240 / -240 | 0.25 | 0.54 / 0.80 | 123.2 / 52.31 | 53.27 |
| ss | -40 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +249 / -249 | 0.15 | 3.96 / 2.75 | 37.8 / 2.95 | 2.37 |
| ss | -40 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +249 / -249 | 0.17 | 0.48 / 0.48 | 57.0 / 43.14 | 35.37 |
| ss | 27 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +249 / -249 | 0.14 | 3.07 / 2.18 | 41.4 / 3.80 | 3.05 |
| ss | 27 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +249 / -249 | 0.17 | 0.52 / 0.51 | 58.4 / 40.65 | 33.19 |
| ss | 125 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +248 / -248 | 0.14 | 2.09 / 1.65 | 47.3 / 5.58 | 4.20 |
| ss | 125 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +248 / -248 | 0.18 | 0.57 / 0.60 | 62.3 / 38.34 | 31.64 |
| tt | -40 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +247 / -247 | 0.15 | 1.95 / 1.30 | 42.3 / 5.87 | 5.17 |
| tt | -40 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +247 / -247 | 0.17 | 0.42 / 0.42 | 62.6 / 52.37 | 42.57 |
| tt | 27 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +247 / -247 | 0.14 | 1.66 / 1.15 | 45.8 / 7.04 | 6.02 |
| tt | 27 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +247 / -247 | 0.17 | 0.46 / 0.47 | 63.6 / 49.31 | 40.76 |
| tt | 125 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +245 / -245 | 0.14 | 1.29 / 1.05 | 56.6 / 9.18 | 7.20 |
| tt | 125 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +245 / -245 | 0.18 | 0.53 / 0.59 | 73.7 / 46.05 | 41.17 |

Failures: none

stscl_to_cmos's supply peak is its CMOS side: its three inverters (YB -> Y1 -> Y2 -> Y)
cross and charge Y's load as Y switches; the first, long-L and small on the slow node YB, keeps
the crowbar current of the slow part of the edge small. The STSCL side draws its constant tail
currents. 'I_DD peak, all': the bench's other supply (bias, buffers, stscl_from_cmos, the kit
inverter) over the second period.
Integration: method=gear maxord=1 chgtol=1e-16 at the default step (a bench that runs at every corner;
gear of order 2 and trap stalled on some), repeated with time points forced over each of Y's
edges in the second period: every 1000 ps over +-200 ns, then every 20 ps over +-6 ns.
