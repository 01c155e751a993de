# Pump benches over their CPU share

In the two-core run the pump_ends bench took 14.9 CPU minutes for its three corners and ten samples at tt, the pump bench 7.7 minutes, and the fault `pump_diode_wide` 15.1 minutes on the model bench at three corners.

## Cause

One run of each deck at tt on an idle core, schematic, commit 964cab1, whole `signoff sim` command:

| deck | CPU | simulated time | time points |
|---|---|---|---|
| pump_hold | 8 s | 115 ns | |
| pump_release | 21 s | two runs of 150 ns | |
| pump | 34 s | 250 ns | |
| pump_ends | 55 s | 150 ns | 30,152 |

Each deck runs at a 5 ps largest step, so its time goes with the simulated time (note "Pump bench time step"). In pump_ends 72% of the analysis went to loading the devices, two PFDs and pumps with the bias block and the preset, at 2.7 Newton iterations a point. A 10 ps step saved only 16% of the CPU and moved the low tap's figure by 0.08 ps, so the step stays.

Traces of the divided clock's delay at each edge, nominal and ten samples at tt and nominal at ss_hot and ff_cold, showed where each run settles. In pump_ends the low tap settles within two edges. The high tap still sits 0.05 to 0.13 ps off its final value at the fourth edge in every case at tt, the same with a start at its balance, and then creeps by about 0.003 ps a cycle. In the pump bench the edge comes within 0.01 ps of its final value by the ninth edge in every case. Both decks ran 10.5 ns past their last edge, which no measure reads.

## Fix

| deck | before | after |
|---|---|---|
| pump | 250 ns, last edge at 239.5 ns | 168 ns, last edge at 164.5 ns |
| pump_ends | 150 ns, last edge at 139.5 ns, both taps start at 32 ps | 116 ns, last edge at 114.5 ns, the high tap starts at 20 ps |

A run of pump_ends to 104 ns, its drift window starting at the fourth edge, printed no static phase error at tt nominal and in eight of the ten samples, the drift reading 0.055 ps against 0.05 ps, so the window starts at the fifth edge.

The fault now names `pump_current` on the new `pump_dc` bench (note "Planted pump fault not caught by a met row").

## Figures

Schematic, `signoff sim signoff/pll.toml pump --samples 10` at tt and nominal at ss_hot and ff_cold, before on commit 964cab1 (with measures of the delay at each edge added, which read the same run) and after on commit 6481687. Every figure of the pump bench, nominal at tt and samples 1 and 2:

| figure | tt before | tt after | tt_sample_1 before | tt_sample_1 after | tt_sample_2 before | tt_sample_2 after |
|---|---|---|---|---|---|---|
| ref_edge | 2.39648e-07 | 1.64648e-07 | 2.39648e-07 | 1.64648e-07 | 2.39648e-07 | 1.64648e-07 |
| offset_ps | 5.64929 | 5.64994 | 8.71235 | 8.71325 | 9.61228 | 9.61344 |
| drift_ps | 0.000469 | 0.002144 | 0.000647 | 0.00284 | 0.000804 | 0.003822 |
| residual_fc | -0.0105294 | -0.0105413 | -0.00275901 | -0.00277687 | -0.00193656 | -0.00195868 |
| overlap_ps | 97.302 | 97.3013 | 101.084 | 101.083 | 96.985 | 96.984 |
| sink_on_ps | 287.931 | 287.93 | 297.583 | 297.582 | 286.535 | 286.535 |
| source_on_ps | 233.649 | 233.648 | 237.894 | 237.894 | 232.652 | 232.651 |
| on_time_ps | 287.931 | 287.93 | 297.583 | 297.582 | 286.535 | 286.535 |
| sink_peak_pct | 121.723 | 121.723 | 124.146 | 124.146 | 120.591 | 120.59 |
| source_peak_pct | 117.689 | 117.689 | 119.617 | 119.617 | 119.666 | 119.665 |
| static_phase_error_ps | 5.64976 | 5.65208 | 8.71299 | 8.71609 | 9.61308 | 9.61726 |

Over all ten samples the static phase error moved by at most 0.0073 ps, in sample 7 (14.238 to 14.245 ps), all of it from the drift term that the row adds. At ss_hot it reads 9.9162 and 9.9173 ps, at ff_cold 6.2411 and 6.2436 ps.

Every figure of pump_ends, the same way, before on commit 964cab1 and after on this note's commit, nominal at tt and samples 1 and 2:

| figure | tt before | tt after | tt_sample_1 before | tt_sample_1 after | tt_sample_2 before | tt_sample_2 after |
|---|---|---|---|---|---|---|
| ref_edge | 1.39648e-07 | 1.14648e-07 | 1.39648e-07 | 1.14648e-07 | 1.39648e-07 | 1.14648e-07 |
| tap_low_v | 1.02839 | 1.02839 | 1.02541 | 1.02541 | 1.029 | 1.029 |
| tap_high_v | 1.42172 | 1.42172 | 1.42397 | 1.42397 | 1.4251 | 1.4251 |
| offset_low_ps | 4.01225 | 4.01272 | -10.877 | -10.877 | 13.1881 | 13.1881 |
| offset_high_ps | -8.87345 | -8.86881 | -16.0298 | -16.0246 | -8.65219 | -8.64781 |
| drift_ends_ps | 0.013128 | 0.016299 | 0.01667 | 0.02181 | 0.013396 | 0.018384 |
| charge_ends_fc | 0.0259918 | 0.0259568 | 0.0335305 | 0.0332796 | 0.0178681 | 0.0178667 |
| static_phase_error_ends_ps | 8.88658 | 8.88511 | 16.0464 | 16.0464 | 13.2015 | 13.2065 |

Nominal at ss_hot and ff_cold:

| figure | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| ref_edge | 1.39648e-07 | 1.14648e-07 | 1.39648e-07 | 1.14648e-07 |
| tap_low_v | 0.942191 | 0.942191 | 1.06367 | 1.06367 |
| tap_high_v | 1.3604 | 1.3604 | 1.43969 | 1.43969 |
| offset_low_ps | 11.2876 | 11.2875 | 0.385314 | 0.385313 |
| offset_high_ps | 10.7094 | 10.7093 | -17.6335 | -17.6334 |
| drift_ends_ps | 0.00036 | 0.003 | 0.0002 | 0.00377 |
| charge_ends_fc | 0.0243641 | 0.0243661 | 0.0287415 | 0.0287416 |
| static_phase_error_ends_ps | 11.2879 | 11.2905 | 17.6337 | 17.6372 |

Over all ten samples the row moved by at most 0.0067 ps, in sample 9 (1.1817 to 1.1750 ps), and the worst sample is still sample 8, 29.137 against 29.134 ps. The drift over the last five cycles reads at most 0.024 ps against the 0.05 ps that prints the row.

## CPU time

Whole `signoff sim` commands with `-j 1` on core 7, user CPU. The runs before were those with the added measures of the delay, and the pump runs before and after shared the core with another run for part of the time.

| bench | before | after |
|---|---|---|
| pump, nominal and ten samples at tt | 409 s | 265 s |
| pump, ss_hot and ff_cold | | 23 s each |
| pump_ends, one run at tt | 55 s | |
| pump_ends, nominal and ten samples at tt | 674 s | 530 s |
| pump_ends, ss_hot and ff_cold | | 47 s each |
| fault `pump_diode_wide`, three corners | 15.1 min on the model bench | about 47 s on pump_dc |

pump_ends with its samples and corners now takes about 10.4 minutes against 13.1 before (the ss_hot and ff_cold runs before taken at the 55 s of tt), about 20% less, so at the two-core run's load it would take about 11.5 minutes, above its share of 10. The rest of its time is the 5 ps step over ten cycles, most of it in device loads. A start from the state that the pump reaches under its pulses, or fewer devices around the taps, would be needed to go further.
