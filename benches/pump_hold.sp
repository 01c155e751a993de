hold stops the pump and resets the pfd
* div lags ref by 2 ns, so up fires every cycle until hold rises at 40 ns and after it falls at 90 ns
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
rhalf_top vdd half 100k
rhalf_bottom half 0 100k

vreference reference_source 0 pulse(0 {vdd} 2e-9 200p 200p 6.05n 12.5n)
rreference reference_source ref 50
cpad ref 0 1p
cw_ref ref 0 20f
vdivider divider_source 0 pulse(0 {vdd} 4e-9 110p 110p 6.14n 12.5n)
rdivider divider_source div 1k
cw_div div 0 15f

* tune_hold from the control logic, 10 fF of fan-out wire
vhold hold_source 0 pulse(0 {vdd} 40e-9 200p 200p 50n 1)
rhold hold_source hold 1k
cw_hold hold 0 10f

ibias vdd ibias 10u
xpfd vdd 0 ref div hold up upb dn dnb pfd
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
xpump vdd 0 up upb dn dnb hold ibias hi lo hi lo lo lo tune charge_pump
* the pfd armed and clear, the state in which tt and ss_hot rest between edges
* without it the operating point balances each flip-flop's keeper at mid-supply, and at tt dn then ran for most of each cycle before hold
.include $ROOT/benches/initial/pfd.sp
* the preset buffer holds tune during hold, here an ideal source
vtune tune 0 1.0

* a second pump with no bias current, as with pll_en low, up on and tune at mid-rail
xunbiased vdd 0 hi lo lo hi lo lo hi lo hi lo lo lo tune_unbiased charge_pump
vunbiased tune_unbiased 0 0.9
.option method=trap klu

.control
set num_threads=1
tran 10p 115n 0 20p

* charge that the pump takes from tune per cycle, before hold and while held
meas tran free_charge integ i(vtune) from=27.5n to=40n
meas tran hold_charge integ i(vtune) from=52.5n to=90n
meas tran up_held max v(up) from=41n to=90n
meas tran dn_held max v(dn) from=41n to=90n
meas tran reset_held min v(xpfd.reset) from=41n to=90n

* switching time, from up at half supply to 90% of the sink current, on a single-sided pulse
meas tran halfway avg v(half) from=0 to=1n
meas tran sink_current avg i(vtune) from=28.2n to=29n
let settled = 0.9 * sink_current
meas tran switching trig v(up) val=$&halfway rise=1 td=27n targ i(vtune) val=$&settled fall=1 td=27n

* first pulses after release, both flip-flops answer the next edges
meas tran up_after when v(up)=v(half) rise=1 td=90n
meas tran dn_after when v(dn)=v(half) rise=1 td=90n
meas tran unbiased_current avg i(vunbiased) from=60n to=90n

let free_charge_fc = free_charge * 1e15
let hold_charge_fc = hold_charge * 1e15 / 3
let up_held_v = up_held
let dn_held_v = dn_held
let reset_held_v = reset_held
let up_after_ns = up_after * 1e9
let dn_after_ns = dn_after * 1e9
let sink_current_ua = abs(sink_current) * 1e6
let switching_ps = switching * 1e12
let unbiased_current_na = abs(unbiased_current) * 1e9
print sink_current_ua switching_ps free_charge_fc hold_charge_fc up_held_v dn_held_v reset_held_v up_after_ns dn_after_ns unbiased_current_na
.endc
.end
