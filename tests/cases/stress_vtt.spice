* ecl_vtt, extracted by Magic
.subckt ecl_vtt VCC VEE VTT VREF VCS
X0 VCC shunt VEE rppd l=4u w=1u
XQSHUNT VTT shunt VEE VEE npn13g2 nx=1
.ends ecl_vtt
