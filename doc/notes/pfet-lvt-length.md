# Low-threshold PMOS switches at minimum length

The first pump netlist gave "could not find a valid modelname" for its PMOS steering and hold switches. They were sky130_fd_pr__pfet_01v8_lvt at l = 0.15 um, and the kit's shortest low-threshold PMOS is 0.35 um.

The PMOS switches are now sky130_fd_pr__pfet_01v8 at 0.15 um. They pass only the upper part of the tune range, where their gate drive is ample, so the standard threshold costs nothing.
