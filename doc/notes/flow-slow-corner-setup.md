# Setup slack at the slow corner

The routed block misses setup at the slow corner (ss, 1.60 V, 100 °C) by 8.94 ns against the 12.5 ns period of ref_clk, with 270 endpoints negative (flow bench, run folder build/flow, read in build/work/flow/sim). The fast corner holds 2.15 ns.

Cause: the ref_clk logic puts several wide operations in series in one cycle. The band planner's shared 32 by 10 multiplier feeds a 42-bit add and a sign test that picks the next bisection step (`middle` at -8.94 ns, `inner` at -8.76 ns). Its slope state chains a multiply, a subtraction, an addition and a 39-bit comparison (`remainder` at -8.19 ns, `divisor`). The confirm window of pll_ctrl scales two stored counts, subtracts and compares before the band step (`drift` at -6.54 ns, `state` at -6.29 ns). The lock detector's account, the calibration table and `reg_read_data` follow at -3.09, -1.93 and -0.87 ns. At this corner a carry chain of the kit's cells costs about 0.7 ns a bit.

Flow settings tried, worst slow setup slack:

| attempt | synthesis | slack |
|---|---|---|
| 1 | ORFS defaults with the kit's full adders and Brent-Kung carries, 40% utilisation | -24.7 ns after the clock tree, routing stopped on congestion |
| 2 | Kogge-Stone or Han-Carlson carries | synthesis did not end (note "Synthesis did not end on the Kogge-Stone carry map") |
| 3 | Booth multipliers, no full-adder map, 30% utilisation | -8.94 ns routed |

Fix: pipeline the arithmetic in the RTL so that each cycle holds one wide operation, for example a register on the multiplier's product with one more cycle in each bisection and slope step, and the confirm window's offset and gaps registered one cycle before the band-step decision. The row stays pending until that change lands.
