# Gate area of multi-finger transistors

The device area of the analog blocks was first specified as w·l·nf for each transistor. The
netlists give w as the total width over all nf fingers, as the kit's BSIM4 models take it, which
the drain and source areas confirm (the varactor's w = 260 with nf = 130 has ad = 37.7, the area
of 65 shared drains 2 µm wide). w·l·nf would count each finger's width nf times and give the
varactor pair 23 660 µm² of gate instead of 182 µm².

Fix: `kazan.datasheet.device_area` takes w·l times the multiplier m, and the datasheet's section
Area says so.
