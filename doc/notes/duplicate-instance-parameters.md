# Mirror outputs sized by a repeated parameter

After a resize the bias bench (schematic, tt) gave 112 uA on ibias_vco and 94 uA on ibias_cml against 10 uA on ibias_pump. The instance lines of the 10- and 20-finger outputs carried two sets of nf, ad, as, pd and ps (nf=2 after nf=20), and ngspice takes the last value of a repeated parameter without a warning, so those devices were simulated with the wrong finger count and junctions.

Each instance line now carries one set, and the outputs read 102 uA and 99.7 uA at tt (bias bench, schematic).
