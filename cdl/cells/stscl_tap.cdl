* stscl_tap: substrate and well ties, written by hand; no device.
.SUBCKT stscl_tap VDD VSS
.ENDS
