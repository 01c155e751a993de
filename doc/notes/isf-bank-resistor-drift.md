# Impulse-sensitivity run drifted with the longer bank resistors

With the bank's off-state bias resistors ten times longer (l=60, about 70 kOhm at ss_hot) and the 350 um varactor, the unkicked impulse-sensitivity run at ss_hot and 2.48 GHz in band 0 rose by 59 kHz between 40 and 104 ns, before its feed step. The pushing reading then refused the run, since the drift carried on to the window after the step came to 14.5 kHz against a tolerance of 10 kHz (blocks bench, noise part, schematic). In band 0 both switches are off, and each switched node reaches its DC level through its resistor and its MIM, a time constant near 40 ns. The node's level moves as the oscillation starts, which the old 6 um resistors followed within a few nanoseconds.

With the resistors at l=6 and all else the same, the run's frequency holds within 1 kHz from 48 to 104 ns. The fix belongs with the bank's new resistors. The run needs a longer settling before its kicks, or the switched nodes need their oscillating level as an initial state.
