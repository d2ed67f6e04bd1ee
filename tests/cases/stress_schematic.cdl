.SUBCKT ecl_bias VCC VEE VTT VREF VCS
XRHALF VCC half VEE rppd w=1u l=8.36u b=0
XRTERM VREF VTT VEE rppd w=1u l=5.88u b=0
XQCAS half VCC casc VEE npn13G2 Nx=1
XQFOL VCC half VREF
+ VEE npn13G2 Nx=2
XQSRC casc VCS VEE VEE npn13G2 Nx=1
.ENDS ecl_bias
