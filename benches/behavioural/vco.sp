* behavioural vco core, the oscillator itself is in the behavioural varactor
.subckt vco vdd vss tank_p tank_n ctap ibias
rbias vdd ibias 8k
rctap ctap vss 1k
.ends vco
