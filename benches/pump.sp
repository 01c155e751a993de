pfd, pump and filter held at lock, the divided clock's edge servoed to the pump's balance
* tune rests on the filter and the varactors, and the divided clock's edge moves by the pump's net charge of each cycle,
* most of it a cycle, so that it settles where the pump's charge per cycle nets to zero: the static phase error
.param tune_lock = 1.0
.param reference = 80e6
.param first_edge = 2.1e-9
* the divided clock's edge crosses about 31 ps ahead of the reference's through the pad, so a delay of 32 ps starts it near the nominal balance
.param start_ps = 32

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
rhalf_top vdd half 100k
rhalf_bottom half 0 100k

* reference from the pad, 50 ohm source, 1 pF of pad and ESD, the top level's 20 fF of wire
vreference reference_source 0 pulse(0 {vdd} 2e-9 200p 200p 6.05n 12.5n)
rreference reference_source ref 50
cpad ref 0 1p
cw_ref ref 0 20f

* the edge's delay in ps integrates the pump's current, 0.07 fF moves it 1 ps for each 0.07 fC,
* which takes out about 0.85 of a cycle's net charge at the 0.06 fC/ps that the pump gives at code 40
bdelay 0 delay i = i(vpump)
cdelay delay 0 0.07f
.ic v(delay) = {start_ps}

* divided clock with 110 ps edges, driven from 1 kOhm like a counter's output stage
bdivider divider_source 0 v = {vdd} / 2 * (1 + tanh(40 * sin(2 * pi * {reference} * (time - {first_edge} - v(delay) * 1e-12))))
rdivider divider_source div 1k
cw_div div 0 15f

* pump bias and the code of 40
ibias vdd ibias 10u
cw_ibias ibias 0 8f

xpfd vdd 0 ref div lo up upb dn dnb pfd
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
xpump vdd 0 up upb dn dnb lo ibias hi lo hi lo lo lo pump_out charge_pump
vpump pump_out tune 0
xfilter tune 0 loop_filter
cw_tune tune 0 30f

* the varactors load tune, with the tank held at its common mode
vtank tank 0 0.65
xvaractor tank tank tune vdd varactor

* the pfd armed and clear, the state in which tt and ss_hot rest between edges
* without it the operating point balances each flip-flop's keeper at mid-supply, and the first edges then dump about 9 fC onto tune
.include $ROOT/benches/initial/pfd.sp
.ic v(tune) = {tune_lock} v(xfilter.integrator) = {tune_lock}
.option method=trap klu
.save all @m.xpump.xsink_top.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump.xsink_dump_top.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xpump.xsource_dn.msky130_fd_pr__pfet_01v8[id] @m.xpump.xsource_dump.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
* a 20 ps step misreads the pump's charge by up to 1 fC a cycle, which moved the balance by up to 28 ps
* the edge comes within 0.01 ps of its balance in eight cycles, and the run stops 3.5 ns after the fourteenth edge, once its pulses are read
tran 5p 168n 0 5p

* edges of the last whole cycle, as differences, because meas rounds absolute times to 1 ps
meas tran halfway avg v(half) from=0 to=1n
meas tran ref_edge when v(ref)=v(half) rise=last
meas tran offset trig v(ref) val=$&halfway rise=last targ v(div) val=$&halfway rise=last
meas tran up_rise trig v(ref) val=$&halfway rise=last targ v(up) val=$&halfway rise=last
meas tran up_fall trig v(ref) val=$&halfway rise=last targ v(up) val=$&halfway fall=last
meas tran dn_rise trig v(ref) val=$&halfway rise=last targ v(dn) val=$&halfway rise=last
meas tran dn_fall trig v(ref) val=$&halfway rise=last targ v(dn) val=$&halfway fall=last

* the offset five cycles earlier and the charge of the cycle before the last edge, to show that the servo has settled
let earlier = ref_edge - 5 / 80e6 - 1e-9
let cycle_start = ref_edge - 13.5e-9
let cycle_end = ref_edge - 1e-9
meas tran offset_earlier trig v(ref) val=$&halfway rise=1 td=$&earlier targ v(div) val=$&halfway rise=1 td=$&earlier
meas tran residual integ i(vpump) from=$&cycle_start to=$&cycle_end
meas tran tune_lock_v avg v(tune) from=$&cycle_start to=$&cycle_end

let offset_ps = offset * 1e12
let drift_ps = abs(offset - offset_earlier) * 1e12
let residual_fc = residual * 1e15
let latest_rise = (up_rise + dn_rise + abs(up_rise - dn_rise)) / 2
let earliest_fall = (up_fall + dn_fall - abs(up_fall - dn_fall)) / 2
let overlap_ps = (earliest_fall - latest_rise) * 1e12
print offset_ps drift_ps residual_fc overlap_ps

* on time of each side, the charge of its last pulse onto tune over the current that it steers into the dump node between pulses
* its peak against that current shows whether the pulse is long enough for the steering to switch fully
let pulse_start = ref_edge
let pulse_end = ref_edge + 3e-9
let idle_start = ref_edge - 3e-9
let idle_end = ref_edge - 0.5e-9
let sink_tune = @m.xpump.xsink_top.msky130_fd_pr__nfet_01v8_lvt[id]
let sink_dump = @m.xpump.xsink_dump_top.msky130_fd_pr__nfet_01v8_lvt[id]
let source_tune = abs(@m.xpump.xsource_dn.msky130_fd_pr__pfet_01v8[id])
let source_dump = abs(@m.xpump.xsource_dump.msky130_fd_pr__pfet_01v8[id])
meas tran sink_charge integ sink_tune from=$&pulse_start to=$&pulse_end
meas tran sink_peak max sink_tune from=$&pulse_start to=$&pulse_end
meas tran sink_idle avg sink_dump from=$&idle_start to=$&idle_end
meas tran source_charge integ source_tune from=$&pulse_start to=$&pulse_end
meas tran source_peak max source_tune from=$&pulse_start to=$&pulse_end
meas tran source_idle avg source_dump from=$&idle_start to=$&idle_end
let sink_on_ps = sink_charge / sink_idle * 1e12
let source_on_ps = source_charge / source_idle * 1e12
let on_time_ps = (sink_on_ps + source_on_ps + abs(sink_on_ps - source_on_ps)) / 2
let sink_peak_pct = 100 * sink_peak / sink_idle
let source_peak_pct = 100 * source_peak / source_idle
print sink_on_ps source_on_ps on_time_ps sink_peak_pct source_peak_pct
* an edge still moving by 0.05 ps over the last five cycles prints no static phase error, so that its row fails
if drift_ps lt 0.05
  let static_phase_error_ps = abs(offset) * 1e12 + drift_ps
  print static_phase_error_ps
else
  echo "the divided clock's edge has not settled, so the static phase error is not printed"
end
.endc
.end
