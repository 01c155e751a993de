# Dump follower offset at the window's ends

A second pump bench holds tune at the low and high preset taps and moves the divided clock's edge by half of each cycle's net charge until the charge nets to zero. At ss_hot it gave 15.4 ps at the low tap (0.97 V) and -31.4 ps at the high tap (1.39 V), against 30 ps. With the dump follower replaced by an ideal copy of tune, the same bench gave 16.2 and 16.4 ps.

The dump node sits at tune only to within the follower's error, which is the drain swing between its two halves over its gain. Its diode side stays at vdd less a source-gate voltage while its output follows tune, so at ss_hot the idle pump's dump node sat 12.3 mV below tune at 1.4 V and 26 mV below it at 1.5 V, where the 16 um loads ran out of headroom (DC run of the idle pump, schematic). Each steering edge connects the sink and source nodes, about 190 fF together, from the dump node to tune, so 10 mV costs about 2 fC a cycle.

Two first fixes failed. Loads of 64 um at l = 4 put a slow pole on the mirror, and while tune_hold was high the pump then moved 0.97 fC a cycle onto tune against the ±1 fC of hold_charge (pump_hold, tt, schematic). A 48 um input pair at l = 2 with 32 um loads at l = 2 started mismatch sample 2 at tt with the dump node 0.94 V below tune and then swung with the replica loop at about 13 MHz, so the bench never balanced (pump_ends, tt, sample 2).

The follower's input pair is now 96 um at l = 2 and its loads 32 um at l = 2. The idle offset at ss_hot is 6.2 mV at 1.4 V and 10.9 mV at 1.5 V, hold_charge is 0.17 to 0.20 fC at the three corners (pump_hold, schematic), and the bench at the window's ends reads 9.1 and -12.7 ps at tt, 18.2 and -8.5 ps at ss_hot and 8.6 and -12.8 ps at ff_cold at the low and high taps (pump_ends, nominal runs, schematic). Its mismatch samples are in the note on the replica loop's ringing. A follower with cascodes does not fit under tune at vdd - 0.2 V, so more gain needs a second stage.
