.SUBCKT ecl_bias VCC VEE VTT VREF VCS

* three-diode rail
XRFEED VCC rail VEE rppd w=1u l=7.47u b=0
XQRAIL1 rail rail rail2 VEE npn13G2 Nx=1
XQRAIL2 rail2 rail2 rail1 VEE npn13G2 Nx=1
XQRAIL3 rail1 rail1 VEE VEE npn13G2 Nx=1

* replica vbe and flat drop
XRTOP rail vcsb VEE rppd w=0.5u l=9.80u b=0
XQTOP vcsb vcsb vcsi VEE npn13G2 Nx=1
XQREP vcsi vcsi flat VEE npn13G2 Nx=1
XRFLAT flat VEE VEE rppd w=2u l=4.98u b=0

* vcs follower
XROUT VCC vcsc VEE rppd w=1u l=8.63u b=0
XQOUT vcsc vcsb VCS VEE npn13G2 Nx=4
XQLOAD VCS VCS load VEE npn13G2 Nx=4
XRLOAD load VEE VEE rppd w=2u l=1.04u b=0
XCCS VCS VEE cap_cmim w=10u l=10u

* replica switch at the tail current of one gate
XQSRC level VCS srce VEE npn13G2 Nx=1
XRSRC srce VEE VEE rppd w=2u l=4.98u b=0
XRLEVEL casc level VEE rppd w=0.5u l=18.80u b=0
XQCAS half VCC casc VEE npn13G2 Nx=1
XRHALF VCC half VEE rppd w=2u l=6.03u b=0

* replica follower at the geometric mean of the on and off follower currents
XQFOL1 VCC half VREF VEE npn13G2 Nx=4
XQFOL2 VCC half VREF VEE npn13G2 Nx=4
XRTERM VREF VTT VEE rppd w=1u l=7.05u b=0
XCREF VREF VCC cap_cmim w=10u l=10u

.ENDS ecl_bias
