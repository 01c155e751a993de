* behavioural loop filter of ideal elements
.subckt loop_filter tune vss
r1 tune integrator 8.04k
c1 integrator vss 120.6p
c2 tune vss 6.8p
.ends loop_filter
