vco core current with no bias current
.option method=trap klu

vsupply vdd 0 {vdd}
vground vss 0 0
vcore vdd vdd_core 0

xcoil tank_p tank_n ctap coil
xvco vdd_core vss tank_p tank_n ctap ibias ibias_ptat vco
xvaractor tank_p tank_n tune vdd varactor
xbank vdd vss tank_p tank_n band1 band0 cap_bank
cw_tank_p tank_p vss 8f
cw_tank_n tank_n vss 8f
cw_ctap ctap vss 20f
cw_ibias_vco ibias vss 20f
cw_ibias_vco_ptat ibias_ptat vss 20f
vtune tune vss 1.0
vband1 band1 vss 0
vband0 band0 vss 0

* the bias's mirror drain is off, so only its leakage reaches ibias
iibias ibias vss 1n
iibias_ptat ibias_ptat vss 1n

.control
set num_threads=1
op
let vco_off_current_ua = i(vcore) * 1e6
let vco_off_ctap_v = v(ctap)
print vco_off_current_ua vco_off_ctap_v
.endc
.end
