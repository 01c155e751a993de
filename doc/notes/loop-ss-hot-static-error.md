# Static phase error at the edge of the lock window

The whole deck's static phase error lies close to the lock test's 20 ps at the outer corners. With the pump of commit b4e2c5b the whole-deck settling runs end at 18.3 ps at ss_hot, still creeping up by 0.86 ps between the half means, and at -18.9 ps at ff_cold, flat (make loop-settle, schematic). The loop has settled within 1 us at both. What remains is the charge balance of the PFD and pump, which the settling time cannot change.

With the pump of commit 7d30ec2 the loop bench's settling run at ss_hot ends at 20.9 ps against 16.4 ps before, so `loop.locked` is 0 at ss_hot (loop bench, run 'settle', schematic). The ten cycles of the whole deck still count 31 and turn the step with the right sign, and the model's step error is 3.7%. tt ends at 0.5 ps in the same run.

The fix belongs to the pump and PFD, where the static phase error at the window's ends is being mended against the specification's 30 ps. The lock test holds at 20 ps, so the loop needs the static error at ss_hot and ff_cold well inside 20 ps, with room for the whole deck's extra 2 ps over the settling run at ss_hot.

Commit 9cff1f1 mended the cause in the PFD (note "Static phase error from the PFD's unequal driver loads"). The loop bench's settling run at ss_hot then ends at 10.6 ps and the loop locks at tt, ss_hot and ff_cold (loop bench, schematic, CI run of commit cd76ff2).
