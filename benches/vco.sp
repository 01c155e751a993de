vco tank with its wire loads and next stages, frequency, amplitude and current at one band and tune
.param band=0 tune=1.0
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
* the preset's sense input on ctap (100 kohm into 1 pF) is left out, because with the whole preset on the
* tank the frequency moved by 12 ppm at tt and each run took 70% more cpu time

* the loop's own bias, its pump and tap outputs held at their consumers' input levels
xbias vdd vss vdd ibias_pump ibias_tap ibias ibias_cml ibias_conv ibias_ptat bias
vpump_input ibias_pump vss 0.6
vtap_input ibias_tap vss 1.4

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

.control
set num_threads=1
save v(tank_p) v(tank_n) v(ctap) i(vsupply) i(vcore)
* 12 ns after the settling wait hold 21 rising crossings down to 1.9 GHz, below band 3 at ss_hot
* 6 ps is 50 steps a cycle at 3.3 GHz, and it reads 0.04% lower in frequency than 4 ps at 40% less cpu time
tran 6p 27n 0 6p
let difference = v(tank_p) - v(tank_n)
meas tran start_early when difference=0 rise=1 td=10n
meas tran stop_early when difference=0 rise=11 td=10n
meas tran start when difference=0 rise=1 td=15n
meas tran stop when difference=0 rise=21 td=15n
let frequency_ghz = 20 / (stop - start) / 1e9
let frequency_early_ghz = 10 / (stop_early - start_early) / 1e9
meas tran peak_early max v(tank_p) from=start_early to=stop_early
meas tran trough_early min v(tank_p) from=start_early to=stop_early
meas tran peak max v(tank_p) from=start to=stop
meas tran trough min v(tank_p) from=start to=stop
meas tran common_mode avg v(tank_p) from=start to=stop
meas tran ctap_voltage avg v(ctap) from=start to=stop
meas tran supply_current avg i(vsupply) from=start to=stop
meas tran core_current avg i(vcore) from=start to=stop
let amplitude_v = (peak - trough) / 2
let amplitude_early_v = (peak_early - trough_early) / 2
let current_ma = core_current * 1e3
let supply_ma = -supply_current * 1e3
let common_mode_v = common_mode
print frequency_ghz frequency_early_ghz amplitude_v amplitude_early_v common_mode_v current_ma supply_ma

* tank waveform for the harmonics
* linearize opens a new plot, so it comes after every measure
set wr_singlescale
linearize v(tank_p)
wrdata wave.txt v(tank_p)
.endc
.end
