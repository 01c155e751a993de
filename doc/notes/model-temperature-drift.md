# Loop gain after a temperature change

The model's cases calibrated at one temperature extreme and run at the other put the closed-loop bandwidth far outside 0.7 to 1.3 MHz, while the channels at the corner's own temperature sit near 0.95 MHz. On commit 48cdb22 the blocks bench at tt (model, a working run outside CI) gives 0.996 and 1.009 MHz at 27 °C, and 1.20 to 1.45 MHz when calibrated at -40 °C and run at 125 °C, 0.61 to 0.86 MHz the other way. At ss_hot it gives 1.23 to 1.46 MHz and 0.62 to 0.69 MHz, and three cases lose lock. At ff_cold (commit aedf4d5) it gives 1.25 to 1.53 MHz and 0.63 to 0.89 MHz, with 54.5° of margin in the worst case.

The cause is the varactor. Its transition follows the threshold of the pfet_01v8_lvt, which moves by about 0.25 V over -40 to 125 °C, and the whole band with it. The replica keeps the taps on the transition, so calibration at any one temperature sees the steep part. A channel held through the temperature change stays at its frequency, so its lock point slides along the curve, and Kvco there changes by up to about 40%. The plan budgeted ±10% for this term. At ss_hot, 2.40 GHz is calibrated at 125 °C in band 0 at +0.55 of a tap step, and at -40 °C band 0 no longer reaches 2.40 GHz below 1.51 V of tune, so the loop rails and loses lock.

## Attempts

1. By analysis. No change of the model, its parameters or the code rule mends this, since the model reads the gain at the lock point and the code that the logic writes.

2. The plan's remedy in the model. The same cases were run with the pump code recalibrated at the run temperature from the band's three tap counts there, with the same count and code errors, with the rule's band at the run temperature where the band in use is no longer eligible, and with the band in use kept and coded at its nearer outer tap where no band is eligible (the model's recalibrated cases, Loop model, Model part of the blocks bench). Together with the channels and the relock at the corner's own temperature, the same runs give:

   | corner | bandwidth | smallest margin | cases that take another band | cases without a band |
   |---|---|---|---|---|
   | tt | 0.828 to 1.057 MHz | 60.55° | 2 of 12 | 0 |
   | ss_hot | 0.746 to 1.079 MHz | 59.28° | 3 of 12 | 0 |
   | ff_cold | 0.890 to 1.087 MHz | 59.51° | 1 of 12, and 1 kept beyond its top tap | 0 |

   At ss_hot the three cases that lost lock are the ones that take band 1 at -40 °C. Every case lies inside 0.7 to 1.3 MHz with more than 55° of margin. The logic does not recalibrate yet (Control logic, Recalibration while locked), so the rows, which judge the codes that the logic writes now, still miss.

3. The gain centred otherwise. The code constant K (4914) sets the loop gain of every case in proportion, and the bandwidth follows the gain almost in proportion. The temperature cases spread by 1.445/0.615 = 2.35 at tt and 1.526/0.625 = 2.44 at ff_cold, against the 1.86 that 0.7 to 1.3 MHz allows, so no K brings both ends inside. `python -m kazan.benches.model` on the tt run's kept inputs gives, for K from 4000 to 5600:

   | K | bandwidth | smallest margin |
   |---|---|---|
   | 4000 | 0.514 to 1.196 MHz | 55.7° |
   | 4400 | 0.558 to 1.312 MHz | 56.9° |
   | 4914 | 0.615 to 1.445 MHz | 58.1° |
   | 5200 | 0.647 to 1.523 MHz | 58.2° |
   | 5600 | 0.693 to 1.633 MHz | 57.5° |

   At ff_cold the same sweep on the ff_cold run's kept inputs gives 0.531 to 1.247 MHz at K = 4000 and 0.697 to 1.737 MHz at K = 5600, and the margin reaches 55° only from about K = 5200, where the top end is 1.61 MHz. At ss_hot three cases lose lock at any K, since the band no longer reaches the channel.

The rows stay open until the logic recalibrates the code while locked and relocks after a loss of lock, and the model's cases that the rows judge take the codes that it then writes.
