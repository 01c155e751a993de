* behavioural vco core, the oscillator itself is in the behavioural varactor
.subckt vco vdd vss tank_p tank_n ctap ibias ibias_ptat
rbias vdd ibias 8k
rbias_ptat vdd ibias_ptat 5.6k
rctap ctap vss 1k
.ends vco
