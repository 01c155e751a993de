vco tank at the lock point, charge kicks into tank_p at successive phases and a feed current step into ctap
.param band=0 tune=1.0
.param period=403.2p settle=12n spacing_cycles=8 phases=24 kick=10f feed_step=20u
.param step_before=24n step_settle=20n step_after=8n
.param kick_rise=4p kick_peak={kick / kick_rise}
.param kick_spacing={spacing_cycles * period + period / phases}
.param double_spacing={spacing_cycles * period + 3 * period / phases}
.param double_start={settle + phases * kick_spacing}
.param double_count={phases / 3}
.param step_start={double_start + double_count * double_spacing}
* the unkicked run reads the pushing and ends a period past its last window, since ngspice may end a run a
* fraction of a step early, and the kicked run ends two periods after the feed step, which its readings stop at
.param pushing=1
.param stop={pushing * (step_start + step_settle + step_after + period) + (1 - pushing) * (step_start + 2 * period)}
.csparam period={period}
.csparam stop={stop}
.csparam settle={settle}
.csparam kick_spacing={kick_spacing}
.csparam double_start={double_start}
.csparam double_spacing={double_spacing}
.csparam step_start={step_start}
.csparam kick_rise={kick_rise}
.csparam step_settle={step_settle}
.csparam step_before={step_before}
.csparam step_after={step_after}
.csparam feed_step={feed_step}
.option method=trap klu

vsupply vdd 0 {vdd}
vground vss 0 0
* the core's own supply branch carries its current
vcore vdd vdd_core 0

* tank as placed in the loop
xcoil tank_p tank_n ctap coil
xvco vdd_core vss tank_p tank_n ctap ibias ibias_ptat vco
xvaractor tank_p tank_n tune vdd varactor
xbank vdd vss tank_p tank_n band1 band0 cap_bank
cw_tank_p tank_p vss 8f
cw_tank_n tank_n vss 8f
cw_ctap ctap vss 20f
cw_ibias_vco ibias vss 20f
cw_ibias_vco_ptat ibias_ptat vss 20f

* next stages
xbuffer vdd vss tank_p tank_n clk_out_p clk_out_n ibias_cml cml_buffer
cw_clk_out_p clk_out_p vss 15f
cw_clk_out_n clk_out_n vss 15f
cadc_p clk_out_p vss 250f
cadc_n clk_out_n vss 250f
cw_ibias_cml ibias_cml vss 20f
xconverter vdd vss tank_p tank_n vco_clk ibias_conv cml_to_cmos
cprescaler vco_clk vss 15f
cw_ibias_conv ibias_conv vss 20f

* the loop's own bias, its pump and tap outputs held at their consumers' input levels
xbias vdd vss vdd ibias_pump ibias_tap ibias ibias_cml ibias_conv ibias_ptat bias
vpump_input ibias_pump vss 0.6
vtap_input ibias_tap vss 1.2

* tune through the loop filter's shunt capacitor
vtune tune_source vss {tune}
rtune tune_source tune 1k
cfilter tune vss 6.8p
cw_tune tune vss 30f

* band code
vband1 band1 vss {vdd * floor(band / 2)}
vband0 band0 vss {vdd * (band - 2 * floor(band / 2))}

* start-up kick
ikick tank_n tank_p pulse(0 1m 0.1n 20p 20p 0.2n 1)

* triangular kicks of the given charge, each a period and a share of a period after the last
* the unkicked run sets kick to zero and so keeps the same breakpoints
ikick_single vss tank_p pulse(0 {kick_peak} {settle} {kick_rise} {kick_rise} 1f {kick_spacing} {phases})
* twice the charge at every third phase of the single kicks, for the linearity check
ikick_double vss tank_p pulse(0 {2 * kick_peak} {double_start} {kick_rise} {kick_rise} 1f {double_spacing} {double_count})
* feed step eight cycles after the last kick, whose phase is read before it, in both runs so that their
* time steps stay alike
* the pushing is read within the unkicked run, as the change of its mean frequency from the
* step_before that ends at the step to the step_after that opens step_settle after it, over feed_step
istep vss ctap pwl(0 0 {step_start} 0 {step_start + 1n} {feed_step})

.control
set num_threads=1
save v(tank_p) v(tank_n)
* 200 steps a cycle
let step_time = period / 200
tran $&step_time $&stop 0 $&step_time
print period settle kick_spacing double_start double_spacing step_start kick_rise step_before step_settle step_after feed_step stop
let difference = v(tank_p) - v(tank_n)
let tank = v(tank_p)
set wr_singlescale
wrdata isf.txt difference tank
.endc
.end
