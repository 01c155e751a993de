# Loop bench's step response faster than the model at ff_cold

With the 400 um varactor and the scaled filter the whole deck at ff_cold corrects 41.4 ps of its 100 ps phase step in ten reference cycles, against 31.8 ps for the model, a step error of 30.1% against the 20% of `model_step` (loop bench, schematic, extracted prescaler, commit 6dd2191). At tt and ss_hot the same runs gave 5.4% and 14.4%, and before the tank change the CI run of 73e4ec7 gave 9.96% at ff_cold. In all three corners the deck corrects more than the model.

## Cause

The model took the pump's DC leg current at the code as its gain, while the PFD and pump deliver more charge a cycle for each picosecond of phase error than that current gives. The pulse deck's charge a cycle against the phase error bends. The table gives its slope between neighbouring errors over the DC current at code 29 and 1.173 V of tune, the model bench's lock point at ff_cold (pulse deck run by hand at 12 cycles, schematic, commit e83409f). The net charge is zero at -35.6 ps, where the loop locks.

| phase error (ps) | -80 to -60 | -60 to -40 | -40 to -20 | -20 to 0 | 0 to 20 | 20 to 40 | 40 to 60 | 60 to 80 | 80 to 100 | 100 to 150 |
|---|---|---|---|---|---|---|---|---|---|---|
| slope over DC current | 1.18 | 1.23 | 1.26 | 1.31 | 1.26 | 1.16 | 1.12 | 1.10 | 1.05 | 1.02 |

The excess is a property of the short pulses near lock, where both pulses are close to their reset width, and it fades as one pulse widens, so the DC current is right for long pulses and low for the ones that the loop runs on. Over the phase step from the lock point the charge comes to 1.214 times the DC current at code 29 and 1.211 times at code 37 (same runs), so the excess scales with the current and the model can carry it as a gain on the pump. The earlier reading of 1.10 to 1.15 fitted the errors 0, 50 and 100 ps from the deck's zero, which lies 35 ps past the lock point where the gain has already fallen.

## Fix

The model's loop parameters carry a pulse gain beside the pump's DC currents, which keep the static error. One function of the model bench reads it from the pulse deck in three runs of five cycles. The first is at zero error, the second at the lock point that the DC current predicts from it, and a secant through the two gives the lock point. The third run is 100 ps past the lock point, and the gain is the charge there over the step and the DC current. The loop bench reads it at its own code and preset tune. The model bench and the blocks bench's model part read it at code 37 and the 2.48 GHz lock point for every case at the corner's temperature, and at each temperature extreme for that extreme's cases. The corner's plant, which times the logic's lock, carries the same gain on every code's current.

One gain serves the bandwidth rows and the step. The slope at the lock point itself is about 1.25, so the small-signal gain of the bandwidth rows is about 3% below the deck's.

| run | pulse gain | deck correction | model correction | `model_step` |
|---|---|---|---|---|
| loop bench at ff_cold, commit 6dd2191 | none | 41.4 ps | 31.8 ps | 30.1% |
| loop bench at ff_cold, commit 8a84204 | 1.218 | 41.1 ps | 38.0 ps | 8.10% |
| loop bench at tt, commit 7ccaa6a | 1.177 | 30.2 ps | 32.5 ps | 7.06% |
| loop bench at ss_hot, commit 7ccaa6a | 1.159 | 28.5 ps | 28.3 ps | 0.69% |

Every row is from the whole deck against the model (schematic, extracted prescaler), and `model_step` is met at the three corners. At tt the model now corrects more than the deck. The run of 8a84204 locked at pump code 34 and gave 1.51% for `model_kvco`, and its pulse deck put the lock point at -35.3 ps and its three runs took 24.7 s of CPU, against 43 to 48 s for three runs of twelve cycles (by hand at ff_cold, commit e83409f). The model's C2, the other suspect, was not changed.

The model bench at ff_cold gives these channel bandwidths (model with the control logic).

| run | pulse gain | `bandwidth_channels_min_mhz` | `bandwidth_channels_max_mhz` |
|---|---|---|---|
| model bench at ff_cold, commit e83409f | none | 0.965 | 0.967 |
| model bench at ff_cold, commit 912f44b | 1.211 | 1.156 | 1.158 |

The gain raises every bandwidth of the model by about a fifth. The three pulse runs took 19.2 s of CPU in that run.

The blocks bench reads the gain at each temperature extreme as well, and it falls with temperature, 1.211 at -40 °C and 1.123 at 125 °C at the ff corner (blocks bench at ff_cold, schematic, commit e51cc16). The same run gives these rows with the temperature cases (model with the control logic).

| row | commit 6dd2191, no pulse gain | commit e51cc16, pulse gain |
|---|---|---|
| `bandwidth_low` | 0.874 MHz | 0.972 MHz |
| `bandwidth_high` | 1.078 MHz | 1.214 MHz |
| `phase_margin` | 59.1° | 59.7° |
| `lock_time` | 9.98 us | 10.31 us |

Every row of the blocks bench is met at ff_cold in the run of e51cc16. Its six pulse runs took 41.5 s of CPU.

At tt the gain is 1.173 at 27 °C, 1.193 at -40 °C and 1.164 at 125 °C, and every row of the blocks bench is met, with `bandwidth_low` at 0.904 MHz, `bandwidth_high` at 1.207 MHz, `phase_margin` at 59.96° and `lock_time` at 16.56 us (blocks bench at tt, schematic, commit e51cc16). Its nine pulse runs took 68.0 s of CPU.
