# Bias stuck half on at slow and cold

At ss, 1.71 V and -40 C the bias found a second operating point below -25 C: the start-up node stayed at 1.39 V, the kick device kept injecting, the core ran at a third of its current and I·R fell to 0.68 V. The start-up sense device (w=2, l=0.5) carried less than the long pull-up in weak inversion at that corner. In the same run the gate node of the gate-source term fell to 0.23 V, because the follower (w=16, l=1) needed 0.85 V of source-gate voltage.

The sense device is now w=8, l=1, twice the core diode, and the follower is w=64, l=0.5. The start node sits at 2.5 mV and the follower's gate at 0.30 V at that corner, and the bias starts at every corner run.
