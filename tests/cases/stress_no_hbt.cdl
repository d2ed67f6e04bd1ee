.SUBCKT ecl_bias VCC VEE VTT VREF VCS
XRHALF VCC half VEE rppd w=1u l=8.36u b=0
.ENDS ecl_bias
