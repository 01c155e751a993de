# Lock voltage from an ideally biased VCO bench

At ss_hot the closed loop settled with tune 11 mV below the lock voltage that the VCO bench had found, 0.12% in frequency against the 0.1% that the preset needs. The VCO bench fed the core, the output buffer and the converter from ideal 100, 100 and 50 uA sources, while the bias block gives 90.7, 88.8 and 44.4 uA at ss_hot, because its currents follow the res_high_po corner. The lower tail current lowers the tank's amplitude and so the varactor's large-signal capacitance.

The VCO bench and the two tank decks of the prediction now take their currents from the bias block itself.
