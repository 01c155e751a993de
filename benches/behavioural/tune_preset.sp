* behavioural preset taps and buffer
.subckt tune_preset vdd vss ibias hold sel1 sel0 tune
rstring ibias vss 120k
* taps at 0.8, 1.0 and 1.2 V, buffer of 1 mS while held
btap tap vss v = {v(sel1) > 0.9 ? 1.2 : (v(sel0) > 0.9 ? 1.0 : 0.8)}
bbuffer tune vss i = {1m * (v(hold) > 0.9 ? 1 : 0) * (v(tune) - v(tap))}
.ends tune_preset
