# Loop run started with dn set

The first whole-deck runs at tt pumped tune from 1.168 V to 1.39 V in the first 40 ns, before any reference edge. The PFD's dynamic flip-flops and the counters power up in whatever state the operating point gives, and div_clk sat high at that point, so the dn flip-flop was set from the first instant and stayed set until a reference edge came.

The loop bench first runs the same deck with the reference held low. Where dn is up after 1 ns, the reference of the main run carries one lone edge at 1 ns, which sets up and so resets both flip-flops well before the first divided edge. The periodic reference then starts 100 ps ahead of that first divided edge.

Since the decks that hold the PFD start it clear (note "Runs at ff_cold stopped in the transient operating point"), dn no longer comes up set, and the lone early edge stays only as a guard for a state that the operating point might still leave (note "Start run measured with dn set").
