ecl_buf_conv_p1 and ecl_buf_conv_p3: chains of buffers whose loads all switch one way, sixteen gates on each ecl_bias

.param edge_at=1n half_period=5n

vvcc vcc 0 {vdd}
vvee vee 0 0

* A1 starts low, then goes up and down, 50 ps edges, for every chain
vstep step 0 pwl(0 0 {edge_at} 0 {edge_at + 50p} 1 {edge_at + half_period} 1 {edge_at + half_period + 50p} 0)

* a stage: three inputs of its own kind and the wire capacitance on Y (the caller adds the next cell,
* or a third load at the end of the chain); Y_N carries a capacitor only, as much as Y (the wire and
* three times the input capacitance in the typical Liberty, rounded up: 5 fF for _p1, 13 fF for _p3),
* so that every load of the chain switches the same way
.subckt oneway_p1 a y vcc vee vtt vref vcs wire=0.3p
xcell a y yn vcc vee vtt vref vcs ecl_buf_conv_p1
cy y vee {wire}
cyn yn vee {wire + 15f}
xload1 y load1 loadn1 vcc vee vtt vref vcs ecl_buf_conv_p1
xload2 y load2 loadn2 vcc vee vtt vref vcs ecl_buf_conv_p1
.ends

.subckt oneway_p3 a y vcc vee vtt vref vcs wire=0.3p
xcell a y yn vcc vee vtt vref vcs ecl_buf_conv_p3
cy y vee {wire}
cyn yn vee {wire + 39f}
xload1 y load1 loadn1 vcc vee vtt vref vcs ecl_buf_conv_p3
xload2 y load2 loadn2 vcc vee vtt vref vcs ecl_buf_conv_p3
.ends

* p1 chain, 0.3 pF of wire on each Y. Cells 2 to 6 and their eleven loads, sixteen gates, share one ecl_bias,
* its rating at 3.0 mW; the first cell, which only shapes the edge, has a bias of its own
xbias_p1_wire vcc vee vtt_p1_wire vref_p1_wire vcs_p1_wire ecl_bias
xvtt_p1_wire vcc vee vtt_p1_wire vref_p1_wire vcs_p1_wire ecl_vtt
cvtt_p1_wire vtt_p1_wire vee 2p
xbias1_p1_wire vcc vee vtt1_p1_wire vref1_p1_wire vcs1_p1_wire ecl_bias
xvtt1_p1_wire vcc vee vtt1_p1_wire vref1_p1_wire vcs1_p1_wire ecl_vtt
cvtt1_p1_wire vtt1_p1_wire vee 2p
bdrive_p1_wire drive_p1_wire 0 v = v(vref1_p1_wire) + 0.2 * (2 * v(step) - 1)
rdrive_p1_wire drive_p1_wire a1_p1_wire 100
x1_p1_wire a1_p1_wire y1_p1_wire yn1_p1_wire vcc vee vtt1_p1_wire vref1_p1_wire vcs1_p1_wire ecl_buf_conv_p1
x2_p1_wire y1_p1_wire y2_p1_wire vcc vee vtt_p1_wire vref_p1_wire vcs_p1_wire oneway_p1 wire=0.3p
x3_p1_wire y2_p1_wire y3_p1_wire vcc vee vtt_p1_wire vref_p1_wire vcs_p1_wire oneway_p1 wire=0.3p
x4_p1_wire y3_p1_wire y4_p1_wire vcc vee vtt_p1_wire vref_p1_wire vcs_p1_wire oneway_p1 wire=0.3p
x5_p1_wire y4_p1_wire y5_p1_wire vcc vee vtt_p1_wire vref_p1_wire vcs_p1_wire oneway_p1 wire=0.3p
x6_p1_wire y5_p1_wire y6_p1_wire vcc vee vtt_p1_wire vref_p1_wire vcs_p1_wire oneway_p1 wire=0.3p
xend_p1_wire y6_p1_wire end_p1_wire endn_p1_wire vcc vee vtt_p1_wire vref_p1_wire vcs_p1_wire ecl_buf_conv_p1

* p1 chain, no wire capacitance. Cells 2 to 6 and their eleven loads, sixteen gates, share one ecl_bias,
* its rating at 3.0 mW; the first cell, which only shapes the edge, has a bias of its own
xbias_p1_bare vcc vee vtt_p1_bare vref_p1_bare vcs_p1_bare ecl_bias
xvtt_p1_bare vcc vee vtt_p1_bare vref_p1_bare vcs_p1_bare ecl_vtt
cvtt_p1_bare vtt_p1_bare vee 2p
xbias1_p1_bare vcc vee vtt1_p1_bare vref1_p1_bare vcs1_p1_bare ecl_bias
xvtt1_p1_bare vcc vee vtt1_p1_bare vref1_p1_bare vcs1_p1_bare ecl_vtt
cvtt1_p1_bare vtt1_p1_bare vee 2p
bdrive_p1_bare drive_p1_bare 0 v = v(vref1_p1_bare) + 0.2 * (2 * v(step) - 1)
rdrive_p1_bare drive_p1_bare a1_p1_bare 100
x1_p1_bare a1_p1_bare y1_p1_bare yn1_p1_bare vcc vee vtt1_p1_bare vref1_p1_bare vcs1_p1_bare ecl_buf_conv_p1
x2_p1_bare y1_p1_bare y2_p1_bare vcc vee vtt_p1_bare vref_p1_bare vcs_p1_bare oneway_p1 wire=0
x3_p1_bare y2_p1_bare y3_p1_bare vcc vee vtt_p1_bare vref_p1_bare vcs_p1_bare oneway_p1 wire=0
x4_p1_bare y3_p1_bare y4_p1_bare vcc vee vtt_p1_bare vref_p1_bare vcs_p1_bare oneway_p1 wire=0
x5_p1_bare y4_p1_bare y5_p1_bare vcc vee vtt_p1_bare vref_p1_bare vcs_p1_bare oneway_p1 wire=0
x6_p1_bare y5_p1_bare y6_p1_bare vcc vee vtt_p1_bare vref_p1_bare vcs_p1_bare oneway_p1 wire=0
xend_p1_bare y6_p1_bare end_p1_bare endn_p1_bare vcc vee vtt_p1_bare vref_p1_bare vcs_p1_bare ecl_buf_conv_p1

* p3 chain, 0.3 pF of wire on each Y. Cells 2 to 6 and their eleven loads, sixteen gates, share one ecl_bias,
* its rating at 3.0 mW; the first cell, which only shapes the edge, has a bias of its own
xbias_p3_wire vcc vee vtt_p3_wire vref_p3_wire vcs_p3_wire ecl_bias
xvtt_p3_wire vcc vee vtt_p3_wire vref_p3_wire vcs_p3_wire ecl_vtt
cvtt_p3_wire vtt_p3_wire vee 2p
xbias1_p3_wire vcc vee vtt1_p3_wire vref1_p3_wire vcs1_p3_wire ecl_bias
xvtt1_p3_wire vcc vee vtt1_p3_wire vref1_p3_wire vcs1_p3_wire ecl_vtt
cvtt1_p3_wire vtt1_p3_wire vee 2p
bdrive_p3_wire drive_p3_wire 0 v = v(vref1_p3_wire) + 0.2 * (2 * v(step) - 1)
rdrive_p3_wire drive_p3_wire a1_p3_wire 100
x1_p3_wire a1_p3_wire y1_p3_wire yn1_p3_wire vcc vee vtt1_p3_wire vref1_p3_wire vcs1_p3_wire ecl_buf_conv_p3
x2_p3_wire y1_p3_wire y2_p3_wire vcc vee vtt_p3_wire vref_p3_wire vcs_p3_wire oneway_p3 wire=0.3p
x3_p3_wire y2_p3_wire y3_p3_wire vcc vee vtt_p3_wire vref_p3_wire vcs_p3_wire oneway_p3 wire=0.3p
x4_p3_wire y3_p3_wire y4_p3_wire vcc vee vtt_p3_wire vref_p3_wire vcs_p3_wire oneway_p3 wire=0.3p
x5_p3_wire y4_p3_wire y5_p3_wire vcc vee vtt_p3_wire vref_p3_wire vcs_p3_wire oneway_p3 wire=0.3p
x6_p3_wire y5_p3_wire y6_p3_wire vcc vee vtt_p3_wire vref_p3_wire vcs_p3_wire oneway_p3 wire=0.3p
xend_p3_wire y6_p3_wire end_p3_wire endn_p3_wire vcc vee vtt_p3_wire vref_p3_wire vcs_p3_wire ecl_buf_conv_p3

* p3 chain, no wire capacitance. Cells 2 to 6 and their eleven loads, sixteen gates, share one ecl_bias,
* its rating at 3.0 mW; the first cell, which only shapes the edge, has a bias of its own
xbias_p3_bare vcc vee vtt_p3_bare vref_p3_bare vcs_p3_bare ecl_bias
xvtt_p3_bare vcc vee vtt_p3_bare vref_p3_bare vcs_p3_bare ecl_vtt
cvtt_p3_bare vtt_p3_bare vee 2p
xbias1_p3_bare vcc vee vtt1_p3_bare vref1_p3_bare vcs1_p3_bare ecl_bias
xvtt1_p3_bare vcc vee vtt1_p3_bare vref1_p3_bare vcs1_p3_bare ecl_vtt
cvtt1_p3_bare vtt1_p3_bare vee 2p
bdrive_p3_bare drive_p3_bare 0 v = v(vref1_p3_bare) + 0.2 * (2 * v(step) - 1)
rdrive_p3_bare drive_p3_bare a1_p3_bare 100
x1_p3_bare a1_p3_bare y1_p3_bare yn1_p3_bare vcc vee vtt1_p3_bare vref1_p3_bare vcs1_p3_bare ecl_buf_conv_p3
x2_p3_bare y1_p3_bare y2_p3_bare vcc vee vtt_p3_bare vref_p3_bare vcs_p3_bare oneway_p3 wire=0
x3_p3_bare y2_p3_bare y3_p3_bare vcc vee vtt_p3_bare vref_p3_bare vcs_p3_bare oneway_p3 wire=0
x4_p3_bare y3_p3_bare y4_p3_bare vcc vee vtt_p3_bare vref_p3_bare vcs_p3_bare oneway_p3 wire=0
x5_p3_bare y4_p3_bare y5_p3_bare vcc vee vtt_p3_bare vref_p3_bare vcs_p3_bare oneway_p3 wire=0
x6_p3_bare y5_p3_bare y6_p3_bare vcc vee vtt_p3_bare vref_p3_bare vcs_p3_bare oneway_p3 wire=0
xend_p3_bare y6_p3_bare end_p3_bare endn_p3_bare vcc vee vtt_p3_bare vref_p3_bare vcs_p3_bare ecl_buf_conv_p3

* as in the chain bench: 1 pA/V from every node to ground for the operating point, and the
* characteriser's gear method and tolerances
.option klu rshunt=1e12 method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save a1_p1_wire y1_p1_wire y2_p1_wire y3_p1_wire y4_p1_wire y5_p1_wire y6_p1_wire vref_p1_wire a1_p1_bare y1_p1_bare y2_p1_bare y3_p1_bare y4_p1_bare y5_p1_bare y6_p1_bare vref_p1_bare a1_p3_wire y1_p3_wire y2_p3_wire y3_p3_wire y4_p3_wire y5_p3_wire y6_p3_wire vref_p3_wire a1_p3_bare y1_p3_bare y2_p3_bare y3_p3_bare y4_p3_bare y5_p3_bare y6_p3_bare vref_p3_bare
tran 1p 11.2n 0 20p
wrdata chain_waves.txt v(a1_p1_wire) v(y1_p1_wire) v(y2_p1_wire) v(y3_p1_wire) v(y4_p1_wire) v(y5_p1_wire) v(y6_p1_wire) v(vref_p1_wire) v(a1_p1_bare) v(y1_p1_bare) v(y2_p1_bare) v(y3_p1_bare) v(y4_p1_bare) v(y5_p1_bare) v(y6_p1_bare) v(vref_p1_bare) v(a1_p3_wire) v(y1_p3_wire) v(y2_p3_wire) v(y3_p3_wire) v(y4_p3_wire) v(y5_p3_wire) v(y6_p3_wire) v(vref_p3_wire) v(a1_p3_bare) v(y1_p3_bare) v(y2_p3_bare) v(y3_p3_bare) v(y4_p3_bare) v(y5_p3_bare) v(y6_p3_bare) v(vref_p3_bare)
.endc

.end
