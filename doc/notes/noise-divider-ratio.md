# Jitter at 2.40 GHz read with the divider at N = 31

The first estimate at 2.40 GHz gave 1.79 ps at ff_cold against 0.43 ps at 2.48 GHz (blocks bench, noise part). The divider decks of the noise part tied the swallow counter's input high, so they divided by 31 at either channel. At 2.40 GHz the divided clock then ran at 77.4 MHz against the 80 MHz reference, the edges run that sets the pump's on time saw a growing phase error instead of lock, and the pump's noise was weighted by that longer on time.

The decks now take the swallow input from a parameter, and the noise part sets it from the channel's N. At ff_cold the 2.40 GHz estimate is 0.43 ps with a pump on time of 176 ps (blocks bench at ff_cold, one run outside CI on the design of the commit that adds this note).
