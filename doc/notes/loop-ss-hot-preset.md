# Loop at ss_hot not settled in 3 us

The whole deck at ss_hot misses the lock row in both runs so far (loop bench, schematic). The first, with tune preset by .ic alone and the VCO bench fed by ideal bias currents, ended 51 ps off. The second, with tune held at the preset for 30 ns and the VCO bench on the real bias block, ended 39 ps off and still closing at about 0.8 times every 0.3 us. Both runs count 31 tank cycles a period and settle at 2.4801 GHz.

The cause is the preset. In the second run the cycle mean of tune settles at 1.010 V while the VCO bench put 2.48 GHz at 1.019 V, 0.11% apart in frequency at -302 MHz/V. The frequency error builds the phase error to 340 ps before the loop turns it, and the filter's zero (R times C1, 1.4 us at ss_hot) then sets the slow tail. The same offset shows at tt, where the loop settles at 1.173 V against the VCO bench's 1.184 V, and locks only because its tail is shorter. So the difference lies between the two benches at every corner rather than in the corner itself. The VCO bench loads cml_to_cmos with 15 fF on vco_clk in place of the prescaler and counters, which kick back through the converter's input pair, and it measures 20 cycles after 15 ns, which may be early where the tank's amplitude is lowest. The next step is to put the real divider chain on the VCO bench and compare its lock voltage with the loop's settled tune.

The loop bench now takes the preset from open-loop runs of the whole deck with tune held, to within 0.02% in frequency. At ss_hot four of them put 2.48 GHz at 1.01008 V, 0.12 ppm off, and the whole-deck settling run from there locks in 3 us, 18.3 ps from the reference at the end with the half means 0.86 ps apart (make loop-settle at ss_hot, schematic). The phase error reaches 5 ps at 0.8 us and then creeps to the deck's static phase error, so the margin to the 20 ps window is set by that static error rather than by the settling.
