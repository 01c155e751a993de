pfd, pump and filter held at lock around a phase-domain oscillator
* the oscillator and divider are behavioural: Kvco = -200 MHz/V about 1.0 V, N = 31
.param kvco = -200e6
.param tune_lock = 1.0
.param divide = 31
.param reference = 80e6
.param first_edge = 2.1e-9
* the divided clock starts this much behind the reference, near its place in lock, so that 1.5 us settles
.param start_ps = 40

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

* divider phase, the oscillator's phase lead over N times the reference in oscillator cycles
bphase 0 phase i = {kvco} * (v(tune) - {tune_lock})
cphase phase 0 1
.ic v(phase) = {-start_ps * 1e-12 * reference * divide}

* divided clock with 110 ps edges, driven from 1 kOhm like a counter's output stage
bdivider divider_source 0 v = {vdd} / 2 * (1 + tanh(40 * sin(2 * pi * ({reference} * (time - {first_edge}) + v(phase) / {divide}))))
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
xpump vdd 0 up upb dn dnb lo ibias hi lo hi lo lo lo tune charge_pump
xfilter tune 0 loop_filter
cw_tune tune 0 30f

* the varactors load tune, with the tank held at its common mode
vtank tank 0 0.65
xvaractor tank tank tune vdd varactor

.ic v(tune) = {tune_lock} v(xfilter.integrator) = {tune_lock}
.option method=trap

.control
set num_threads=1
* a 20 ps step misreads the pump's charge by up to 1 fC a cycle, which moved the balance by up to 28 ps
tran 5p 1.5u 0 5p

* edges of the last whole cycle, as differences, because meas rounds absolute times to 1 ps
meas tran halfway avg v(half) from=0 to=1n
meas tran ref_edge when v(ref)=v(half) rise=last
meas tran offset trig v(ref) val=$&halfway rise=last targ v(div) val=$&halfway rise=last
meas tran up_rise trig v(ref) val=$&halfway rise=last targ v(up) val=$&halfway rise=last
meas tran up_fall trig v(ref) val=$&halfway rise=last targ v(up) val=$&halfway fall=last
meas tran dn_rise trig v(ref) val=$&halfway rise=last targ v(dn) val=$&halfway rise=last
meas tran dn_fall trig v(ref) val=$&halfway rise=last targ v(dn) val=$&halfway fall=last

* the same offset 40 cycles earlier, to show that the loop has settled
let earlier = ref_edge - 40 / 80e6 - 1e-9
meas tran offset_earlier trig v(ref) val=$&halfway rise=1 td=$&earlier targ v(div) val=$&halfway rise=1 td=$&earlier

let static_phase_error_ps = abs(offset) * 1e12
let offset_ps = offset * 1e12
let drift_ps = (offset - offset_earlier) * 1e12
let latest_rise = (up_rise + dn_rise + abs(up_rise - dn_rise)) / 2
let earliest_fall = (up_fall + dn_fall - abs(up_fall - dn_fall)) / 2
let overlap_ps = (earliest_fall - latest_rise) * 1e12
meas tran tune_lock_v avg v(tune) from=$&earlier to=1.5u
print static_phase_error_ps offset_ps drift_ps overlap_ps
.endc
.end
