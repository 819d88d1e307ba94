* stscl_ntap: N+ tap strip in NWell, written by hand; no device, one net.
.SUBCKT stscl_ntap VDD
.ENDS
