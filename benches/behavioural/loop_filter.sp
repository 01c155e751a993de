* behavioural loop filter of ideal elements
.subckt loop_filter tune vss
r1 tune integrator 13.4k
c1 integrator vss 72p
c2 tune vss 3.4p
.ends loop_filter
