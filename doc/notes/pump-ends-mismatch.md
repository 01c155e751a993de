# Static phase error at the window's ends under mismatch

Once the replica loop had a proper margin (note on the replica loop's ringing), every mismatch sample of the bench at the window's ends settled, but two of the ten still read above 30 ps, with 43.9 ps at worst (pump_ends, tt, schematic, a working run on the design before attempt 2). The high tap was the worse one, and its nominal run read -19.4 ps against -5.4 ps at the low tap.

## Cause

Sample 2 of that run read 11.9 ps at the low tap and -43.7 ps at the high tap. It was rerun with the mismatch of one part turned off at a time, by giving that part's devices a subcircuit with `mismatch_factor=0`. The devices stay in their order, so the other draws stay the same (schematic).

| mismatch off in | low tap | high tap |
|---|---|---|
| nothing | 11.9 ps | -43.7 ps |
| PFD | -3.8 ps | -52.1 ps |
| pump | 9.9 ps | -11.9 ps |
| sink steering stacks | 4.9 ps | -26.3 ps |
| replica branch | 11.2 ps | -33.3 ps |
| dump follower | 10.8 ps | -41.4 ps |
| source and sink legs | 15.4 ps | -42.4 ps |
| replica amplifier | 12.0 ps | -44.4 ps |

The steering stacks of the sink have their gates at vdd. With tune at either tap they sit above the sink node, 0.96 V at tt, so each stack works as a cascode whose upper device saturates and sets the node. That device was the steering switch, 4 um at l = 0.15. The threshold mismatch of the up and dump switches therefore moved the sink node between the two states, by 5.2 mV (sigma) at the low tap and 7.2 mV at the high tap in DC runs of the idle pump over 20 draws at tt. Every up pulse takes that node's charge from tune.

At the high tap the source stack conducts in triode, so the source node follows the dump node. The dump follower's offset falls with tune, from +0.9 mV at the low tap to -4.6 mV at the high tap at tt (DC runs of the idle pump). Its diode half's drain sits near vdd - 0.5 V while the output's drain follows tune. That offset made most of the nominal -19.4 ps at the high tap. The random part of the dump node's offset is the random difference between the main source and sink over the follower's transconductance, and the replica branch's share of that difference is the replica branch's row above.

The PFD's own mismatch is outside the pump and was left as it is.

## Attempts

| attempt | change | nominal, tt | worst sample | above 30 ps |
|---|---|---|---|---|
| 1 | nulling resistor and 1 pF Miller capacitor in the replica loop | 19.4 ps | 43.9 ps, sample 2 | 2 of 10 |
| 2 | an always-on device on top of each sink steering stack, the replica at eight units, the dump follower at 80 uA | 20.1 ps | 42.6 ps, sample 3 | 5 of 10 |
| 3 | the follower's output half 6% narrower, centring its offset at the high tap | 8.7 ps | 30.6 ps, sample 3 | 1 of 10 |

All runs are pump_ends at tt on the schematic, with the nominal case and the ten fixed-seed samples of CI. Attempt 2 added devices, so its draws differ from those of attempt 1. Attempt 3 changed one width only, and its samples are the draws of attempt 2.

In attempt 2 the top device has the steering switch's width over length at twice its gate area. It saturates in place of the switch, which then conducts in triode. The lower devices are twice as wide, so that the sink node, and with it the legs' currents, stays within 40 mV of where it was. In DC runs over 20 draws the sink node's move fell to 3.2 mV at the low tap and 4.5 mV at the high tap (sigma), and the random part of the dump node's offset at the high tap fell from 1.5 to 0.8 mV. The pump's currents at code 40 and tune 1.0 V moved by -0.16% at tt, -0.17% at ss_hot and -0.30% at ff_cold (DC runs of the idle pump with up or dn held on). The samples' spread at the high tap stayed near 15 ps, and its systematic -20 ps put five samples above 30 ps.

Attempt 3 moved the high tap by about +12 ps and the low tap by about +6 ps in every sample.

| sample | attempt 1, low | high | attempt 3, low | high | attempt 3, row |
|---|---|---|---|---|---|
| nominal | -5.4 ps | -19.4 ps | 2.6 ps | -8.7 ps | 8.7 ps |
| 1 | -0.4 ps | -31.1 ps | 10.1 ps | -25.0 ps | 25.0 ps |
| 2 | 11.9 ps | -43.7 ps | 9.7 ps | 0.4 ps | 9.7 ps |
| 3 | -8.8 ps | -3.3 ps | -3.2 ps | -30.6 ps | 30.6 ps |
| 4 | 7.8 ps | 5.3 ps | 17.4 ps | 11.4 ps | 17.4 ps |
| 5 | -27.9 ps | -10.2 ps | -10.6 ps | -13.1 ps | 13.1 ps |
| 6 | -0.7 ps | 1.7 ps | 4.6 ps | -20.1 ps | 20.1 ps |
| 7 | -19.4 ps | -22.4 ps | 8.5 ps | -22.5 ps | 22.6 ps |
| 8 | -24.5 ps | 29.8 ps | -10.3 ps | -19.8 ps | 19.8 ps |
| 9 | 8.6 ps | -6.0 ps | 19.4 ps | -2.5 ps | 19.4 ps |
| 10 | 9.1 ps | -21.1 ps | 21.5 ps | 10.4 ps | 21.5 ps |

The row counts the last five cycles' drift too, which stayed under 0.2 ps in attempt 1 and under 0.04 ps in attempt 3.

## Other rows of the pump with attempt 3

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| static_phase_error_ends, nominal | 8.7 ps | 14.8 ps | 13.2 ps |
| static_phase_error, nominal | 4.1 ps | 13.4 ps | 3.6 ps |
| hold_charge | -0.33 fC | 0.037 fC | 0.017 fC |
| release_step | 1.92 mV | 1.48 mV | 2.23 mV |

All are schematic runs. Before these changes the same rows read 19.4, 15.4 and 21.1 ps, -3.9, 2.0 and -1.4 ps, 0.17 to 0.20 fC, and 1.69, 1.21 and 2.09 mV. The pump bench at ss_hot rose to 13.4 ps, most likely from the follower's larger offset near 1.0 V, which is not isolated yet. Its overlap is 143, 195 and 108 ps at the three corners. The pump bench's ten mismatch samples and the blocks bench were not run on this design.

## Open

The sample table above comes from working runs whose draws were those of attempt 2, taken before the design was committed as 88a3378, and it does not match the samples of CI. In the CI run of 0138b17 the committed design read 30.002 ps in sample 5 and 1.2 to 28.0 ps in the other nine, and the servoed deck of f0be432 reads 30.003 ps in sample 5 and 1.39 to 28 ps in the others. The row stays on the pending list after the three attempts above. The sink node still moves by 4.5 mV (sigma) at the high tap. A cascode below both stacks, with its gate biased under vdd, held the legs' node to within 0.15 mV (sigma) in DC runs, but it lowers the legs' drain voltage and moved the currents at code 40 by -1.5 to -5.7% over the three corners, which would move the loop model's rows. Wider steering switches load the PFD's up and upb drivers, whose balance sets the static phase error.

The hold_charge of -0.33 fC at tt in the table of other rows came from a start state of the PFD that the operating point left at mid-supply, where dn ran for most of each cycle. With the PFD started armed and clear it reads 0.021 fC (note "Hold bench started with dn running").
