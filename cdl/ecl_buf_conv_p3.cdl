.SUBCKT ecl_buf_conv_p3 A Y Y_N VCC VEE VTT VREF VCS

* current switch, A against VREF
XQA ca A tail VEE npn13G2 Nx=3
XQR cr VREF tail VEE npn13G2 Nx=3

* common-base cascodes, bases on VCC
XKA na VCC ca VEE npn13G2 Nx=3
XKR nr VCC cr VEE npn13G2 Nx=3
XRCA VCC na VEE rppd w=2u l=7.53u b=0
XRCR VCC nr VEE rppd w=2u l=7.53u b=0

* level resistor and current source on VCS
XRLEV tail src VEE rppd w=2u l=15.87u b=0
XQS src VCS es VEE npn13G2 Nx=3
XRE es VEE VEE rppd w=2u l=2.36u b=0

* resistor-biased emitter followers; Y follows the reference side
XFY VCC nr Y VEE npn13G2 Nx=3
XFN VCC na Y_N VEE npn13G2 Nx=3
XRPY Y VEE VEE rppd w=1u l=31.055u b=0
XRPN Y_N VEE VEE rppd w=1u l=31.055u b=0
.ENDS ecl_buf_conv_p3
