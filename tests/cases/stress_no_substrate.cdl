.SUBCKT ecl_bias VCC VEE VTT VREF VCS
XQCAS half VCC casc npn13G2 Nx=1
.ENDS ecl_bias
