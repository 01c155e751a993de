charge pump at its lock code and tune with both switches closed, output current noise into tune
.param tune_lock=1.0 bit5=1 bit4=0 bit3=0 bit2=1 bit1=0 bit0=1
.param low=1k high=10g points=5
.csparam low={low}
.csparam high={high}
.csparam points={points}
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vground vss 0 0

* the loop's own bias, its other outputs held at their consumers' input levels
xbias vdd vss vdd ibias_pump ibias_tap ibias_vco ibias_cml ibias_conv ibias_vco_ptat bias
cw_ibias_pump ibias_pump vss 8f
vtap_input ibias_tap vss 1.2
vvco_input ibias_vco vss {vdd - 0.8}
vvco_ptat_input ibias_vco_ptat vss {vdd - 0.8}
vcml_input ibias_cml vss 0.65
vconv_input ibias_conv vss 0.65

* up and dn both high, as through the pfd's reset overlap
vup up vss {vdd}
vupb upb vss 0
vdn dn vss {vdd}
vdnb dnb vss 0
xpump vdd vss up upb dn dnb vss ibias_pump code5 code4 code3 code2 code1 code0 tune charge_pump
vcode5 code5 vss {vdd * bit5}
vcode4 code4 vss {vdd * bit4}
vcode3 code3 vss {vdd * bit3}
vcode2 code2 vss {vdd * bit2}
vcode1 code1 vss {vdd * bit1}
vcode0 code0 vss {vdd * bit0}

* tune held at the lock voltage, its current sensed as a voltage
vhold tune vss dc {tune_lock} ac 1
hsense sense vss vhold 1

.control
set num_threads=1
set filetype=ascii
noise v(sense) vhold dec $&points $&low $&high 1
setplot noise1
write pump_noise.raw
destroy all

* each side alone for its current

alter vdn dc = 0
alter vdnb dc = $&supply
op
let sink_ua = -i(vhold) * 1e6
print sink_ua
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
op
let source_ua = i(vhold) * 1e6
print source_ua
.endc
.end
