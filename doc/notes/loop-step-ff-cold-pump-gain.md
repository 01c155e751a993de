# Loop bench's step response faster than the model at ff_cold

With the 400 um varactor and the scaled filter the whole deck at ff_cold corrects 41.4 ps of its 100 ps phase step in ten reference cycles, against 31.8 ps for the model, a step error of 30.1% against the 20% of `model_step` (loop bench, schematic, extracted prescaler, commit 6dd2191). At tt and ss_hot the same runs gave 5.4% and 14.4%, and before the tank change the CI run of 73e4ec7 gave 9.96% at ff_cold. In all three corners the deck corrects more than the model.

## Cause

Not settled. The same runs' pulse deck, which reads the charge that the PFD and pump deliver a cycle against the phase error, gives 1.10, 1.14 and 1.15 times the DC leg current that the model takes at the code (codes 29, 32 and 34), so the model's pump gain is low by that much at every corner. With the model's currents raised by the pulse deck's ratio, the model's correction at ff_cold comes to 36.2 ps, 12.6% from the deck, and 4% at tt and 0.1% at ss_hot (the model's response recomputed from the run's saved parameters, not a bench run). The model's C2 works the other way: 2 pF more of it lowers the correction by about 10%. What else moved between the two tanks was not measured.

## Fix

Open. The model is to take the pump's gain from the pulse deck in the model bench and the blocks bench as well as in the loop bench, so that the bandwidth rows and the step comparison use one pump gain. The row stays on the pending list until then.
