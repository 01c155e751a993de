# Divider bench without an operating point at ff, 125 C and 1.71 V

At the ff_hot_low crossing every run of the divider and divider_margin benches failed gmin and source stepping and fell back to ngspice's transient operating point, about 160 s of CPU a run against 10 to 20 s at the other crossings (crossings configuration, `make crossings`, schematic). The figures were sound, but the margin search took about 50 minutes.

The cause was not isolated at this crossing. The loop deck at ff_cold showed the same failure, caused by the TSPC prescaler with the converter's output near mid-supply (note "Whole deck without an operating point at ff_cold"), and the divider bench drives the same chain. Its hold of the converter's output during the operating point was not tried in the divider bench. The crossings' time-out for the divider benches was raised from 30 to 90 minutes instead, which works round the cost without mending it.
