# Level converters: transient test

`python -m sizing.converters` (ngspice on the hand-written CDL, the kit's sg13g2_inv_1
netlist as the CMOS cell between them). STSCL buffer -> stscl_to_cmos -> sg13g2_inv_1 ->
stscl_from_cmos -> STSCL buffer, one replica bias; 80 us period, 5 fF on Y.
Full swing: within 10% of VDD of each rail. STSCL swing: the replica-bias spec.

| corner | T (C) | VDD (V) | Y high / low (V) | kit inv out (V) | Z - Z_N (mV) | A -> Y delay (us) | I_DD peak (uA) |
|---|---|---|---|---|---|---|---|
| ff | -40 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +247 / -247 | 0.12 | 0.62 |
| ff | -40 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +247 / -247 | 0.11 | 6.93 |
| ff | 27 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +246 / -246 | 0.08 | 0.41 |
| ff | 27 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +246 / -246 | 0.07 | 8.59 |
| ff | 125 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +245 / -245 | 0.13 | 1.13 |
| ff | 125 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +245 / -245 | 0.09 | 8.79 |
| ss | -40 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +252 / -252 | 0.15 | 0.32 |
| ss | -40 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +251 / -251 | 0.09 | 3.30 |
| ss | 27 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +252 / -252 | 0.12 | 0.24 |
| ss | 27 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +252 / -252 | 0.09 | 2.96 |
| ss | 125 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +251 / -251 | 0.10 | 0.52 |
| ss | 125 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +251 / -251 | 0.08 | 2.39 |
| tt | -40 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +250 / -250 | 0.14 | 0.37 |
| tt | -40 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +250 / -250 | 0.10 | 2.70 |
| tt | 27 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +250 / -250 | 0.08 | 0.20 |
| tt | 27 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +250 / -250 | 0.09 | 2.09 |
| tt | 125 | 0.7 | 0.700 / 0.000 | 0.700 / 0.000 | +248 / -248 | 0.10 | 0.34 |
| tt | 125 | 1.2 | 1.200 / 0.000 | 1.200 / 0.000 | +248 / -248 | 0.08 | 3.70 |

Failures: none

The supply peak is the CMOS side: the output inverter of stscl_to_cmos and the kit
inverter cross while Y slews. The STSCL side draws its constant tail currents.
