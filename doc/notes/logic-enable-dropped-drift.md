# Enable dropped case locked instead of calibrating

The logic bench's case `enable_dropped` drifts the bands so that the relock must calibrate again, and then drops enable in that calibration. On the re-centred tank with the confirm step on the planner's eligibility test, its drift of 1.5 band steps left the channel half a step from the neighbour's middle, inside the neighbour's taps, so the confirm step moved to the neighbour and the relock locked (logic bench, merge commit 514bb7f, one failure). The nominal plant's taps span 7.0 to 7.2% of frequency against band steps of 4.15 to 4.93%.

## Fix

The case drifts by two band steps, which leaves the neighbour a whole step off its middle and outside its taps, since the taps span less than two steps of any band. The case then passes (the same run's case alone).
