# Prescaler's division by 3 slowed by its drawn wire

The first drawn prescaler divided by 2 up to 3.90 GHz at ss_hot but by 3 only up to 3.09 GHz, against 4.54 and 4.39 GHz on its schematic (prescaler bench). In the loop's divider the count of 31 held only to 2.81 GHz against the 2.75 GHz of divider_margin (blocks bench at ss_hot, extracted prescaler). Only the division by 3 uses the path through `a_bar` and `b`. Both nets cross the cell, because flip-flop b is the mirror of flip-flop a about the clock spine, and each was driven by a small stage: `a_bar` by a minimum inverter with 6.8 fF of wire, and `b` by a last stage lighter than a's with 5.6 fF, sized when b was thought to drive only the first stage of a.

The `a_bar` inverter is now 1.5 times the minimum and b's last stage is sized as a's, which also makes the two flip-flops mirror images device for device. The division by 3 holds to 3.23 GHz at ss_hot and the loop's divider to 2.90 GHz (prescaler bench and an own run of the blocks bench's divider part on the new extraction, both at ss_hot).
