# Lock point in the flat part of a curve

After the varactor moved to 2 um fingers the bands at ff_cold sat 1% lower, and the lock point at 2.48 GHz fell in band 3 at 0.79 V of tune with a Kvco of -81 MHz/V (vco part, schematic), far below the -200 MHz/V that the loop filter assumes. Each curve is flat from 0.3 to about 0.7 V and steepest near 1.3 V, so a crossing that lies 0.2 V below the middle tap is already on the flat part. Choosing the band by its frequency at the middle tap is worse: with every band 1% higher at tt it would have taken band 2 at 0.59 V and -15 MHz/V.

The fixed MIM was set so that 2.48 GHz crosses at 1.17 V at tt, 1.01 V at ss_hot and 0.98 V at ff_cold, where the gain is -186 to -271 MHz/V, and the lock point takes the band whose crossing lies nearest the middle tap in tune. The placement holds only for these corners. A band search that ranks bands by middle-tap frequency alone can still choose a flat crossing.
