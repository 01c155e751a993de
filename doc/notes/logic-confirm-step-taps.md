# Confirm step moved the loop outside its taps

The confirm window stepped a relocking loop to a neighbour band when its count read more than half the stored gap between the two bands' middle counts off its prediction, and kept the band otherwise. It never looked at where the crossing lay. A band calibrated with its crossing near an outer tap could be kept with the crossing beyond that tap, or stepped to a neighbour whose crossing lay beyond its own, and the loop then ran `tune` past the taps or into the pump's compliance. At ss_hot the band-step relock at 2.40 GHz locked at 0.888 V, below band 1's low tap of 0.939 V (blocks bench, model with the control logic, CI run of 1f9aa80), and the window's own count error of 0.39% let a kept band lock up to that far outside a tap.

After the confirm window the planner now runs once more over the four bands with its eligibility test at the target moved by the measured drift, each outer tap moved inwards by one confirm count. The sequencer keeps the band when it passes, steps to the neighbour that passes, and calibrates all bands again when neither does (state CONFIRM_PLAN). The plant holds `tune` at the pump's compliance and every logic case fails when a closed loop reaches it. The eight band-step cases swept over 0.4 to 0.75 of a band step at both channels, and confirm_near_tap, pass in a working run of the logic bench outside CI (commit 5c092e7). At ss_hot every relock case of the model part now passes: the drifted bands keep band 0, whose lock point moves up to 1.319 V against a high tap of 1.359 V, and `lock_time_us` reads 13.85 µs (model bench, model with the control logic, commit 5c092e7).
