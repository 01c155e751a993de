# Pushing read as the difference of two runs

The first jitter estimate at ss_hot was 0.98 ps, and it carried no conversion of the feed's and the bias's flicker into frequency. The impulse-sensitivity deck is run kicked and unkicked, and both runs carry the same 20 uA feed step into ctap. The pushing was read as the frequency of the kicked run less that of the unkicked run after the step, which is zero by construction, so the feed and bias flicker was weighted by nothing.

The pushing is now read within the unkicked run, as the change of its mean frequency from a window of 24 ns that ends at the step to a window of 8 ns that opens 20 ns after it. The kicks' phases are read before the step. Longer runs at ss_hot settle at 2.65 MHz/mA at 2.48 GHz and 11.98 MHz/mA at 2.40 GHz, against 2.70 and 12.03 MHz/mA read 20 ns after the step, so the wait leaves the pushing under 2% high. The reader fails a run that still drifts before the step or has not settled after it.

With the pushing read across the step, the estimate at ss_hot and 2.40 GHz is 1.99 ps against the row's 1.5 ps. The bias's core_diode and sum_diode give 83% of the feed's flicker current at 10 kHz, and it reaches the 4 mA feed through the 40:1 mirror, whose gate has no filter. The filter is a change of the oscillator's feed and is still open.
