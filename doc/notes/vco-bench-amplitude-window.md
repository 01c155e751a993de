# VCO bench compared amplitudes during start-up

The first sweep of the vco part failed at tt in band 2 at 1.5 V of tune with "amplitude had not settled" (0.606 V, then 0.619 V). The early window of the bench began at 5 ns, while the amplitude was still growing from a 200 uA kick, and reached its final value only after about 10 ns.

The kick is now 1 mA for 0.2 ns and the early window starts at 10 ns, so both windows see the settled tank. The two amplitudes now agree within 0.5% at every point run, and the 2% check stays in place.
