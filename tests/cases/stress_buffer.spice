* ecl_buf_conv_p1, cut down, as Magic extracts it
.subckt ecl_buf_conv_p1 A Y Y_N VCC VEE VTT VREF VCS
XQA ca A tail VEE npn13g2 nx=1
XQS tail VCS VEE VEE npn13g2 nx=1
X2 VCC ca Y VEE npn13g2 nx=1
X3 Y VEE VEE rppd l=46.03u w=0.5u
.ends ecl_buf_conv_p1
