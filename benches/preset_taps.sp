preset taps at DC, from the bias block, with the middle tap selected and held
vdd vdd 0 {vdd}
xbias vdd 0 vdd ibias_pump ibias_tap ibias_vco ibias_cml ibias_conv bias
vpump ibias_pump 0 0.6
vvco ibias_vco 0 {vdd-0.8}
vcml ibias_cml 0 0.65
vconv ibias_conv 0 0.65
cw_ibias_tap ibias_tap 0 8f
xpreset vdd 0 ibias_tap hold sel1 sel0 tune tune_preset
xfilter tune 0 loop_filter
vhold hold 0 {vdd}
vsel1 sel1 0 0
vsel0 sel0 0 {vdd}

.control
set num_threads=1
op
let tap_low_v = v(xpreset.tap_low)
let tap_mid_v = v(xpreset.tap_mid)
let tap_high_v = v(ibias_tap)
let tune_v = v(tune)
print tap_low_v tap_mid_v tap_high_v tune_v
.endc
.end
