# Loop at ss_hot not settled in 3 us

The whole deck at ss_hot misses the lock row in both runs so far (loop bench, schematic). The first, with tune preset by .ic alone and the VCO bench fed by ideal bias currents, ended 51 ps off. The second, with tune held at the preset for 30 ns and the VCO bench on the real bias block, ended 39 ps off and still closing at about 0.8 times every 0.3 us. Both runs count 31 tank cycles a period and settle at 2.4801 GHz.

The cause is the preset. In the second run the cycle mean of tune settles at 1.010 V while the VCO bench put 2.48 GHz at 1.019 V, 0.11% apart in frequency at -302 MHz/V. The frequency error builds the phase error to 340 ps before the loop turns it, and the filter's zero (R times C1, 1.4 us at ss_hot) then sets the slow tail. The VCO bench measures 20 cycles after 15 ns, which may be too early for the tank's amplitude at ss_hot, where it is lowest. The next step is to check the VCO bench's settling against the loop's settled tune at that corner.
