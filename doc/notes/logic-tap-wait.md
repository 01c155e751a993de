# Calibration window began before 2 us

The sequencer counted its 2 µs tap wait (160 cycles) from the cycle that set the tap, but `tune_sel` is registered one cycle later and a count reaches the sequencer 2.5 cycles after the falling-edge sample, so each window's first sample came about 156.5 cycles after the analog saw the tap. The tap_settling case of the logic bench, which now checks the wait from the plant's side, failed on it in a working run outside CI.

The wait is now 164 cycles, so the first sample comes 160.5 cycles after the tap (same case, rerun outside CI).
