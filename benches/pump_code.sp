charge pump current at one code and tune, and each code bit alone, fed by the bias block
.param tune_dc = 1.0
.param bit5 = 1 bit4 = 0 bit3 = 0 bit2 = 1 bit1 = 0 bit0 = 1

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* bias block, its other outputs held at their consumers' input voltages
xbias vdd 0 vdd ibias c_tap c_vco c_cml c_conv c_vco_ptat bias
vc_tap c_tap 0 1.2
vc_vco c_vco 0 {vdd-0.8}
vc_vco_ptat c_vco_ptat 0 {vdd-0.8}
vc_cml c_cml 0 0.65
vc_conv c_conv 0 0.65
cw_ibias ibias 0 8f

* up on, the sink
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vcode5 code5 0 {vdd*bit5}
vcode4 code4 0 {vdd*bit4}
vcode3 code3 0 {vdd*bit3}
vcode2 code2 0 {vdd*bit2}
vcode1 code1 0 {vdd*bit1}
vcode0 code0 0 {vdd*bit0}
vtune tune 0 {tune_dc}
xpump vdd 0 up upb dn dnb lo ibias code5 code4 code3 code2 code1 code0 tune charge_pump

.control
set num_threads=1
op
let sink_ua = -i(vtune)*1e6
print sink_ua
let supply = v(hi)
set level = "$&supply"

* dn on, the source
alter vup dc = 0
alter vupb dc = $level
alter vdn dc = $level
alter vdnb dc = 0
op
let source_ua = i(vtune)*1e6
print source_ua

* each bit alone, sourcing and then sinking
foreach bit 0 1 2 3 4 5
  alter vcode$bit dc = 0
end
foreach bit 0 1 2 3 4 5
  alter vcode$bit dc = $level
  op
  let source_bit$bit = i(vtune)*1e6
  print source_bit$bit
  alter vcode$bit dc = 0
end
alter vup dc = $level
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $level
foreach bit 0 1 2 3 4 5
  alter vcode$bit dc = $level
  op
  let sink_bit$bit = -i(vtune)*1e6
  print sink_bit$bit
  alter vcode$bit dc = 0
end
.endc
.end
