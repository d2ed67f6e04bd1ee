.SUBCKT ecl_vtt VCC VEE VTT VREF VCS

* replica of the apd.p1 output stage, its pull-downs on the real VTT
XQRSRC rsrc VCS rsre VEE npn13G2 Nx=1
XRRSRC rsre VEE VEE rppd w=1u l=5.68u b=0
XRRLEV rtail rsrc VEE rppd w=1u l=35.43u b=0
XQRSW rcas VREF rtail VEE npn13G2 Nx=1
XQRCAS rlow VCC rcas VEE npn13G2 Nx=1
XRRCL VCC rlow VEE rppd w=1u l=16.98u b=0
XRRCH VCC rhigh VEE rppd w=1u l=16.98u b=0
XQFH soff rhigh yh VEE npn13G2 Nx=1
XQFL son rlow yl VEE npn13G2 Nx=1
XQPH yh yl eh VEE npn13G2 Nx=1
XQPL yl yh el VEE npn13G2 Nx=1
XRPH eh VTT VEE rppd w=1u l=19.08u b=0
XRPL el VTT VEE rppd w=1u l=19.08u b=0

* sense, five units in the off branch and three in the on branch
XRSOFF1 VCC soff1 VEE rppd w=1u l=2.05u b=0
XRSOFF2 soff1 soff2 VEE rppd w=1u l=2.05u b=0
XRSOFF3 soff2 soff3 VEE rppd w=1u l=2.05u b=0
XRSOFF4 soff3 soff4 VEE rppd w=1u l=2.05u b=0
XRSOFF5 soff4 soff VEE rppd w=1u l=2.05u b=0
XRSON1 VCC son1 VEE rppd w=1u l=2.05u b=0
XRSON2 son1 son2 VEE rppd w=1u l=2.05u b=0
XRSON3 son2 son VEE rppd w=1u l=2.05u b=0

* first pair, with the start-up input beside the off side
XQ1A c1a soff t1 VEE npn13G2 Nx=1
XQ1B c1b son t1 VEE npn13G2 Nx=1
XQSU c1a st t1 VEE npn13G2 Nx=2
XRT1 t1 VEE VEE rppd w=0.5u l=44.49u b=0
XRL1A VCC c1a VEE rppd w=0.5u l=6.15u b=0
XRL1B VCC c1b VEE rppd w=0.5u l=6.15u b=0

* second pair
XQ2A c2a c1a t2 VEE npn13G2 Nx=1
XQ2B c2b c1b t2 VEE npn13G2 Nx=1
XRT2 t2 VEE VEE rppd w=0.5u l=46.44u b=0
XRL2A VCC c2a VEE rppd w=0.5u l=6.73u b=0
XRL2B VCC c2b VEE rppd w=0.5u l=6.73u b=0

* third pair
XQ3A c3a c2a t3 VEE npn13G2 Nx=1
XQ3B c3b c2b t3 VEE npn13G2 Nx=1
XRT3 t3 VEE VEE rppd w=0.5u l=46.44u b=0
XRL3A VCC c3a VEE rppd w=0.5u l=6.34u b=0
XRL3B VCC c3b VEE rppd w=0.5u l=6.34u b=0

* bridge into the shunt drive
* the mirror's emitter resistors come out of XREB, so na stays level with sb over temperature;
* their drop, not the vbe of one emitter, sets the mirror ratio under mismatch
XQBA VCC c3b ba VEE npn13G2 Nx=1
XQBB VCC c3a bb VEE npn13G2 Nx=1
XREA ba sb VEE rppd w=0.5u l=47u b=0
XREB bb na VEE rppd w=0.5u l=46.43u b=0
XQDA na na nm VEE npn13G2 Nx=1
XQDM nm nm em VEE npn13G2 Nx=1
XREM em VEE VEE rppd w=1u l=22.94u b=0
XQMO ms nm eo VEE npn13G2 Nx=1
XREO eo VEE VEE rppd w=1u l=22.94u b=0
XQDS sb sb ms VEE npn13G2 Nx=1

* darlington driver, its collector one diode above VTT
XQD dc sb sbb VEE npn13G2 Nx=1
XRBB sbb VEE VEE rppd w=1u l=19.08u b=0
XRPU VCC dc VEE rppd w=1u l=21.4u b=0
XQDC dc dc VTT VEE npn13G2 Nx=4
XRX dc sbb VEE rppd w=0.5u l=28.92u b=0

* bleed across the driver's base junction, so that sb and the Miller capacitor discharge with VCC
* and a power-up after a power-down starts from sb at VEE; XREA carries its current at balance
XRBLEED sb sbb VEE rppd w=0.5u l=194.34u b=0

* start-up reference, two diodes above VTT and apart from the driver collector
XRSU VCC st VEE rppd w=0.5u l=38.65u b=0
XQDSU1 st st su VEE npn13G2 Nx=1
XQDSU2 su su VTT VEE npn13G2 Nx=1

* shunt
XQSH1 VTT sbb VEE VEE npn13G2 Nx=4
XQSH2 VTT sbb VEE VEE npn13G2 Nx=4
XQSH3 VTT sbb VEE VEE npn13G2 Nx=4
XQSH4 VTT sbb VEE VEE npn13G2 Nx=4
XQSH5 VTT sbb VEE VEE npn13G2 Nx=4
XQSH6 VTT sbb VEE VEE npn13G2 Nx=4
XRST VTT VEE VEE rppd w=1u l=17.91u b=0

* miller capacitor and decoupling
XCM1 sb VTT cap_cmim w=49u l=18u
XCM2 sb VTT cap_cmim w=49u l=18u
XCD1 VTT VEE cap_cmim w=25u l=16u

.ENDS ecl_vtt
