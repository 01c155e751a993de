pfd and pump charge per reference cycle at one phase error, into tune held at the lock voltage
* defaults for a run by hand, the benches set each of them
.param tune_dc=1.0 error=0 first_edge=2n cycles=12 settle=4
.param code5=1 code4=0 code3=0 code2=1 code1=0 code0=1
.param period=12.5n
.param stop={first_edge + cycles*period}
.param average_from={first_edge + settle*period - period/2}
.csparam stop={stop} average_from={average_from} average_to={average_from + (cycles - settle)*period}

vdd vdd 0 {vdd}
vlo lo 0 0

* bias block, its other outputs held at their consumers' input voltages
xbias vdd 0 vdd ibias c_tap c_vco c_cml c_conv c_vco_ptat bias
vc_tap c_tap 0 1.2
vc_vco c_vco 0 {vdd-0.8}
vc_vco_ptat c_vco_ptat 0 {vdd-0.8}
vc_cml c_cml 0 0.65
vc_conv c_conv 0 0.65
cw_ibias ibias 0 8f

* reference through 50 ohm and the top level's wire, divided clock from 1 kOhm like the counter's output
vreference reference_source 0 pulse(0 {vdd} {first_edge - 50p} 100p 100p 6.15n {period})
rreference reference_source ref 50
cw_ref ref 0 20f
vdivider divider_source 0 pulse(0 {vdd} {first_edge + error - 50p} 100p 100p 6.15n {period})
rdivider divider_source div 1k
cw_div div 0 15f

vcode5 code5 0 {code5*vdd}
vcode4 code4 0 {code4*vdd}
vcode3 code3 0 {code3*vdd}
vcode2 code2 0 {code2*vdd}
vcode1 code1 0 {code1*vdd}
vcode0 code0 0 {code0*vdd}

xpfd vdd 0 ref div lo up upb dn dnb pfd
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
xpump vdd 0 up upb dn dnb lo ibias code5 code4 code3 code2 code1 code0 tune charge_pump
* tune is held at the lock voltage through the filter's ripple capacitor, so the pump's output moves as in lock
vtune tune_source 0 {tune_dc}
rtune tune_source tune 100
xc2 tune 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
cw_tune tune 0 30f

* start state of the pfd's dynamic nodes, which have no dc solution at ff_cold
.include $ROOT/benches/initial/pfd.sp

.option method=trap klu
.control
set num_threads=1
tran 2p $&stop 0 10p
meas tran sunk_a avg i(vtune) from=$&average_from to=$&average_to
let charge_fc = sunk_a * 12.5e-9 * 1e15
print charge_fc
.endc
.end
