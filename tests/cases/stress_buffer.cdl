.SUBCKT ecl_buf_conv_p1 A Y Y_N VCC VEE VTT VREF VCS
XQA ca A tail VEE npn13G2 Nx=1
XQS tail VCS VEE VEE npn13G2 Nx=1
XFY VCC ca Y VEE npn13G2 Nx=1
XRPY Y VEE VEE rppd w=0.5u l=46.03u b=0
.ENDS ecl_buf_conv_p1
