# Step on tune at the release of tune_hold

A first loop bench held tune_hold high while a bench source overrode the preset buffer, and released both together. At ss_hot tune then stepped up by 100 mV. The pump's nodes between its hold and steering switches had floated to 0.09 and 1.53 V, and which part moved the charge was not isolated.

A release bench that reads the charge from the pump and from the preset apart, with the reference and divided clock aligned, gives the answer at ss_hot on the high tap (1.39 V). With the buffer driving 0.66 mA against a source 0.1 V below the tap, the preset put 1252 fC on tune at the release and the floating pump 2.2 fC, a step of 60 mV. Without the source the preset still put 263 fC and the pump -1.7 fC, a step of 27.7 mV over the second cycle after release. The cause is the preset's pass gate, whose 64 um by 1 um low-threshold PMOS leaves about half of its channel charge on tune, and which first carries the buffer's whole current while it turns off. The preset bench did not show it, because it reads tune 2 us after the release, when the charge has spread into the integrating capacitor and reads 14 times smaller.

The pass devices now have the same width over length at l = 0.35 um, with a channel 8 times smaller, and half-size dummies on tune that turn on as the pass gate turns off and take back the half that it leaves. The pump's switched nodes are parked at the dump node through small transmission gates while held. At ss_hot the pump's charge at release fell from -1.7 to -0.33 fC and the preset's from 263 to 14.5 fC on the high tap. The larger step of the two taps is 1.69 mV at tt, 1.21 mV at ss_hot and 2.09 mV at ff_cold (pump_release, schematic). The preset still settles within 0.66 us and 0.35 mV at the three corners, and its released leakage onto tune rose from 0.21 to 1.85 nA at ss_hot (preset deck at a 0.65 V common mode, schematic), against the 20 nA in the static phase error budget. A buffer that fights another source while held still steps tune, so nothing else may drive tune while tune_hold is high.
