# Bands apart at slow process and -40 C

At the crossing of ss models with -40 C, 1.71 V and high capacitors (vco part, schematic) the bands cover 2.193 to 2.530 GHz, but each spans only 3.2% and neighbours leave a gap of 15% of the narrower span. The curve is steepest at 1.36 V there, and the pump's compliance ends at 1.41 V, so most of each band's range lies above the tune that the pump can reach. Slow devices and cold both raise the thresholds of the pair and of the varactor.

The block meets the specification's bands at tt, ss_hot and ff_cold, and at the other crossings run (ff with 125 C at 1.71 V, and passives opposite to the devices at both extremes). This crossing is listed as a miss. A fix needs the varactor's curve about 0.2 V lower in tune at that corner, which the notes on the curve's position cover.
