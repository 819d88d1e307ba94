# Replica bias (stscl_bias): DC test

`python -m sizing.replica_bias` (ngspice on the hand-written CDL of stscl_bias and
stscl_buf). The bias is fed I_SS at VBN and VREF = VDD - V_SW. A chain of three
buffers uses its VBN / VBP; the swing is the third buffer's. Spec: within
+-10% of V_SW = 240 mV and above 4 n U_T. Plot: build/sizing/replica-bias.png.

| corner | T (C) | VDD (V) | VBN (mV) | VBP (mV) | R - VREF (mV) | swing (mV) | 4nU_T (mV) | I_DD, bias + 3 buffers (nA) |
|---|---|---|---|---|---|---|---|---|
| ff | -40 | 0.7 | 253.2 | 449.1 | -6.9 | 246.8 | 123.4 | 63.4 |
| ff | -40 | 1.2 | 253.2 | 939.0 | -6.8 | 246.8 | 123.4 | 86.4 |
| ff | 27 | 0.7 | 182.8 | 497.7 | -5.9 | 245.6 | 151.9 | 70.6 |
| ff | 27 | 1.2 | 182.8 | 986.0 | -6.1 | 245.9 | 151.9 | 93.8 |
| ff | 125 | 0.7 | 68.2 | 584.2 | -1.0 | 237.5 | 199.3 | 91.0 |
| ff | 125 | 1.2 | 68.2 | 1069.2 | -2.5 | 240.8 | 199.3 | 118.3 |
| ss | -40 | 0.7 | 427.5 | 340.4 | -12.0 | 252.0 | 105.9 | 48.4 |
| ss | -40 | 1.2 | 427.5 | 828.7 | -11.3 | 251.3 | 105.9 | 69.9 |
| ss | 27 | 0.7 | 360.4 | 388.9 | -11.8 | 251.8 | 133.3 | 54.4 |
| ss | 27 | 1.2 | 360.4 | 875.3 | -11.6 | 251.6 | 133.3 | 75.7 |
| ss | 125 | 0.7 | 245.9 | 478.8 | -9.7 | 249.1 | 176.7 | 64.7 |
| ss | 125 | 1.2 | 245.9 | 963.1 | -10.0 | 249.6 | 176.7 | 86.2 |
| tt | -40 | 0.7 | 336.8 | 390.7 | -10.0 | 250.0 | 119.1 | 55.9 |
| tt | -40 | 1.2 | 336.8 | 879.9 | -9.8 | 249.8 | 119.1 | 78.0 |
| tt | 27 | 0.7 | 267.2 | 439.1 | -9.5 | 249.3 | 147.1 | 62.4 |
| tt | 27 | 1.2 | 267.2 | 926.6 | -9.5 | 249.4 | 147.1 | 84.7 |
| tt | 125 | 0.7 | 149.7 | 529.2 | -6.0 | 244.5 | 192.8 | 74.3 |
| tt | 125 | 1.2 | 149.7 | 1014.2 | -6.7 | 245.7 | 192.8 | 97.2 |

Swing held: 237.5 to 252.0 mV over every corner, temperature and supply.
Failures: none

## Fan-out

N buffers on one bias cell switch in phase (1 us edges, 10 fF each) while a
quiet buffer on the same VBN / VBP holds its output (tt, 27 C). Limit: the quiet swing within
+-5% of its static value. VBN / VBP carry no DC current, so DC loading is not the limit:
coupling through the loads' and tails' gate capacitance is.

| VDD (V) | N=1 | N=2 | N=5 | N=10 | N=20 | N=50 | N=100 | fan-out |
|---|---|---|---|---|---|---|---|---|
| 0.7 | 0.1% | 0.2% | 0.5% | 0.8% | 1.5% | 3.3% | 4.9% | **100** |
| 1.2 | 0.1% | 0.1% | 0.3% | 0.5% | 1.1% | 3.2% | 5.8% | **50** |

One bias cell may drive 50 cells switching in phase; cells that switch at random times disturb the bias less.
