* stscl_load_pair: two PMOS loads, written by hand from the circuit.
* Each load's bulk is tied to its own drain (the output), source on VDD, gate on VBP.
.SUBCKT stscl_load_pair D D_N VBP VDD
MP D VBP VDD D sg13_lv_pmos w={w} l={l} ng=1 m=1
MP_N D_N VBP VDD D_N sg13_lv_pmos w={w} l={l} ng=1 m=1
.ENDS
