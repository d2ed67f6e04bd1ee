* ecl_bias, extracted by Magic
.subckt ecl_bias VCC VEE VTT VREF VCS
X0 VCC half VEE rppd l=8.36u w=1u
X1 VREF VTT VEE rppd l=5.88u w=1u
XQCAS half VCC casc VEE npn13g2 nx=1
X3 VCC half VREF VEE npn13g2 nx=1
X4 VCC half VREF VEE npn13g2 nx=1
XQSRC casc VCS VEE VEE npn13g2 nx=1
Cw0 VCC VEE 1.7e-14
Rfloat0 net_48_55_1_9 0 1e15
.ends ecl_bias
