ecl_buf_conv_p1 and ecl_buf_conv_p3: chains of six loaded buffers, the waves that the Liberty walk is held to

.param edge_at=1n half_period=5n

vvcc vcc 0 {vdd}
vvee vee 0 0

* A1 starts low, then goes up and down, 50 ps edges, for both chains
vstep step 0 pwl(0 0 {edge_at} 0 {edge_at + 50p} 1 {edge_at + half_period} 1 {edge_at + half_period + 50p} 0)

* a loaded stage: three inputs of its own kind and 0.3 pF on each output; the caller adds the
* next cell, or a third dummy at the end of the chain
.subckt stage_p1 a y vcc vee vtt vref vcs
xcell a y yn vcc vee vtt vref vcs ecl_buf_conv_p1
cy y vee 0.3p
cyn yn vee 0.3p
xdummy1 y dummy1 dummyn1 vcc vee vtt vref vcs ecl_buf_conv_p1
xdummy2 y dummy2 dummyn2 vcc vee vtt vref vcs ecl_buf_conv_p1
xdummy3 yn dummy3 dummyn3 vcc vee vtt vref vcs ecl_buf_conv_p1
xdummy4 yn dummy4 dummyn4 vcc vee vtt vref vcs ecl_buf_conv_p1
xdummy5 yn dummy5 dummyn5 vcc vee vtt vref vcs ecl_buf_conv_p1
.ends

.subckt stage_p3 a y vcc vee vtt vref vcs
xcell a y yn vcc vee vtt vref vcs ecl_buf_conv_p3
cy y vee 0.3p
cyn yn vee 0.3p
xdummy1 y dummy1 dummyn1 vcc vee vtt vref vcs ecl_buf_conv_p3
xdummy2 y dummy2 dummyn2 vcc vee vtt vref vcs ecl_buf_conv_p3
xdummy3 yn dummy3 dummyn3 vcc vee vtt vref vcs ecl_buf_conv_p3
xdummy4 yn dummy4 dummyn4 vcc vee vtt vref vcs ecl_buf_conv_p3
xdummy5 yn dummy5 dummyn5 vcc vee vtt vref vcs ecl_buf_conv_p3
.ends

* p1 chain with its own bias
xbias_p1 vcc vee vtt_p1 vref_p1 vcs_p1 ecl_bias
xvtt_p1 vcc vee vtt_p1 vref_p1 vcs_p1 ecl_vtt
cvtt_p1 vtt_p1 vee 2p
bdrive_p1 drive_p1 0 v = v(vref_p1) + 0.2 * (2 * v(step) - 1)
rdrive_p1 drive_p1 a1_p1 100
x1_p1 a1_p1 y1_p1 yn1_p1 vcc vee vtt_p1 vref_p1 vcs_p1 ecl_buf_conv_p1
x2_p1 y1_p1 y2_p1 vcc vee vtt_p1 vref_p1 vcs_p1 stage_p1
x3_p1 y2_p1 y3_p1 vcc vee vtt_p1 vref_p1 vcs_p1 stage_p1
x4_p1 y3_p1 y4_p1 vcc vee vtt_p1 vref_p1 vcs_p1 stage_p1
x5_p1 y4_p1 y5_p1 vcc vee vtt_p1 vref_p1 vcs_p1 stage_p1
x6_p1 y5_p1 y6_p1 vcc vee vtt_p1 vref_p1 vcs_p1 stage_p1
xend_p1 y6_p1 end_p1 endn_p1 vcc vee vtt_p1 vref_p1 vcs_p1 ecl_buf_conv_p1

* p3 chain with its own bias
xbias_p3 vcc vee vtt_p3 vref_p3 vcs_p3 ecl_bias
xvtt_p3 vcc vee vtt_p3 vref_p3 vcs_p3 ecl_vtt
cvtt_p3 vtt_p3 vee 2p
bdrive_p3 drive_p3 0 v = v(vref_p3) + 0.2 * (2 * v(step) - 1)
rdrive_p3 drive_p3 a1_p3 100
x1_p3 a1_p3 y1_p3 yn1_p3 vcc vee vtt_p3 vref_p3 vcs_p3 ecl_buf_conv_p3
x2_p3 y1_p3 y2_p3 vcc vee vtt_p3 vref_p3 vcs_p3 stage_p3
x3_p3 y2_p3 y3_p3 vcc vee vtt_p3 vref_p3 vcs_p3 stage_p3
x4_p3 y3_p3 y4_p3 vcc vee vtt_p3 vref_p3 vcs_p3 stage_p3
x5_p3 y4_p3 y5_p3 vcc vee vtt_p3 vref_p3 vcs_p3 stage_p3
x6_p3 y5_p3 y6_p3 vcc vee vtt_p3 vref_p3 vcs_p3 stage_p3
xend_p3 y6_p3 end_p3 endn_p3 vcc vee vtt_p3 vref_p3 vcs_p3 ecl_buf_conv_p3

* 1 pA/V from every node to ground lets the operating point of the whole deck converge, since the
* extracted cells hold floating nets. The characteriser's gear method and tolerances keep every stage
* within 0.2 ps of a run with 1 ps steps, where the default method took 50 ps steps through the edges
* and put rising stages up to 8 ps late
.option klu rshunt=1e12 method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save a1_p1 y1_p1 y2_p1 y3_p1 y4_p1 y5_p1 y6_p1 vref_p1 a1_p3 y1_p3 y2_p3 y3_p3 y4_p3 y5_p3 y6_p3 vref_p3
tran 1p 11.2n 0 20p
wrdata chain_waves.txt v(a1_p1) v(y1_p1) v(y2_p1) v(y3_p1) v(y4_p1) v(y5_p1) v(y6_p1) v(vref_p1) v(a1_p3) v(y1_p3) v(y2_p3) v(y3_p3) v(y4_p3) v(y5_p3) v(y6_p3) v(vref_p3)
.endc

.end
