# Loop gain after a temperature change

The model's cases calibrated at one temperature extreme and run at the other put the closed-loop bandwidth far outside 0.7 to 1.3 MHz, while the channels at the corner's own temperature sit near 0.95 MHz. The blocks bench at tt (model, build/work/model/tt) gives 0.973 and 0.996 MHz at 27 °C, and 1.24 to 1.44 MHz when calibrated at -40 °C and run at 125 °C, 0.64 to 0.86 MHz the other way. At ss_hot (build/work/model/ss_hot_final) it gives 1.23 to 1.46 MHz and 0.62 to 0.69 MHz, and three cases lose lock.

The cause is the varactor. Its transition follows the threshold of the pfet_01v8_lvt, which moves by about 0.25 V over -40 to 125 °C, and the whole band with it. The replica keeps the taps on the transition, so calibration at any one temperature sees the steep part. A channel held through the temperature change stays at its frequency, so its lock point slides about 0.28 V along the curve, and Kvco there changes by about 40%. The plan budgeted ±10% for this term. At ss_hot, 2.40 GHz is calibrated at 125 °C in band 0 at +0.55 of a tap step, and at -40 °C band 0 no longer reaches 2.40 GHz below 1.51 V of tune, so the loop rails and loses lock.

No change of the model, its parameters or the code rule mends this, since the model reads the gain at the lock point and the code that the logic writes. The plan's own remedy is a pump code recalibrated while locked, which the logic does not yet have. A loss of lock also needs a relock, which only a register write starts now, and a band choice that leaves room for the lock point's move. The rows stay open until one of these is in the logic and the model's cases are run again.
