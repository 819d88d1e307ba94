# Replica bias (stscl_bias): DC test

`python -m sizing.replica_bias` (ngspice on the hand-written CDL of stscl_bias and
stscl_buf). The bias is fed I_SS at VBN and VREF = VDD - V_SW. A chain of three
buffers uses its VBN / VBP; the swing is the third buffer's. Spec: within
+-10% of V_SW = 210 mV and above 4 n U_T. Plot: build/sizing/replica-bias.png.

| corner | T (C) | VDD (V) | VBN (mV) | VBP (mV) | R - VREF (mV) | swing (mV) | 4nU_T (mV) | I_DD, bias + 3 buffers (nA) |
|---|---|---|---|---|---|---|---|---|
| ff | -40 | 0.7 | 253.2 | 440.4 | -6.8 | 216.8 | 102.0 | 69.0 |
| ff | -40 | 1.2 | 253.2 | 931.4 | -6.9 | 216.9 | 102.0 | 91.2 |
| ff | 27 | 0.7 | 182.8 | 488.8 | -6.3 | 216.0 | 130.0 | 75.4 |
| ff | 27 | 1.2 | 182.8 | 977.5 | -6.7 | 216.6 | 130.0 | 98.5 |
| ff | 125 | 0.7 | 68.2 | 580.5 | -0.9 | 189.6 | 174.0 | 94.9 |
| ff | 125 | 1.2 | 68.2 | 1060.9 | -4.2 | 210.9 | 174.0 | 122.4 |
| ss | -40 | 0.7 | 427.5 | 331.1 | -11.7 | 221.7 | 99.0 | 54.6 |
| ss | -40 | 1.2 | 427.5 | 820.9 | -11.7 | 221.7 | 99.0 | 74.7 |
| ss | 27 | 0.7 | 360.4 | 378.4 | -12.3 | 222.3 | 126.7 | 60.5 |
| ss | 27 | 1.2 | 360.4 | 866.6 | -12.4 | 222.4 | 126.7 | 80.7 |
| ss | 125 | 0.7 | 245.9 | 467.9 | -11.2 | 220.1 | 169.6 | 70.1 |
| ss | 125 | 1.2 | 245.9 | 952.9 | -11.8 | 221.4 | 169.6 | 91.3 |
| tt | -40 | 0.7 | 336.8 | 381.7 | -9.4 | 219.4 | 101.3 | 61.6 |
| tt | -40 | 1.2 | 336.8 | 872.1 | -9.5 | 219.5 | 101.3 | 82.7 |
| tt | 27 | 0.7 | 267.2 | 429.2 | -9.6 | 219.5 | 129.1 | 68.1 |
| tt | 27 | 1.2 | 267.2 | 918.0 | -9.8 | 219.7 | 129.1 | 89.5 |
| tt | 125 | 0.7 | 149.7 | 520.9 | -6.7 | 212.0 | 172.6 | 78.4 |
| tt | 125 | 1.2 | 149.7 | 1004.7 | -8.2 | 217.1 | 172.6 | 101.7 |

Swing held: 189.6 to 222.4 mV over every corner, temperature and supply.
Failures: none

## Fan-out

N buffers on one bias cell switch in phase (1 us edges, 10 fF each) while a
quiet buffer on the same VBN / VBP holds its output (tt, 27 C). Limit: the quiet swing within
+-5% of its static value. VBN / VBP carry no DC current, so DC loading is not the limit:
coupling through the loads' and tails' gate capacitance is.

| VDD (V) | N=1 | N=2 | N=5 | N=10 | N=20 | N=50 | N=100 | fan-out |
|---|---|---|---|---|---|---|---|---|
| 0.7 | 0.1% | 0.2% | 0.5% | 1.0% | 2.0% | 5.1% | 7.5% | **20** |
| 1.2 | 0.1% | 0.2% | 0.6% | 1.2% | 2.1% | 5.0% | 7.5% | **50** |

One bias cell may drive 20 cells switching in phase; cells that switch at random times disturb the bias less.
