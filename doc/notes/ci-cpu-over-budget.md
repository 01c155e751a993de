# CI over its CPU budget

The CI run of 1f9aa80 took 16,240 s of CPU (270.7 minutes) on eight cores, against the 180 minutes that a two-core machine can take within 120 minutes of wall time. The two-core CI run of 73e4ec7 had taken 176.8 minutes, and the tank issue then added the crossings configuration, the Kvco drift runs at both temperature extremes, the tune load runs, a VCO window of 27 ns in place of 20 ns and a filter of 67 C1 plates in every deck that holds it.

## Cause

The VCO deck ran at a 4 ps step, 100 steps a cycle at 2.5 GHz, twice what a frequency needs, and it runs about 170 times a corner in the blocks bench, 30 times in the model and loop benches, and again in the planted fault that reruns the model bench. Device evaluation takes three quarters of a VCO run (`rusage` at tt, band 1, 1.058 V: 2.49 s of load in 3.39 s of analysis, 6770 time steps). Every deck but the loop's used the sparse solver. The divider margin ran a bisection step above 2.75 GHz that no row reads, two extracted-prescaler runs a corner.

The eight-core run also inflated each run's CPU time. A VCO run took 7.1 s on average in it and 5.6 s alone, and an impulse-sensitivity run 60 to 83 s against 41 s alone. So the eight-core figure overstates what two cores spend.

## Fix

| change | run alone, before | after |
|---|---|---|
| VCO deck at 6 ps with KLU | 5.61 s, 2.500803 GHz | 2.81 s, 2.499759 GHz |
| KLU in the pump_ends deck, first 30 ns | 15.2 s | 12.9 s |
| KLU in the preset deck, first 5 us | 11.7 s | 10.8 s |
| KLU in the impulse-sensitivity deck | 40.9 s | 38.5 s |
| divider margin without the step above 2.75 GHz | six runs a corner | four |

The runs alone are single ngspice runs on this machine, of the CI run's decks of 1f9aa80 at tt (the VCO at band 1 and 1.058 V) with nothing else running, and of the impulse-sensitivity deck of a blocks run at ff_cold on e83409f while other benches ran. The 6 ps step reads 0.04% lower in frequency than 4 ps, 50 steps a cycle at 3.3 GHz. KLU gave the same frequency and amplitude to seven digits and the same impulse-sensitivity waveform within 10 nV. The pump, pump_ends, pump_hold and pump_release benches at ff_cold with KLU gave the same nominal figures as the CI run of 1f9aa80, so the .ic lines of those decks converge with it there.

The blocks bench at ff_cold then took 1014 s of CPU on commit e83409f, with other runs on the machine, and the loop bench at tt 717 s on commit 3076ad5.

The CI run of 1503c46 then took 202 CPU minutes and 37.3 minutes of wall time on eight cores, and that of ae36a48 254 CPU minutes and 46.4 minutes, with the same benches. Both stay over 180 CPU minutes there. No two-core run was made, so whether a two-core landing fits in 120 minutes is not known. The item stays open.

## Two-core run of a95d6ab

The review's two-core run of 7056acb took 121.3 minutes of wall time and 227 CPU minutes, past the 120 minutes after which a run does not land. The cuts since then:

| change | commits |
|---|---|
| the pump's fault on the pump_dc bench in place of the model bench, and the logic fault on the three slip cases in place of the logic bench | ce10536, caa1544 |
| the model part's logic cases in one simulation with one build, and the closed loop's monitor and edge words read and written once a cycle | ed2a791, 57d46bf |
| the Gray count converted with four shifts | 2b3abf1 |
| the preset deck at a largest step of 5 ns | 0b8d1e3 |
| the temperature extremes run near their taps and the cases' crossings in place of a 52-point sweep | 5d49fa0 |
| the kicked impulse-sensitivity run, the first divider edge run, the divider noise sweep and the tank rest runs shortened | 9bf06ba, 8876b0b, 3d20a18, 99d3fa4 |
| the pump and pump_ends decks stopped once their edge has settled | 6481687, e45d17a |
| the loop bench's open-loop and check runs ended after their last read edge | b9af0d5 |
| the controller's planner narrowed and its core sized for 50% utilisation | 98d038d, 47fc854, 496b3f9 |

The CI run of a95d6ab on a fresh clone with an empty HOME, pinned to two cores with `taskset -c 0,1` under `../shared/tools/cpu-by-bench`, took 77.4 minutes of wall time and 150.7 CPU minutes. The blocks bench took 40.9 CPU minutes over three corners (57.8 in the review's run), the loop bench 23.8 (28.3), the model bench 10.7 (16.9), the flow 28.8 (41.6), pump_ends with its samples 9.7 (14.9) and the three faults 1.9 (about 21). The wall time is under the 80 minutes of the plan. The CPU is 0.7 minutes over its 150, and the blocks, loop and flow benches stay over their budgets, so the item stays open.
