# Band step left the neighbour's reset code

In the relock_band_step case of the logic bench (bands moved by three quarters of a band step after calibration on band 1) the confirm window stepped the loop to band 2 and released it with pump code 37, the reset value, against 28.8 from the plant's slope at the lock point, 28% of loop gain too much. The band planner writes a code only for a band whose stored crossing lies between the outer taps, and before the drift band 2 crossed below the low tap, so its code was never written.

After a step the sequencer now runs the planner once more with the target moved by the drift that the confirm window measured, and writes the new band's code at that crossing (state STEP_CODE). The same case then wrote 29 (+0.8%) on the nominal plant, in a working run outside CI. A stepped band whose moved crossing still lies outside the outer taps keeps its last code.

The confirm step that replaced this state steps only to a band whose moved crossing clears its taps by one confirm count (note "Confirm step moved the loop outside its taps").
