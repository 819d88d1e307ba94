# Level converters: transient test

`python -m sizing.converters` (ngspice on the hand-written CDL, the kit's sg13g2_inv_1
netlist as the CMOS cell between them). STSCL buffer -> stscl_to_cmos -> sg13g2_inv_1 ->
stscl_from_cmos -> STSCL buffer, one replica bias; 80 us period, 5 fF on Y.
Full swing: within 10% of VDD of each rail. STSCL swing: the replica-bias spec.

| corner | T (C) | VDD (V) | Y high / low (V) | kit inv out (V) | Z - Z_N (mV) | A -> Y delay (us) | I_DD peak (uA) |
|---|---|---|---|---|---|---|---|
| ff | -40 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +217 / -217 | 0.09 | 0.29 |
| ff | -40 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +217 / -217 | 0.06 | 7.07 |
| ff | 27 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +217 / -217 | 0.04 | 0.39 |
| ff | 27 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +217 / -217 | 0.05 | 12.41 |
| ff | 125 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +235 / -235 | 0.17 | 4.91 |
| ff | 125 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +221 / -221 | 0.08 | 9.73 |
| ss | -40 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +222 / -222 | 0.13 | 0.24 |
| ss | -40 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +222 / -222 | 0.08 | 5.39 |
| ss | 27 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +223 / -223 | 0.12 | 0.18 |
| ss | 27 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +223 / -223 | 0.08 | 4.15 |
| ss | 125 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +225 / -225 | 0.10 | 0.27 |
| ss | 125 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +224 / -224 | 0.07 | 2.55 |
| tt | -40 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +219 / -219 | 0.13 | 0.40 |
| tt | -40 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +219 / -219 | 0.08 | 9.06 |
| tt | 27 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +220 / -220 | 0.11 | 0.37 |
| tt | 27 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +220 / -220 | 0.08 | 3.37 |
| tt | 125 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +226 / -226 | 0.13 | 0.39 |
| tt | 125 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +221 / -221 | 0.07 | 6.71 |

Failures: none

The supply peak is the CMOS side: the output inverter of stscl_to_cmos and the kit
inverter cross while Y slews. The STSCL side draws its constant tail currents.
