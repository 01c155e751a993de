capacitance that tune sees at the varactor with the tank oscillating, from the charge of a small tune step
.param band=0 tune=1.0 step=0.02
.option method=trap klu

vsupply vdd 0 {vdd}
vground vss 0 0
vcore vdd vdd_core 0

* tank as placed in the loop, with the varactor's tune pin behind an ammeter
xcoil tank_p tank_n ctap coil
xvco vdd_core vss tank_p tank_n ctap ibias ibias_ptat vco
xvaractor tank_p tank_n tune_varactor vdd varactor
vvaractor tune tune_varactor 0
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
vtap_input ibias_tap vss 1.4

* tune steps up by the step and back, from half a step below its level, through a bench resistor into the
* filter's shunt capacitor, which holds tune at the tank's second harmonic as the loop does
vtune tune_source vss pwl(0 {tune - step / 2} 18.2n {tune - step / 2} 18.22n {tune + step / 2}
+ 32.6n {tune + step / 2} 32.62n {tune - step / 2})
* 200 ohm into 3.4 pF and the varactor settles within 1.1 ns, so each plateau is over 10 time constants long at its window
rtune tune_source tune 200
cfilter tune vss 6.8p
cw_tune tune vss 30f

* band code
vband1 band1 vss {vdd * floor(band / 2)}
vband0 band0 vss {vdd * (band - 2 * floor(band / 2))}

* start-up kick
ikick tank_n tank_p pulse(0 1m 0.1n 20p 20p 0.2n 1)

.control
set num_threads=1
save v(tank_p) v(tank_n) v(tune) i(vvaractor)
tran 4p 48n 0 4p
let difference = v(tank_p) - v(tank_n)
let charge = integ(i(vvaractor))
* ten whole tank cycles at the end of each plateau, low, high and low again
meas tran low_start when difference=0 rise=1 td=14n
meas tran low_stop when difference=0 rise=11 td=14n
meas tran high_start when difference=0 rise=1 td=28.4n
meas tran high_stop when difference=0 rise=11 td=28.4n
meas tran again_start when difference=0 rise=1 td=42.8n
meas tran again_stop when difference=0 rise=11 td=42.8n
meas tran charge_low avg charge from=low_start to=low_stop
meas tran charge_high avg charge from=high_start to=high_stop
meas tran charge_again avg charge from=again_start to=again_stop
meas tran tune_low avg v(tune) from=low_start to=low_stop
meas tran tune_high avg v(tune) from=high_start to=high_stop
meas tran tune_again avg v(tune) from=again_start to=again_stop
meas tran peak max v(tank_p) from=high_start to=high_stop
meas tran trough min v(tank_p) from=high_start to=high_stop
* the solver's false current into tune under the tank's swing (note "Whole deck at ss_hot held off lock by
* the solver's tolerance") moves the mean charge steadily, so the step is read against the line through the
* two low plateaus at the high plateau's time
let time_low = (low_start + low_stop) / 2
let time_high = (high_start + high_stop) / 2
let time_again = (again_start + again_stop) / 2
let share = (time_high - time_low) / (time_again - time_low)
let charge_line = charge_low + share * (charge_again - charge_low)
let tune_line = tune_low + share * (tune_again - tune_low)
let tune_step_v = tune_high - tune_line
let load_pf = (charge_high - charge_line) / tune_step_v * 1e12
let drift_fc_per_ns = (charge_again - charge_low) / (time_again - time_low) * 1e6
let frequency_ghz = 10 / (high_stop - high_start) / 1e9
let amplitude_v = (peak - trough) / 2
print load_pf tune_step_v drift_fc_per_ns frequency_ghz amplitude_v
.endc
.end
