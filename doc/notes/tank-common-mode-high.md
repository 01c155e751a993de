# Tank common mode above its range on the first cut

The first VCO bench run at tt (band 0, tune 1.0 V) put the average of tank_p at 0.81 V, against 0.6 to 0.7 V, with 24 um of nfet_01v8_lvt in the cross-coupled pair. With a single-ended swing of 0.7 V each device conducts only near its gate's peak, so the pair needs a higher average gate voltage to carry its 2 mA than its DC operating point suggests. The high common mode also moved the varactor's large-signal curve about 0.15 V up in tune, out of the lock window.

The pair is now 72 um wide. The common mode reads 0.60 to 0.63 V at tt over every band and tune, 0.64 to 0.67 V at ss_hot and 0.61 to 0.66 V at ff_cold (VCO bench, schematic).
