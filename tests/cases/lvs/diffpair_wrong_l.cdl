* Damaged on purpose: the pair drawn at twice its gate length.
.SUBCKT stscl_diffpair D D_N G G_N S VSS
MA D G S VSS sg13_lv_nmos w={w_side} l={l}*2 ng={nf} m=1
MB D_N G_N S VSS sg13_lv_nmos w={w_side} l={l}*2 ng={nf} m=1
MDUMA D VSS D VSS sg13_lv_nmos w={w} l={l}*2 ng=1 m=1
MDUMB D VSS D VSS sg13_lv_nmos w={w} l={l}*2 ng=1 m=1
.ENDS
