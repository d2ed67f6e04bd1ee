* ecl_bias_fixed, extracted by Magic
.subckt ecl_bias_fixed VCC VEE VREF_FIXED VCS
X0 VCC top VEE rppd l=4u w=1u
XQFOL VCC top VREF_FIXED VEE npn13g2 nx=1
XQSRC VREF_FIXED VCS VEE VEE npn13g2 nx=1
.ends ecl_bias_fixed
