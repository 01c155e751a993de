# Varactor mid-point above the planned 1.0 V

The first C-V sweep of pfet_01v8_lvt (w = 4, l = 0.5, nf = 2, varactor_cv bench at tt, schematic) put the mid-point of the capacitance at a tune voltage of 1.30 V for a gate at 0.65 V, where the plan expected about 1.0 V. The cause is the bulk at VDD: the source and drain sit 0.5 to 0.8 V below the well, and that reverse bias raises the threshold by about 0.2 V. At l = 0.35 the mid-point falls to 1.18 V, and every 0.1 V less of tank common mode lowers it by about 0.08 V. ss_hot sits about 0.09 V lower and ff_cold about 0.04 V higher than tt. The tank uses l = 0.35 with a common mode near 0.62 V, which keeps the steep part of the large-signal curve inside the pump's compliance.
