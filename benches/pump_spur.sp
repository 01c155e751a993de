tune ripple of the pfd, pump and filter held at lock
* the oscillator and divider are behavioural, N = 31, with the Kvco and lock voltage that the part sets
.param kvco = -200e6
.param tune_lock = 1.0
.param divide = 31
.param reference = 80e6
.param first_edge = 2.1e-9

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
.ic v(phase) = 0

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

* the pfd armed and clear, the state in which tt and ss_hot rest between edges
* without it the operating point balances each flip-flop's keeper at mid-supply
.include $ROOT/benches/initial/pfd.sp
.ic v(tune) = {tune_lock} v(xfilter.integrator) = {tune_lock}
.option method=trap klu

.control
set num_threads=1
tran 20p 2.5u 2.2u 50p
set wr_singlescale
wrdata pump_spur.txt v(tune)
meas tran tune_lock_v avg v(tune) from=2.3u to=2.5u
meas tran tune_ripple_v pp v(tune) from=2.3u to=2.5u
print tune_lock_v tune_ripple_v
.endc
.end
