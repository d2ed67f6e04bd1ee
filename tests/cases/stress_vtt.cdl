.SUBCKT ecl_vtt VCC VEE VTT VREF VCS
XR VCC shunt VEE rppd w=1u l=4u b=0
XQSHUNT VTT shunt VEE VEE npn13G2 Nx=1
.ENDS ecl_vtt
