# Blocks and model benches over their CPU budgets

The budget is 12 CPU minutes a corner for the blocks bench and 4 for the model bench. The blocks bench at tt on commit 964cab1 took 1295 s of CPU (21.6 minutes) and 17.0 minutes of wall time on cores 2 and 3 alone. The model bench at tt on the same commit took 394 s.

## Cause

The blocks run of 964cab1 at tt made 249 ngspice runs with 1111 s of CPU between them. The logic's 11 cases in the model part took 137 s more, and Python the rest.

| runs | count | CPU |
|---|---|---|
| VCO sweep, Newton steps and pulse, filter, pump and tune load decks at -40 °C | 63 | 204 s |
| the same at 125 °C | 64 | 182 s |
| VCO at the corner's temperature | 55 | 156 s |
| impulse sensitivity, kicked and unkicked at both channels | 4 | 144 s |
| tank rest runs of the prediction | 20 | 102 s |
| preset | 1 | 82 s |
| divider margin | 4 | 75 s |
| divider noise and edges at both channels | 6 | 68 s |
| pump spur | 1 | 42 s |
| pulse, tune load, pump codes, bias, output and the rest | 31 | 56 s |

Of the model bench's 394 s at tt, 230 s were ngspice (preset 81 s, 29 VCO runs 90 s, divider 19 s, pulse 19 s, tune load 7 s) and about 131 s were the logic's cases. No deck ran twice with the same inputs within either bench.

The preset deck ran 27 us at a largest step of 1 ns, 27,163 points, where its settling times to 2 mV need far fewer.

## Fix

The preset deck runs at a largest step of 5 ns (commit 0b8d1e3), 5613 points. Alone, in a copy of the blocks run's preset folder with its start-up file, it took 46 s in place of 88 s. In the model bench at tt it took 44.6 s in place of 81.1 s.

The figures of the blocks bench at tt (run of 964cab1 against the run of 0b8d1e3, both schematic) and of the model bench at tt are the same to the printed digit but for these.

| figure | bench | before | after | move |
|---|---|---|---|---|
| preset_settle_us | blocks | 0.53733 | 0.53757 | 0.04% |
| preset_offset_mv | blocks | 0.1891 | 0.1887 | 0.2% |
| preset_release_mv | blocks | 0.116 | 0.112 | 3.4% |
| preset_time_constant_us | blocks | 0.0303096 | 0.0303775 | 0.2% |
| tap_high_v | blocks | 1.38037 | 1.38038 | 7 ppm |
| preset_release_mv | model | 0.115 | 0.113 | 1.7% |
| preset_time_constant_us | model | 0.0303114 | 0.0303778 | 0.2% |

No row or document reads a preset figure. The release step of 0.116 mV moves by 4 uV. The plant's preset time constant moves 0.2%, and no bandwidth, margin, lock time or code of either bench moves.

| bench at tt | before | after |
|---|---|---|
| blocks | 1295 s | 1288 s |
| model | 394 s | 365 s |

Both runs after the change ran at once on the same two cores, which raised the CPU of every run in them. The prediction took 118 s in place of 106 s, and the impulse-sensitivity runs 1 to 3% more. So the blocks figure after does not show the 29 s that its preset run saved. Both benches stay over budget. The blocks bench must lose about 570 s more, and most of it lies in the sweeps at the temperature extremes, the impulse-sensitivity runs and the prediction. Cuts there move figures and need their own comparison. The model bench at 4 minutes needs the logic's cases made cheaper as well, since they alone take 131 s.

## Runs at the temperature extremes

The temperature cases read from each extreme's curves the counts at the bands' taps, the tune and slope where a drifted or recalibrated case crosses its channel, and the lock band's crossing of 2.48 GHz for the tune load. None reads the rest of the 52-point sweep. Where a drifted case needs tune beyond the high tap, the sweep alone told whether the band still reached the channel inside the pump's compliance.

Each extreme now runs its bands as the model bench does at the corner's own temperature, at the three taps, a tap step beyond the outer taps and either side of each channel's crossing. The cases are then asked, with no element yet known, which band and frequency each of them locks at. A crossing that lies inside the runs gets a run 20 mV either side of it. A frequency that the runs do not reach gets runs at both ends of the compliance, so that a case loses lock only where the band misses the channel at a measured edge, as with the sweep. This repeats until a pass adds no run, at most four passes (commit 5d49fa0).

The blocks bench's vco, preset, divider and model parts ran at tt and at ss_hot from f8a9942 and from 5d49fa0, the two commits side by side on cores 2 and 3 (model with the control logic on the schematic's block results). Every figure of the corner's own temperature, the taps, Kvco drift and the pulse gains is the same to the printed digit. The temperature cases moved as below, and at ss_hot the same two forced cases lose lock in both runs, at the same 2.287 and 2.4022 GHz outside 0.300 to 1.510 V of tune.

| figure | corner | before | after | move |
|---|---|---|---|---|
| bandwidth_drift_max_mhz and bandwidth_max_mhz | tt | 1.18741 | 1.18043 | -0.59% |
| bandwidth_drift_min_mhz and bandwidth_min_mhz | tt | 0.872912 | 0.871946 | -0.11% |
| phase_margin_drift_deg and phase_margin_deg | tt | 60.254 | 60.292 | +0.06% |
| bandwidth_recalibrated_min_mhz | tt | 0.98608 | 0.98833 | +0.23% |
| varactor_c2_125c_pf | tt | 1.77295 | 1.76781 | -0.29% |
| bandwidth_drift_max_mhz | ss_hot | 1.13629 | 1.13753 | +0.11% |
| bandwidth_drift_min_mhz | ss_hot | 0.768788 | 0.768874 | +0.01% |
| varactor_c2_m40c_pf | ss_hot | 1.94033 | 1.93083 | -0.49% |

The slope at a drifted crossing is now read from runs 20 mV either side of it, where the sweep's spline passed through points 101 mV apart, and the tune load at each extreme is taken at a crossing found on those runs. The largest move, 7 kHz of bandwidth at tt, is 6% of that row's margin to 1.3 MHz.

| parts vco, preset, divider and model | before | after |
|---|---|---|
| tt, CPU of the whole command | 1032 s | 927 s |
| tt, runs at -40 and 125 C | 63 and 64, 250 and 205 s | 45 and 47, 185 and 170 s |
| ss_hot, CPU of the whole command | 676 s | 611 s |
| ss_hot, runs at -40 C | 64, 222 s | 44, 161 s |
