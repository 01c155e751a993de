# Replica loop ringing in mismatch samples

The bench at the window's ends (pump_ends, tt, schematic) settles in the nominal run and in samples 1 and 3 to within 0.25 ps over its last five cycles, but in samples 2, 4 and 5 the divided clock's edge still moves by 34 to 39 ps and the pump nets 2.3 to 3.2 fC a cycle at the end of the run. Each run starts with the PFD's dn flip-flop set, so the sink and the dump follower's 40 uA cannot hold the dump node, which starts near 0.1 V. In sample 2 the pump's replica node and bias_p then swing by about 80 and 30 mV at about 13 MHz for the whole 280 ns, at both taps, with the dump node following by about 20 mV.

The ringing does not come from the dump follower. Sample 4 with the first follower (48 um pair at l = 1, 16 um loads) in the same netlist still ends 14 ps from settled. A replica amplifier with a 40 um Miller capacitor and its input pair at l = 2 nets 0.09 fC in the last cycle of sample 4 but still drifts by 19 ps, so the loop is slower and the case is not closed.

The replica loop is a two-stage loop whose first stage drives the gates of every source leg, about 4 pF, with the Miller capacitor to the high-impedance replica node. Its second pole therefore lies near the replica source's transconductance over those 4 pF, a few MHz, close to the loop's unity gain. Compensation that moves the unity gain well below that pole, or a buffer between bias_p and the source legs, is the next step. Until then the static phase error of a sample whose pump rings cannot be read, and the bench at the window's ends counts the last cycles' drift against its row.
