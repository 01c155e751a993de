* behavioural tank to cmos converter
.subckt cml_to_cmos vdd vss in_p in_n out ibias
rbias ibias vss 12k
bout drive vss v = {0.9*(1 + tanh(20*(v(in_p) - v(in_n))))}
rout drive out 100
.ends cml_to_cmos
