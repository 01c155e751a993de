# Feed filter settled later than five time constants

The first feed filter, 0.95 MOhm of res_xhigh_po and 15 pF of lvt gate (11 kHz at tt), brought the feed current within 1% of its final value 91 us after pll_en at tt and 99 us at ss_hot, against the 66 us and 76 us that 4.6 time constants give. When the bias is off the feed's gate sits at vdd, 1.38 V from its operating point at tt, and the current is within 1% only once the gate is within about 2 mV of it, which takes about 6.6 time constants.

The resistor was shortened to 0.77 MOhm, which puts the corner at 14 kHz at tt. The feed then settles within 1% in 73 us at tt, 80 us at ss_hot and 66 us at ff_cold, and in 85 us at the ss_cold crossing (VCO bench, feed settling run, with the tank held at its common mode).

The kit's res_xhigh_po body is a voltage-dependent resistor, and ngspice applies neither its temperature coefficient of -0.15%/K nor its thermal noise, so these times hold the resistor at its 25 C value. By that coefficient the resistor is about 10% higher at -40 C and 15% lower at 125 C, which would put the ss_cold crossing near 93 us and ss_hot near 68 us.
