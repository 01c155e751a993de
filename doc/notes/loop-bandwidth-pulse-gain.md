# Loop bandwidth above its limit with the pulse gain

The CI run of 1503c46 failed `bandwidth_channels_high` at 1.329 MHz at ss_hot (model bench, model with the control logic). The blocks bench of the same run printed `bandwidth_max_mhz` at 1.403 MHz at tt and 1.413 MHz at ff_cold, against 1.3, behind the pending line of `bandwidth_high`, which covered only its missing figure at ss_hot.

## Cause

That run was the first with both the model's pulse gain and the reworked PFD and pump. The pulse deck read 1.27 to 1.40 times the pump's DC current over the corners and temperature extremes, against 1.12 to 1.22 with the earlier PFD (note "Loop bench's step response faster than the model at ff_cold"). The code constant of 8190 was centred for the DC current alone, so every case ran about a third above the design's loop gain.

## Fix

The code constant is 6880 in the model, the loop bench, the logic's twin and `band_planner`. The model's replay of the run's kept inputs (`python -m kazan.benches.model` on each corner's blocks folder with `--constant`) gives these bandwidths.

| corner | channels | temperature cases | recalibrated cases | smallest margin |
|---|---|---|---|---|
| tt | 1.070 to 1.080 MHz | 0.873 to 1.187 MHz | 0.986 to 1.195 MHz | 60.3° |
| ss_hot | 1.107 to 1.154 MHz | 0.769 to 1.136 MHz, two cases lose lock | 0.748 to 1.168 MHz | 59.0° |
| ff_cold | 1.024 to 1.037 MHz | 0.942 to 1.216 MHz | 0.955 to 1.190 MHz | 59.3° |

The two lost cases at ss_hot do not depend on the constant. The code at the tt lock point falls from 29 to 24, where a rounding step is 4%.
