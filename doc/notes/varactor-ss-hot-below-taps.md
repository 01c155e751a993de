# Varactor of 350 um leaves 2.48 GHz below band 0's taps at ss_hot

With the varactor widened from 260 to 350 um (175 fingers of 2 um) and the bank unchanged, the slow and cold crossings came right. The bands part gave 2.130 to 2.521 GHz with 39.5% overlap at ss_cold and 2.369 to 2.762 GHz with 36.5% at ss_cold_passives_low. At ss_hot the vco part stopped with "2.48 GHz crosses no band between its outer taps" (vco bench, schematic, working runs on commit f232565 with the pair at 350 um, the bank's bias resistors at 6 um at the crossings and 60 um at ss_hot).

## Cause

The wider pair adds capacitance at every tune, most where the lock window sits on the steep part. At ss_hot band 0 started at 2.468 GHz at its low tap of 0.926 V, and 2.48 GHz fell at about 0.88 V, below it. The bands as a whole sat about 2% low. Band 0's middle tap gave 2.387 GHz at ss_hot and band 3's 2.384 GHz at ff_cold, against 2.44 GHz between the channels.

Less fixed MIM lifts every band, but it lifts the lowest band at ss_cold_passives_low as well, which had only 11 MHz in hand against 2.38 GHz. The two needs pull in opposite directions at 350 um. The fixed MIM moves more at high passives (ss_hot) than at low, so a cut helps ss_hot more than it hurts the crossing, and a wider pair adds more capacitance at 1.51 V and -40 C than at 0.93 V and 125 C. By a linear fit to the runs above, 2.48 GHz inside band 0's low tap by one count of the confirm window at ss_hot and 2.38 GHz reached at ss_cold_passives_low need at least about 370 um.

## Fix

| varactor | fixed MIM | band 0 at its low tap at ss_hot | lowest band at ss_cold_passives_low | overlap at ss_cold, ss_cold_passives_low |
|---|---|---|---|---|
| 350 um | five 10.66 um squares | 2.468 GHz | 2.369 GHz | 39.5%, 36.5% |
| 376 um | five 10.47 um squares | 2.492 GHz | 2.378 GHz | 42.8%, 40.6% |
| 400 um | five 10.4 um squares | 2.495 GHz | 2.373 GHz | 46.6%, 44.9% |

The 376 um trial left 2 MHz against 2.38 GHz. The tank takes 400 um in 200 fingers with five 10.4 um squares (commit 5ca27af), which locks 2.48 GHz at ss_hot in band 0 at 0.959 V, 35 mV above the low tap. Kvco at the lock points rises by about 15% over 350 um, which lowers the pump codes.
