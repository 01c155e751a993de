prescaler alone, clocked by the converter from the tank, loaded by both counters
.param frequency=2.75e9 mc_level=0 amplitude=0.4 common=0.65 source=210
.param settle=2n periods=10
.param cycle={1/frequency}
.param stop={settle + (periods + 1)*3*cycle}
.csparam cycle={cycle}
.csparam stop={stop}
.option method=trap klu

* the driver and the loads are schematics, since this configuration draws the prescaler alone
.include $ROOT/analog/cml_to_cmos.sp
.include $ROOT/analog/program_counter.sp
.include $ROOT/analog/swallow_counter.sp

vconverter vdd_converter 0 {vdd}
vprescaler vdd_prescaler 0 {vdd}
vcounters vdd_counters 0 {vdd}
vground vss 0 0

* tank
* 210 ohm a side is the coil's parallel resistance at Q = 11, the tank's own source impedance
vtank_p source_p vss dc {common} sin({common} {amplitude} {frequency} 0 0 0)
vtank_n source_n vss dc {common} sin({common} {amplitude} {frequency} 0 0 180)
rtank_p source_p tank_p {source}
rtank_n source_n tank_n {source}
cw_tank_p tank_p vss 8f
cw_tank_n tank_n vss 8f
ibias_conv vdd_converter ibias_conv 50u

* converter and prescaler as in pll
xconverter vdd_converter vss tank_p tank_n vco_clk ibias_conv cml_to_cmos
xprescaler vdd_prescaler vss vco_clk mc prescaled prescaler
cw_prescaled prescaled vss 3f

* mc held, through the swallow counter's wire
vmc mc_level_source vss {mc_level*vdd}
rmc mc_level_source mc 1k
cw_mc mc vss 2f

* both counters load prescaled with their clock buffers, p = 15 and s = 0
* the swallow counter's own mc output is left on a node of its own
xprogram vdd_counters vss prescaled vdd_counters vdd_counters vdd_counters vdd_counters div_clk program_counter
xswallow vdd_counters vss prescaled div_clk vss mc_counter swallow_counter
cw_div_clk div_clk vss 15f

* start state of the dynamic nodes, which have no dc solution at ff_cold
.include $ROOT/benches/initial/divider.sp

.control
set num_threads=1
let step_time = cycle / 50
tran $&step_time $&stop 0 $&step_time
set wr_singlescale
wrdata prescaler.txt v(tank_p) v(tank_n) v(vco_clk) v(prescaled)
let start = stop/2
meas tran prescaler_a avg i(vprescaler) from=$&start to=$&stop
let prescaler_ma = -1e3*prescaler_a
print prescaler_ma
.endc
.end
