# Varactor and bank sized from the large-signal capacitance

The first cut came from hand arithmetic. A 5.5% band needs about 11% of the 3.4 pF that each tank node sees at 2.44 GHz, so the varactor started at 160 um (l = 0.35) with 0.2 pF MIM steps. On the VCO bench at tt it spanned only 4.3 to 4.7% a band between 2.45 and 2.81 GHz.

The library's fundamental Ceff of that device, taken at each point's measured amplitude and common mode, rose from 90 to 377 fF over 0.3 to 1.5 V of tune. The tank capacitance from each measured frequency, 2 / (w^2 x 2.5 nH) a node, less that Ceff left the rest of the tank at 2.42 to 2.47 pF in band 0 and 180 fF more for each band step, constant within 2% across tune. With Ceff scaled by width, a search over width, fixed capacitance and step for a tt union of at least 2.25 to 2.64 GHz (the corner shifts of MIM included) and 45% overlap chose 1.6 times the width with 290 fF more fixed and a 230 fF step. It predicted spans of 7.4 to 6.0%, 52% overlap and a union of 2.241 to 2.651 GHz.

Built as 260 um, five 10.7 um squares across the tank and 11 um steps, the bench gave spans of 7.2 to 6.5%, 53% overlap and 2.239 to 2.642 GHz. The later changes were small: 2 um fingers, 10.66 um fixed squares and 11.4 um steps, which place 2.48 GHz on the steep part of a band at each corner.
