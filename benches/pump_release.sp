step on tune when tune_hold falls, at the low and the high preset tap
* the preset holds tune at the tap with the pfd, pump, filter and varactors on it, as in the loop,
* and the reference and divided clock are aligned as in lock, so that tune moves only by the release
.param common = 0.65
.param high = 0
.param release = 100n

vdd vdd 0 {vdd}
xbias vdd 0 vdd ibias_pump ibias_tap ibias_vco ibias_cml ibias_conv ibias_vco_ptat bias
vvco ibias_vco 0 {vdd-0.8}
vvco_ptat ibias_vco_ptat 0 {vdd-0.8}
vcml ibias_cml 0 0.65
vconv ibias_conv 0 0.65
cw_ibias_tap ibias_tap 0 8f
cw_ibias_pump ibias_pump 0 8f

* the coil's centre tap at the tank's common mode
vctap ctap_source 0 {common}
rctap ctap_source ctap 50
cw_ctap ctap 0 20f

* tune_sel 00 is the low tap and 10 the high one, tune_hold falls with a 100 ps edge through 1 kOhm
vsel1 sel1_source 0 {high * vdd}
rsel1 sel1_source sel1 1k
vsel0 sel0 0 0
vhold hold_source 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)
rhold hold_source hold 1k
cw_hold hold 0 10f

* reference from the pad and divided clock from a counter, aligned
vreference reference_source 0 pulse(0 {vdd} 2e-9 200p 200p 6.05n 12.5n)
rreference reference_source ref 50
cpad ref 0 1p
cw_ref ref 0 20f
vdivider divider_source 0 pulse(0 {vdd} 2.045e-9 110p 110p 6.14n 12.5n)
rdivider divider_source div 1k
cw_div div 0 15f

xpfd vdd 0 ref div hold up upb dn dnb pfd
* the pfd held clear, with both flip-flops disarmed by the reset that hold forces
.ic v(xpfd.up_arm) = 0 v(xpfd.up_eval) = {vdd} v(xpfd.up_state) = 0
.ic v(xpfd.dn_arm) = 0 v(xpfd.dn_eval) = {vdd} v(xpfd.dn_state) = 0
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
* code 40, with the charge from the pump and from the preset read apart
xpump vdd 0 up upb dn dnb hold ibias_pump vdd 0 vdd 0 0 0 pump_out charge_pump
vpump pump_out tune 0
xpreset vdd 0 ibias_tap ctap hold sel1 sel0 preset_out tune_preset
vpreset preset_out tune 0
xfilter tune 0 loop_filter
vtank tank 0 {common}
xvaractor tank tank tune vdd varactor
cw_tune tune 0 30f

.option method=trap klu
.control
set num_threads=1
* the operating point is the state after a long hold, with the integrating capacitor at the tap
alterparam high = 0
reset
tran 10p 150n 0 20p
meas tran held_low avg v(tune) from=87.5n to=100n
meas tran released_low avg v(tune) from=112.5n to=125n
meas tran pump_charge_low integ i(vpump) from=99n to=150n
meas tran preset_charge_low integ i(vpreset) from=99n to=150n

alterparam high = 1
reset
tran 10p 150n 0 20p
meas tran held_high avg v(tune) from=87.5n to=100n
meas tran released_high avg v(tune) from=112.5n to=125n
meas tran pump_charge_high integ i(vpump) from=99n to=150n
meas tran preset_charge_high integ i(vpreset) from=99n to=150n

let release_tap_low_v = tran1.held_low
let release_tap_high_v = held_high
let release_step_low_mv = (tran1.released_low - tran1.held_low) * 1e3
let release_step_high_mv = (released_high - held_high) * 1e3
let pump_charge_low_fc = tran1.pump_charge_low * 1e15
let pump_charge_high_fc = pump_charge_high * 1e15
let preset_charge_low_fc = tran1.preset_charge_low * 1e15
let preset_charge_high_fc = preset_charge_high * 1e15
let release_step_mv = max(abs(release_step_low_mv), abs(release_step_high_mv))
print release_tap_low_v release_tap_high_v release_step_low_mv release_step_high_mv pump_charge_low_fc pump_charge_high_fc preset_charge_low_fc preset_charge_high_fc release_step_mv
.endc
.end
