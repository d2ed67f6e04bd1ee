.SUBCKT ecl_bias VCC VEE VTT VREF VCS

* three-diode rail
XRFEED VCC rail VEE rppd w=1u l=17.91u b=0
XQRAIL1 rail rail rail2 VEE npn13G2 Nx=1
XQRAIL2 rail2 rail2 rail1 VEE npn13G2 Nx=1
XQRAIL3 rail1 rail1 VEE VEE npn13G2 Nx=1

* replica vbe and flat drop
XRTOP1 rail rtop VEE rppd w=0.5u l=10.85u b=0
XRTOP2 rtop vcsb VEE rppd w=0.5u l=10.85u b=0
XQTOP vcsb vcsb vcsi VEE npn13G2 Nx=1
XQREP vcsi vcsi flat VEE npn13G2 Nx=1
XRFLAT flat VEE VEE rppd w=1u l=5.68u b=0

* vcs follower; the collector diode limits its VCE while the clamp holds VCS low, and the
* bypass keeps the diode from saturating it at low VCC
XQODIO VCC VCC vcsd VEE npn13G2 Nx=1
XRBYP1 VCC byp VEE rppd w=0.5u l=18.80u b=0
XRBYP2 byp vcsd VEE rppd w=0.5u l=18.80u b=0
XROUT vcsd vcsc VEE rppd w=1.35u l=10.165u b=0
XQOUT vcsc vcsb VCS VEE npn13G2 Nx=4
XQOUT2 vcsc vcsb VCS VEE npn13G2 Nx=1
XQLOAD VCS VCS load VEE npn13G2 Nx=4
XRLOAD load VEE VEE rppd w=2u l=2.70u b=0
XRBLEED VCS VEE VEE rppd w=0.5u l=18.80u b=0
XCCS VCS VEE cap_cmim w=10u l=10u

* ramp clamp: vcsb stays below cref, which hangs from VCC, so VCS follows the room of a
* series-gated stack while VCC rises
XQCM VCC cmb cref VEE npn13G2 Nx=1
XRCM1 VCC cmb VEE rppd w=0.5u l=9.20u b=0
XRCM2 cmb cref VEE rppd w=0.5u l=18.80u b=0
XRCB cref VEE VEE rppd w=1u l=37.65u b=0
XQCA vcsb vcsb ctail VEE npn13G2 Nx=1
XQCB cdio cref ctail VEE npn13G2 Nx=1
XQCD VCC VCC cdio VEE npn13G2 Nx=1
XRCT ctail VEE VEE rppd w=1u l=22.935u b=0

* replica of a gate's reference side at the tail current of one gate
XQSRC level VCS srce VEE npn13G2 Nx=1
XRSRC srce VEE VEE rppd w=1u l=5.68u b=0
XRLEVEL swe level VEE rppd w=0.5u l=17.68u b=0
XQSW casc VREF swe VEE npn13G2 Nx=1
XQCAS half VCC casc VEE npn13G2 Nx=1
XRHALF VCC half VEE rppd w=1u l=8.36u b=0

* replica followers, at the current that puts VREF on the settled mid-swing
XQFOL1 VCC half VREF VEE npn13G2 Nx=4
XQFOL2 VCC half VREF VEE npn13G2 Nx=4
XRTERM VREF VTT VEE rppd w=2.8u l=16.885u b=0
XCREF VREF VCC cap_cmim w=10u l=10u

.ENDS ecl_bias
