# Maximum toggle rate

Written by `python -m flow.toggle_rate` (`make toggle-rate`, bench: flow/toggle_bench.py); the datasheets (`make datasheets`) read it. Each logic cell, extracted, on the extracted stscl_bias fed I_SS = 10 nA, tt 27 C, each differential output pair driving one extracted stscl_buf (stscl_to_cmos's Y: 5 fF); one input toggled by a square wave of frequency f (each edge 2 % of the period), the others held in a sensitising state (combinational cells: the input of the largest delay in views/lib/nimble_tail_typ_0p70V_25C.lib; latch: D with CK high; DFF: CK, in toggle connection, D on Q_N, so Q toggles at f / 2 and D sees the cell's own output levels: an SFB drive's, VDD - V_GS of its follower). Swing: the output's difference Z - Z_N (stscl_to_cmos: Y - VDD/2) sampled just before each input edge (DFF: each rising CK edge), the mean of its size over the last 4 of 12 periods; DC swing: the same at 10 kHz. The toggle rate: the f at which that settled swing is 90 % of the DC swing (or the last f before the output skips a toggle or does not settle), found by stepping x4 from 10 kHz to a failing f, then bisecting on a log scale to a bracket of x1.02; the 90 % point is interpolated inside the bracket (log f).

Inputs (sha256 of the extracted netlists, sizing.json, the Liberty file naming the toggled inputs and the bench): `226be57065aedd1116678cca11567306eeece6911dfaf293af003e5921a9265c`

Set by: what the first failing f of the bracket fails on: `swing` (below 90 % of DC: the rate is interpolated), `toggling` (a sample with the wrong sign: the output skips a toggle; the rate is the bracket's passing f) or `settling` (the last two windows of 4 periods differ by more than 1 % of the DC swing; the passing f).

| cell | toggled | held | 0.7 V: DC swing (mV) | 0.7 V: toggle rate (kHz) | 0.7 V: bracket (kHz) | 0.7 V: set by | 1.2 V: DC swing (mV) | 1.2 V: toggle rate (kHz) | 1.2 V: bracket (kHz) | 1.2 V: set by |
|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | A | - | 246.1 | 612 | 606 .. 613 | swing | 246.2 | 645 | 640 .. 647 | swing |
| stscl_buf_sfb1 | A | - | 252.9 | 456 | 453 .. 457 | swing | 258.1 | 483 | 478 .. 483 | swing |
| stscl_buf_sfb2 | A | - | 253.1 | 449 | 448 .. 453 | swing | 258.3 | 476 | 473 .. 478 | swing |
| stscl_buf_sfb4 | A | - | 253.1 | 443 | 443 .. 448 | swing | 258.4 | 470 | 467 .. 473 | swing |
| stscl_mux2 | S | A=0, B=1 | 244.4 | 531 | 527 .. 532 | swing | 245.0 | 561 | 556 .. 562 | swing |
| stscl_xor2 | B | A=0 | 244.4 | 528 | 527 .. 532 | swing | 245.0 | 558 | 556 .. 562 | swing |
| stscl_and2 | B | A=1 | 244.8 | 535 | 532 .. 538 | swing | 245.3 | 565 | 562 .. 568 | swing |
| stscl_dlatch | D | CK=1 | 245.4 | 485 | 483 .. 488 | swing | 245.8 | 513 | 510 .. 515 | swing |
| stscl_dff | CK | D on Q_N | 244.5 | 874 | 867 .. 876 | swing | 245.1 | 928 | 925 .. 935 | swing |
| stscl_mux2_sfb1 | S | A=0, B=1 | 251.3 | 393 | 389 .. 393 | swing | 257.0 | 417 | 415 .. 420 | swing |
| stscl_mux2_sfb2 | S | A=0, B=1 | 251.4 | 391 | 389 .. 393 | swing | 257.1 | 416 | 415 .. 420 | swing |
| stscl_mux2_sfb4 | S | A=0, B=1 | 251.5 | 387 | 385 .. 389 | swing | 257.2 | 412 | 411 .. 415 | swing |
| stscl_xor2_sfb1 | B | A=0 | 251.3 | 391 | 389 .. 393 | swing | 257.0 | 415 | 415 .. 420 | swing |
| stscl_xor2_sfb2 | B | A=0 | 251.4 | 389 | 389 .. 393 | swing | 257.1 | 413 | 411 .. 415 | swing |
| stscl_xor2_sfb4 | B | A=0 | 251.5 | 385 | 385 .. 389 | swing | 257.2 | 409 | 406 .. 411 | swing |
| stscl_and2_sfb1 | B | A=1 | 251.7 | 395 | 393 .. 397 | swing | 257.3 | 420 | 420 .. 424 | swing |
| stscl_and2_sfb2 | B | A=1 | 251.9 | 394 | 393 .. 397 | swing | 257.4 | 419 | 415 .. 420 | swing |
| stscl_and2_sfb4 | B | A=1 | 251.9 | 390 | 389 .. 393 | swing | 257.5 | 415 | 411 .. 415 | swing |
| stscl_dlatch_sfb1 | D | CK=1 | 252.4 | 355 | 353 .. 357 | swing | 257.9 | 379 | 376 .. 381 | swing |
| stscl_dlatch_sfb2 | D | CK=1 | 252.5 | 353 | 353 .. 357 | swing | 258.0 | 377 | 376 .. 381 | swing |
| stscl_dlatch_sfb4 | D | CK=1 | 252.6 | 350 | 349 .. 353 | swing | 258.1 | 374 | 372 .. 376 | swing |
| stscl_dff_sfb1 | CK | D on Q_N | 251.9 | 568 | 568 .. 574 | toggling | 257.5 | 376 | 376 .. 381 | settling |
| stscl_dff_sfb2 | CK | D on Q_N | 252.0 | 510 | 510 .. 515 | toggling | 257.6 | 260 | 260 .. 263 | toggling |
| stscl_dff_sfb4 | CK | D on Q_N | 252.1 | 467 | 467 .. 473 | toggling | 257.7 | 119 | 119 .. 121 | toggling |
| stscl_to_cmos | A | - | 350.0 | 3660 | 3660 .. 3700 | settling | 600.0 | 2980 | 2980 .. 3010 | settling |
| stscl_from_cmos | A | - | 246.7 | 595 | 593 .. 600 | swing | 246.7 | 610 | 606 .. 613 | swing |

52 searches, 578 transients, 2613 s of ngspice session time in all.
