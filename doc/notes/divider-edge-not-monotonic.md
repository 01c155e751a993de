# Divider edge found above a failing frequency

At tt the divider search with s = 0 first reported 4.93 GHz. After the bench's div_clk load was changed to the PFD's real input inverter (0.84 and 1.68 um instead of 0.65 and 1 um), the same search failed at 4.745 GHz with one period of 29 input cycles and reported 4.70 GHz. The earlier run had passed 4.745 GHz, so near its edge the divider does not fail at one clean frequency.

A bisection assumes that everything below a passing point passes, which does not hold there. The edge is far above the 2.75 GHz margin, but a bisection could in principle step over a failing band. The search now also runs 2.75 GHz outright for each swallow count and reports 2.48 GHz when that run fails.
