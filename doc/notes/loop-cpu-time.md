# Whole-deck run near the 30-minute rule

The first whole transistor deck at tt took 1722 s of CPU for 3 us (about 377,800 time steps at the 8 ps that 50 steps a cycle need), while other benches loaded the machine. About 70% of it was device evaluation and 22% the sparse solver. KLU gave the same time steps and cut a 0.15 us piece of the run from 89 s to 69 s, so the loop deck uses KLU.

With KLU, an .ic on tune beside the bench switch that holds it stalled the operating point of the whole deck at ff_cold: gmin and source stepping failed and the transient operating point did not finish in 15 minutes. Without the .ic on tune, which the switch already holds, it converges at once. The sparse solver converged with the .ic.
