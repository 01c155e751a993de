# Loop bench over its CPU budget

The loop bench has a budget of 7 CPU minutes a corner on two cores. On commit 964cab1 it took 565 s at tt, 577 s at ss_hot and 616 s at ff_cold (`signoff sim signoff/pll.toml loop`, schematic with the extracted prescaler, user and system time of the whole command). The tt run had cores 5 and 6 to itself, and the ss_hot run core 5, while other work ran on the other cores. The ff_cold run had core 5 beside the ff_cold run of b9af0d5 on core 6.

## Cause

The runner's CPU time in each run's log, by purpose, on 964cab1:

| purpose | runs | tt | ss_hot |
|---|---|---|---|
| VCO near the lock points | 29 at tt, 26 at ss_hot | 84.0 s | 93.1 s |
| start of the whole deck, reference held low | 1 | 10.6 s | 10.2 s |
| open-loop runs of the whole deck for the preset | 3 | 135.5 s | 116.9 s |
| divider delay | 1 | 17.4 s | 17.0 s |
| tune load, pump, pulse deck, filter | 6 | 29.7 s | 28.8 s |
| settling run on the stand-ins and its start | 2 | 134.4 s | 135.9 s |
| `check` and `check_lock` | 2 | 147.1 s | 168.6 s |

Each open-loop run lasted 83 ns, 20 ns for the tank's amplitude and 5.05 reference periods after it, at the 8 ps step that 50 steps a cycle need. Only the div_clk edges from 24 ns to 74 ns were read, so the last 9 ns were simulated for nothing. Each check run went on half a reference period past its last reference edge, whose divided edge comes within a few hundred ps. The stand-in oscillator showed its cycles on tank_p over 44 reference cycles, while the lock reader counts 40.

The preset took three open-loop runs at all three corners, the two either side of the VCO part's lock point and one secant step, the least that the deck's quadratic Kvco fit needs, so a better first guess would save no run there.

## Fix

Commit b9af0d5 reads the preset's frequency over three reference periods from the first div_clk edge after 20 ns and ends each open-loop run a quarter period past the last edge it reads (64.6 ns at tt in place of 83 ns). The check runs end 1.25 ns past their last reference edge, and the stand-in oscillator shows its cycles over 42 reference cycles. Every row, sample, corner, run and start is as before.

| corner | commit | CPU | time steps of the bench's runs |
|---|---|---|---|
| tt | 964cab1 | 565 s | 182,419 |
| tt | b9af0d5 | 528 s | 172,375 |
| ss_hot | 964cab1 | 577 s | 179,596 |
| ss_hot | b9af0d5 | 511 s | 169,599 |
| ff_cold | 964cab1 | 616 s | 183,919 |
| ff_cold | b9af0d5 | 583 s | 173,705 |

The runs of b9af0d5 ran two at a time, one on each of the two cores, while other work ran on the machine. Their time steps fell by 5.5% and the open-loop runs' by 22%, but the check runs took 165 s at tt against 147 s with 3% fewer steps, so their CPU times are upper bounds. The bench stays over its budget of 420 s a corner.

The figures that the bench prints, before and after, schematic with the extracted prescaler:

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| vco_runs | 29 | same | 26 | same | 30 | same |
| lock_band | 1 | same | 0 | same | 2 | same |
| lock_tune_v | 1.18245 | same | 1.14878 | same | 1.22591 | same |
| kvco_lock_mhz_per_v | 427.462 | same | 456.724 | same | 389.796 | same |
| tap_band0_low_v | 0.997894 | same | 0.937661 | same | 1.03671 | same |
| tap_band0_middle_v | 1.1939 | same | 1.14703 | same | 1.22655 | same |
| tap_band0_high_v | 1.39321 | same | 1.35861 | same | 1.41646 | same |
| tap_band1_low_v | 0.988262 | same | 0.938519 | same | 1.02338 | same |
| tap_band1_middle_v | 1.18452 | same | 1.14899 | same | 1.2131 | same |
| tap_band1_high_v | 1.38518 | same | 1.36145 | same | 1.40396 | same |
| tap_band2_low_v | 0.982352 | same | 0.943352 | same | 1.01104 | same |
| tap_band2_middle_v | 1.17894 | same | 1.15441 | same | 1.20009 | same |
| tap_band2_high_v | 1.38056 | same | 1.36712 | same | 1.39251 | same |
| tap_band3_low_v | 0.980344 | same | 0.949953 | same | 1.00264 | same |
| tap_band3_middle_v | 1.17725 | same | 1.16132 | same | 1.19116 | same |
| tap_band3_high_v | 1.37933 | same | 1.37398 | same | 1.38428 | same |
| locked | 1 | same | 1 | same | 1 | same |
| settle_locked | 1 | same | 1 | same | 1 | same |
| settle_phase_error_ps | 10.4936 | 10.5002 | 6.52818 | 6.53319 | 12.4188 | 12.434 |
| settle_mean_change_ps | 0.0322295 | 0.0331933 | 0.871942 | 0.912806 | -0.0311086 | -0.0296128 |
| settle_stop_us | 3 | same | 3 | same | 3 | same |
| settle_time_steps | 106242 | 104429 | 103382 | 101547 | 107751 | 105819 |
| settle_cpu_s | 134.442 | 119.881 | 135.912 | 119.905 | 131.162 | 137.86 |
| settle_divider_delay_ps | 629.137 | same | 811.014 | same | 489.307 | same |
| preset_error_ppm | 0.647845 | -0.656686 | 1.59882 | 1.11478 | 0.187768 | 1.05605 |
| preset_tune_v | 1.17194 | same | 1.13981 | same | 1.21477 | same |
| preset_runs | 3 | same | 3 | same | 3 | same |
| preset_time_steps | 33914 | 26939 | 33909 | 27003 | 33931 | 26905 |
| preset_cpu_s | 146.042 | 107.023 | 127.081 | 105.88 | 165.965 | 115.39 |
| preset_kvco_mhz_per_v | 433.398 | 433.863 | 462.629 | 462.819 | 394.316 | 393.866 |
| model_kvco_mhz_per_v | 427.462 | same | 456.724 | same | 389.796 | same |
| model_c2_pf | 8.65729 | same | 9.52165 | same | 7.84566 | same |
| model_varactor_c2_pf | 1.81659 | same | 1.84439 | same | 1.79717 | same |
| model_filter_c2_pf | 6.8407 | same | 7.67726 | same | 6.04849 | same |
| model_up_ua | 31.1895 | same | 24.4774 | same | 40.1632 | same |
| model_down_ua | 31.488 | same | 24.533 | same | 40.1203 | same |
| loop_pump_code | 25 | same | 22 | same | 28 | same |
| loop_tap_step_v | 0.198461 | same | 0.210474 | same | 0.190734 | same |
| check_count_ok | 1 | same | 1 | same | 1 | same |
| check_sign_ok | 1 | same | 1 | same | 1 | same |
| check_start_error_ps | 80.0167 | 80.061 | 81.3545 | 81.3602 | 81.1878 | 81.1824 |
| check_lock_error_ps | -23.5461 | -23.4424 | -11.4411 | -11.4372 | -20.7873 | -20.801 |
| check_step_ps | 99.6745 | 99.6759 | 99.8975 | 99.8966 | 99.8631 | 99.8632 |
| check_correction_ps | 29.1854 | 29.114 | 26.7786 | 26.6916 | 34.192 | 34.2073 |
| check_model_correction_ps | 31.0944 | 31.0947 | 28.0339 | 28.0334 | 33.8548 | same |
| check_time_steps | 42263 | 41007 | 42305 | 41049 | 42237 | 40981 |
| check_cpu_s | 147.107 | 165.428 | 168.632 | 163.265 | 167.522 | 191.404 |
| pulse_current_ua | 41.8035 | 41.8033 | 34.3841 | 34.3838 | 51.9943 | 51.9942 |
| pulse_current_ratio | 1.33392 | same | 1.40314 | 1.40312 | 1.29527 | same |
| pulse_lock_error_ps | -41.8898 | -41.8905 | -40.0963 | -40.0965 | -41.6104 | -41.6102 |
| pulse_cpu_s | 21.1067 | 20.5223 | 20.1815 | 19.4531 | 21.0063 | 19.6536 |
| power_mw | 15.3609 | 15.3611 | 14.6402 | 14.6401 | 16.834 | 16.8341 |
| kvco_error_pct | 1.36969 | 1.47553 | 1.27629 | 1.31674 | 1.14639 | 1.03344 |
| step_error_pct | 6.13943 | 6.37002 | 4.47777 | 4.78631 | 0.996052 | 1.04119 |
| whole_stop_us | 3 | same | 3 | same | 3 | same |
| loop_time_steps | 182419 | 172375 | 179596 | 169599 | 183919 | 173705 |
| loop_cpu_s | 562.65 | 525.69 | 574.88 | 508.97 | 613.67 | 580.91 |

The VCO part and the preset's tune are unchanged. The preset's frequency moves by 1.3 ppm at tt, 0.5 ppm at ss_hot and 0.9 ppm at ff_cold with the shorter window, its Kvco by 0.1%, and the check runs' phase errors by up to 0.1 ps with their shorter stop. `model_kvco` moves by 0.11, 0.04 and -0.11 points and `model_step` by 0.23, 0.31 and 0.05 points, against limits of 20%.

## Open

What is left lies in three places. The settling run spends half its time steps in its last 42 reference cycles, where each edge of tank_p costs about 14 time steps (about 60 s a corner). The VCO part runs 26 to 29 VCO decks of 3 s each. The check runs simulate 36 ns before the first reference edge they read, because the release comes at 30 ns and the next reference edge at about 36 ns.
