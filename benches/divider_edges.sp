divider and pfd at 2.48 GHz, edges of every node on the paths from the tank and the reference to the pump switches
.param frequency=2.48e9 amplitude=0.6 common=0.61 source=210 tune_lock=1.0
.param settle=5n periods=2 reference=80e6 reference_delay=7n
.param bit5=1 bit4=0 bit3=0 bit2=1 bit1=0 bit0=1
.param swallow_level=1
.param cycle={1/frequency}
.param stop={settle + periods / reference}
.csparam cycle={cycle}
.csparam stop={stop}
.option method=trap klu

vsupply vdd 0 {vdd}
vground vss 0 0

* tank at the lock point's amplitude and common mode through the coil's parallel resistance
vtank_p source_p vss dc {common} sin({common} {amplitude} {frequency} 0 0 0)
vtank_n source_n vss dc {common} sin({common} {amplitude} {frequency} 0 0 180)
rtank_p source_p tank_p {source}
rtank_n source_n tank_n {source}
cw_tank_p tank_p vss 8f
cw_tank_n tank_n vss 8f
ibias_conv vdd ibias_conv 50u
cw_ibias_conv ibias_conv vss 20f

* divider chain as in pll, p = 15
xconverter vdd vss tank_p tank_n vco_clk ibias_conv cml_to_cmos
xprescaler vdd vss vco_clk mc prescaled prescaler
cw_prescaled prescaled vss 3f
cw_mc mc vss 2f
xprogram vdd vss prescaled vdd vdd vdd vdd div_clk program_counter
xswallow vdd vss prescaled div_clk swallow mc swallow_counter
* s from swallow_level, 1 for n = 31 and 0 for n = 30
vswallow_level swallow_in vss {swallow_level*vdd}
rswallow swallow_in swallow 1k
cw_div_clk div_clk vss 15f

* reference from the pad, 50 ohm source, 1 pF of pad and ESD, the top level's 20 fF of wire
vreference reference_source vss pulse(0 {vdd} {reference_delay} 200p 200p {0.5 / reference - 200p} {1 / reference})
rreference reference_source ref 50
cpad ref vss 1p
cw_ref ref vss 20f

* pfd with the pump as its load, tune held at the lock voltage
xpfd vdd vss ref div_clk vss up upb dn dnb pfd
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
ibias_pump vdd ibias_pump 10u
cw_ibias_pump ibias_pump vss 8f
xpump vdd vss up upb dn dnb vss ibias_pump code5 code4 code3 code2 code1 code0 tune charge_pump
vcode5 code5 vss {vdd * bit5}
vcode4 code4 vss {vdd * bit4}
vcode3 code3 vss {vdd * bit3}
vcode2 code2 vss {vdd * bit2}
vcode1 code1 vss {vdd * bit1}
vcode0 code0 vss {vdd * bit0}
vtune tune vss {tune_lock}

* start state of the dynamic nodes, which have no dc solution at ff_cold
.include $ROOT/benches/initial/divider.sp
.include $ROOT/benches/initial/pfd.sp

.control
set num_threads=1
* 50 steps a tank cycle
let step_time = cycle / 50
tran $&step_time $&stop 0 $&step_time
set wr_singlescale
wrdata edges.txt v(xconverter.swing) v(xconverter.square) v(vco_clk) v(xprescaler.a) v(xprescaler.a_bar)
+ v(xprescaler.out_drive) v(prescaled) v(xprogram.clock_bar) v(xprogram.clock) v(xprogram.tc_stored)
+ v(xprogram.tc_bar) v(div_clk) v(xpfd.div_b) v(xpfd.clock_div) v(xpfd.dn_eval) v(xpfd.dn_state)
+ v(xpfd.dn_pass) v(dnb) v(dn) v(ref) v(xpfd.ref_b) v(xpfd.clock_ref) v(xpfd.up_eval) v(xpfd.up_state)
+ v(xpfd.up_middle) v(up)
.endc
.end
