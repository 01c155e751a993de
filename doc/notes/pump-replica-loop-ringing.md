# Replica loop ringing in mismatch samples

The bench at the window's ends (pump_ends, tt, schematic) settled in the nominal run and in samples 1 and 3 to within 0.25 ps over its last five cycles, but in samples 2, 4 and 5 the divided clock's edge still moved by 34 to 39 ps and the pump netted 2.3 to 3.2 fC a cycle at the end of the run. In sample 2 the replica node and bias_p swung by about 80 and 30 mV at about 13 MHz for the whole 280 ns, at both taps. With all ten samples, 9 read above 30 ps and the worst 97.8 ps (pump_ends, tt, commit 9cff1f1). A replica amplifier with a 40 um Miller capacitor and its input pair at l = 2 slowed the ringing without settling it.

## Cause

The replica loop is a two-stage loop. The amplifier drives bias_p, which carries the gates of every source leg and the replica source, about 2 pF, and the replica source drives the high-impedance replica node. The Miller capacitor of 0.45 pF between the two splits the poles, but with so much capacitance on the first stage's output the second pole sits near the replica source's transconductance over those 2 pF, about 10 MHz, while the unity gain lay at the amplifier's 70 uS over the Miller capacitor.

The loop gain was read with the loop broken at the amplifier's replica input by a series source, the idle pump at code 40, tune held at the corner's taps from the nominal pump_ends runs, and the operating point closed through the source (schematic, commit 9cff1f1).

| corner | tap | unity gain | phase margin |
|---|---|---|---|
| tt | low, 1.039 V | 14.1 MHz | 5.8 deg |
| tt | high, 1.433 V | 13.9 MHz | 6.7 deg |
| ss_hot | low, 0.972 V | 10.7 MHz | 10.5 deg |
| ss_hot | high, 1.389 V | 9.8 MHz | 13.0 deg |
| ff_cold | low, 1.065 V | 17.1 MHz | 4.7 deg |
| ff_cold | high, 1.441 V | 17.5 MHz | 4.3 deg |

A larger capacitor alone lowers the unity gain but leaves the right-half-plane zero of the Miller path, the replica source's transconductance over the capacitor, near it. A 1 pF capacitor alone gave 11 to 20 degrees.

## Fix

The Miller capacitor is 22 um square, about 1 pF, and a res_high_po resistor of w = 0.35 and l = 21, about 24 kOhm at tt, lies in series with it. The resistor turns the zero into a left-half-plane one near the second pole. The amplifier, its currents and the pump's currents are unchanged.

| corner | tap | unity gain | phase margin | gain margin |
|---|---|---|---|---|
| tt | low | 9.6 MHz | 74.0 deg | 21.2 dB |
| tt | high | 9.5 MHz | 72.7 deg | 21.8 dB |
| ss_hot | low | 7.2 MHz | 79.0 deg | 22.0 dB |
| ss_hot | high | 6.4 MHz | 73.8 deg | 24.4 dB |
| ff_cold | low | 11.6 MHz | 68.7 deg | 21.4 dB |
| ff_cold | high | 12.0 MHz | 69.2 deg | 21.4 dB |

At code 63, where every source leg loads bias_p, the margin is 63.7 to 73.8 degrees, and at code 1 80.8 to 91.0 degrees. Ten fixed-seed mismatch draws of the same deck at tt gave 72.0 to 75.1 degrees.

With this fix, every one of the ten samples of the bench at the window's ends settled. The edge moved by at most 0.18 ps over the last five cycles, and the pump netted at most 0.015 fC in the last cycle (pump_ends, tt, schematic, a working run outside CI). The samples then read 1.8 to 43.9 ps, and two were above 30 ps. That remaining static error under mismatch is the subject of the note on the static phase error at the window's ends.

The later changes to the replica branch and the sink steering in that note keep the loop stable. With the replica at eight units the replica source's transconductance doubles, which raises the second pole, and the margin at the taps is 89 to 99 degrees with a gain margin of 16.8 to 20 dB at the three corners (loop-gain runs on the design of attempt 2 in that note, outside CI). The width change of attempt 3 there lies in the dump follower, outside this loop.
