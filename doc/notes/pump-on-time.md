# Pump on time above the plan at ss_hot

The plan gives up and dn an overlap of 150 to 250 ps at ss_hot, longer than the pump's switching time at ff_cold. The design review (Review of the loop at the corners) read an on time of 363 ps at ss_hot, which put the pump's noise over its 0.6 ps line of the jitter budget.

## Cause

The pump bench now prints each side's on time as the charge of its last pulse onto tune over the current that it steers into the dump node between pulses. With the PFD and pump of e83409f it read 388 ps for the sink and 360 ps for the source at ss_hot, and 250 and 175 ps at ff_cold (pump, nominal runs, schematic, working runs). Up and dn overlapped by 195 ps at half supply at ss_hot. The on time is the reset path's delay plus the slow ends of the pulses. The final drivers pull each steering switch on with a strong device and off with a weak one, so that both switches of a side conduct at the crossing, and the weak edge's tail counts in the on time.

## Fix

The reset delay's MIM went from 3.6 to 2 fF. The weak drivers grew for matching (note on the static phase error at the window's ends under mismatch), and at four times the minimum width and length dn crossed half supply at ff_cold for only 26 ps with the 2 fF delay, and not at all without it. At six times the minimum width they overlap by 67 ps there, above the pump's switching time of 39 ps.

## Results

| corner | sink on time | source on time | overlap of up and dn | sink peak against steered current | source peak | switching time |
|---|---|---|---|---|---|---|
| tt | 288 ps | 234 ps | 97 ps | 122% | 118% | 49 ps |
| ss_hot | 360 ps | 331 ps | 156 ps | 120% | 104% | 67 ps |
| ff_cold | 245 ps | 172 ps | 67 ps | 125% | 136% | 39 ps |

On times, overlap and peaks from the pump bench, the switching time from the hold bench, all nominal runs on the schematic of a58e7c7. The overlap is read at half supply. Every pulse reaches the full steered current, so the pump switches fully at each corner. The overlap at ss_hot lies inside the plan's 150 to 250 ps, while the source's on time there fell only from 360 to 331 ps.

The noise part of the blocks bench at ss_hot reads the pump's line at 0.41 ps at 2.40 GHz and 0.35 ps at 2.48 GHz against its 0.6 ps, and its own on time from the divider deck at 290 ps (blocks bench with the vco, preset, pump, divider, model and noise parts, schematic, a58e7c7, 252 s of CPU in the noise part). The figures are estimates from simulated sensitivities and device noise.

## Open

The source's on time at ss_hot stays above the plan's 250 ps. With the weak drivers this large the reset delay no longer sets most of it. The jitter table was run at ss_hot only.
