* stscl_ptap: P+ tap strip to the substrate, written by hand; no device, one net.
.SUBCKT stscl_ptap VSS
.ENDS
