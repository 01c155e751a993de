vco feed current from pll_en with the tank held at its common mode, for the feed filter's settling
.option method=trap klu

vsupply vdd 0 {vdd}
vground vss 0 0
vcore vdd vdd_core 0
ven pll_en vss pwl(0 0 1u 0 1.01u {vdd})

xbias vdd vss pll_en ibias_pump ibias_tap ibias ibias_cml ibias_conv ibias_ptat bias
vpump_input ibias_pump vss 0.6
vtap_input ibias_tap vss 1.2
vcml_input ibias_cml vss 0.65
vconv_input ibias_conv vss 0.65
cw_ibias_vco ibias vss 20f
cw_ibias_vco_ptat ibias_ptat vss 20f

* the tank is held, since 200 us of oscillation would cost hours
xcoil tank_p tank_n ctap coil
xvco vdd_core vss tank_p tank_n ctap ibias ibias_ptat vco
vhold_p tank_p vss 0.62
vhold_n tank_n vss 0.62
cw_ctap ctap vss 20f

.control
set num_threads=1
tran 50n 201u
let feed = i(vcore)
meas tran final find feed at=200u
let error = abs(feed - final) / final
meas tran settled when error=0.01 fall=last
let feed_settle_us = (settled - 1u) * 1e6
let feed_final_ma = final * 1e3
print feed_settle_us feed_final_ma
.endc
.end
