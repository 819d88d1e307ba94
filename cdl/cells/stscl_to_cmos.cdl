* stscl_to_cmos: STSCL -> CMOS converter, written by hand from the circuit. Y = A, full swing.
* Literal sizes (the converter's own, simulated at tt/ss/ff, -40..125 C, VDD 0.7 and 1.2 V):
* a differential pair on 2x the cell tail (four tail units, two per half; the tail line below),
* PMOS diode loads mirrored to W and YB, an NMOS mirror W -> YB; YB (slow: the tail current
* swings it) drives three inverters YB -> Y1 -> Y2 -> Y: the first long-L and small (its crowbar
* current while YB slews is small), the two short-L ones after it sharpen the edge to Y.
* Every PMOS has its bulk on VDD (one VDD NWell). VBP is a pin of the row's track only.
.SUBCKT stscl_to_cmos A A_N Y VBN VBP VDD VSS
{tail:MT S 4}
MA X1 A S VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
MA_N X2 A_N S VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
MP1 X1 X1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP2 X2 X2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP1O W X1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP2O YB X2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MNW W W VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
MNY YB W VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
MIP1 Y1 YB VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 m=1
MIN1 Y1 YB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
MIP2 Y2 Y1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MIN2 Y2 Y1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MIP3 Y Y2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MIN3 Y Y2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ENDS
