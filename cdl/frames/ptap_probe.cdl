* LVS frame of the ptap strip, written by hand: one NMOS probe whose bulk is the
* substrate; only a tap that really ties the substrate to its VSS pin makes it match.
.SUBCKT stscl_ptap VSS PD PG
MPROBE PD PG VSS VSS sg13_lv_nmos w={w} l={l} ng=1 m=1
.ENDS
