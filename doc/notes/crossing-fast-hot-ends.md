# Static phase error at the low tap at ff, 125 C and 1.71 V

At the crossing of ff models with 125 C, 1.71 V and low passives the bench at the window's ends read 38.7 ps at the low tap of 0.841 V and 13.5 ps at the high tap of 1.215 V, against 30 ps (pump_ends bench, ff_hot_low, schematic, commit ffdaa3c with the PFD and pump of 7d30ec2). The pump bench read 28.6 ps there with `tune` at 1.0 V.

## Cause

Two terms added up. The PFD's up and dn drivers then carried unequal gate loads, which made the dn pulse about 25 ps wider at the sign-off corners (note "Static phase error from the PFD's unequal driver loads"). On top of that the pump's net charge moves with the voltage on `tune` at fast devices and 125 C, so the error at the low tap is about 20 ps above that at the high tap.

## Fix

The dummy gate loads of commit 9cff1f1 remove the first term. With them the same bench reads 24.9 ps at the low tap of 0.841 V and 5.3 ps at the high tap of 1.215 V, with 0.25 ps of drift, so the static phase error at the ends is 25.1 ps (pump_ends bench, ff_hot_low, schematic, commit dadd13d with the PFD of 9cff1f1 and the pump of 7d30ec2). The pump is the same in both runs, so the PFD's loads alone moved the figure, and no attempt was needed.

The spread of about 20 ps between the taps remains. It leaves 4.9 ps to the row at the low tap.
