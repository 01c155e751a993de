# Preset pass gate at mid rail

The buffer reaches tune through a pass gate that opens while hold is low. Built of pfet_01v8 and nfet_01v8, the gate had 2.5 kOhm at 1.0 V and more at ss and -40 C, where neither device is far above threshold. Inside the feedback loop that resistance and the 5.2 pF of the filter made a pole near 10 MHz, and tune rang for 1.3 us after a tap step at ss, 1.71 V, -40 C.

The pmos of the gate is a pfet_01v8_lvt (w=64, l=1), and settling is under 0.9 us at every corner run. The lvt output device then leaked 0.6 uA into the floating drive node at ff, 125 C, which pulled it to vdd and let 580 nA through the pass gate onto tune. The drive node is now pulled to vss while released, so the pass pmos sees a reverse gate voltage, and the longer channel holds the leakage to 0.38 nA at ff, 125 C, 1.71 V and 0.21 nA at ss_hot.
