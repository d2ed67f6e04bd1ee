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
* bypass keeps the diode from saturating it at low VCC. XQLOAD is a diode at dc through XRLB,
* and XCLB drives its base from the follower collector, so it sinks more while VCS rises
XQODIO VCC VCC vcsd VEE npn13G2 Nx=1
XRBYP1 VCC byp VEE rppd w=0.5u l=18.80u b=0
XRBYP2 byp vcsd VEE rppd w=0.5u l=18.80u b=0
XROUT vcsd vcsc VEE rppd w=1.35u l=10.165u b=0
XQOUT vcsc vcsb VCS VEE npn13G2 Nx=4
XQOUT2 vcsc vcsb VCS VEE npn13G2 Nx=1
XQLOAD VCS loadb load VEE npn13G2 Nx=4
XRLOAD load VEE VEE rppd w=2u l=2.70u b=0
XRLB loadb VCS VEE rppd w=0.5u l=3.62u b=0
XCLB loadb vcsc cap_cmim w=18.5u l=18u
XCLOAD load VEE cap_cmim w=37u l=18u
XCVCSB vcsb VEE cap_cmim w=18.5u l=18u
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

* replica of a gate's reference side at four times the tail current of one gate, so that
* half stays low in impedance for the followers
XQSRC level VCS srce VEE npn13G2 Nx=4
XRSRC srce VEE VEE rppd w=4u l=5.655u b=0
XRLEVEL swe level VEE rppd w=2u l=17.525u b=0
XQSW casc VREF swe VEE npn13G2 Nx=4
XQCAS half VCC casc VEE npn13G2 Nx=4
XRHALF VCC half VEE rppd w=4u l=8.325u b=0
XCHALF half VCC cap_cmim w=37u l=18u

* replica followers at the density that puts VREF on the settled mid-swing; they carry the
* termination, the mirror and the sink, and the collector current of each is sensed in its own
* resistor
XQFOL1 fcol1 half VREF VEE npn13G2 Nx=4
XQFOL2 fcol2 half VREF VEE npn13G2 Nx=4
XQFOL3 fcol3 half VREF VEE npn13G2 Nx=4
XQFOL4 fcol4 half VREF VEE npn13G2 Nx=4
XRSENSE1 VCC fcol1 VEE rppd w=2u l=5.52u b=0
XRSENSE2 VCC fcol2 VEE rppd w=2u l=5.52u b=0
XRSENSE3 VCC fcol3 VEE rppd w=2u l=5.52u b=0
XRSENSE4 VCC fcol4 VEE rppd w=2u l=5.52u b=0
XRTERM VREF VTT VEE rppd w=1.4u l=16.92u b=0
XCREF VREF VCC cap_cmim w=10u l=10u

* sink on VREF, mirrored from a diode fed from VREF, so that it tracks the termination; the
* sensed collector current of XQFOL1 drives its base through XCSINK above a few tens of MHz
XRMIR VREF mirb VEE rppd w=2u l=16u b=0
XQMD mirb mirb VTT VEE npn13G2 Nx=1
XRBIAS mirb sinkb VEE rppd w=0.5u l=3.62u b=0
XQSINK VREF sinkb VTT VEE npn13G2 Nx=4
XCSINK sinkb fcol1 cap_cmim w=37u l=18u

.ENDS ecl_bias
