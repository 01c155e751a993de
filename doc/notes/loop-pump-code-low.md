# Loop held off lock by the pump's residual charge at code 17

With the 400 um varactor the lock point's Kvco at tt rose from about 280 to 438 MHz/V, and the code rule, which holds Icp·R·Kvco, wrote code 17 (about 21.7 uA) with the 13.4 kOhm filter. The loop bench at tt on commit 7f23e3b did not lock: its settling run ended flat at -31.2 ps against the 20 ps of the lock test (schematic, extracted prescaler). The pump bench's deck with `tune` at 1.28 V gave a static phase error of -36.5 ps at code 17 and -15.6 ps at code 29 (schematic, tt, commit e9fa21d), so the offset is the pump's residual charge a cycle divided by a current that had fallen to two thirds.

## Cause

The varactor was widened for the slow and cold crossing without scaling the filter, so the loop gain was kept by the pump current alone.

## Fix

The filter is scaled by 0.6 in impedance: R 8.04 kOhm, C1 120.6 pF and C2 6.8 pF drawn beside the varactor's load of about 1.7 to 2 pF, which keeps the zero, the pole and C1/C2 near 14. The code constant is 8190 in the model, the loop bench, the logic's Python and `band_planner`. The codes at the lock points came back to 28 to 34, and the loop bench locked at tt, ss_hot and ff_cold on commit 6dd2191 with 15.4, 14.6 and 16.8 mW (schematic, extracted prescaler). The rounding of the code at the design point is about ±1.7% again, against ±2.9% at code 17.
