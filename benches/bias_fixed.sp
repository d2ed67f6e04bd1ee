ecl_bias_fixed: start-up from a VCC ramp, VREF_FIXED and VCS, VREF_FIXED slope, load of 16 gates at 3 mW

xbias vccb vee vref vcs ecl_bias_fixed
.include design_point.inc
vsupply vcc vccb 0
vvee vee 0 0
vvcc vcc 0 dc {vdd} pwl(0 0 100n {vdd})

* the corner's temperature, to restore it after the slope sweeps
btemperature temperature 0 v=temper

* 16 gates at 3 mW on the outputs, as in the bias bench, with the inputs 150 mV either side of
* the 27 C VREF at every temperature, rising in 50 ps at 1.2 us and falling in 200 ps at 1.3 us
vedge edge 0 pulse(0 1 1.2u 50p 200p 100n 1)
bin in 0 v=max(v(vcc) - vref_below_vcc_v_27c + 0.15 * (2 * v(edge) - 1), 0)
bcascode cascode 0 v=max(v(vcc) - 0.85, 0)
xgin cascode in tail vee npn13G2 Nx={apd_p3_nx} m=16
xgref cascode vref tail vee npn13G2 Nx={apd_p3_nx} m=16
xglevel tail source vee rppd w={apd_p3_level_w} l={apd_p3_level_l} b=0 m=16
xgsource source vcs sourcee vee npn13G2 Nx={apd_p3_nx} m=16
xgemitter sourcee vee vee rppd w={apd_p3_source_emitter_w} l={apd_p3_source_emitter_l} b=0 m=16

.control
set num_threads=1
set band = 0.01

* dc at the corner, as the end of a sweep of VCC from 0 V (self-heating stalls a plain op)
let supply = @vvcc[dc]
let step = supply / 40
set supply_v = $&supply
set sweep_step = $&step
dc vvcc 0 $supply_v $sweep_step
let points = length(v(vcc)) - 1
set last = $&points
let vref_fixed_v = v(vref)[$last]
let vref_fixed_below_vcc_v = v(vcc)[$last] - vref_fixed_v
let vcs_v = v(vcs)[$last]
let vcs_flat_drop_v = v(xbias.flat)[$last]
let source_drop_v = v(xbias.srce)[$last]
let supply_ma = i(vsupply)[$last] * 1e3
print vref_fixed_v vref_fixed_below_vcc_v vcs_v vcs_flat_drop_v source_drop_v supply_ma
set vref_final = $&vref_fixed_v
set vcs_final = $&vcs_v
let corner_celsius = v(temperature)[$last]
set corner_temperature = $&corner_celsius

* the same at -40 and 125 C, then back to the corner's temperature
option temp=-40
dc vvcc 0 $supply_v $sweep_step
let vref_fixed_cold_below_vcc_v = v(vcc)[$last] - v(vref)[$last]
set vref_cold = $&vref_fixed_cold_below_vcc_v
option temp=125
dc vvcc 0 $supply_v $sweep_step
let vref_fixed_hot_below_vcc_v = v(vcc)[$last] - v(vref)[$last]
let vref_fixed_tempco_uv_per_c = ($vref_cold - vref_fixed_hot_below_vcc_v) / 165 * 1e6
echo "vref_fixed_cold_below_vcc_v = $vref_cold"
print vref_fixed_hot_below_vcc_v vref_fixed_tempco_uv_per_c
option temp=$corner_temperature

* start-up from the unpowered state, each output within the band of its dc value from its
* settling time to the end of the window
tran 0.1n 1.4u 0 2n uic
let window = time le 1.19u
let vref_out = window * (abs(v(vref) - $vref_final) gt ($band * $vref_final))
let vcs_out = window * (abs(v(vcs) - $vcs_final) gt ($band * $vcs_final))
let vref_settle_ns = vecmax(time * vref_out) * 1e9
let vcs_settle_ns = vecmax(time * vcs_out) * 1e9
let starts = (vref_settle_ns le 1000) * (vcs_settle_ns le 1000)
print starts vref_settle_ns vcs_settle_ns

* load of 16 reference devices, kick-back at the fast rise and the slow fall
meas tran vref_loaded find v(vref) at=1.19u
meas tran vref_unloaded find v(vref) at=1.29u
meas tran vcs_loaded find v(vcs) at=1.19u
meas tran vcs_unloaded find v(vcs) at=1.29u
let rising = (time ge 1.19u) * (time le 1.29u)
let falling = time ge 1.29u
let vref_load_mv = (vref_unloaded - vref_loaded) * 1e3
let vref_kick_fast_mv = vecmax(rising * abs(v(vref) - vref_loaded)) * 1e3
let vref_kick_slow_mv = vecmax(falling * abs(v(vref) - vref_unloaded)) * 1e3
let vcs_kick_fast_mv = vecmax(rising * abs(v(vcs) - vcs_loaded)) * 1e3
let vcs_kick_slow_mv = vecmax(falling * abs(v(vcs) - vcs_unloaded)) * 1e3
print vref_load_mv vref_kick_fast_mv vref_kick_slow_mv vcs_kick_fast_mv vcs_kick_slow_mv

.endc

.end
