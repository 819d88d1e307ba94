* stscl_tail: NMOS tail current source, written by hand from the circuit; m fingers in parallel.
.SUBCKT stscl_tail D VBN VSS
MT D VBN VSS VSS sg13_lv_nmos w={w_total} l={l} ng={m} m=1
.ENDS
