* stscl_sfb_pair: source-follower buffer pair, written by hand from the circuit.
* Each NMOS follower (drain VDD, gate = core output) has its own NMOS tail of {n} fingers on VBN.
.SUBCKT stscl_sfb_pair D D_N G G_N VBN VDD VSS
MF VDD G D VSS sg13_lv_nmos w={w_follower} l={l_follower} ng=1 m=1
MF_N VDD G_N D_N VSS sg13_lv_nmos w={w_follower} l={l_follower} ng=1 m=1
MT D VBN VSS VSS sg13_lv_nmos w={w_tail_total} l={l_tail} ng={n} m=1
MT_N D_N VBN VSS VSS sg13_lv_nmos w={w_tail_total} l={l_tail} ng={n} m=1
.ENDS
