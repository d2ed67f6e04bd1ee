.SUBCKT ecl_bias_fixed VCC VEE VREF_FIXED VCS
XR VCC top VEE rppd w=1u l=4u b=0
XQFOL VCC top VREF_FIXED VEE npn13G2 Nx=1
XQSRC VREF_FIXED VCS VEE VEE npn13G2 Nx=1
.ENDS ecl_bias_fixed
