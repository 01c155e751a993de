# Bias current times resistance rose with temperature

The plain beta multiplier on res_high_po gave ibias_pump times a 100 kOhm res_high_po of 0.902 V at -40 C, 1.084 V at 27 C and 1.388 V at 125 C at tt (a factor of 1.54), so the preset taps and the pump's Icp·R would have moved with temperature. The core runs in weak inversion, where its resistor voltage is n·kT/q·ln(K) and so proportional to absolute temperature.

A second current, the source-gate voltage of a wide pfet_01v8_lvt in weak inversion held across 106 kOhm by a follower, falls with temperature and is added to the core's copy. With the two in the ratio set by that resistor, I·R of ibias_pump reads 0.998, 0.997 and 1.014 V at tt, and stays within 2.7% over -40 to 125 C at every process corner (bias bench).
