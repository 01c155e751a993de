* behavioural charge pump, up sinks and dn sources
.subckt charge_pump vdd vss up upb dn dnb hold ibias code5 code4 code3 code2 code1 code0 tune
rbias ibias vss 60k
bcode current vss v = {1.25u * (32*(v(code5) > 0.9 ? 1 : 0) + 16*(v(code4) > 0.9 ? 1 : 0) + 8*(v(code3) > 0.9 ? 1 : 0)
+ + 4*(v(code2) > 0.9 ? 1 : 0) + 2*(v(code1) > 0.9 ? 1 : 0) + (v(code0) > 0.9 ? 1 : 0)) * (v(hold) > 0.9 ? 0 : 1)}
bsink tune vss i = {v(current) * v(up) / vdd}
bsource vss tune i = {v(current) * v(dn) / vdd}
.ends charge_pump
