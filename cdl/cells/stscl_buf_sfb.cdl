* stscl_buf_sfb{n}: STSCL buffer with source-follower outputs at drive {n}, written by hand.
* Core as stscl_buf (its outputs D / D_N now internal); each output buffered by an NMOS
* follower (drain VDD, gate the core output) with its own tail of {n} fingers on VBN.
* the core's pairs are the SFB core's (sfb_diffpair, shorter: it swings V_SW_sfb_core)
.SUBCKT stscl_buf_sfb{n} A A_N Z Z_N VBN VBP VDD VSS
MTAIL1 S VBN VSS VSS sg13_lv_nmos w={tail_half_w} l={tail_l} ng=1 m=1
MTAIL2 S VBN VSS VSS sg13_lv_nmos w={tail_half_w} l={tail_l} ng=1 m=1
MA D A S VSS sg13_lv_nmos w={sfb_dp_w} l={sfb_dp_l} ng=1 m=1
MA_N D_N A_N S VSS sg13_lv_nmos w={sfb_dp_w} l={sfb_dp_l} ng=1 m=1
* the loads are the SFB core's (sfb_load, longer): the core swings V_SW_sfb_core on the one VBP
MP D VBP VDD D sg13_lv_pmos w={sfb_load_w} l={sfb_load_l} ng=1 m=1
MP_N D_N VBP VDD D_N sg13_lv_pmos w={sfb_load_w} l={sfb_load_l} ng=1 m=1
MF VDD D Z_N VSS sg13_lv_nmos w={fol_w} l={fol_l} ng=1 m=1
MF_N VDD D_N Z VSS sg13_lv_nmos w={fol_w} l={fol_l} ng=1 m=1
MFT Z_N VBN VSS VSS sg13_lv_nmos w={sfb_tail_w_total} l={sfb_tail_l} ng={n} m=1
MFT_N Z VBN VSS VSS sg13_lv_nmos w={sfb_tail_w_total} l={sfb_tail_l} ng={n} m=1
.ENDS
