# Setup miss with the planner's operands unregistered

With the band's scaled counts, the goal and the outer taps' bounds taken straight from the counts and the drift in place of registers, the routed block missed setup at the slow corner by 1.14 ns (flow bench on commit 47fc854). The worst path ran from the band index through the count multiplexer, the scaling by N and the three-operand sum of the square coefficient into `derivative_step`. The old registers had cut that path after the multiplexer and after the outer sum.

The scaled counts are registered again in LOAD, the goal and both bounds at the start, and the outer sum in FIT, so every sum of the planner starts from a register. The other narrowings stay, and the planner writes the same codes in the same cycles as on commit 964cab1 over 20 000 random runs.
