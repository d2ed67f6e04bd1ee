ecl_bias: start-up from a VCC ramp, VREF and VCS, VREF slope, load of 16 gates at 3 mW, VTT load

xbias vccb vee vttb vref vcs ecl_bias
xvtt vccv vee vtt vref vcs ecl_vtt
.include design_point.inc
vsupply vcc vccb 0
vsupply_vtt vcc vccv 0
vsink vttb vtt 0
vvee vee 0 0

* one sweep variable: VCC rises with it to {vdd} at 1, then the load of the row's followers,
* pushed into VTT from VCC, rises to 12 mA at 2, so the load never meets a VCC that is still
* low; VCC starts a few mV up, where the loop of ecl_vtt converges, and the transient ramps
* it in 100 ns
vsweep sweep 0 dc 0 pwl(0 0 100n 1)
bvcc vcc 0 v={vdd} * min(max(v(sweep), 0.004), 1)
bload vcc vtt i=12m * max(v(sweep) - 1, 0)

* the corner's temperature, to restore it after the slope sweeps
btemperature temperature 0 v=temper

* 16 gates at 3 mW on the tracks, each device of the 16 merged by m, switch collectors
* where the cascodes hold them, each source with its level resistor
* inputs 150 mV either side of the nominal VREF at each temperature, rising in 50 ps at 1.2 us
* and falling in 200 ps at 1.3 us, after the start-up window
vedge edge 0 pulse(0 1 1.2u 50p 200p 100n 1)
bin in 0 v=max(v(vcc) - (vref_below_vcc_v_27c - vref_slope_mv_per_c * 1m * (temper - 27)) + 0.15 * (2 * v(edge) - 1), 0)
bcascode cascode 0 v=max(v(vcc) - 0.85, 0)
xgin cascode in tail vee npn13G2 Nx={apd_p3_nx} m=16
xgref cascode vref tail vee npn13G2 Nx={apd_p3_nx} m=16
xglevel tail source vee rppd w={apd_p3_level_w} l={apd_p3_level_l} b=0 m=16
xgsource source vcs sourcee vee npn13G2 Nx={apd_p3_nx} m=16
xgemitter sourcee vee vee rppd w={apd_p3_source_emitter_w} l={apd_p3_source_emitter_l} b=0 m=16

.control
set num_threads=1
set band = 0.01

* dc at the corner as the end of the sweep, which converges where a plain op from zero can fail
* (self-heating of the HBTs), then VTT at 12 mA of load
dc vsweep 0 2 0.025
set top = 40
set end = 80
let vref_v = v(vref)[$top]
let vref_below_vcc_v = v(vcc)[$top] - vref_v
let vcs_v = v(vcs)[$top]
let vcs_flat_drop_v = v(xbias.flat)[$top]
let vtt_v = v(vtt)[$top]
let supply_ma = i(vsupply)[$top] * 1e3
let vtt_sink_ma = i(vsink)[$top] * 1e3
let vtt_supply_ma = i(vsupply_vtt)[$top] * 1e3
let vtt_below_vcc_v = v(vcc)[$top] - vtt_v
print vref_v vref_below_vcc_v vcs_v vcs_flat_drop_v vtt_v vtt_below_vcc_v supply_ma vtt_sink_ma vtt_supply_ma
let vtt_loaded_v = v(vtt)[$end]
let vtt_load_mv = abs(vtt_loaded_v - vtt_v) * 1e3
print vtt_loaded_v vtt_load_mv
set vref_final = $&vref_v
set vcs_final = $&vcs_v
set vtt_final = $&vtt_v
let corner_celsius = v(temperature)[$top]
set corner_temperature = $&corner_celsius

* vref slope from two more sweeps at -40 and 125 C, then back to the corner's temperature
option temp=-40
dc vsweep 0 1 0.025
let vref_cold_below_vcc_v = v(vcc)[$top] - v(vref)[$top]
set vref_cold = $&vref_cold_below_vcc_v
option temp=125
dc vsweep 0 1 0.025
let vref_hot_below_vcc_v = v(vcc)[$top] - v(vref)[$top]
let vref_tempco_uv_per_c = ($vref_cold - vref_hot_below_vcc_v) / 165 * 1e6
echo "vref_cold_below_vcc_v = $vref_cold"
print vref_hot_below_vcc_v vref_tempco_uv_per_c
option temp=$corner_temperature

* start-up from the unpowered state (uic, every node at 0 V like VCC at t = 0), each node
* within the band of its dc value from its settling time to the end of the window
tran 0.1n 1.4u 0 2n uic
let window = time le 1.19u
let vref_out = window * (abs(v(vref) - $vref_final) gt ($band * $vref_final))
let vcs_out = window * (abs(v(vcs) - $vcs_final) gt ($band * $vcs_final))
let vtt_out = window * (abs(v(vtt) - $vtt_final) gt ($band * $vtt_final))
let vref_settle_ns = vecmax(time * vref_out) * 1e9
let vcs_settle_ns = vecmax(time * vcs_out) * 1e9
let vtt_settle_ns = vecmax(time * vtt_out) * 1e9
let starts = (vref_settle_ns le 1000) * (vcs_settle_ns le 1000) * (vtt_settle_ns le 1000)
print starts vref_settle_ns vcs_settle_ns vtt_settle_ns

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
