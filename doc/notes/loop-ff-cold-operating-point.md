# Whole deck without an operating point at ff_cold

After the preset taps moved to the varactor replica, the loop bench's first whole-deck run at ff_cold (band 2, tune 1.368 V) found no operating point. Dynamic gmin, true gmin and source stepping all failed, and ngspice fell back to its transient operating point, which runs 10 us of pseudo-transient by default. The run had used 20 minutes of CPU on a 20 ns deck when it was stopped. tt and ss_hot converged at once with the same deck.

Replacing one block at a time with its behavioural model found the cause in the divider chain. With cml_to_cmos or the prescaler behavioural the operating point converged, and with any other block behavioural it did not. With the tank at rest the converter's output sits near mid-supply, where every stage of the TSPC prescaler conducts at once, and Newton iteration finds no stable state of its dynamic nodes.

The loop deck now holds the converter's output (vco_clk) at 0 V by an .ic, which applies only during the operating point and is released at the first time step. The operating point then converges by true gmin stepping at ff_cold (transient at tune 1.368 V, integrator node at 1.3683 V). A .nodeset on the same node did not help. The start run measures the first divided edge after the release in any case, so the choice of 0 V rather than vdd changes nothing that the bench reads.

After the pump's replica network and the preset's ceiling were added this hold no longer sufficed at ff_cold, since the dividers' last stages and the PFD still float. The deck now also gives every dynamic node of the divider and the PFD a start state (note "Runs at ff_cold stopped in the transient operating point").
