.SUBCKT ecl_bias VCC VEE VTT VREF VCS
XQCAS half VCC casc VEE npn13G2
.ENDS ecl_bias
