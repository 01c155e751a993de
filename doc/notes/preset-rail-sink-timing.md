# Preset buffer shut down with its pass gate

The buffer's bias and output stage were switched off by the same hold_b edge that opens the pass gate. Moving the shutdown about 10 ns behind the gate, through a slow inverter, was expected to remove a 15 to 39 mV step seen on tune at release. It did not change it: the step came from the bench, which released hold 4 us after a rail start while the integrating capacitor was still 46 mV behind tune at ss_hot, and the two capacitors then shared charge.

The bench now holds the high tap for 12 us before the release, and the step measured is the pass gate's charge injection, 1.4 to 2.9 mV at every corner run. The delayed shutdown is kept, since it orders the edges by design rather than by device sizes. A sequencer that releases the loop 2 us after a rail start will see the same charge sharing, up to a fifth of the step, so it should hold about five R·C1 (6 us at ss_hot) first.
