# Impulse-sensitivity run drifted with the longer bank resistors

With the bank's off-state bias resistors ten times longer (l=60, about 70 kOhm at ss_hot) and the 350 um varactor, the unkicked impulse-sensitivity run at ss_hot and 2.48 GHz in band 0 rose by 59 kHz between 40 and 104 ns, before its feed step. The pushing reading then refused the run, since the drift carried on to the window after the step came to 14.5 kHz against a tolerance of 10 kHz (blocks bench, noise part, schematic). In band 0 both switches are off, and each switched node reaches its DC level through its resistor and its MIM, a time constant near 40 ns. The node's level moves as the oscillation starts, which the old 6 um resistors followed within a few nanoseconds.

With the resistors at l=6 and all else the same, the run's frequency holds within 1 kHz from 48 to 104 ns. The resistors were set to l=20, about 23 kOhm, a third of the load of the 6 um ones, whose time constant near 13 ns the run's 12 ns of settling and its first kicks cover. A longer settling before the kicks would have added CPU time to every noise run, and the switched nodes' oscillating level is not known before the run.
