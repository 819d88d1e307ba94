* stscl_diffpair: NMOS differential pair, written by hand from the circuit.
* Two devices share the source S; each side has {nf} fingers in a common-centroid (ABBA)
* row (nf even), so both row ends are D. A dummy finger (gate on VSS, both terminals
* on D) closes each end.
.SUBCKT stscl_diffpair D D_N G G_N S VSS
MA D G S VSS sg13_lv_nmos w={w_side} l={l} ng={nf} m=1
MB D_N G_N S VSS sg13_lv_nmos w={w_side} l={l} ng={nf} m=1
MDUMA D VSS D VSS sg13_lv_nmos w={w} l={l} ng=1 m=1
MDUMB D VSS D VSS sg13_lv_nmos w={w} l={l} ng=1 m=1
.ENDS
