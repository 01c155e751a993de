tune preset taps, settling into the filter, varactor and held pump, and released leakage
.option method=trap klu

vdd vdd 0 {vdd}

* settling case, bias copy feeding the string as in the loop
xbias vdd 0 vdd ibias_pump ibias_tap ibias_vco ibias_cml ibias_conv ibias_vco_ptat bias
vvco ibias_vco 0 {vdd-0.8}
vvco_ptat ibias_vco_ptat 0 {vdd-0.8}
vcml ibias_cml 0 0.65
vconv ibias_conv 0 0.65
cw_ibias_tap ibias_tap 0 8f
xpreset vdd 0 ibias_tap ctap hold sel1 sel0 tune tune_preset
xfilter tune 0 loop_filter
xvaractor tank_p tank_n tune vdd varactor
* pump held, code 40, its output paths open while hold is high
xpump vdd 0 0 vdd 0 vdd hold ibias_pump vdd 0 vdd 0 0 0 tune charge_pump
cw_ibias_pump ibias_pump 0 8f
vtank_p tank_p 0 {common}
vtank_n tank_n 0 {common}
* the coil's centre tap at the vco bench's common mode, through the coil and the pair's 1/gm
vctap ctap_source 0 {common}
rctap ctap_source ctap 50
cw_ctap ctap 0 20f
cw_tune tune 0 30f
cw_tune_hold hold 0 10f

* controls through 1 kohm with 100 ps edges
vhold hold_source 0 pwl(0 0 0.5u 0 0.5001u {vdd} 12.5u {vdd} 12.5001u 0 13u 0 13.0001u {vdd} 25u {vdd} 25.0001u 0)
vsel1 sel1_source 0 pwl(0 0 4.5u 0 4.5001u {vdd} 12.5u {vdd})
vsel0 sel0_source 0 pwl(0 0 8.5u 0 8.5001u {vdd} 12.5u {vdd} 12.5001u 0)
rhold hold_source hold 1k
rsel1 sel1_source sel1 1k
rsel0 sel0_source sel0 1k

* tune forced to a rail before each start, vdd before 0.5 us and vss from 12.5 to 13 us
vforce force 0 pwl(0 {vdd} 12.4u {vdd} 12.4001u 0)
vclamp clamp 0 pwl(0 1 0.5u 1 0.5001u 0 12.5u 0 12.5001u 1 13u 1 13.0001u 0)
sforce force tune clamp 0 forcing
.model forcing sw vt=0.5 vh=0.1 ron=10 roff=1e13

* select 01, middle tap, held into a plain capacitor
idecode vdd decode_tap 10u
xdecode vdd 0 decode_tap ctap vdd 0 vdd decode_tune tune_preset
cdecode decode_tune 0 10p

* leakage case, released, tune held by an ideal source
xbias_leak vdd 0 vdd leak_pump leak_tap leak_vco leak_cml leak_conv leak_vco_ptat bias
vleak_pump leak_pump 0 0.6
vleak_vco leak_vco 0 {vdd-0.8}
vleak_vco_ptat leak_vco_ptat 0 {vdd-0.8}
vleak_cml leak_cml 0 0.65
vleak_conv leak_conv 0 0.65
xleak vdd 0 leak_tap ctap 0 vdd 0 leak_tune tune_preset
vleak leak_tune 0 1.0

.control
set num_threads=1

* released leakage over the pump's compliance, 0.3 V to vdd - 0.2 V
dc vleak 0.3 1.7 0.01
let leak_na = i(vleak)*1e9
let inside = v(leak_tune) le (v(vdd)-0.2)
let leak_inside = abs(leak_na)*inside
meas dc preset_leak_na max leak_inside

* a 5 ns largest step in place of 1 ns takes a fifth of the points, the settling times within 0.3%
tran 1n 27u 0 5n
meas tran tap_low_v find v(xpreset.tap_low) at=4u
meas tran tap_mid_v find v(xpreset.tap_mid) at=4u
meas tran tap_high_v find v(ibias_tap) at=4u
meas tran tune_low_v find v(tune) at=4.49u
meas tran tune_high_v find v(tune) at=8.49u
meas tran tune_mid_v find v(tune) at=12.49u
meas tran tune_start_high_v find v(tune) at=16.99u

meas tran decode_tune_v find v(decode_tune) at=10u
meas tran decode_tap_v find v(xdecode.tap_mid) at=10u
let preset_decode_mv = 1e3*(decode_tune_v-decode_tap_v)
print preset_decode_mv

* settling to within 2 mV of the level at the end of each window
let tolerance = 2e-3
let error_rail_down = abs(v(tune)-tune_low_v)
let error_step_up = abs(v(tune)-tune_high_v)
let error_step_down = abs(v(tune)-tune_mid_v)
let error_rail_up = abs(v(tune)-tune_start_high_v)
meas tran end_rail_down when error_rail_down=tolerance cross=last from=0.5u to=4.49u
meas tran end_step_up when error_step_up=tolerance cross=last from=4.5u to=8.49u
meas tran end_step_down when error_step_down=tolerance cross=last from=8.5u to=12.49u
meas tran end_rail_up when error_rail_up=tolerance cross=last from=13u to=16.99u
let settle_rail_down_us = (end_rail_down-0.5e-6)*1e6
let settle_step_up_us = (end_step_up-4.5e-6)*1e6
let settle_step_down_us = (end_step_down-8.5e-6)*1e6
let settle_rail_up_us = (end_rail_up-13e-6)*1e6
let preset_settle_us = max(max(settle_rail_down_us, settle_step_up_us), max(settle_step_down_us, settle_rail_up_us))
let preset_offset_mv = 1e3*max(max(abs(tune_low_v-tap_low_v), abs(tune_high_v-tap_high_v)), abs(tune_mid_v-tap_mid_v))
* step on tune when the loop takes over at 25 us, with the integrating capacitor settled by then
meas tran tune_held_v find v(tune) at=24.99u
meas tran tune_released_v find v(tune) at=27u
let preset_release_mv = 1e3*(tune_released_v-tune_held_v)
print settle_rail_down_us settle_step_up_us settle_step_down_us settle_rail_up_us preset_settle_us preset_offset_mv preset_release_mv
wrdata preset_settling.txt v(tune) v(xfilter.integrator)
.endc
.end
