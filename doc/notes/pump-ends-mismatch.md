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

## State after attempt 3

The sample table above comes from working runs whose draws were those of attempt 2, taken before the design was committed as 88a3378, and it does not match the samples of CI. In the CI run of 0138b17 the committed design read 30.002 ps in sample 5 and 1.2 to 28.0 ps in the other nine, and the servoed deck of f0be432 reads 30.003 ps in sample 5 and 1.39 to 28 ps in the others. The row stays on the pending list after the three attempts above. The sink node still moves by 4.5 mV (sigma) at the high tap. A cascode below both stacks, with its gate biased under vdd, held the legs' node to within 0.15 mV (sigma) in DC runs, but it lowers the legs' drain voltage and moved the currents at code 40 by -1.5 to -5.7% over the three corners, which would move the loop model's rows. Wider steering switches load the PFD's up and upb drivers, whose balance sets the static phase error.

The hold_charge of -0.33 fC at tt in the table of other rows came from a start state of the PFD that the operating point left at mid-supply, where dn ran for most of each cycle. With the PFD started armed and clear it reads 0.021 fC (note "Hold bench started with dn running").

## Cause of the remaining miss

The design review (Review of the loop at the corners) traced the miss to the dump follower and the PFD's smallest drivers, not to the sink steering. The follower's output half was narrower than its diode half, so the two drains sat at different voltages and the dump node's offset moved with tune. At the high tap the source stack conducts in triode and carries that offset onto tune. Nominal runs with the follower's output half 2 um narrower, which moved the dump node by -2.7 mV, moved the static phase error by 1.2 ps per mV at the low tap and 3.1 ps per mV at the high tap (pump_ends, tt, schematic, working runs on an intermediate design). The random part of the offset counts as much, since the follower's loads set most of it.

Sample 8 of an intermediate design read -32.8 ps at the high tap with the dump node 5.6 mV below tune there. With the mismatch of the PFD turned off by a subcircuit parameter it read -16.9 ps, with that of the pump off -17.5 ps, and with both off -1.7 ps against -0.1 ps nominal (pump_ends, tt, schematic, working runs). PFD and follower each made about half of the error.

## Fix

| part | before | after |
|---|---|---|
| dump follower | one stage, output half 90 um against a 96 um diode half | two stages, equal 48 um halves at l = 2, loads 16 um at l = 2, a 60 uA output stage, a 1.4 pF Miller capacitor and a nulling resistor |
| PFD weak drivers | 0.42/0.15 um (up) and 0.6/0.15 um (dn) | 2.52/0.6 um and 3.6/0.6 um, no gate load devices |
| PFD reset delay | 3.6 fF | 2 fF |
| sink legs, one unit | w = 4, l = 2 | w = 2, l = 4 |
| source legs, one unit | w = 8, l = 2 | w = 6.4, l = 2.5 |

The second stage sets the dump node, so both first-stage drains sit at a load's source-gate voltage below vdd and the halves can be equal. The input pair is of regular threshold, whose sources sit low enough to keep it saturated with tune at 1.49 V at ss, -40 C and 1.71 V. A low-threshold pair lost its gain there, with the dump node 13.8 mV below tune at 1.5 V. Loads of 8 um at l = 1 left 1.9 mV (sigma) of random offset, and 16 um at l = 2 leave 0.9 mV (DC runs of the idle pump, 20 draws, tt, tune at 1.0 and 1.42 V).

The weak drivers set the pulse ends that the steering sees, and they are four times the minimum length. At four times the minimum width as well, dn rose through half supply for only 10 ps at ff, 125 C and 1.71 V, the source's dump switch stayed partly on through each pulse, and the ends there read 34.8 ps at the low tap of 0.838 V (pump_ends, schematic, crossing run on d18ffe5). At l = 0.6 a device drives less than at l = 0.15 with the same width over length, so the weak drivers are six times the minimum width. That brought the ends there to 23.7 ps and centred tt at 4.0 and -8.9 ps at the two taps (working runs). The up side's and the dn side's final drivers now differ in gate area by 0.1 um2, less than the 0.3 um2 that the former gate loads left, so the load devices went. Loads of the former kind put back moved both taps at ff, 125 C and 1.71 V together, without narrowing the 31 ps between them. The reset delay is covered in the note on the pump's on time.

Source legs at l = 4 gave the best samples at tt (21.9 ps at worst, with the weak drivers at four times the minimum width), but their match to the sink fell to -6.8% at 1.49 V and -8.7% at vdd - 0.2 V at ss, -40 C (pump_dc, schematic). At l = 2.5 the match stays within 0.27% up to vdd - 0.2 V at ss, -40 C and tt.

## Results

The follower at each corner's and crossing's taps, from DC and AC runs of the idle pump with the follower's loop opened at its feedback input for AC (schematic, a58e7c7, working runs outside CI):

| corner | low tap | dump offset | margin | high tap | dump offset | margin |
|---|---|---|---|---|---|---|
| tt | 1.028 V | +0.14 mV | 78 deg | 1.422 V | +0.08 mV | 78 deg |
| ss_hot | 0.942 V | +0.17 mV | 84 deg | 1.360 V | +0.07 mV | 81 deg |
| ff_cold | 1.064 V | +0.14 mV | 73 deg | 1.440 V | +0.09 mV | 72 deg |
| ss_cold | 1.077 V | +0.01 mV | 58 deg | 1.486 V | -0.21 mV | 84 deg |
| ff_hot_low | 0.838 V | +0.44 mV | 71 deg | 1.212 V | +0.38 mV | 72 deg |
| ss_hot_passives_low | 0.944 V | +0.17 mV | 72 deg | 1.383 V | +0.05 mV | 68 deg |
| ff_cold_passives_high | 1.043 V | +0.14 mV | 58 deg | 1.405 V | +0.10 mV | 56 deg |
| ss_cold_passives_low | 1.067 V | +0.01 mV | 77 deg | 1.488 V | -0.22 mV | 78 deg |
| ff_hot_low_passives_high | 0.808 V | +0.42 mV | 83 deg | 1.162 V | +0.40 mV | 82 deg |

The ten fixed-seed samples of CI at tt, with tune at the low tap of 1.028 V and the high tap of 1.422 V (pump_ends, schematic, a58e7c7):

| sample | low tap | high tap | row |
|---|---|---|---|
| nominal | 4.0 ps | -8.9 ps | 8.9 ps |
| 1 | -10.9 ps | -16.0 ps | 16.0 ps |
| 2 | 13.2 ps | -8.7 ps | 13.2 ps |
| 3 | 8.1 ps | -22.1 ps | 22.1 ps |
| 4 | -6.9 ps | 5.0 ps | 6.9 ps |
| 5 | 0.2 ps | -7.0 ps | 7.0 ps |
| 6 | 3.3 ps | -11.8 ps | 11.8 ps |
| 7 | 16.0 ps | -3.1 ps | 16.0 ps |
| 8 | 7.8 ps | -29.1 ps | 29.1 ps |
| 9 | 1.2 ps | -0.6 ps | 1.2 ps |
| 10 | 0.1 ps | -4.5 ps | 4.5 ps |

The row reads 29.14 ps at worst, in sample 8, where the high tap carries most of it. The draws are new with the new devices, so the samples compare with those of earlier runs only as a set.

Other rows of the pump at the sign-off corners, nominal runs on the schematic of a58e7c7:

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| static_phase_error_ends | 8.9 ps | 11.3 ps | 17.6 ps |
| static_phase_error | 5.6 ps | 9.9 ps | 6.2 ps |
| hold_charge | 0.145 fC | 0.139 fC | 0.075 fC |
| release_step | 1.40 mV | 1.17 mV | 1.57 mV |

The hold charge rose from 0.016 to 0.041 fC over the three corners to 0.075 to 0.145 fC, still far inside its 1 fC. The ends at the crossings are in the crossings page (Phase detector and pump).

The longer legs move the currents that set the loop gain, which the model reads through the pump deck. At codes 28 to 34 and tune at 1.0 V they fell by 1.5 to 1.8% at tt, 1.3 to 1.6% at ss_hot and 1.8 to 2.1% at ff_cold, alike on both sides (benches/pump_code.sp with the bias block, working runs on e83409f and a58e7c7):

| corner | code | sink before | source before | sink after | source after |
|---|---|---|---|---|---|
| tt | 28 | 35.62 uA | 35.61 uA | 35.03 uA | 35.05 uA |
| tt | 29 | 36.79 uA | 37.09 uA | 36.14 uA | 36.45 uA |
| tt | 30 | 38.15 uA | 38.14 uA | 37.53 uA | 37.54 uA |
| tt | 31 | 39.32 uA | 39.62 uA | 38.64 uA | 38.95 uA |
| tt | 32 | 40.68 uA | 40.67 uA | 40.03 uA | 40.03 uA |
| tt | 33 | 41.85 uA | 42.14 uA | 41.14 uA | 41.44 uA |
| tt | 34 | 43.21 uA | 43.19 uA | 42.52 uA | 42.52 uA |
| ss_hot | 28 | 31.60 uA | 31.60 uA | 31.15 uA | 31.19 uA |
| ss_hot | 34 | 38.38 uA | 38.35 uA | 37.86 uA | 37.87 uA |
| ff_cold | 28 | 40.81 uA | 40.78 uA | 40.03 uA | 40.02 uA |
| ff_cold | 34 | 49.42 uA | 49.43 uA | 48.50 uA | 48.52 uA |

Over 20 draws at tt, code 40 and tune at 1.0 V, the source and sink currents now differ by 0.72% (sigma), against 0.93% with the legs of e83409f (benches/pump_code.sp with the bias block, fixed seeds 1 to 20, working runs). Each current alone spreads by 3.4 to 3.6% there, mostly from the bias block's current, which both sides share.

The replica loop keeps 68 to 90 degrees of margin at the taps with the new source legs, against 82 to 101 degrees before (AC runs of the idle pump with the replica amplifier's feedback input opened, schematic, working runs on e83409f and a58e7c7).

## Open

The worst of the ten samples at tt is 29.14 ps against 30, so the row is met with little margin. Source legs at l = 4 would give more, but lose their match near the compliance's ceiling at ss, -40 C. The model's rows were not rerun with the currents 1.3 to 2.1% lower.
