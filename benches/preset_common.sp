preset taps against the tank's common mode, middle tap selected and held
.param common_start=0.45 common_stop=0.85 common_step=0.02
.csparam common_start={common_start}
.csparam common_stop={common_stop}
.csparam common_step={common_step}

vdd vdd 0 {vdd}
xbias vdd 0 vdd ibias_pump ibias_tap ibias_vco ibias_cml ibias_conv ibias_vco_ptat bias
vpump ibias_pump 0 0.6
vvco ibias_vco 0 {vdd-0.8}
vvco_ptat ibias_vco_ptat 0 {vdd-0.8}
vcml ibias_cml 0 0.65
vconv ibias_conv 0 0.65
cw_ibias_tap ibias_tap 0 8f
xpreset vdd 0 ibias_tap ctap hold sel1 sel0 tune tune_preset
xfilter tune 0 loop_filter
* the coil's centre tap, through the wire across the coil
vctap ctap_source 0 0.6
rctap ctap_source ctap 10
cw_ctap ctap 0 20f
vhold hold 0 {vdd}
vsel1 sel1 0 0
vsel0 sel0 0 {vdd}

.control
set num_threads=1
set wr_singlescale
dc vctap $&common_start $&common_stop $&common_step
let common = v(ctap)
let tap_low = v(xpreset.tap_low)
let tap_middle = v(xpreset.tap_mid)
let tap_high = v(ibias_tap)
let held = v(tune)
wrdata taps.txt common tap_low tap_middle tap_high held
let rows = length(common)
print rows
.endc
.end
