# Model bench at ss_hot stopped with the provisional varactor

The model bench at ss_hot on commit 13ee45d, with the provisional 350 µm varactor and the unchanged bank and feed, stopped in its VCO part. In band 3 at 1.349 V of tune the tank did not reach the 21 rising crossings after 15 ns that the VCO deck measures, so the deck printed no frequency.

## Cause

The tank does not sustain oscillation there. Its amplitude had fallen to about 0.29 V by 10 ns and went on falling. A working run of the same deck outside CI, with the filter's former 5.2 pF on `tune` in place of 3.4 pF, also stopped, so the cut in C2 is not the cause. The runs that did finish show the amplitude falling with band and tune, from 0.42 V in band 0 at 0.71 V to 0.31 V in band 3 at 1.14 V. They also show 2.48 GHz reached only in band 0 near 0.9 V, below the band's low tap.

| band | tune | frequency | amplitude |
|---|---|---|---|
| 0 | 0.930 V | 2.4703 GHz | 0.416 V |
| 0 | 1.152 V | 2.3837 GHz | 0.404 V |
| 2 | 1.349 V | 2.1548 GHz | 0.317 V |
| 3 | 1.140 V | 2.1537 GHz | 0.310 V |
| 3 | 1.349 V | no oscillation | |

The table is from the VCO part of that run (schematic with wire loads).

## Fix

None in this change. The varactor's resizing with the bank, and the feed that holds the amplitude over temperature, set both the start and the bands at ss_hot, so the bench is to be run again on them.
