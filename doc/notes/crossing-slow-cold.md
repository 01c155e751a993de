# Bands too narrow at slow process and -40 C

At the crossing of ss models with -40 C, 1.71 V and high capacitors the vco part stops before it prints the bands (`make crossings`, vco bench, schematic). The middle tap from the varactor replica sits at 1.36 to 1.38 V there, so each band's high tap lies at 1.56 to 1.57 V, above the pump's compliance of vdd - 0.2 V (1.51 V), and the part refuses a band whose outer taps leave it.

Read back from the same runs past that check, with the part's own functions, the bands cover 2.175 to 2.540 GHz, but neighbours overlap by only 14.8% of the narrower span against the 30% that the specification asks, and the narrowest band spans 4.3%. Each curve is still at its steepest at the 1.51 V end of the sweep, so the upper part of every band lies above the tune that the pump can reach. Slow devices and cold both raise the threshold of the varactor's PMOS, which moves its transition up in tune.

The loop itself can still find both channels there. The lock point for 2.48 GHz is band 0 at 1.27 V (221 MHz/V), and 2.40 GHz crosses band 1 at about 1.19 V, just above its low tap.

Extrapolated from the slopes at the end of the sweep, a 30% overlap needs the transition about 0.1 V lower in tune at this crossing, or the pump's ceiling at about 1.61 V (vdd - 0.1 V). The outer taps need a ceiling of 1.57 V. A bank step 16% smaller would give the overlap, but by an estimate from the band spacing it lifts the lowest band at ss with 125 C and low passives from 2.350 to about 2.396 GHz, above 2.38 GHz, so it was not tried. No fix has been made. The crossing stays listed as a miss.
