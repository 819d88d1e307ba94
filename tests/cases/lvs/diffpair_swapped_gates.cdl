* Damaged on purpose: the gate pins G and G_N exchanged (drains kept).
.SUBCKT stscl_diffpair D D_N G G_N S VSS
MA D G_N S VSS sg13_lv_nmos w={w_side} l={l} ng={nf} m=1
MB D_N G S VSS sg13_lv_nmos w={w_side} l={l} ng={nf} m=1
MDUMA D VSS D VSS sg13_lv_nmos w={w} l={l} ng=1 m=1
MDUMB D VSS D VSS sg13_lv_nmos w={w} l={l} ng=1 m=1
.ENDS
