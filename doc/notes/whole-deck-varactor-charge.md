# Whole deck at ss_hot held off lock by the solver's tolerance

The whole-deck settling run at ss_hot on commit 0e98450 ended 26.2 ps from the reference against the lock test's 20 ps, while the loop bench's settling run with the stand-in oscillator and divider held 9.6 ps (make loop-settle, schematic, extracted prescaler). A rerun on commit dadd13d, whose blocks are those of 0e98450, gave the same figures to the time step (a working run outside CI, 381,758 steps, 1567 s of CPU).

## Cause

The offset is not in the circuit. A copy of the pump bench at code 23 and 1.0098 V, with its varactors driven by a sine tank of 0.39 V a side locked to the bench's divided clock, ended at 26.7 ps. With the tank held at its common mode it ended at 9.6 ps, the settling run's figure. A 1 kOhm resistor between the pump's output and tune, which keeps the tank's second harmonic off the pump, still left 25.9 ps, so the pump does not react to the tank.

The current comes from the varactors. With tune held by a source and the tank driven at 2.48 GHz, their average current into tune was between 23 and 814 nA at ngspice's default relative tolerance of 1e-3, rising as the largest time step fell from 2 to 0.25 ps. At 1e-4 and 1e-5 it fell to 2 to 3 nA. A DC sweep of the gate from -0.2 to 1.6 V gives 0.24 nA of junction leakage at every point, and the kit's model is charge-based (capmod 2) with no gate current. A current that follows the time step and the tolerance is therefore the solver's. ngspice accepts a Newton solution once its last update is below reltol times the node voltage, about 1 mV on tune, and keeps the charges that it evaluated before that update. Under the tank's swing these errors do not cancel over a cycle. About 40 nA of such current into tune is what 17 ps of phase error balances at code 23. The pump bench holds the tank still, and the stand-in settling run has no varactors, so neither showed it.

## Fix

The whole-deck settling run now sets reltol to 1e-4 (`WHOLE_RELTOL` in the loop code). The loop bench's own runs keep the default. Its settling run has no varactors, and its two ten-cycle runs of the whole deck carry the same false current, which their difference takes out.

| run | reltol | end or worst of the last 40 cycles | mean | change of the half means | CPU |
|---|---|---|---|---|---|
| pump bench copy, tank held | 1e-3 | 9.6 ps | | 0.27 ps over 40 cycles | 211 s |
| pump bench copy, tank held | 1e-5 | 9.6 ps | | 0.28 ps over 40 cycles | 195 s |
| pump bench copy, tank driven | 1e-3 | 26.7 ps | | 3.2 ps over 40 cycles | 277 s |
| pump bench copy, tank driven, 1 kOhm at the pump | 1e-3 | 25.9 ps | | 3.2 ps over 40 cycles | 287 s |
| pump bench copy, tank driven | 1e-4 | 12.7 ps | | 3.6 ps over 40 cycles | 297 s |
| pump bench copy, tank driven | 1e-5 | 8.8 ps | | 3.8 ps over 40 cycles | 309 s |
| whole deck | 1e-3 | 26.2 ps | 25.7 ps | 0.75 ps | 1567 s |
| whole deck | 1e-4 | 1.15 ps | -0.43 ps | 0.66 ps | 1442 s |
| whole deck | 1e-5 | 30.3 ps | -23.2 ps | 6.59 ps | 3417 s |

The pump bench copies are 1.5 us closed-loop runs at ss_hot with a phase-domain oscillator (schematic, working runs outside CI), and those with the driven tank were still moving at their end, so their last figure is not their final one. Both whole-deck runs are make loop-settle at ss_hot from the same loop bench run and preset (1.00985 V, code 23), with the extracted prescaler and the other blocks' schematics. At 1e-4 the deck locks, passing -20 ps near 0.7 us and creeping back to 0.1 ps at 3 us.

At 1e-5 the step control, not the 8 ps limit, sets the time step (961,986 steps against 384,040 at 1e-4, a median of 4.3 ps against 8 ps). The trapezoidal rule lengthens the tank's period by about (2 pi f h)^2 / 12, 0.13% at 8 ps, so the deck runs about 0.09% faster at 1e-5 than at the preset's tolerance. Its tune settled at 1.0173 V against 1.0100 V, 2.2 MHz off the preset at -300 MHz/V, and the phase error swung to -200 ps and was still closing at 3 us. That run does not test the lock, since its preset would have to be found at the same tolerance. At 1e-4 the steps and the tune of 1.0101 V match the default's, so the preset holds. The held-tune test at an 8 ps step still left 15 to 20 nA at 1e-5 and 1e-6, so the whole deck's figure at 1e-4 carries a few picoseconds of numerical error, and it sits 10 ps below the pump bench copy's 9.6 ps for a reason not isolated.

The whole-deck runs at tt and ff_cold on 0e98450 were made at the default tolerance and carry the same kind of error, of a size and sign set by their own time steps.
