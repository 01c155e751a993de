vco bench shape for the surroundings check
.param band=0 tune=1.0 bias_current=100u
vsupply vdd 0 {vdd}
xcoil tank_p tank_n ctap coil
xvco vdd vss tank_p tank_n ctap ibias vco
xvaractor tank_p tank_n tune vdd varactor
cbuffer_p tank_p vss 30f
iibias ibias vss {bias_current}
vtune tune_source vss {tune}
rtune tune_source tune 1k
ikick tank_n tank_p pulse(0 1m 0.1n 20p 20p 0.2n 1)
.control
tran 4p 25n
.endc
.end
