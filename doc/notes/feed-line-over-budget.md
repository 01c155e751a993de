# Feed and bias line over its budget with the filter

With the 14 kHz feed filter the feed and bias line of the jitter estimate came to 0.545 ps at tt and 2.48 GHz (0.453 ps at 2.40 GHz) and 0.303 ps at ss_hot and 2.48 GHz (0.152 ps at 2.40 GHz), against 0.2 ps, with the pushing at 15.7 and 9.1 MHz/mA. The totals were 1.028 ps at tt and 1.195 ps at ss_hot (blocks bench, model on the schematic, tt on commit b4d7447 and ss_hot on 51ce77c, whose circuits are the same, with the bank's fixed capacitors at 10.3 um squares and its off-state resistors at l=6 in place of the provisional ones, so that 2.48 GHz lay between band 0's taps at ss_hot). These are estimates from simulated sensitivities and device noise.

At 1 MHz at tt the bias core's diode gives 60% of the feed's slow noise current, the feed device itself 17%, and the core's mirror and load 16%. The PTAT output copies the core 25 times and the feed mirror 40 times, so the core's noise reaches the tank with a current gain near 1000 before the filter. The feed device's own share alone would give about 0.22 ps at tt.

Open. A 10 kHz corner would take the line to about 0.39 ps at tt and lengthen the settling past 100 us at ss_hot. Reaching 0.2 ps needs a quieter core or fewer copies of it, and a feed device of more area.
