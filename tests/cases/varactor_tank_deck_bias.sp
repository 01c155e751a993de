tank deck with the bench's surroundings
.param band=0 bias_current=50u
vsupply  vdd 0 {vdd}
xcoil tank_p tank_n ctap coil
xvco vdd vss tank_p tank_n ctap ibias vco
cbuffer_p tank_p vss 30f
iibias ibias vss {bias_current}
idrive tank_n tank_p dc 0 ac 1
.control
ac lin 3 2g 3g
.endc
.end
