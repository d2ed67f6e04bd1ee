.SUBCKT ecl_bias_fixed VCC VEE VREF_FIXED VCS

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

* flat current: the sources run at about half the emitter density of XQREP, so their drop
* rises with temperature as fast as the flat drop falls
XQSRC1 level VCS srce VEE npn13G2 Nx=4
XQSRC2 level VCS srce VEE npn13G2 Nx=4
XQSRC3 level VCS srce VEE npn13G2 Nx=4
XQSRC4 level VCS srce VEE npn13G2 Nx=4
XQSRC5 level VCS srce VEE npn13G2 Nx=4
XQSRC6 level VCS srce VEE npn13G2 Nx=4
XQSRC7 level VCS srce VEE npn13G2 Nx=4
XQSRC8 level VCS srce VEE npn13G2 Nx=4
XRSRC srce VEE VEE rppd w=25.55u l=11.53u b=0
XRLEVEL level casce VEE rppd w=3.25u l=7.24u b=0
XQCAS VREF_FIXED tap casce VEE npn13G2 Nx=2

* VCC - VREF_FIXED is the source drop times XRSTR over XRSRC; both are nearly one length, so the
* ratio holds over the resistor corners
XRSTR VCC VREF_FIXED VEE rppd w=3.25u l=11.505u b=0
XCREF VREF_FIXED VCC cap_cmim w=24u l=17u

* cascode base on a divider from VCC, which carries none of the source current, so the cascode
* and the sources share the supply while the clamp still holds VCS down during the ramp
XRTAP VCC tap VEE rppd w=0.5u l=15.92u b=0
XRTAPB1 tap tapb1 VEE rppd w=0.5u l=18.80u b=0
XRTAPB2 tapb1 tapb2 VEE rppd w=0.5u l=18.80u b=0
XRTAPB3 tapb2 VEE VEE rppd w=0.5u l=18.80u b=0

.ENDS ecl_bias_fixed
