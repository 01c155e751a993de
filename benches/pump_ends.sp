pfd and pump held at lock at the low and high preset taps, the ends of the lock window
* tune is held at each outer tap, and the divided clock's edge moves by the pump's net charge of each cycle,
* most of it a cycle, so that it settles where the pump's charge per cycle nets to zero: the static phase error
.param common = 0.65
.param reference = 80e6
.param first_edge = 2.1e-9
* the divided clock's edge crosses about 31 ps ahead of the reference's through the pad, so a delay of 32 ps starts it near the nominal balance
* at the low tap, and the high tap balances about 12 ps earlier at tt and over the ten samples
.param start_low_ps = 32
.param start_high_ps = 20

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
rhalf_top vdd half 100k
rhalf_bottom half 0 100k

* the taps at this corner, from the bias block and the preset's string on the tank's common mode
xbias vdd 0 vdd ibias_pump ibias_tap ibias_vco ibias_cml ibias_conv ibias_vco_ptat bias
vvco ibias_vco 0 {vdd-0.8}
vvco_ptat ibias_vco_ptat 0 {vdd-0.8}
vcml ibias_cml 0 0.65
vconv ibias_conv 0 0.65
vbias_pump ibias_pump 0 0.6
xpreset vdd 0 ibias_tap ctap vdd lo lo preset_tune tune_preset
vctap ctap 0 {common}
cpreset preset_tune 0 10p

* reference from the pad, 50 ohm source, 1 pF of pad and ESD, the top level's 20 fF of wire
vreference reference_source 0 pulse(0 {vdd} 2e-9 200p 200p 6.05n 12.5n)
rreference reference_source ref 50
cpad ref 0 1p
cw_ref ref 0 20f

* low tap
* the edge's delay in ps integrates the pump's current, 0.07 fF moves it 1 ps for each 0.07 fC,
* which takes out about 0.85 of a cycle's net charge at the 0.06 fC/ps that the pump gives at code 40
bdelay_low 0 delay_low i = i(vtune_low)
cdelay_low delay_low 0 0.07f
.ic v(delay_low) = {start_low_ps}
bdivider_low divider_low_source 0 v = {vdd} / 2 * (1 + tanh(40 * sin(2 * pi * {reference} * (time - {first_edge} - v(delay_low) * 1e-12))))
rdivider_low divider_low_source div_low 1k
cw_div_low div_low 0 15f
xpfd_low vdd 0 ref div_low lo up_low upb_low dn_low dnb_low pfd
cw_up_low up_low 0 3f
cw_upb_low upb_low 0 3f
cw_dn_low dn_low 0 3f
cw_dnb_low dnb_low 0 3f
ibias_low vdd ibias_low 10u
cw_ibias_low ibias_low 0 8f
xpump_low vdd 0 up_low upb_low dn_low dnb_low lo ibias_low hi lo hi lo lo lo tune_low charge_pump
etune_low tune_low_source 0 xpreset.tap_low 0 1
vtune_low tune_low tune_low_source 0

* high tap
bdelay_high 0 delay_high i = i(vtune_high)
cdelay_high delay_high 0 0.07f
.ic v(delay_high) = {start_high_ps}
bdivider_high divider_high_source 0 v = {vdd} / 2 * (1 + tanh(40 * sin(2 * pi * {reference} * (time - {first_edge} - v(delay_high) * 1e-12))))
rdivider_high divider_high_source div_high 1k
cw_div_high div_high 0 15f
xpfd_high vdd 0 ref div_high lo up_high upb_high dn_high dnb_high pfd
cw_up_high up_high 0 3f
cw_upb_high upb_high 0 3f
cw_dn_high dn_high 0 3f
cw_dnb_high dnb_high 0 3f
ibias_high vdd ibias_high 10u
cw_ibias_high ibias_high 0 8f
xpump_high vdd 0 up_high upb_high dn_high dnb_high lo ibias_high hi lo hi lo lo lo tune_high charge_pump
etune_high tune_high_source 0 ibias_tap 0 1
vtune_high tune_high tune_high_source 0

* each pfd armed and clear, the state in which tt and ss_hot rest between edges
* without it the operating point balances each flip-flop's keeper at mid-supply
.ic v(xpfd_low.up_arm) = {vdd} v(xpfd_low.up_eval) = {vdd} v(xpfd_low.up_state) = 0
.ic v(xpfd_low.dn_arm) = {vdd} v(xpfd_low.dn_eval) = {vdd} v(xpfd_low.dn_state) = 0
.ic v(xpfd_high.up_arm) = {vdd} v(xpfd_high.up_eval) = {vdd} v(xpfd_high.up_state) = 0
.ic v(xpfd_high.dn_arm) = {vdd} v(xpfd_high.dn_eval) = {vdd} v(xpfd_high.dn_state) = 0
.option method=trap klu

.control
set num_threads=1
* a 20 ps step misreads the pump's charge by up to 1 fC a cycle, which moves the balance by 20 ps
* the high tap's edge still sits up to 0.13 ps off its balance at the fourth edge, so the five cycles of drift run from the fifth edge to the tenth, where the run stops
tran 5p 116n 0 5p

* the last whole cycle and the one five cycles before it
meas tran halfway avg v(half) from=0 to=1n
meas tran ref_edge when v(ref)=v(half) rise=last
let earlier = ref_edge - 5 / 80e6 - 1e-9
let cycle_start = ref_edge - 13.5e-9
let cycle_end = ref_edge - 1e-9
meas tran tap_low_v avg v(tune_low) from=$&cycle_start to=$&cycle_end
meas tran tap_high_v avg v(tune_high) from=$&cycle_start to=$&cycle_end
meas tran offset_low trig v(ref) val=$&halfway rise=last targ v(div_low) val=$&halfway rise=last
meas tran offset_high trig v(ref) val=$&halfway rise=last targ v(div_high) val=$&halfway rise=last
meas tran earlier_low trig v(ref) val=$&halfway rise=1 td=$&earlier targ v(div_low) val=$&halfway rise=1 td=$&earlier
meas tran earlier_high trig v(ref) val=$&halfway rise=1 td=$&earlier targ v(div_high) val=$&halfway rise=1 td=$&earlier
meas tran charge_low integ i(vtune_low) from=$&cycle_start to=$&cycle_end
meas tran charge_high integ i(vtune_high) from=$&cycle_start to=$&cycle_end

let offset_low_ps = offset_low * 1e12
let offset_high_ps = offset_high * 1e12
let drift_ends_ps = max(abs(offset_low - earlier_low), abs(offset_high - earlier_high)) * 1e12
let charge_ends_fc = max(abs(charge_low), abs(charge_high)) * 1e15
print tap_low_v tap_high_v offset_low_ps offset_high_ps drift_ends_ps charge_ends_fc
* an edge still moving by 0.05 ps over the last five cycles prints no static phase error, so that its row fails
if drift_ends_ps lt 0.05
  let static_phase_error_ends_ps = max(abs(offset_low), abs(offset_high)) * 1e12 + drift_ends_ps
  print static_phase_error_ends_ps
else
  echo "a divided clock's edge has not settled, so the static phase error is not printed"
end
.endc
.end
