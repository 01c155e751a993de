# Driver skew moves the static phase error between corners

The make-before-break skew of the PFD's final drivers leaves the off-going steering switch partly on while its gate edge is slow. At ss with -40 C the weak 0.6 um pull-up of dn and dnb made those edges take about 300 ps, so dn never passed 1.6 V inside a 190 ps overlap and part of the source current stayed in the dump node. The loop answered with a static phase error of -32 ps (pump bench, ss_cold, schematic), while tt stayed near 14 ps.

Raising the pull-up of up and upb from 6 to 8 um centred the charge error between the corners (-15.6 ps at ss, -40 C; 10.9 to 13.7 ps at the three signoff corners). The spread that remains comes from the ratio of NMOS to PMOS drive across corners and is not removed by sizing. A steering scheme whose edges do not depend on that ratio, or a lower gate swing on the steering switches, is the next step.

The closed-loop figure also depends on the time step. At a 10 ps maximum step the tt result was 10.5 ps against 13.6 ps at the bench's 50 ps, so the bench figures carry about 3 ps of numerical error. A finer step was tried and dropped, because pulse breakpoints near 1 us then stalled the time step and a smooth reference ran 7 minutes a corner.

The rest of the offset came from the unequal loads of the up and dn drivers, not from the ratio of NMOS to PMOS drive. Dummy gates that load both alike bring the pump bench's static phase error to -3.9, 2.0 and -1.4 ps at tt, ss_hot and ff_cold (note "Static phase error from the PFD's unequal driver loads", commit 9cff1f1).
