* Damaged on purpose: the loads' bulk on VDD instead of their own drains.
.SUBCKT stscl_load_pair D D_N VBP VDD
MP D VBP VDD VDD sg13_lv_pmos w={w} l={l} ng=1 m=1
MP_N D_N VBP VDD VDD sg13_lv_pmos w={w} l={l} ng=1 m=1
.ENDS
