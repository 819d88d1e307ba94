* LVS frame of the ntap strip, written by hand: one PMOS probe in the strip's NWell;
* only a tap that really ties the well to its VDD pin makes its bulk VDD.
.SUBCKT stscl_ntap VDD PD PG
MPROBE PD PG VDD VDD sg13_lv_pmos w={w} l={l} ng=1 m=1
.ENDS
