# Kvco drift at ss_hot from a lock point on band 0's shoulder

With the amplitude held by the feed, `kvco_temperature_drift` gave 16.99% at ss_hot against 10%, and 6.0% at tt and 4.3% at ff_cold (CI run of 1f9aa80, blocks bench, schematic). At ss_hot the amplitude at the 2.48 GHz lock point was 0.503 V at -40 °C and 0.498 V at 125 °C, so the amplitude was not the cause.

## Cause

At ss_hot 2.48 GHz crossed band 0 only 24 mV above its low tap at 125 °C, on the upper shoulder of the curve, where Kvco was 367 MHz/V against 430 at the steepest point. At -40 °C the band lies about 0.5% higher in frequency and its curve is narrower, so the same frequency fell near the steepest point, at 427 MHz/V. Compared at one frequency, the two curves' slopes differ by 16% at 2.48 GHz and by less than 3% from 2.36 to 2.42 GHz (VCO bench runs of band 0 at ss_hot, schematic, working runs on commit e83409f).

## Attempts

1. The PTAT-less-flat feed, which holds the amplitude. It met the row at 6.4% with the 350 µm varactor, and left 16.99% at ss_hot with the 400 µm varactor and its fixed squares, which put 2.48 GHz just above band 0's low tap there (design note "Varactor of 350 um leaves 2.48 GHz below band 0's taps at ss_hot").

2. The tank re-centred. The five fixed squares are cut from 10.4 to 9.9 µm, which raises band 0 by about 3.4%, and the bank's squares are widened from 11.4 to 12.8 µm with switches a quarter wider, which take up the cut so that band 3 stays where it was. At ss_hot 2.48 GHz now crosses band 0 at its middle tap, on the steep part at both temperature extremes. The row is met at every corner (working runs on the circuits of commit ae4de20, vco part of the blocks bench, schematic):

   | corner | lock band | lock tune | Kvco at -40 °C | Kvco at 125 °C | drift | amplitude at -40 °C | amplitude at 125 °C |
   |---|---|---|---|---|---|---|---|
   | tt | 1 | 1.182 V | 428.0 MHz/V | 435.0 MHz/V | 1.65% | 0.567 V | 0.553 V |
   | ss_hot | 0 | 1.149 V | 462.1 MHz/V | 457.0 MHz/V | 1.12% | 0.520 V | 0.510 V |
   | ff_cold | 2 | 1.226 V | 390.3 MHz/V | 417.5 MHz/V | 6.96% | 0.646 V | 0.620 V |

   At tt Kvco at 27 °C is 428.2 MHz/V. The bands at the slow and cold crossing keep the rows of their own (bands bench, schematic, same circuits):

   | crossing | lowest frequency | highest frequency | smallest overlap |
   |---|---|---|---|
   | ss_cold | 2.112 GHz | 2.667 GHz | 48.9% |
   | ss_cold_passives_low | 2.349 GHz | 2.920 GHz | 47.4% |

At tt and ff_cold the model's rows stay met with the re-centred tank, the temperature cases included (model part of the blocks bench, model, same circuits):

| corner | bandwidth | smallest margin | lock time | cases that lose lock |
|---|---|---|---|---|
| tt | 0.787 to 1.035 MHz | 60.5° | 11.8 µs | 0 |
| ff_cold | 0.870 to 1.074 MHz | 59.0° | 10.4 µs | 0 |

The jitter estimate at ss_hot is 1.027 ps at 2.48 GHz and 0.898 ps at 2.40 GHz, against 0.989 ps in the CI run of 1f9aa80, since the lock point on the steep part pushes harder (16.7 MHz/mA at 2.48 GHz). These are estimates from simulated sensitivities and device noise (noise part of the blocks bench, model, same circuits).

## Temperature cases at ss_hot

The change also mends the band-step relock at 2.40 GHz at ss_hot, which now locks in band 2 at 0.979 V, and every logic case there passes its own checks (lock time 13.7 µs). Two temperature cases still lose lock, and the held cases give 0.676 to 1.063 MHz with at least 60.1° of margin (model part of the blocks bench, model, same circuits).

The -40 °C curve lies about 0.21 V higher in tune than the 125 °C curve at one frequency, while the taps move only 0.11 V. A channel that crosses at +0.85 of a tap step at 125 °C (1.327 V) needs about 1.53 V at -40 °C, above the pump's ceiling of 1.51 V at 1.71 V. That is the two lost cases, 2.48 GHz in band 0 and 2.40 GHz in band 1. The same shift puts a channel calibrated at -0.85 of a tap step at -40 °C on the upper shoulder of the 125 °C curve, at 251 MHz/V against 338 MHz/V where band 1 was calibrated, which gives the lowest bandwidth. The cases scale the band to each place, so re-centring cannot mend them.

Three trials on top of the re-centred tank, not kept, measured how far the -40 °C curve falls short of the 125 °C curve's frequency at +0.85 of a tap step in band 0 (working runs on commit ae4de20 with the change named, VCO bench runs of band 0 at ss_hot, schematic):

| trial | short of reach at 1.51 V | drift at 2.48 GHz | amplitude at -40 °C, 125 °C |
|---|---|---|---|
| none | 10.6 MHz | 1.1% | 0.520 V, 0.510 V |
| cross-coupled pair at 96 µm | 6.2 MHz | 4.5% | 0.513 V, 0.509 V |
| cross-coupled pair at 48 µm | 17.9 MHz | 1.9% | 0.525 V, 0.504 V |
| three units of flat share and a feed of 800 µm | reached with 2.9 MHz | 12.8% | 0.475 V, 0.532 V |

A lower amplitude at -40 °C narrows the cold curve and brings its reach inside the ceiling, but it raises Kvco at -40 °C by as much, so the feed cannot meet both. A wider pair lowers the tank's common mode, which the taps follow only in part, and would need about twice the width.

## Fix

The re-centred tank. The temperature cases at ss_hot stay open. They need the curve's shift with temperature at one frequency to fit between the +0.85 point and the pump's ceiling, or the code recalibrated while locked (Control logic, Recalibration while locked).
