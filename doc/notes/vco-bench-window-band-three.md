# VCO bench's window too short for band 3 at ss_hot

With the 400 um varactor band 3 at ss_hot reaches about 2.06 GHz at its highest tune. The VCO bench ran to 25 ns and counts 21 rising crossings after its 15 ns settling wait, which needs more than 10 ns below 2.1 GHz, so the measure of the last crossing fell outside the run and the run at 1.373 V read as no oscillation, although the tank swung 0.36 V there (model bench, vco part, schematic, commit 8afda98).

## Cause

The window was sized for the 260 um tank, whose lowest band stayed above 2.2 GHz.

## Fix

The bench runs to 27 ns, which holds the 21 crossings down to 1.9 GHz.
