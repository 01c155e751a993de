# Model against the whole deck on a phase step

The loop bench first compared the model with one ten-cycle run of the whole deck, started 100 ps from lock. The model's step error was 35.0% at tt and 33.8% at ss_hot (loop bench, schematic), with the deck correcting faster than the model at tt and slower at ss_hot.

Two things in the deck that the model does not hold were read as part of the step. The bench places the reference 100 ps ahead of the divided edge of the start run, but with the loop running the deck sits 16 to 20 ps from that point at every corner, so the first phase error was 80 to 83 ps. The deck also settles to its own static phase error (-8.0 ps at tt and 18.3 ps at ss_hot at the end of the whole-deck settling runs), so the part of the first error that the loop corrects differs from corner to corner, and the model was handed the whole of it.

The check is now two ten-cycle runs of the whole deck from the same preset, 'check' with the step and 'check_lock' without. The static error, the preset's frequency error and the start-up offset are common to both, so their difference is the response to the step alone (99.5 to 100.0 ps at the first edge), and the model is given that step. The model's step error is then 17.6% at tt, 3.5% at ss_hot and 7.4% at ff_cold (loop bench, schematic), with the deck faster than the model at each.

The pfd and pump deliver 1.14 times the pump's DC current in charge per unit phase error at tt, 1.13 at ss_hot and 1.14 at ff_cold (loop bench, runs 'pump_gain_0ps' to 'pump_gain_100ps', schematic). The model takes the DC currents at the code and the lock voltage, so its loop gain is low by that much at every corner. The ratio is the same at the three corners while the step error is not, so it does not account for the whole residual at tt. The bench prints the ratio as pulse_current_ratio and leaves the model's currents as they are. The model now carries the pulse deck's gain read from the lock point (note "Loop bench's step response faster than the model at ff_cold").
