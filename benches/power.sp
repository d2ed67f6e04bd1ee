ecl_buf_conv_p1 and ecl_buf_conv_p3: power from VCC, both input states

* bias cells behind a controlled source, so their current stays out of the buffers' ammeters
vvcc vcc 0 {vdd}
vvee vee 0 0
efixture vccfix 0 vcc 0 1
xfixbias vccfix vee vtt vref vcs ecl_bias
xfixvtt vccfix vee vtt vref vcs ecl_vtt

* input 0.2 V either side of VREF, the state set by the sweep of vstate
vstate state 0 0
bin in 0 v='v(vref) + 0.2 * v(state)'

vsupply_p1 vcc vcc_p1 0
xp1 in y_p1 yn_p1 vcc_p1 vee vtt vref vcs ecl_buf_conv_p1
vsupply_p3 vcc vcc_p3 0
xp3 in y_p3 yn_p3 vcc_p3 vee vtt vref vcs ecl_buf_conv_p3

.control
set num_threads=1
dc vstate -1 1 2
let power_p1 = i(vsupply_p1) * v(vcc) * 1e3
let power_p3 = i(vsupply_p3) * v(vcc) * 1e3
print power_p1 power_p3
let buf_conv_p1_mw = vecmax(power_p1)
let buf_conv_p3_mw = vecmax(power_p3)
print buf_conv_p1_mw buf_conv_p3_mw
.endc
.end
