divider from the tank to div_clk

.param frequency=2.48e9 swallow_level=0 amplitude=0.4 common=0.65 source=210
.param settle=5n intervals=5
.param cycle={1/frequency}
.param stop={settle + (intervals + 1.5)*31*cycle}
.option method=trap klu

* supplies, one a block
vconverter vdd_converter 0 {vdd}
vprescaler vdd_prescaler 0 {vdd}
vprogram vdd_program 0 {vdd}
vswallow vdd_swallow 0 {vdd}
vground vss 0 0

* tank
* 210 ohm a side is the coil's parallel resistance at Q = 11, so the converter sees the tank's own source impedance
vtank_p source_p vss dc {common} sin({common} {amplitude} {frequency} 0 0 0)
vtank_n source_n vss dc {common} sin({common} {amplitude} {frequency} 0 0 180)
rtank_p source_p tank_p {source}
rtank_n source_n tank_n {source}
cw_tank_p tank_p vss 8f
cw_tank_n tank_n vss 8f

* bias current, drawn from the converter's supply so that the converter current includes its 50 uA
ibias_conv vdd_converter ibias_conv 50u
cw_ibias_conv ibias_conv vss 20f

* divider chain as in pll
xconverter vdd_converter vss tank_p tank_n vco_clk ibias_conv cml_to_cmos
xprescaler vdd_prescaler vss vco_clk mc prescaled prescaler
cw_prescaled prescaled vss 3f
cw_mc mc vss 2f
xprogram vdd_program vss prescaled program3 program2 program1 program0 div_clk program_counter
xswallow vdd_swallow vss prescaled div_clk swallow mc swallow_counter
cw_div_clk div_clk vss 15f

* start state of the dynamic nodes, which have no dc solution at ff_cold
.include $ROOT/benches/initial/divider.sp

* p = 15 and s from swallow_level
vprogram3 program3 vss {vdd}
vprogram2 program2 vss {vdd}
vprogram1 program1 vss {vdd}
vprogram0 program0 vss {vdd}
vswallow_level swallow_in vss {swallow_level*vdd}
rswallow swallow_in swallow 1k

* pfd input inverter on div_clk, as in pfd
xn_pfd pfd_in div_clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_pfd pfd_in div_clk vdd_pfd vdd_pfd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
vpfd vdd_pfd 0 {vdd}

.tran {cycle/50} {stop} 0 {cycle/50}

.control
set num_threads=1
set wr_singlescale
run
wrdata divider.txt v(tank_p) v(tank_n) v(div_clk) v(source_p) v(source_n) v(vco_clk) v(prescaled)

* currents over the second half, well after start-up
let stop = time[length(time) - 1]
let start = stop/2
meas tran converter_a avg i(vconverter) from=$&start to=$&stop
meas tran prescaler_a avg i(vprescaler) from=$&start to=$&stop
meas tran program_a avg i(vprogram) from=$&start to=$&stop
meas tran swallow_a avg i(vswallow) from=$&start to=$&stop
meas tran mc_peak max v(mc) from=$&start to=$&stop
let converter_ma = -1e3*converter_a
let prescaler_ma = -1e3*prescaler_a
let counters_ma = -1e3*(program_a + swallow_a)
let mc_peak_v = mc_peak
print converter_ma prescaler_ma counters_ma mc_peak_v
.endc
.end
