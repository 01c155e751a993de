# Steepest part of the tuning curve above the lock window when cold

The varactor's curve must be steepest inside V_mid +-0.33 V with V_mid at the preset's 1.0 V middle tap, which is 0.67 to 1.33 V. The VCO bench (schematic, 25 points a band) puts the steepest segment at 1.16 V at ss_hot, 1.28 to 1.33 V at tt and 1.46 to 1.51 V at ff_cold. Below about 0.7 V every band is flat (under 30 MHz/V).

The cause is the bulk at VDD. The source and drain on tune sit 0.3 to 1.2 V below the well, and that reverse bias raises the threshold of pfet_01v8_lvt to about 0.65 V, so the curve centres near the tank's common mode plus 0.7 V. Cold and a higher supply raise it further, and the larger swing at ff_cold (0.70 V against 0.59 V at tt) moves the large-signal curve up by a further few tens of millivolts.

Two changes moved it down, a common mode at the bottom of its range (72 um pair, 0.60 to 0.63 V at tt) and 2 um varactor fingers in place of 5 um ones, which the library's fundamental Ceff puts 30 mV lower. The shortest lvt length (0.35 um) was used from the start. The ff_cold case is still outside the window. Lowering it further needs a tank common mode below 0.6 V or another bulk connection, and both are outside this block's requirements, so the case stays listed. Within the window the ff_cold gain is 190 to 270 MHz/V from 1.0 V up.
