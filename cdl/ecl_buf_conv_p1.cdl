.SUBCKT ecl_buf_conv_p1 A Y Y_N VCC VEE VTT VREF VCS

* current switch, A against VREF
XQA ca A tail VEE npn13G2 Nx=1
XQR cr VREF tail VEE npn13G2 Nx=1

* common-base cascodes, bases on VCC
XKA na VCC ca VEE npn13G2 Nx=1
XKR nr VCC cr VEE npn13G2 Nx=1
XRCA VCC na VEE rppd w=1u l=12.35u b=0
XRCR VCC nr VEE rppd w=1u l=12.35u b=0

* level resistor and current source on VCS
XRLEV tail src VEE rppd w=0.5u l=12.96u b=0
XQS src VCS es VEE npn13G2 Nx=1
XRE es VEE VEE rppd w=1u l=4.05u b=0

* resistor-biased emitter followers; Y follows the reference side
XFY VCC nr Y VEE npn13G2 Nx=1
XFN VCC na Y_N VEE npn13G2 Nx=1
XRPY Y VEE VEE rppd w=0.5u l=46.03u b=0
XRPN Y_N VEE VEE rppd w=0.5u l=46.03u b=0
.ENDS ecl_buf_conv_p1
