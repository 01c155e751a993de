# Tank start-up moved tune

With tune preset by .ic alone, tune fell by 50 to 60 mV in the first few nanoseconds of every whole-deck run and came back through R into C1 over about 70 ns. While the tank's amplitude builds, the average charge on the varactor gates changes, and that charge flows into tune through the varactors, which are about a quarter of C2. The phase error grew from the intended 100 ps to 180 ps at tt and 310 ps at ss_hot before the loop turned it, so ss_hot was still 44 ps off at 3 us (loop bench, schematic).

The loop bench now holds tune at the preset through a bench source and switch for the first 30 ns, long enough for the amplitude to settle, with the PFD and pump running against it. At the release the reference and the divided clock are already 100 ps apart and tune and the filter's integrating node sit at the preset.

A first version held tune_hold high for those 30 ns instead, with the bench source overriding the preset buffer. At ss_hot tune then stepped up by 100 mV at the release. The preset buffer had been driving at full current against the bench source, and the pump's nodes between its hold switches and its steering switches (sink_hold, source_hold) had floated to 0.09 V and 1.53 V while held. Which of them moved the charge was not isolated, and the case is on the pending list.
