# Pump bench servoed to its balance

The pump bench closed the PFD, pump and filter around a phase-domain oscillator and read the static phase error after 1.5 us. Each run took about 225 s of CPU, and its ten mismatch samples were most of the pump benches' share of CI. It now servoes the divided clock's edge by the pump's net charge of each cycle, as the bench at the window's ends does, with tune still on the filter and the varactors.

## Cause of the slow bench

The loop's natural frequency is about 2e6 rad/s with a damping near 1, so 1.5 us is three time constants and the run still held up to a fifth of its start-up disturbance. The operating point also started both PFD flip-flops balanced at mid-supply, their keepers against their inverters, and the first edges resolved that state in a way that moved with the run's own time steps. At tt the first cycle dumped about 9 fC onto tune in a servo run without the PFD's start state, against 1.3 fC a cycle at the same offset once resolved. The old bench's own drift over its last 40 cycles reached 4.8 ps in sample 1.

## Fix

The divided clock's edge moves by the pump's net charge in each cycle, through 0.07 fF on a delay node in ps, which takes out about 0.85 of the charge at the pump's 0.06 fC/ps at code 40. The edge starts at a delay of 32 ps, near the nominal balance, and the PFD starts armed and clear by an .ic, the state in which tt and ss_hot rest between edges. The bench runs 250 ns. The bench at the window's ends has the same gain, start and .ic, and runs 150 ns in place of 280 ns. Each bench prints its static phase error only when the edge has moved by less than 0.05 ps over its last five cycles, so that an unsettled run fails its row, and prints that drift and the last cycle's net charge beside it.

Tune still settles through the filter's zero resistor with a time constant of about 67 ns after the servo's first cycles, and while it moves the pump's output node most likely takes a little of each cycle's charge. That tail, not the servo's gain, sets the pump bench's length.

## Comparison

All runs are on the schematic, with the circuits of commit 053a4d0, which the later commits leave as they are, and with `signoff sim signoff/pll.toml pump pump_ends` at each corner and with `--samples 10` at tt. Old is the bench as it stood, new the servoed one. Drift is the old bench's signed move over its last 40 cycles and the size of the new one's over its last five.

| case | old | old drift | new | new drift | new minus old |
|---|---|---|---|---|---|
| tt | 4.056 ps | 0.577 ps | 4.553 ps | 0.001 ps | 0.50 ps |
| ss_hot | 13.355 ps | 0.806 ps | 13.308 ps | 0.003 ps | -0.05 ps |
| ff_cold | 3.645 ps | 0.499 ps | 3.923 ps | 0.001 ps | 0.28 ps |
| sample 1 | -23.004 ps | 4.829 ps | -18.709 ps | 0.005 ps | 4.30 ps |
| sample 2 | 7.968 ps | -0.842 ps | 7.288 ps | 0.002 ps | -0.68 ps |
| sample 3 | 4.993 ps | 3.095 ps | 7.510 ps | 0.002 ps | 2.52 ps |
| sample 4 | 5.106 ps | -0.708 ps | 4.568 ps | 0.001 ps | -0.54 ps |
| sample 5 | 3.980 ps | 3.067 ps | 6.722 ps | 0.002 ps | 2.74 ps |
| sample 6 | -0.965 ps | 3.534 ps | 1.851 ps | 0.000 ps | 2.82 ps |
| sample 7 | -9.088 ps | -0.186 ps | -9.225 ps | 0.003 ps | -0.14 ps |
| sample 8 | -9.913 ps | 0.179 ps | -9.719 ps | 0.003 ps | 0.19 ps |
| sample 9 | -3.311 ps | 3.736 ps | -0.391 ps | 0.000 ps | 2.92 ps |
| sample 10 | -9.886 ps | -1.810 ps | -11.809 ps | 0.003 ps | -1.92 ps |

The figures are signed offsets. The row takes their magnitude, with the new bench's drift added. The overlap moved by at most 3.0 ps, to 142.5, 194.9 and 108.1 ps at the three corners and 132.7 to 158.8 ps over the samples.

The six cases that differ by more than 1 ps are those whose old run still drifted by 1.8 ps or more, and each drifted towards the new figure. To check that the new figure is the closed loop's own balance, the old bench was run for 0.75 us from that balance, with the PFD clear and the same samples. It moved by at most 0.04 ps and ended within 0.02 ps of the new figure.

| case | started at | after 0.75 us | new |
|---|---|---|---|
| tt | 4.578 ps | 4.548 ps | 4.553 ps |
| sample 1 | -18.727 ps | -18.701 ps | -18.709 ps |
| sample 3 | 7.503 ps | 7.509 ps | 7.510 ps |
| sample 5 | 6.708 ps | 6.728 ps | 6.722 ps |
| sample 6 | 1.830 ps | 1.864 ps | 1.851 ps |
| sample 9 | -0.359 ps | -0.396 ps | -0.391 ps |
| sample 10 | -11.793 ps | -11.810 ps | -11.809 ps |

A 6 us run of the old bench at tt, run without signoff's start-up file and so without `ngbehavior=hsa`, ended at 0.727 ps with 0.001 ps of drift, against 0.728 ps from the servoed bench under the same settings. It had read -0.05 ps at 1.5 us, where the same deck under signoff read 4.06 ps.

The bench at the window's ends already servoed, and its old and new figures agree within 0.30 ps in every case, the larger differences at the high tap of the samples whose old run drifted by 0.05 to 0.07 ps. Sample 5 reads 30.003 ps against 30.002 ps before, and `static_phase_error_ends_mismatch` stays missed.

| case | old low | old high | new low | new high | new row |
|---|---|---|---|---|---|
| tt | 3.216 ps | -8.206 ps | 3.216 ps | -8.196 ps | 8.202 ps |
| ss_hot | 16.017 ps | 1.941 ps | 16.016 ps | 1.946 ps | 16.019 ps |
| ff_cold | -0.733 ps | -13.181 ps | -0.733 ps | -13.181 ps | 13.181 ps |
| sample 1 | -3.198 ps | -20.987 ps | -3.198 ps | -20.961 ps | 20.964 ps |
| sample 2 | -11.666 ps | 1.308 ps | -11.658 ps | 1.507 ps | 11.670 ps |
| sample 3 | 3.808 ps | -3.099 ps | 3.808 ps | -3.095 ps | 3.808 ps |
| sample 4 | 12.366 ps | -6.578 ps | 12.366 ps | -6.558 ps | 12.370 ps |
| sample 5 | 30.000 ps | -8.834 ps | 30.000 ps | -8.827 ps | 30.003 ps |
| sample 6 | 14.929 ps | 1.299 ps | 14.930 ps | 1.602 ps | 14.937 ps |
| sample 7 | -1.191 ps | 1.101 ps | -1.180 ps | 1.377 ps | 1.386 ps |
| sample 8 | -10.488 ps | -21.755 ps | -10.488 ps | -21.628 ps | 21.629 ps |
| sample 9 | 0.120 ps | -17.684 ps | 0.120 ps | -17.601 ps | 17.603 ps |
| sample 10 | -9.263 ps | -27.991 ps | -9.263 ps | -27.959 ps | 27.963 ps |

## CPU time

| bench | old | new |
|---|---|---|
| pump, one run | 218 to 256 s | 32 to 37 s |
| pump, nominal and ten samples | about 2540 s | about 370 s |
| pump_ends, one run | 114 s at tt | 62 to 86 s |
| pump_ends, nominal and ten samples | about 1250 s | 782 s |

Times are each ngspice process's own CPU on a loaded machine with one thread a run. The old pump runs of samples 2 to 10 were timed alone and the nominal run and sample 1 taken at their mean. The old bench at the window's ends was timed once at tt and its eleven runs taken at that time. The new runs were read from their processes' usage, and the new pump's total is the whole command's CPU less that of its pump_ends runs.
