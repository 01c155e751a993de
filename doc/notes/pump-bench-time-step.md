# Pump bench time step

One of the ten fixed-seed samples at tt gave a static phase error of 33.2 ps (pump bench, schematic) against 30 ps. After the six-bit pump a sample at tt read -19.8 ps and one at ff_cold 29.1 ps, while their neighbours sat near the nominal 13 ps. A bench that holds tune at 1.0 V and steps the divided clock's edge against the reference gave the pump's net charge a cycle against the edge offset. With the bench's 20 ps largest step that curve was not monotonic, with jumps of up to 1.8 fC within 10 ps of offset, about 35 ps of phase at 50 uA. With a 5 ps largest step it was a straight line of 0.055 fC/ps. Closed-loop runs of the pump bench with a 5 ps step moved sample 8 at tt from -19.8 to 7.4 ps and the nominal run from 13.6 to 9.1 ps.

So the 20 ps step misread the charge of the overlap pulses by up to 1 fC a cycle, and its samples could neither confirm nor clear the row. The pump bench and the bench at the window's ends now step by at most 5 ps. The pump bench starts the divided clock 40 ps behind the reference, near its place in lock, and runs 1.5 us, so its cost rose from 44 s to about 4 to 5 min of CPU a run at tt.

With the present pump the nominal run at tt reads 11.9 ps (pump, tt, schematic). With an earlier dump follower (a 48 um pair at l = 2), samples 1 and 2 at tt read 36.5 and 31.1 ps with the 5 ps step, still drifting by 2.8 and 2.0 ps over their last 40 cycles. The ten samples of the present pump were not run to the end, and static_phase_error_mismatch stays unmet.
